#!/usr/bin/env python3
"""Datasheet plots from a sign-off output folder"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sadie import density, raw, settle  # noqa: E402

DOC = Path(__file__).resolve().parent


def wake(out):
    """Cycle means of E after power-down release, tt, E = +0.5 V, three double layers"""
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    hold_fall = None
    for cdl in ("10n", "100n", "1u"):
        path = Path(out) / "spec" / "wake" / f"tt_cdl_{cdl}_e_0.5" / "wake.raw"
        print(f"reading {path}", flush=True)
        traces = raw.read(path, ["time", "v(we)", "v(re)", "v(clk_ref)", "v(pd_drv)", "v(hold_drv)"])
        time = traces["time"]
        edges = density.rising_edges(time, traces["v(clk_ref)"], 0.9)
        release = density.rising_edges(time, -traces["v(pd_drv)"], -0.9)[0]
        edges = edges[edges > release]
        hold_fall = density.rising_edges(time, -traces["v(hold_drv)"], -0.9)[0] - release
        means = settle.cycle_means(time, traces["v(we)"] - traces["v(re)"], edges)
        axis.step(1e6 * (edges[:-1] - release), 1e3 * (means - 0.5), where="post", label=f"Cdl = {cdl}F")
    axis.axvline(1e6 * hold_fall, color="grey", linestyle=":", label="hold falls")
    axis.set_xlabel("time after pd release (µs)")
    axis.set_ylabel("E − 0.5 V, cycle mean (mV)")
    axis.set_title("Wake-up at tt, +500 nA (extracted core, wake bench)", fontsize=10)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    target = DOC / "wake_tt.png"
    figure.savefig(target)
    print(f"wrote {target}", flush=True)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: python3 doc/plots.py SIGNOFF_OUT_FOLDER", file=sys.stderr)
        sys.exit(2)
    wake(sys.argv[1])
