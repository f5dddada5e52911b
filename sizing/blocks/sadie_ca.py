"""Control amplifier sizes"""

import math

import numpy as np

from gmid_tables import mirror_area, offset_area

IB = 0.25e-6
TAIL = 6 * IB
TOP = 4 * IB
FOLD = TOP - TAIL / 2
OUTPUT_RATIO = 4
WMIN = 0.42
SWITCH = (0.42, 0.15)
SLOW_INVERTER = (0.42, 2.0)
SHIFT = (0.42, 16.0)
SWITCHES = ["xoffib", "xoffbp", "xoffcp", "xoffcl", "xoffcn", "xoffgp", "xoffgn", "xoffready", "xoffcasn",
            "xbufn", "xbufp", "xtiepn", "xtiepp", "xtienn", "xtienp"]

# Input-referred offset budget (sigma) and its shares. A smaller share for the pair would need more
# gate area, which brings the pair's transit frequency down towards the control loop's crossover.
OFFSET = 0.30e-3
PAIR_SHARE = 0.175e-3
TOP_SHARE = 0.185e-3
LOAD_SHARE = 0.10e-3
CASCODE_SHARE = 0.05e-3

# At half the longest length the pair keeps a higher W/L, gm/ID and transit frequency for its area.
PAIR_LENGTH = 8.0

# The models reject longer devices at ss, and the tables stop at 8 um.
LONGEST = 16.0
TABLE_LENGTH = 8.0
GMID_GRID = np.arange(6.0, 24.0, 0.05)
CASCODE_LENGTHS = [1.0, 2.0, 4.0]


def snap(width):
    return round(max(width, WMIN), 2)


def fingers(sizes, name, count, width, length):
    # Ratios are set by repeating one unit, because the kit's width bins break ratioed widths.
    for index in range(1, count + 1):
        sizes[f"{name}{index}"] = (width, length)


def gmid_at(table, device, length, density):
    """gm/ID of a device running at a given current per um of width"""
    grid = np.arange(8.0, 30.0, 0.05)
    densities = np.array([table.current_density(device, length, gmid) for gmid in grid])
    return float(np.interp(-density, -densities, grid))


def long_width(table, device, gmid, current, length=LONGEST):
    # At a fixed gm/ID the current density of a long device falls as 1/L.
    return table.width_for(device, TABLE_LENGTH, gmid, current) * length / TABLE_LENGTH


def long_gds(table, device, gmid, width, length=LONGEST):
    # At a fixed gm/ID and current, doubling L doubles W and the Early voltage.
    per_width = table.at_gmid(device, TABLE_LENGTH, gmid, "gds") / table.width
    return per_width * width * (TABLE_LENGTH / length) ** 2


def matched_source(table, device, units, current, sigma_ratio):
    """unit width at LONGEST whose side of `units` meets sigma_ratio, at the lowest gm/ID that does"""
    for gmid in GMID_GRID:
        width = long_width(table, device, gmid, current)
        if units * width * LONGEST >= mirror_area(device, gmid, sigma_ratio):
            return snap(width), gmid
    raise ValueError(f"{device}: no gm/ID below {GMID_GRID[-1]:.0f} meets {100 * sigma_ratio:.2f}%")


def size(tables):
    tt = tables["tt"]
    sizes = {}
    assert math.hypot(PAIR_SHARE, TOP_SHARE, LOAD_SHARE, CASCODE_SHARE) <= OFFSET

    # input pair, weak inversion, area for its offset share
    pair_gmid = 24.5
    for _ in range(3):
        pair = snap(mirror_area("nfet_01v8_lvt", pair_gmid, PAIR_SHARE * pair_gmid) / PAIR_LENGTH)
        pair_gmid = gmid_at(tt, "nfet_01v8_lvt", TABLE_LENGTH, TAIL / 2 / pair * PAIR_LENGTH / TABLE_LENGTH)
    sizes["xinn"] = (pair, PAIR_LENGTH)
    sizes["xinp"] = (pair, PAIR_LENGTH)
    pair_gm = pair_gmid * TAIL / 2

    # bias diode, its NMOS copies and the tail
    unit_n = snap(tt.width_for("nfet_01v8", 4.0, 17, IB))
    for name in ["xbias", "xprefsink", "xfoldsink", "xcassink", "xstackpsink", "xtaildiode"]:
        sizes[name] = (unit_n, 4.0)
    fingers(sizes, "xtail", round(TAIL / IB), unit_n, 4.0)

    # small PMOS reference, fast at wake-up
    unit_p = snap(tt.width_for("pfet_01v8", 8.0, 8, IB))
    for name in ["xpref", "xstacknsrc", "xcasnsrc"]:
        sizes[name] = (unit_p, 8.0)

    # folding sources and their copies; a source's current error reaches the input through gm_top/gm_pair
    unit_fold, top_gmid = matched_source(tt, "pfet_01v8", round(TOP / IB), IB, TOP_SHARE * pair_gm / TOP)
    for name in ["xfoldref", "xtailsrc", "xreadysrc"]:
        sizes[name] = (unit_fold, LONGEST)
    fingers(sizes, "xtopn", round(TOP / IB), unit_fold, LONGEST)
    fingers(sizes, "xtopp", round(TOP / IB), unit_fold, LONGEST)

    # PMOS cascodes and their bias stack
    # A cascode's threshold moves its fold node, which the pair's and sources' gds turn into current.
    fold_gds = (long_gds(tt, "nfet_01v8_lvt", pair_gmid, pair, PAIR_LENGTH)
                + round(TOP / IB) * long_gds(tt, "pfet_01v8", top_gmid, unit_fold))
    cascode_area = offset_area("pfet_01v8_lvt", CASCODE_SHARE * pair_gm / fold_gds)
    for cascode_length in CASCODE_LENGTHS:
        cascode = snap(tt.width_for("pfet_01v8_lvt", cascode_length, 14, FOLD))
        if cascode * cascode_length >= cascode_area:
            break
    else:
        raise ValueError(f"cascodes need {cascode_area:.1f} um2, beyond L = {CASCODE_LENGTHS[-1]:g}")
    for name in ["xcasn", "xcasp", "xcasbias"]:
        sizes[name] = (cascode, cascode_length)
    sizes["xcasdrop"] = (snap(tt.width_for("pfet_01v8_lvt", 1.0, 13, IB)), 1.0)

    # NMOS mirror load, same rule as the folding sources
    load, _ = matched_source(tt, "nfet_01v8", 1, FOLD, LOAD_SHARE * pair_gm / FOLD)
    sizes["xloadn"] = (load, LONGEST)
    sizes["xloadp"] = (load, LONGEST)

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
