#!/usr/bin/env python3
"""gm/ID tables of the kit's core devices at each locked corner"""

import os
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "sadie.limits.toml"
MISMATCH = ROOT / "sizing" / "mismatch.toml"
OUT = ROOT / "build" / "sizing"

DEVICES = {
    "nfet_01v8": "n",
    "nfet_01v8_lvt": "n",
    "pfet_01v8": "p",
    "pfet_01v8_lvt": "p",
}
LENGTHS = [0.35, 0.5, 1.0, 2.0, 4.0, 8.0]
WIDTH = 5.0
VGS_STEP = 0.01
FIELDS = ["id", "gm", "gds", "cgg", "vth", "vdsat"]


def corners():
    with open(LIMITS, "rb") as handle:
        return {c["name"]: c for c in tomllib.load(handle)["corner"]}


def deck(corner):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    vdd = corner["vdd"]
    lines = [
        f"* gm/ID sweep at {corner['name']}",
        f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {corner['process']}",
        f".temp {corner['temp']}",
        f"vg g 0 0",
        f"vdn dn 0 {vdd / 2}",
        f"vdp dp 0 {vdd / 2}",
        f"vs vs 0 {vdd}",
        # PMOS gate mirrors the NMOS gate sweep about the supply
        f"eg gp 0 vs g 1",
    ]
    saves = []
    index = 0
    for device, polarity in DEVICES.items():
        for length in LENGTHS:
            name = f"xm{index}"
            if polarity == "n":
                lines.append(f"{name} dn g 0 0 sky130_fd_pr__{device} w={WIDTH} l={length}")
            else:
                lines.append(f"{name} dp gp vs vs sky130_fd_pr__{device} w={WIDTH} l={length}")
            inner = f"@m.{name}.msky130_fd_pr__{device}"
            saves += [f"{inner}[{field}]" for field in FIELDS]
            index += 1
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"save {' '.join(saves)}",
        f"dc vg 0 {vdd} {VGS_STEP}",
        f"wrdata table.txt {' '.join(saves)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sweep(corner):
    with tempfile.TemporaryDirectory() as work:
        Path(work, "run.sp").write_text(deck(corner))
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
        table = Path(work, "table.txt")
        if result.returncode != 0 or not table.exists():
            sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
            raise RuntimeError(f"gm/ID sweep failed at {corner['name']}")
        data = np.loadtxt(table, skiprows=1)
    vgs = data[:, 0]
    columns = data[:, 1:]
    out = {"vgs": vgs, "lengths": np.array(LENGTHS), "width": WIDTH}
    per_device = len(FIELDS)
    index = 0
    for device in DEVICES:
        for length in LENGTHS:
            block = columns[:, index * per_device:(index + 1) * per_device]
            for field_number, field in enumerate(FIELDS):
                out[f"{device}:{length}:{field}"] = np.abs(block[:, field_number])
            index += 1
    return out


def build(names=None):
    OUT.mkdir(parents=True, exist_ok=True)
    made = []
    for name, corner in corners().items():
        if names and name not in names:
            continue
        target = OUT / f"{name}.npz"
        print(f"gm/ID sweep at {name}", flush=True)
        np.savez(target, **sweep(corner))
        made.append(target)
    return made


class Table:
    """Look-ups in one corner's sweep, per unit width"""

    def __init__(self, corner):
        path = OUT / f"{corner}.npz"
        if not path.exists():
            build([corner])
        self.data = dict(np.load(path))
        self.width = float(self.data["width"])

    def curve(self, device, length, field):
        return self.data[f"{device}:{length}:{field}"]

    def at_gmid(self, device, length, gmid, field):
        identity = self.curve(device, length, "id")
        ratio = self.curve(device, length, "gm") / np.maximum(identity, 1e-18)
        # keep the monotonic branch above weak inversion's plateau
        start = int(np.argmax(ratio))
        branch = slice(start, None)
        order = np.argsort(ratio[branch])
        values = self.curve(device, length, field)[branch] if field != "jd" else identity[branch] / self.width
        return float(np.interp(gmid, ratio[branch][order], values[order]))

    def current_density(self, device, length, gmid):
        """drain current per um of width at a given gm/ID"""
        return self.at_gmid(device, length, gmid, "jd")

    def width_for(self, device, length, gmid, current):
        return current / self.current_density(device, length, gmid)

    def drawn_width(self, device, length, gmid, current, minimum=0.42):
        """width_for on the 10 nm grid, no narrower than the kit's minimum"""
        return round(max(minimum, self.width_for(device, length, gmid, current)), 2)


def pelgrom(device):
    """pair coefficients A_VT in V um and A_beta as a fraction um, from sizing/mismatch.toml"""
    with open(MISMATCH, "rb") as handle:
        entry = tomllib.load(handle)[device]
    return 1e-3 * entry["a_vt_mv_um"], 1e-2 * entry["a_beta_pct_um"]


def offset_area(device, sigma_volts):
    """gate area W L in um2 of each device of a pair whose threshold mismatch is sigma_volts"""
    a_vt, _ = pelgrom(device)
    return (a_vt / sigma_volts) ** 2


def mirror_area(device, gmid, sigma_ratio):
    """gate area W L in um2 of each device of a mirror pair whose current ratio error is sigma_ratio"""
    a_vt, a_beta = pelgrom(device)
    return ((gmid * a_vt) ** 2 + a_beta ** 2) / sigma_ratio ** 2


if __name__ == "__main__":
    build(sys.argv[1:] or None)
