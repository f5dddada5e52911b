"""Figures of the SADIE benches from their run folders"""

import os
import sys
from pathlib import Path

import numpy as np

from sadie import density, loop, raw, settle, vcd
from sadie.density import MeasureError

PERIOD = 10e-6
LOOP_CASES = 6
# rsol of benches/randles.spice, between CE and the sensed solution node
CELL_RSOL = 2e3


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def threshold(trace):
    return 0.5 * (np.max(trace) + np.min(trace))


def falling_edge(time, trace):
    edges = density.rising_edges(time, -trace, -threshold(trace))
    if len(edges) == 0:
        raise MeasureError("signal never falls")
    return edges[0]


def converting(traces, clock, skip, cycles):
    """Edges of the counted cycles: skip edges for settling, then cycles + 1 edges"""
    time = traces["time"]
    edges = density.rising_edges(time, traces[clock], threshold(traces[clock]))
    if len(edges) < skip + cycles + 1:
        raise MeasureError(f"{len(edges)} clock edges, {skip + cycles + 1} needed")
    return edges[skip:skip + cycles + 1]


def potential():
    names = ["time", "v(we)", "v(re)", "v(clk_drv)", "v(eset)", "v(xb.xafe.integ)", "v(xb.vwes)"]
    traces = raw.read(run_dir() / "potential.raw", names)
    time = traces["time"]
    edges = converting(traces, "v(clk_drv)", 15, 30)
    cell = traces["v(we)"] - traces["v(re)"]
    mean = density.window_mean(time, cell, edges[0], edges[-1])
    target = traces["v(eset)"][0]
    say("e_mean_mv", 1e3 * mean)
    say("error_mv", 1e3 * abs(mean - target))
    say("swing_v", density.window_peak(time, traces["v(xb.xafe.integ)"] - traces["v(xb.vwes)"], edges[0], edges[-1]))


def count_window(traces, skip, cycles):
    time = traces["time"]
    edges = converting(traces, "v(clk_drv)", skip, cycles)
    bits, _, _ = density.decisions(time, traces["v(clk_drv)"], traces["v(bit_out)"],
                                   threshold(traces["v(clk_drv)"]), after=edges[0] - 1e-9, count=cycles)
    faradaic = density.trace_mean(time, traces["i(v.xb.xcell.vfar)"], edges[0], edges[-1])
    pin = density.trace_mean(time, traces["i(v.xb.vwe)"], edges[0], edges[-1])
    return int(bits.sum()), faradaic, pin, edges


def report_count(traces, skip, cycles=200):
    """Prints a counted window's ones and its density error against the faradaic and WE-pin currents"""
    ones, faradaic, pin, edges = count_window(traces, skip, cycles)
    say("ones", ones)
    say("faradaic_na", 1e9 * faradaic)
    say("we_pin_na", 1e9 * pin)
    say("we_pin_error_pct", density.error_pct(ones, cycles, pin))
    say("error_pct", density.error_pct(ones, cycles, faradaic))


def density_bench():
    names = ["time", "v(clk_drv)", "v(bit_out)", "i(v.xb.xcell.vfar)", "i(v.xb.vwe)", "v(xb.iref)", "i(v.xb.viref)"]
    traces = raw.read(run_dir() / "density.raw", names)
    say("iref_pin_v", traces["v(xb.iref)"][-1])
    say("iref_na", 1e9 * traces["i(v.xb.viref)"][-1])
    report_count(traces, 15)


def density_wake():
    names = ["time", "v(clk_drv)", "v(bit_out)", "i(v.xb.xcell.vfar)", "i(v.xb.vwe)"]
    report_count(raw.read(run_dir() / "density_wake.raw", names), 0)


def supply():
    traces = raw.read(run_dir() / "supply.raw", ["time", "v(clk_drv)", "i(vdda)"])
    edges = converting(traces, "v(clk_drv)", 5, 20)
    current = -density.window_mean(traces["time"], traces["i(vdda)"], edges[0], edges[-1])
    say("current_ua", 1e6 * current)


def sleep():
    traces = raw.read(run_dir() / "sleep.raw", ["time", "i(vdda)"])
    time = traces["time"]
    current = -density.window_mean(time, traces["i(vdda)"], time[-1] - 50e-6, time[-1])
    say("current_na", 1e9 * current)


def first_driven(time, current, target, release, hold=1e-6, step=10e-9):
    """Time from release until a pin carries at least half of the cell's current for a whole
    microsecond, so that the coupled spikes of the release itself do not count"""
    grid = np.arange(release, time[-1], step)
    carrying = np.abs(np.interp(grid, time, current)) >= 0.5 * abs(target)
    span = int(round(hold / step))
    runs = np.convolve(carrying.astype(int), np.ones(span, dtype=int), mode="valid")
    held = np.nonzero(runs == span)[0]
    if len(held) == 0:
        raise MeasureError("the pin never carries half of the cell's current for a microsecond")
    return grid[held[0]] - release


def wake():
    traces, means, edges, release, hold_fall, hold_we, hold_far = wake_hold_end()
    time_to_valid = settle.wake_time(means, edges[:-1], hold_fall, traces["v(eset)"][0], release, hold_we, hold_far)
    say("time_us", 1e6 * time_to_valid)


def wake_hold_end():
    """Figures of a wake run up to the end of hold, and what the wake time is found from"""
    names = ["time", "v(we)", "v(re)", "v(clk_ref)", "v(pd_drv)", "v(hold_drv)", "v(eset)",
             "i(v.xb.xcell.vfar)", "i(v.xb.vwe)", "v(ce)"]
    traces = raw.read(run_dir() / "wake.raw", names)
    time = traces["time"]
    edges = density.rising_edges(time, traces["v(clk_ref)"], threshold(traces["v(clk_ref)"]))
    release = falling_edge(time, traces["v(pd_drv)"])
    hold_fall = falling_edge(time, traces["v(hold_drv)"])
    edges = edges[edges > release]
    cell = traces["v(we)"] - traces["v(re)"]
    means = settle.cycle_means(time, cell, edges)
    last_hold = edges[edges <= hold_fall][-2:]
    if len(last_hold) < 2:
        raise MeasureError("no whole cycle in hold")
    hold_we = density.window_mean(time, traces["i(v.xb.vwe)"], last_hold[0], last_hold[1])
    hold_far = density.window_mean(time, traces["i(v.xb.xcell.vfar)"], last_hold[0], last_hold[1])
    for index, value in enumerate(means):
        print(f"cycle {index:3d} e_mv {1e3 * value:9.4f}")
    say("hold_we_na", 1e9 * hold_we)
    say("hold_faradaic_na", 1e9 * hold_far)

    # the wake's own figures: when each pin first carries half of the cell's current, the charge
    # that the double layer gained from release to the end of hold, and E in the last hold cycle
    far = traces["i(v.xb.xcell.vfar)"]
    target = far[np.searchsorted(time, release)]
    say("we_driven_us", 1e6 * first_driven(time, traces["i(v.xb.vwe)"], target, release))
    # the CE current flows through the cell's solution resistance, from CE to the sensed RE node
    counter = (traces["v(ce)"] - traces["v(re)"]) / CELL_RSOL
    say("ce_driven_us", 1e6 * first_driven(time, counter, target, release))
    charge = density.trace_mean(time, traces["i(v.xb.vwe)"] - far, release, last_hold[1]) * (last_hold[1] - release)
    say("wake_charge_pc", 1e12 * charge)
    hold_e = density.window_mean(time, cell, last_hold[0], last_hold[1])
    say("hold_e_offset_uv", 1e6 * (hold_e - traces["v(eset)"][0]))
    # the double layer's recharge in the last hold cycle, which a valid first bit holds within 18 nA,
    # and in each earlier whole hold cycle from the twelfth on: the last hold cycle of a shorter SETTLE
    say("hold_recharge_na", 1e9 * (hold_we - hold_far))
    hold_edges = edges[edges <= hold_fall]
    for settle_cycles in range(12, int(round((hold_fall - release) / PERIOD)) + 1):
        end = hold_edges[np.argmin(np.abs(hold_edges - release - settle_cycles * PERIOD))]
        recharge = density.window_mean(time, traces["i(v.xb.vwe)"] - far, end - PERIOD, end)
        print(f"settle {settle_cycles:3d} recharge_na {1e9 * recharge:9.3f}")
    return traces, means, edges, release, hold_fall, hold_we, hold_far


def sequencer_windows(traces):
    """Counted windows of each conversion: bursts of comparator clock edges"""
    time = traces["time"]
    edges = density.rising_edges(time, traces["v(clk_drv)"], threshold(traces["v(clk_drv)"]))
    if len(edges) < 2:
        raise MeasureError("no comparator clock")
    gaps = np.nonzero(np.diff(edges) > 1.5 * PERIOD)[0]
    bursts = np.split(edges, gaps + 1)
    return [np.append(burst, burst[-1] + PERIOD) for burst in bursts]


def conversion(filename, expected):
    names = ["time", "v(clk_drv)", "i(v.xb.xcell.vfar)", "i(v.xb.vwe)"]
    traces = raw.read(run_dir() / filename, names)
    signals = vcd.read(run_dir() / "count.vcd")
    bits = [f"xseq.d{bit}" for bit in range(13)]
    for name in bits + ["xseq.dready"]:
        if name not in signals:
            raise MeasureError(f"{name} missing from count.vcd")
    time = traces["time"]
    windows = sequencer_windows(traces)
    if len(windows) != expected:
        raise MeasureError(f"{len(windows)} conversions, {expected} expected")
    ready = vcd.rising(signals["xseq.dready"])
    if len(ready) != expected:
        raise MeasureError(f"READY rose {len(ready)} times, {expected} expected")
    errors = []
    for index, (window, when) in enumerate(zip(windows, ready)):
        count = vcd.word(signals, bits, when)
        cycles = len(window) - 1
        faradaic = density.trace_mean(time, traces["i(v.xb.xcell.vfar)"], window[0], window[-1])
        pin = density.trace_mean(time, traces["i(v.xb.vwe)"], window[0], window[-1])
        say(f"count_{index + 1}", count)
        say(f"cycles_{index + 1}", cycles)
        say(f"ones_density_{index + 1}", count / cycles)
        say(f"faradaic_na_{index + 1}", 1e9 * faradaic)
        say(f"we_pin_error_pct_{index + 1}", density.error_pct(count, cycles, pin))
        errors.append(density.error_pct(count, cycles, faradaic))
    say("density_error_pct", density.worst(errors, "max"))


CELL_NODES = ["v(we)", "v(re)"] + [f"v(xb.xcell.{node})" for node in ("dl", "w0", "w1", "w2", "w3", "w4", "wr")]


def end_state(filename):
    """Cell node voltages at the end of a run, as the .ic line of the bench that resumes it"""
    traces = raw.read(run_dir() / filename, ["time"] + CELL_NODES)
    print(f"state at {1e6 * traces['time'][-1]:.1f} us:")
    print(".ic " + " ".join(f"{name}={traces[name][-1]:.7f}" for name in CELL_NODES), flush=True)


def first_conversion():
    conversion("sequence_first.raw", 1)
    end_state("sequence_first.raw")


def loop_bench():
    # both modes at three cell currents; a case whose operating point failed writes no file
    files = sorted(run_dir().glob("loop_*.txt"))
    if len(files) != LOOP_CASES:
        raise MeasureError(f"{len(files)} loop_*.txt written, {LOOP_CASES} expected")
    margins = []
    for path in files:
        frequency, gain = loop.read(path)
        margin, peak = loop.margin(frequency, gain)
        print(f"{path.stem}: margin {margin:.2f} deg, peak loop gain {peak:.4g}")
        margins.append(margin)
    for margin in margins:
        say("pm_deg", margin)


BENCHES = {
    "potential": potential,
    "density": density_bench,
    "density_wake": density_wake,
    "supply": supply,
    "sleep": sleep,
    "wake": wake,
    "wake_hold_end": wake_hold_end,
    "system": lambda: conversion("system.raw", 1),
    "sequence": lambda: conversion("sequence.raw", 1),
    "sequence_first": first_conversion,
    "conversion": lambda: conversion("conversion.raw", 1),
    "loop": loop_bench,
}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m sadie.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]]()
    except (MeasureError, raw.RawError) as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
