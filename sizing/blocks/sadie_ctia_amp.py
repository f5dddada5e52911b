"""CTIA amplifier sizes

The pair, the folding sources and the load mirror are sized by area from the
offset budget of the plan (architecture.md, Matching): 0.38 mV (sigma) for the
CTIA, designed for 75 % of it because 30 samples estimate sigma only within
about 13 %. Each of the three takes a share of that variance, referred to the
input by its gm over the pair's gm at the typical corner, with the pair
coefficients of sizing/mismatch.toml. Everything else keeps the sizes that its
reason beside the device in spice/sadie_ctia_amp.spice gives.
"""

import math
import tomllib
from pathlib import Path

import numpy as np

MISMATCH = Path(__file__).resolve().parent.parent / "mismatch.toml"

IB = 250e-9
TAIL_UNITS = 10
FOLD_UNITS = 6.5
PAIR_CURRENT = TAIL_UNITS * IB / 2
FOLD_CURRENT = FOLD_UNITS * IB
BRANCH_CURRENT = FOLD_CURRENT - PAIR_CURRENT

# offset budget: the folding sources and the loads are set by their gm/ID and length below, the
# cascodes are given a share, and the pair takes what is left of the variance, up to its width limit
BUDGET = 0.75 * 0.38e-3
CASCODE_SHARE = 0.04
FOLD_GMID = 12              # moderate inversion: 0.25 V of source-drain voltage at the fold, gm and share kept low
LOAD_GMID = 6.4             # likewise for the loads, whose share depends on their length, not their width

# lengths of the matched devices
PAIR_LENGTH = 20.0          # the longest of the kit's last length bin
# The budget asks for a wider pair than this, but the pair's gate capacitance sets the tail node's pole,
# above which the WE-driven signal passes through the load mirror alone: 80 um cut the WE-open margin
# to 41 deg at ff_hot (ctia_loop_open, schematic). The pair is held here and the shortfall reported.
PAIR_WIDTH_LIMIT = 70.0
FOLD_LENGTH = 20.0          # the longest of the kit's last length bin; two in series doubled the bias node's capacitance and slowed the wake
FOLD_SERIES = 1
LOAD_LENGTH = 16.0          # 20 um NMOS gave no operating point at ss_cold

# NMOS unit of the bias diode and its copies
NMOS_MIRROR = ("nfet_01v8", 4.0, 15)
NMOS_HALF = (0.59, 8.0)     # half-current legs: the PMOS cascode bias and the start-up sense sink
SENSE_SINK = (0.59, 7.0)

# small PMOS legs on the fold bias whose current sets no ratio
PMOS_LEG = (1.0, 6.5)

# cascodes and their replicas, one size at 250 nA
PMOS_CASCODE = (1.84, 2.0)
NMOS_CASCODE = ("nfet_01v8", 2.0, 18)
PMOS_SHIFT = (0.42, 16.0)
NMOS_SHIFT = (0.42, 16.0)

# tail mirror: wide and short, so that it starts within a microsecond of the fold bias
TAIL_DIODE = (14.0, 0.5)

# class-AB output: replicas in the widest width bin with the output devices, floating pair in the 1 to 3 um bin
REPLICA = (7.0, 0.5)
OUTPUT_RATIO = 5
FLOATING = (1.0, 1.0)
STACK_RATIO = 2

# Miller capacitors (MIM side in um) and their nulling resistors, LVT devices in triode near 85 kohm
# at tt: a transmission gate on the gatep side, whose level moves 0.35 V over corners, and an NMOS on
# the gaten side. About 100 kohm took the WE-open margin to 44 deg at ff_hot and 140 kohm below zero.
MILLER_P = 34.0
MILLER_N = 45.0
NULLING_P = (0.6, 4.0)
NULLING_N = (0.5, 7.2)

# start-up accelerator of the fold bias
KICK = (3.0, 0.5)
KICK_ENABLE = (1.0, 0.5)

CLAMP = (0.42, 1.0)
SWITCH = (0.42, 0.5)
SLOW_SWITCH = (0.42, 2.0)


def pelgrom(device):
    """A_VT in V um and A_beta as a fraction um, pair convention"""
    with open(MISMATCH, "rb") as handle:
        entry = tomllib.load(handle)[device]
    return 1e-3 * entry["a_vt_mv_um"], 1e-2 * entry["a_beta_pct_um"]


def gm_over_id(table, device, width, length, current):
    """gm/ID at a drain current, the long device read from the longest table length at equal I L / W"""
    reference = min(length, max(table.data["lengths"]))
    density = current / width * (length / reference)
    grid = np.linspace(4.0, 24.0, 401)
    densities = np.array([table.current_density(device, reference, g) for g in grid])
    return float(np.interp(np.log(density), np.log(densities[::-1]), grid[::-1]))


def input_sigma(table, device, width, length, current, pair_gm):
    """input-referred offset sigma of a matched pair of these devices carrying this current"""
    a_vt, a_beta = pelgrom(device)
    gmid = gm_over_id(table, device, width, length, current)
    device_sigma = math.sqrt(a_vt ** 2 + (a_beta / gmid) ** 2) / math.sqrt(width * length)
    return gmid * current / pair_gm * device_sigma


def long_width(table, device, length, gmid, current):
    """width at a gm/ID for a device longer than the table's longest, at equal I L / W"""
    reference = min(length, max(table.data["lengths"]))
    return table.width_for(device, reference, gmid, current) * length / reference


def snap(value, step):
    return round(round(value / step) * step, 2)


def size(tables):
    typical = tables["tt"]
    sizes = {}

    # folding sources, two long devices in series a side; the bias diode and the tail's source are one unit
    fold_length = FOLD_SERIES * FOLD_LENGTH
    fold_width = long_width(typical, "pfet_01v8", fold_length, FOLD_GMID, FOLD_CURRENT)
    unit_p = (snap(fold_width / FOLD_UNITS, 0.5), FOLD_LENGTH)
    fold = (round(unit_p[0] * FOLD_UNITS, 2), FOLD_LENGTH)
    for name in ("xmsrcl", "xmsrcr"):
        sizes[name] = fold
    for name in ("xmpdiode", "xmtailsrc"):
        sizes[name] = unit_p

    # load mirror
    load = (snap(long_width(typical, "nfet_01v8", LOAD_LENGTH, LOAD_GMID, BRANCH_CURRENT), 0.05), LOAD_LENGTH)
    sizes["xmloadl"] = load
    sizes["xmloadr"] = load

    # pair from what the others leave of the budget; its gm sets their ratios, so it is solved by iteration
    a_vt, a_beta = pelgrom("nfet_01v8_lvt")
    pair_width = 50.0
    for _ in range(20):
        pair_gmid = gm_over_id(typical, "nfet_01v8_lvt", pair_width, PAIR_LENGTH, PAIR_CURRENT)
        pair_gm = pair_gmid * PAIR_CURRENT
        others = (input_sigma(typical, "pfet_01v8", fold[0], fold_length, FOLD_CURRENT, pair_gm) ** 2
                  + input_sigma(typical, "nfet_01v8", load[0], LOAD_LENGTH, BRANCH_CURRENT, pair_gm) ** 2)
        left = (1.0 - CASCODE_SHARE) * BUDGET ** 2 - others
        if left <= 0:
            raise ValueError("the folding sources and loads use the whole offset budget")
        pair_width = (a_vt ** 2 + (a_beta / pair_gmid) ** 2) / left / PAIR_LENGTH
    pair = (min(snap(pair_width, 0.5), PAIR_WIDTH_LIMIT), PAIR_LENGTH)
    sizes["xminn"] = pair
    sizes["xminp"] = pair

    # NMOS unit of ib and its copies
    device, length, gmid = NMOS_MIRROR
    unit_n = (round(typical.width_for(device, length, gmid, IB), 2), length)
    for name in ("xmbias", "xmpgen", "xmclassgen"):
        sizes[name] = unit_n
    sizes["xmcpgen"] = NMOS_HALF
    sizes["xmsensesink"] = SENSE_SINK

    # tail, fed from the fold bias through its own unit so that tail and fold keep their ratio
    sizes["xmtaildiode"] = TAIL_DIODE
    sizes["xmtail"] = (round(TAIL_DIODE[0] * TAIL_UNITS, 2), TAIL_DIODE[1])

    # small legs, the class-AB and NMOS cascode ones on a small reference of their own
    sizes["xmfgen"] = unit_n
    for name in ("xmfdiode", "xmcngen", "xmclasssrc", "xmsense"):
        sizes[name] = PMOS_LEG

    # cascodes, their bias replicas and the diode's cascode
    for name in ("xmcasl", "xmcasr", "xmcpdiode", "xmpdcas", "xmtailcas"):
        sizes[name] = PMOS_CASCODE
    device, length, gmid = NMOS_CASCODE
    cascode_n = (round(typical.width_for(device, length, gmid, IB), 2), length)
    for name in ("xmcnl", "xmcnr", "xmcndiode"):
        sizes[name] = cascode_n
    sizes["xmcpshift"] = PMOS_SHIFT
    sizes["xmcnshift1"] = NMOS_SHIFT
    sizes["xmcnshift2"] = NMOS_SHIFT

    # class-AB output stage
    sizes["xmfloatp"] = FLOATING
    sizes["xmfloatn"] = FLOATING
    stack = (FLOATING[0] * STACK_RATIO, FLOATING[1])
    sizes["xmstackp"] = stack
    sizes["xmstackn"] = stack
    sizes["xmreplp"] = REPLICA
    sizes["xmrepln"] = REPLICA
    output = (round(REPLICA[0] * OUTPUT_RATIO, 2), REPLICA[1])
    sizes["xmoutp"] = output
    sizes["xmoutn"] = output

    # compensation
    sizes["xccp"] = (MILLER_P, MILLER_P)
    sizes["xccn"] = (MILLER_N, MILLER_N)
    sizes["xrzpn"] = NULLING_P
    sizes["xrzpp"] = NULLING_P
    sizes["xrzn"] = NULLING_N

    # start-up, clamps and power-down
    sizes["xmkick"] = KICK
    sizes["xmkicken"] = KICK_ENABLE
    sizes["xmclampl"] = CLAMP
    sizes["xmclampr"] = CLAMP
    for name in ("xpdib", "xpdmirror", "xpdclassn", "xpdvbp", "xpdvbpf", "xpdvcp", "xpdclassp", "xpdkick"):
        sizes[name] = SWITCH
    sizes["xpdgatep"] = SLOW_SWITCH
    sizes["xpdgaten"] = SLOW_SWITCH
    return sizes


def budget(tables):
    """each matched pair's input-referred sigma in mV at the typical corner, from the sizes above

    With the pair held at its width limit the three give about 0.33 mV against the 0.285 mV design
    target; the 30-sample ctia_offset row reads 0.37 mV against its 0.38 mV limit.
    """
    typical = tables["tt"]
    sizes = size(tables)
    pair_w, pair_l = sizes["xminn"]
    pair_gm = gm_over_id(typical, "nfet_01v8_lvt", pair_w, pair_l, PAIR_CURRENT) * PAIR_CURRENT
    fold_w, fold_l = sizes["xmsrcl"]
    load_w, load_l = sizes["xmloadl"]
    return {
        "pair": 1e3 * input_sigma(typical, "nfet_01v8_lvt", pair_w, pair_l, PAIR_CURRENT, pair_gm),
        "fold": 1e3 * input_sigma(typical, "pfet_01v8", fold_w, FOLD_SERIES * fold_l, FOLD_CURRENT, pair_gm),
        "load": 1e3 * input_sigma(typical, "nfet_01v8", load_w, load_l, BRANCH_CURRENT, pair_gm),
    }
