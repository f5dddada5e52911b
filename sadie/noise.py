"""Input current noise from the noise bench's .noise spectra"""

import argparse
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from sadie.density import MeasureError

PERIOD = 10e-6
COUNT = 4096
STATES = (1, 0)
MODES = ("hold", "integrate")
SPOT_HZ = (10, 100, 1e3, 1e4, 1e5)
BAND_HZ = (1.0, 10e6)

# report groups by top-level instance; anything not listed is "other"
GROUPS = {
    "ctia": ("xamp",),
    "control_amp": ("xca",),
    "reference": ("xref", "xtrim"),
    "cell": ("xcell",),
    "bias": ("xbias",),
    "hold_switch": ("xhn", "xhp"),
    "bench": ("xiref", "rwes", "rres"),
}


def read_spectra(path):
    """Frequency and every density trace of an ngspice noise1 plot written in binary"""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: missing")
    data = path.read_bytes()
    start = data.find(b"Binary:\n")
    if start < 0:
        raise MeasureError(f"{path}: not an ngspice binary raw file")
    head = data[:start].decode("ascii", "replace")
    if not re.search(r"^Flags:\s*real", head, re.M):
        raise MeasureError(f"{path}: expected a real noise plot")
    points = int(re.search(r"^No\. Points:\s*(\d+)", head, re.M).group(1))
    names = re.findall(r"^\t\d+\t(\S+)\t", head, re.M)
    count = int(re.search(r"^No\. Variables:\s*(\d+)", head, re.M).group(1))
    if len(names) != count or points < 2:
        raise MeasureError(f"{path}: {len(names)} of {count} variables, {points} points")

    # check the data length before reshaping
    body = data[start + len(b"Binary:\n"):]
    if len(body) < points * count * 8:
        raise MeasureError(f"{path}: {len(body)} bytes of data, {points * count * 8} expected")
    values = np.frombuffer(body[:points * count * 8], dtype="<f8").reshape(points, count)
    traces = dict(zip(names, values.T))
    if "frequency" not in traces or "onoise_spectrum" not in traces:
        raise MeasureError(f"{path}: no frequency or onoise_spectrum")
    return traces


def device_totals(traces):
    """Each device's total output density, leaving out its separate generators"""
    names = {name for name in traces if name.startswith("onoise") and name != "onoise_spectrum"}
    totals = {}
    for name in names:
        generator = any(name[:index] in names for index, char in enumerate(name) if char in "._" and index > 6)
        if not generator:
            totals[name] = traces[name]
    return totals


def instance(name):
    """Top-level instance of a device's noise trace, such as xamp or rwes"""
    parts = re.split(r"\.", name[len("onoise") + 1:])
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    return parts[0]


def group_of(name):
    top = instance(name)
    for group, members in GROUPS.items():
        if top in members:
            return group
    return "other"


def grouped_psd(traces):
    """Power densities (A^2/Hz) of each report group, checked against the total"""
    totals = device_totals(traces)
    groups = {}
    for name, density in totals.items():
        if not np.all(np.isfinite(density)) or np.any(density < 0):
            raise MeasureError(f"{name}: negative or non-finite noise density")
        group = group_of(name)
        groups[group] = groups.get(group, 0.0) + density ** 2

    # the groups must add up to ngspice's own total
    total = traces["onoise_spectrum"] ** 2
    parts = sum(groups.values())
    if not np.all(np.isfinite(total)) or np.max(np.abs(parts / total - 1)) > 1e-6:
        raise MeasureError("device densities do not add up to onoise_spectrum")
    return groups


def window_variance(frequency, psd, window, band=BAND_HZ):
    """Variance of the mean over a window of the given length for a one-sided PSD

    sigma^2 = integral of S(f) sinc^2(pi f W) df over the band, with S interpolated log-log. Above
    50/W the sinc^2 term is replaced by its average, 1/(2 (pi f W)^2), since its ripple is then
    finer than the spectrum's own grid.
    """
    low, high = band
    if frequency[0] > low * 1.0001 or frequency[-1] < high * 0.9999:
        raise MeasureError(f"spectrum covers {frequency[0]:g} to {frequency[-1]:g} Hz, not the band")
    if np.any(psd < 0) or not np.any(psd > 0):
        raise MeasureError("spectrum is negative or zero")

    # dense grid that resolves the sinc ripple where it is kept
    ripple_end = min(high, 50.0 / window)
    grid = np.unique(np.concatenate([
        np.geomspace(low, high, 20000),
        np.arange(low, ripple_end, 1.0 / (40.0 * window)),
    ]))
    # a part that is silent at some frequencies is floored far below any device's noise
    floor = 1e-60
    density = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(psd, floor))))
    x = np.pi * grid * window
    weight = np.where(grid <= ripple_end, np.sinc(grid * window) ** 2, 0.5 / x ** 2)
    return np.trapezoid(density * weight, grid)


def check_operating_point(folder, mode):
    """The deck's operating-point lines in run.log: WE held, the steered reference on the feedback"""
    log = Path(folder) / "run.log"
    if not log.exists():
        raise MeasureError(f"{log}: missing")
    text = log.read_text(errors="replace")
    for state in STATES:
        error = re.search(rf"^we_error_{mode}_bit{state}_mv = (\S+)", text, re.M)
        feed = re.search(rf"^feed_{mode}_bit{state}_na = (\S+)", text, re.M)
        if not error or not feed:
            raise MeasureError(f"{log}: no operating point for {mode}, bit {state}")
        error_mv, feed_na = float(error.group(1)), float(feed.group(1))
        sign = 1 if state else -1
        if not abs(error_mv) < 1.0 or not 400 < sign * feed_na < 800:
            raise MeasureError(f"{mode}, bit {state}: WE error {error_mv} mV, feedback {feed_na} nA")


def figures(folder, mode="hold"):
    """Figures of one noise run in one mode; the PSD is the mean of the source and sink states"""
    folder = Path(folder)
    check_operating_point(folder, mode)
    frequency = None
    groups = {}
    for state in STATES:
        traces = read_spectra(folder / f"noise_{mode}_bit{state}.raw")
        print(f"noise_{mode}_bit{state}.raw: {len(device_totals(traces))} devices, "
              f"{len(traces['frequency'])} frequencies", flush=True)
        if frequency is None:
            frequency = traces["frequency"]
        elif not np.allclose(frequency, traces["frequency"]):
            raise MeasureError("the two states have different frequency grids")
        for group, psd in grouped_psd(traces).items():
            groups[group] = groups.get(group, 0.0) + psd / len(STATES)
    total = sum(groups.values())
    result = {}

    # spot densities
    for spot in SPOT_HZ:
        value = np.exp(np.interp(np.log(spot), np.log(frequency), np.log(total)))
        result[f"density_{spot:g}hz_pa_rthz"] = 1e12 * np.sqrt(value)

    # rms over one period and over a whole count
    period = window_variance(frequency, total, PERIOD)
    count = window_variance(frequency, total, COUNT * PERIOD)
    result["i_noise_pa"] = 1e12 * np.sqrt(period)
    result["i_noise_count_pa"] = 1e12 * np.sqrt(count)
    result["i_noise_white_count_pa"] = 1e12 * np.sqrt(period / COUNT)

    # shares of each group
    for group in list(GROUPS) + ["other"]:
        psd = groups.get(group)
        silent = psd is None or not np.any(psd > 0)
        result[f"share_{group}_pct"] = 0.0 if silent else 100 * window_variance(frequency, psd, PERIOD) / period
        result[f"share_count_{group}_pct"] = (
            0.0 if silent else 100 * window_variance(frequency, psd, COUNT * PERIOD) / count)
    return result


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder of benches/noise.spice (default $SIGNOFF_DIR)")
    parser.add_argument("--json", help="also write the figures to this file")
    args = parser.parse_args(argv[1:])
    if not args.folder:
        print("error: SIGNOFF_DIR is not set and no folder was given", file=sys.stderr)
        return 1
    try:
        result = figures(args.folder)
        check = figures(args.folder, "integrate")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # hold figures, then the integrate-mode check without its split
    for name, value in result.items():
        print(f"{name} = {value:.6g}", flush=True)
    for name, value in check.items():
        if not name.startswith("share_"):
            print(f"{name.replace('_pa', '_integrate_pa', 1)} = {value:.6g}", flush=True)
    if args.json:
        Path(args.json).write_text(json.dumps(result, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
