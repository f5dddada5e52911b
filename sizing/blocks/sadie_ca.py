"""Control amplifier sizes"""

import math

import numpy as np

from gmid_tables import mirror_area, offset_area

IB = 0.25e-6
TAIL = 12 * IB
TOP = 7 * IB
FOLD = TOP - TAIL / 2
OUTPUT_RATIO = 6
WMIN = 0.42
SWITCH = (0.42, 0.15)
SLOW_INVERTER = (0.42, 2.0)
SHIFT = (0.42, 16.0)
SWITCHES = ["xoffib", "xoffbp", "xoffcp", "xoffcl", "xoffcn", "xoffgp", "xoffgn", "xoffready", "xoffcasn",
            "xbufn", "xbufp", "xtiepn", "xtiepp", "xtienn", "xtienp"]

# Input-referred offset shares (sigma). The pair runs at twice the current of a pair sized for gm/ID
# alone, so the folding sources' and loads' errors are divided by twice the gm.
OFFSET = 0.40e-3
PAIR_SHARE = 0.30e-3
TOP_SHARE = 0.22e-3
LOAD_SHARE = 0.12e-3
PAIR_LENGTH = 8.0

# The models reject longer devices at ss, and the tables stop at 8 um.
LONGEST = 16.0
TABLE_LENGTH = 8.0
TOP_GMID = 8
LOAD_WIDTH = 0.84


def snap(width):
    return round(max(width, WMIN), 2)


def fingers(sizes, name, count, width, length):
    # Ratios are set by repeating one unit, because the kit's width bins break ratioed widths.
    for index in range(1, count + 1):
        sizes[f"{name}{index}"] = (width, length)


def gmid_at(table, device, length, density):
    """gm/ID of a device running at a given current per um of width"""
    grid = np.arange(4.0, 30.0, 0.05)
    densities = np.array([table.current_density(device, length, gmid) for gmid in grid])
    return float(np.interp(-density, -densities, grid))


def size(tables):
    tt = tables["tt"]
    sizes = {}
    assert math.hypot(PAIR_SHARE, TOP_SHARE, LOAD_SHARE) <= OFFSET

    # input pair, weak inversion, area for its offset share
    pair = snap(offset_area("nfet_01v8_lvt", PAIR_SHARE) / PAIR_LENGTH)
    sizes["xinn"] = (pair, PAIR_LENGTH)
    sizes["xinp"] = (pair, PAIR_LENGTH)
    pair_gmid = gmid_at(tt, "nfet_01v8_lvt", TABLE_LENGTH, TAIL / 2 / pair * PAIR_LENGTH / TABLE_LENGTH)
    pair_gm = pair_gmid * TAIL / 2

    # bias diode, its NMOS copies and the tail
    unit_n = snap(tt.width_for("nfet_01v8", 4.0, 17, IB))
    for name in ["xbias", "xprefsink", "xcassink", "xstackpsink"]:
        sizes[name] = (unit_n, 4.0)
    fingers(sizes, "xtail", round(TAIL / IB), unit_n, 4.0)

    # PMOS reference and folding sources, the gm/ID 8 unit drawn twice as long
    # In strong inversion a source's share falls as 1/L whatever its width, so the longer unit halves
    # the share at the same gate area, and the small area keeps the bias node fast at wake-up.
    unit_p = snap(tt.width_for("pfet_01v8", TABLE_LENGTH, TOP_GMID, IB))
    top_gmid = gmid_at(tt, "pfet_01v8", TABLE_LENGTH, IB / unit_p * LONGEST / TABLE_LENGTH)
    top_area = round(TOP / IB) * unit_p * LONGEST
    assert top_area >= 0.9 * mirror_area("pfet_01v8", top_gmid, TOP_SHARE * pair_gm / TOP)
    for name in ["xpref", "xstacknsrc", "xreadysrc", "xcasnsrc"]:
        sizes[name] = (unit_p, LONGEST)
    fingers(sizes, "xtopn", round(TOP / IB), unit_p, LONGEST)
    fingers(sizes, "xtopp", round(TOP / IB), unit_p, LONGEST)

    # PMOS cascodes and their bias stack
    cascode = snap(tt.width_for("pfet_01v8_lvt", 1.0, 14, FOLD))
    for name in ["xcasn", "xcasp", "xcasbias"]:
        sizes[name] = (cascode, 1.0)
    sizes["xcasdrop"] = (snap(tt.width_for("pfet_01v8_lvt", 1.0, 13, IB)), 1.0)

    # NMOS mirror load, strong inversion and long, so its gm and offset share stay low
    # In strong inversion the share falls as 1/L whatever the width, so the width stays small to keep
    # the mirror pole far above the loop's crossover.
    load_gmid = gmid_at(tt, "nfet_01v8", TABLE_LENGTH, FOLD / LOAD_WIDTH * LONGEST / TABLE_LENGTH)
    assert LOAD_WIDTH * LONGEST >= 0.9 * mirror_area("nfet_01v8", load_gmid, LOAD_SHARE * pair_gm / FOLD)
    sizes["xloadn"] = (LOAD_WIDTH, LONGEST)
    sizes["xloadp"] = (LOAD_WIDTH, LONGEST)

    # load cascodes and their bias replica
    cascode_n = snap(tt.width_for("nfet_01v8", 2.0, 18, FOLD))
    for name in ["xcnn", "xcnp", "xcasndiode"]:
        sizes[name] = (cascode_n, 2.0)
    fingers(sizes, "xcasnshift", 2, *SHIFT)

    # class-AB replicas and output devices
    replica_p = snap(tt.width_for("pfet_01v8", 0.5, 14, IB))
    replica_n = snap(tt.width_for("nfet_01v8_lvt", 0.5, 18, IB))
    sizes["xreplp"] = (replica_p, 0.5)
    sizes["xrepln"] = (replica_n, 0.5)
    fingers(sizes, "xoutp", OUTPUT_RATIO, replica_p, 0.5)
    fingers(sizes, "xoutn", OUTPUT_RATIO, replica_n, 0.5)

    # floating class-AB pair, each device half of the output branch
    float_p = snap(tt.width_for("pfet_01v8_lvt", 1.0, 15, FOLD / 2))
    float_n = snap(tt.width_for("nfet_01v8_lvt", 1.0, 18, FOLD / 2))
    sizes["xfloatp"] = (float_p, 1.0)
    sizes["xfloatn"] = (float_n, 1.0)
    fingers(sizes, "xstackp", 2, float_p, 1.0)
    fingers(sizes, "xstackn", 2, float_n, 1.0)

    # power-down clamps, wake delay logic and gate ties
    for name in SWITCHES:
        sizes[name] = SWITCH
    for name in ["xinvn", "xinvp"]:
        sizes[name] = SLOW_INVERTER
    return sizes
