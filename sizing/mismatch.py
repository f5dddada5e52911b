#!/usr/bin/env python3
"""Pelgrom coefficients of the kit's core devices from a fixed-seed sample run"""

import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from gmid_tables import DEVICES  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "sizing" / "mismatch.toml"

GEOMETRIES = [(2.0, 2.0), (4.0, 4.0), (2.0, 8.0), (8.0, 2.0), (8.0, 8.0), (4.0, 16.0), (16.0, 4.0)]
OVERDRIVES = [0.0, 0.15, 0.3]
SAMPLES = 60
VDD = 1.8


def threshold(device, polarity):
    return 0.45 if "lvt" in device else 0.7 if polarity == "n" else 1.0


def biased(name, meter, device, polarity, width, length, gate, drain, digits):
    """A device at a gate voltage with its drain on a VDD/2 node through a current meter"""
    if polarity == "n":
        return [f"{meter} {drain} d_{name} 0", f"vg_{name} g_{name} 0 {gate:.{digits}f}",
                f"{name} d_{name} g_{name} 0 0 sky130_fd_pr__{device} w={width} l={length}"]
    return [f"{meter} d_{name} {drain} 0", f"vg_{name} g_{name} 0 {VDD - gate:.{digits}f}",
            f"{name} d_{name} g_{name} vdd vdd sky130_fd_pr__{device} w={width} l={length}"]


def deck(seed):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [
        f"* mismatch pairs, seed {seed}",
        f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt_mm",
        f".option seed={seed}",
        ".temp 27",
        f"vdd vdd 0 {VDD}",
        f"vdn dn 0 {VDD / 2}",
        f"vdp dp 0 {VDD / 2}",
    ]
    names = []
    for device, polarity in DEVICES.items():
        vth = threshold(device, polarity)
        for width, length in GEOMETRIES:
            for step, overdrive in enumerate(OVERDRIVES):
                gate = vth + overdrive
                tag = f"{device}_{width:g}_{length:g}_{step}"
                for side in "ab":
                    name = f"x{tag}_{side}".replace(".", "p")
                    meter = f"v{tag}_{side}".replace(".", "p")
                    drain = "dn" if polarity == "n" else "dp"
                    lines += biased(name, meter, device, polarity, width, length, gate, drain, 3)
                    names.append(meter)
    lines += [
        ".control",
        "set num_threads=1",
        "op",
    ]
    lines += [f"print i({name})" for name in names]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def simulate(text, names):
    # The seed is an option of the netlist, because the mismatch draws are made while it is
    # parsed, and HSPICE compatibility draws them as the sign-off's sample runs do.
    with tempfile.TemporaryDirectory() as work:
        Path(work, "run.sp").write_text(text)
        Path(work, ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
        environment = dict(os.environ, SPICE_USERINIT_DIR=work)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True,
                                env=environment)
    values = {}
    for line in result.stdout.splitlines():
        fields = line.replace("=", " ").split()
        if len(fields) == 2 and fields[0].startswith("i(") and fields[0][2:-1] in names:
            values[fields[0][2:-1]] = abs(float(fields[1]))
    if result.returncode != 0 or len(values) != len(names):
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise RuntimeError("mismatch sample run failed")
    return values


def run(seed):
    text, names = deck(seed)
    print(f"sample {seed}", flush=True)
    return simulate(text, names)


def nominal_gm_over_id():
    """gm/ID of every pair's device at tt by a 10 mV finite difference, in one run"""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [f"* nominal gm/ID", f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt",
             ".temp 27", f"vdd vdd 0 {VDD}", f"vd d 0 {VDD / 2}"]
    names = []
    for device, polarity in DEVICES.items():
        vth = threshold(device, polarity)
        for width, length in GEOMETRIES:
            for step, overdrive in enumerate(OVERDRIVES):
                tag = f"{device}_{width:g}_{length:g}_{step}".replace(".", "p")
                for side, shift in (("lo", -0.005), ("hi", 0.005)):
                    name = f"{tag}_{side}"
                    gate = vth + overdrive + shift
                    lines += biased(f"x{name}", f"vm{name}", device, polarity, width, length, gate, "d", 4)
                    names.append(f"vm{name}")
    lines += [".control", "set num_threads=1", "op"] + [f"print i({n})" for n in names] + [".endc", ".end"]
    currents = simulate("\n".join(lines) + "\n", names)
    result = {}
    for name in names:
        if name.endswith("_lo"):
            tag = name[2:-3]
            low, high = currents[f"vm{tag}_lo"], currents[f"vm{tag}_hi"]
            result[tag] = (high - low) / 0.01 / (0.5 * (high + low))
    return result


def fit(samples, gmids):
    """A_VT (mV um) and A_beta (% um) of each device type, pair convention"""
    result = {}
    for device in DEVICES:
        rows, target = [], []
        for width, length in GEOMETRIES:
            area = width * length
            for step, overdrive in enumerate(OVERDRIVES):
                tag = f"{device}_{width:g}_{length:g}_{step}".replace(".", "p")
                a = np.array([s[f"v{tag}_a"] for s in samples])
                b = np.array([s[f"v{tag}_b"] for s in samples])
                spread = np.std((a - b) / (0.5 * (a + b)), ddof=1)
                gmid = gmids[tag]
                print(f"  {tag:28s} gm/ID {gmid:5.1f}  sigma(dI/I) {100 * spread:.3f} %", flush=True)
                # var(dI/I) = (gm/ID)^2 A_VT^2 / WL + A_beta^2 / WL
                rows.append([gmid ** 2 / area, 1.0 / area])
                target.append(spread ** 2)
        # weight each geometry by its own variance, so the large devices that set the budgets count
        weight = 1.0 / np.array(target)
        solution, *_ = np.linalg.lstsq(np.array(rows) * weight[:, None], np.array(target) * weight, rcond=None)
        avt = np.sqrt(max(solution[0], 0.0))
        abeta = np.sqrt(max(solution[1], 0.0))
        result[device] = (1e3 * avt, 1e2 * abeta)
        print(f"{device}: A_VT {1e3 * avt:.2f} mV um, A_beta {1e2 * abeta:.2f} % um", flush=True)
    return result


def main():
    print(f"running {SAMPLES} mismatch samples at tt", flush=True)
    jobs = int(os.environ.get("SIZING_JOBS", "4"))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        samples = list(pool.map(run, range(1, SAMPLES + 1)))
    coefficients = fit(samples, nominal_gm_over_id())
    lines = [
        "# Generated by sizing/mismatch.py from a 60-seed tt_mm run of device pairs; do not edit.",
        "# Pair convention: sigma(dVT) = a_vt / sqrt(W L), sigma(dbeta/beta) = a_beta / sqrt(W L).",
    ]
    for device, (avt, abeta) in coefficients.items():
        lines += ["", f"[{device}]", f"a_vt_mv_um = {avt:.3f}", f"a_beta_pct_um = {abeta:.3f}"]
    OUT.write_text("\n".join(lines) + "\n")
    print(f"wrote {OUT.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    main()
