"""sadie_trim device sizes"""

import math

from gmid_tables import mirror_area

REFERENCE_CURRENT = 1.0e-6
REFERENCE_UNITS = 20
UNIT_CURRENT = REFERENCE_CURRENT / REFERENCE_UNITS

# A pair of units in series carries 0.485 of a unit in the kit's models at tt, not 0.5, so the
# LSB of 1/16 of two such pairs is set against 11 fixed units, not 11.5, which puts it at 0.5 %
# of the code-16 current.
FIXED_UNITS = 11
BIAS_CURRENT = 250e-9
BIAS_LENGTH = 8.0
CASCODE_LENGTH = 2.0
GMID_CASCODE = 16
GMID_UNIT = 16

# The unit is the table's 8 um device at twice its width and length: the same current density
# at four times the area, at the kit's longest length.
TABLE_LENGTH = 8.0
UNIT_LENGTH = 2 * TABLE_LENGTH

# gain budget share of the trim ratio, sigma of output against reference
SIGMA_RATIO = 0.012

# sigma of each major carry step in LSB; the code nearest the target stays within 0.3 % of it
# only while no step is wider than 1.2 LSB
SIGMA_CARRY = 0.1

# bits 0 to 2 are units in series (1/16, 1/8, 1/4 unit); t3 and t4 select one, two or three
# major segments of a series pair each (1/2 unit, 8 LSB)
BIT_SERIES = {0: 16, 1: 8, 2: 4}
SEGMENTS = 3
SEGMENT_SERIES = 2
LSB_PER_SEGMENT = 8


def stack_names():
    names = []
    for bit, series in BIT_SERIES.items():
        names += [f"xb{bit}_{stage:02d}" for stage in range(series)]
    for segment in range(1, SEGMENTS + 1):
        names += [f"xm{segment}_{stage:02d}" for stage in range(SEGMENT_SERIES)]
    return names


def carry_spread(pair_sigma):
    """sigma of a major carry step in LSB: one segment against the low bits

    A stack of n units in series is taken as one device of n times the area.
    """
    segment = 1 / SEGMENT_SERIES
    variance = (segment * pair_sigma) ** 2 / (2 * SEGMENT_SERIES)
    for series in BIT_SERIES.values():
        variance += (pair_sigma / series) ** 2 / (2 * series)
    return math.sqrt(variance) / (segment / LSB_PER_SEGMENT)


def size(tables):
    table = tables["tt"]
    sizes = {}

    # mirror unit, 50 nA, used alone and in series stacks
    unit = 2 * table.drawn_width("nfet_01v8", TABLE_LENGTH, GMID_UNIT, UNIT_CURRENT)
    for i in range(1, REFERENCE_UNITS + 1):
        sizes[f"xr{i:02d}"] = (unit, UNIT_LENGTH)
    for i in range(1, FIXED_UNITS + 1):
        sizes[f"xf{i:02d}"] = (unit, UNIT_LENGTH)
    for name in stack_names():
        sizes[name] = (unit, UNIT_LENGTH)

    # the drawn unit must meet the ratio and carry budgets at the gm/ID it runs at
    pair_sigma = math.sqrt(mirror_area("nfet_01v8", GMID_UNIT, 1.0) / (unit * UNIT_LENGTH))
    ratio_sigma = pair_sigma / math.sqrt(2) * math.sqrt(1 / REFERENCE_UNITS + 1 / FIXED_UNITS)
    if ratio_sigma > SIGMA_RATIO:
        raise ValueError(f"trim ratio sigma {100 * ratio_sigma:.2f} % over its budget")
    carry_sigma = carry_spread(pair_sigma)
    if carry_sigma > SIGMA_CARRY:
        raise ValueError(f"major carry sigma {carry_sigma:.3f} LSB over its budget")

    # one cascode on each side
    cascode = table.drawn_width("nfet_01v8", CASCODE_LENGTH, GMID_CASCODE, REFERENCE_CURRENT)
    sizes["xcr"] = (cascode, CASCODE_LENGTH)
    sizes["xco"] = (cascode, CASCODE_LENGTH)

    # ib diode of two units in series sets the cascode gate
    bias = table.drawn_width("nfet_01v8", BIAS_LENGTH, 10, BIAS_CURRENT)
    sizes["xib1"] = (bias, BIAS_LENGTH)
    sizes["xib2"] = (bias, BIAS_LENGTH)
    return sizes
