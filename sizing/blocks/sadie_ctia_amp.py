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
# Each unit of the fold bias diode carries two copies of ib, so that a unit in the widest width bin sets a
# folding source of 3.75 uA at 60 um. The diode has four units, whose gm settles the 26 pF bias node within
# about 5 us of the start-up.
UNIT_CURRENT = 2 * IB
DIODE_UNITS = 4
TAIL_UNITS = 5
FOLD_UNITS = 7.5
PAIR_CURRENT = TAIL_UNITS * UNIT_CURRENT / 2
FOLD_CURRENT = FOLD_UNITS * UNIT_CURRENT
BRANCH_CURRENT = FOLD_CURRENT - PAIR_CURRENT

# offset budget: the folding sources and the loads are set by their gm/ID and length below, the
# cascodes are given a share, and the pair takes what is left of the variance, up to its width limit
BUDGET = 0.75 * 0.38e-3
CASCODE_SHARE = 0.04
FOLD_GMID = 7               # strong inversion, where the share depends on the length alone
LOAD_GMID = 6.4             # likewise; 8 put 13 pF on the mirror node and 5 left the stack in triode

# lengths of the matched devices
PAIR_LENGTH = 20.0          # the longest of the kit's last length bin
# The budget asks for a wider pair than this, but the pair's gate capacitance sets the tail node's pole,
# above which the WE-driven signal passes through the load mirror alone: 80 um cut the WE-open margin
# to 41 deg at ff_hot (ctia_loop_open, schematic). The pair is held here and the shortfall reported.
PAIR_WIDTH_LIMIT = 70.0
# The 2.5 uA branches raise the folding sources' and loads' gm, and at 20 and 16 um their offset
# shares alone exceeded the budget, so both are stacks of long devices in series.
FOLD_LENGTH = 20.0          # the longest of the kit's last length bin
FOLD_SERIES = 2
LOAD_LENGTH = 16.0          # 20 um NMOS gave no operating point at ss_cold
LOAD_SERIES = 3
UNIT_WIDTH = 7.5            # widest width bin, as the folding sources

# NMOS unit of the bias diode and its copies
NMOS_MIRROR = ("nfet_01v8", 4.0, 15)
NMOS_HALF = (0.59, 8.0)     # half-current leg of the PMOS cascode bias
# The fold start-up compares three sense stacks, each two 0.42/10 um units in series, with three 0.59/16 um
# sinks, so that it trips 3 to 9% above the level (schematic core) with enough current to switch fast. One
# 0.42/10 um unit against a 0.59/14 um sink let go up to 30% above the level when the node fell fast.
SENSE_SINK = (0.59, 16.0)
SENSE_STACKS = 3

# small PMOS legs on the fold bias whose current sets no ratio
PMOS_LEG = (1.0, 6.5)
SENSE = (0.42, 10.0)

# small diode stacks: a quarter of a unit's area at its W/L, 4/10 um in two; 2/5 um ran 12% low in current
SMALL_DIODE = (4.0, 10.0)

# cascodes and their replicas
# The folding cascodes carry the Miller capacitors' current, and their 1/gm is the nulling resistance,
# so together they need at least three times the pair's gm: gm/ID 16 and 20 at 2.5 uA give about 90 uS.
PMOS_CASCODE = (1.84, 2.0)
NMOS_CASCODE = ("nfet_01v8", 2.0, 18)
FOLD_CASCODE_P = ("pfet_01v8", 2.0, 16)
FOLD_CASCODE_N = ("nfet_01v8", 2.0, 20)
# The PMOS shift device is 24 um long, in two parts (the kit's models end at 20 um), so that the fold
# nodes sit low enough for each folding stack to saturate at ff_hot, where at 16 um its lower device ran
# 61 mV inside triode.
PMOS_SHIFT = (0.42, 16.0)
PMOS_SHIFT_2 = (0.42, 8.0)
NMOS_SHIFT = (0.42, 16.0)

# tail mirror: wide and short, so that it starts within a microsecond of the fold bias
TAIL_DIODE = (14.0, 0.5)

# class-AB output: replicas in the widest width bin with the output devices, floating pair in the 1 to 3 um bin
# Each floating device carries half the 2.5 uA branch, so it is five units of the stack device at 250 nA.
REPLICA = (7.0, 0.5)
# The NMOS side is a fourteenth of the W/L, which lifts gaten clear of the NMOS cascode's source at
# ff_hot: at a quarter the cascode still ran at the edge of triode there.
REPLICA_N = (1.0, 1.0)
OUTPUT_RATIO = 5
STACK = (2.0, 1.0)
FLOATING_UNITS = 5

# Miller capacitors (MIM side in um), from the output to the folding cascodes' sources, in the ratio
# of the release moves of foldr and loadr
MILLER_P = 52.0
MILLER_N = 40.0

# start-up of the fold bias: an NMOS pull-down behind an inverter, so that it keeps its drive down to the level
# The pull-down is long, so that the node does not overshoot in the inverters' delay.
KICK = (0.42, 4.0)
# The PMOS cascode bias is pulled down with the fold bias, so that the diode's cascode conducts.
CASCODE_KICK = (0.42, 1.0)
KICK_ENABLE = (1.0, 0.5)
# The inverter's PMOS is long and its sink two units, so that it switches once kick passes about 1 V
# rather than near VDDA.
KICK_INVERTER = (0.42, 4.0)
# two minimum inverters buffer kickn onto the starting port, so that the port's wire stays off kickn
START_BUFFER = (0.42, 0.15)

# start-up of the load mirror: an LVT follower, let go by a sense device about 2.4 times a load unit's
# W/L at a tenth of its current, so that it lets go near 0.7 V at tt
MIRROR_SENSE = (0.42, 8.0)
MIRROR_KICK = (1.0, 0.5)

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

    # folding sources, long devices in series a side; the bias diode and the tail's source are one unit
    fold_length = FOLD_SERIES * FOLD_LENGTH
    fold_width = long_width(typical, "pfet_01v8", fold_length, FOLD_GMID, FOLD_CURRENT)
    unit_p = (max(snap(fold_width / FOLD_UNITS, 0.5), UNIT_WIDTH), FOLD_LENGTH)
    fold = (round(unit_p[0] * FOLD_UNITS, 2), FOLD_LENGTH)
    for stage in range(1, FOLD_SERIES + 1):
        for name in ("xmsrcl", "xmsrcr"):
            sizes[f"{name}{stage}"] = fold
        sizes[f"xmtailsrc{stage}"] = unit_p
    for index in range(1, DIODE_UNITS * FOLD_SERIES + 1):
        sizes[f"xmpdiode{index}"] = unit_p
    # as many small stacks again at the same W/L, which double the diode's gm for a twentieth more gate
    # area on the bias node, so that it settles within a microsecond or two of the start-up
    for index in range(1, DIODE_UNITS + 1):
        sizes[f"xmpds{index}a"] = SMALL_DIODE
        sizes[f"xmpds{index}b"] = SMALL_DIODE

    # load mirror, long devices in series a side
    load_length = LOAD_SERIES * LOAD_LENGTH
    load = (snap(long_width(typical, "nfet_01v8", load_length, LOAD_GMID, BRANCH_CURRENT), 0.05), LOAD_LENGTH)
    for stage in range(1, LOAD_SERIES + 1):
        sizes[f"xmloadl{stage}"] = load
        sizes[f"xmloadr{stage}"] = load

    # pair from what the others leave of the budget; its gm sets their ratios, so it is solved by iteration
    a_vt, a_beta = pelgrom("nfet_01v8_lvt")
    pair_width = 50.0
    for _ in range(20):
        pair_gmid = gm_over_id(typical, "nfet_01v8_lvt", pair_width, PAIR_LENGTH, PAIR_CURRENT)
        pair_gm = pair_gmid * PAIR_CURRENT
        others = (input_sigma(typical, "pfet_01v8", fold[0], fold_length, FOLD_CURRENT, pair_gm) ** 2
                  + input_sigma(typical, "nfet_01v8", load[0], load_length, BRANCH_CURRENT, pair_gm) ** 2)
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
    for name in ["xmbias", "xmclassgen"] + [f"xmpgen{index}" for index in range(1, 2 * DIODE_UNITS + 1)]:
        sizes[name] = unit_n
    for index in range(1, DIODE_UNITS + 1):
        sizes[f"xmpdsgen{index}a"] = unit_n
        sizes[f"xmpdsgen{index}b"] = unit_n
        sizes[f"xmpdscas{index}"] = PMOS_CASCODE
    sizes["xmcpgen"] = NMOS_HALF
    for index in range(1, SENSE_STACKS + 1):
        sizes["xmsensesink" if index == 1 else f"xmsensesink{index}"] = SENSE_SINK

    # tail, fed from the fold bias through its own unit so that tail and fold keep their ratio
    sizes["xmtaildiode"] = TAIL_DIODE
    sizes["xmtail"] = (round(TAIL_DIODE[0] * TAIL_UNITS, 2), TAIL_DIODE[1])

    # small legs, the class-AB and NMOS cascode ones on a small reference of their own
    sizes["xmfgen"] = unit_n
    for index in range(1, 2 * SENSE_STACKS + 1):
        sizes["xmsense" if index == 1 else f"xmsense{index}"] = SENSE
    for name in ("xmfdiode", "xmcngen", "xmclasssrc", "xmmirrorsrc"):
        sizes[name] = PMOS_LEG

    # cascodes, their bias replicas and the diode's cascode
    for name in ["xmcpdiode", "xmtailcas"] + [f"xmpdcas{index}" for index in range(1, DIODE_UNITS + 1)]:
        sizes[name] = PMOS_CASCODE
    device, length, gmid = NMOS_CASCODE
    sizes["xmcndiode"] = (round(typical.width_for(device, length, gmid, IB), 2), length)
    for (device, length, gmid), names in ((FOLD_CASCODE_P, ("xmcasl", "xmcasr")),
                                          (FOLD_CASCODE_N, ("xmcnl", "xmcnr"))):
        cascode = (snap(typical.width_for(device, length, gmid, BRANCH_CURRENT), 0.5), length)
        for name in names:
            sizes[name] = cascode
    sizes["xmcpshift"] = PMOS_SHIFT
    sizes["xmcpshift2"] = PMOS_SHIFT_2
    sizes["xmcnshift1"] = NMOS_SHIFT
    sizes["xmcnshift2"] = NMOS_SHIFT

    # class-AB output stage
    for unit in range(1, FLOATING_UNITS + 1):
        sizes[f"xmfloatp{unit}"] = STACK
        sizes[f"xmfloatn{unit}"] = STACK
    sizes["xmstackp"] = STACK
    sizes["xmstackn"] = STACK
    sizes["xmreplp"] = REPLICA
    sizes["xmrepln"] = REPLICA_N
    sizes["xmoutp"] = (round(REPLICA[0] * OUTPUT_RATIO, 2), REPLICA[1])
    sizes["xmoutn"] = (round(REPLICA_N[0] * OUTPUT_RATIO, 2), REPLICA_N[1])

    # compensation
    sizes["xccp"] = (MILLER_P, MILLER_P)
    sizes["xccn"] = (MILLER_N, MILLER_N)

    # start-up, clamps and power-down
    sizes["xmkick"] = KICK
    sizes["xmvcpkick"] = CASCODE_KICK
    sizes["xmkicken"] = KICK_ENABLE
    sizes["xmkickinv"] = KICK_INVERTER
    for name in ("xmstartbn", "xmstartbp", "xmstartn", "xmstartp"):
        sizes[name] = START_BUFFER
    sizes["xmkicksink"] = unit_n
    sizes["xmkicksink2"] = unit_n
    sizes["xmmirrorsense"] = MIRROR_SENSE
    sizes["xmmirrorkick"] = MIRROR_KICK
    sizes["xmclampl"] = CLAMP
    sizes["xmclampr"] = CLAMP
    for name in ("xpdib", "xpdmirror", "xpdclassn", "xpdvbp", "xpdvbpf", "xpdvcp", "xpdclassp", "xpdkick",
                 "xpdkickm", "xpdfoldl", "xpdfoldr", "xpdloadl", "xpdloadr"):
        sizes[name] = SWITCH
    sizes["xpdgatep"] = SLOW_SWITCH
    sizes["xpdgaten"] = SLOW_SWITCH
    return sizes


def budget(tables):
    """each matched pair's input-referred sigma in mV at the typical corner, from the sizes above

    With the pair held at its width limit the three give about 0.30 mV against the 0.285 mV design
    target; the 30-sample ctia_offset row reads 0.340 mV against its 0.38 mV limit (schematic).
    """
    typical = tables["tt"]
    sizes = size(tables)
    pair_w, pair_l = sizes["xminn"]
    pair_gm = gm_over_id(typical, "nfet_01v8_lvt", pair_w, pair_l, PAIR_CURRENT) * PAIR_CURRENT
    fold_w, fold_l = sizes["xmsrcl1"]
    load_w, load_l = sizes["xmloadl1"]
    return {
        "pair": 1e3 * input_sigma(typical, "nfet_01v8_lvt", pair_w, pair_l, PAIR_CURRENT, pair_gm),
        "fold": 1e3 * input_sigma(typical, "pfet_01v8", fold_w, FOLD_SERIES * fold_l, FOLD_CURRENT, pair_gm),
        "load": 1e3 * input_sigma(typical, "nfet_01v8", load_w, LOAD_SERIES * load_l, BRANCH_CURRENT, pair_gm),
    }
