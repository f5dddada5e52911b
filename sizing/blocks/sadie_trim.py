"""sadie_trim device sizes"""

import math

from gmid_tables import mirror_area

REFERENCE_CURRENT = 1.0e-6
REFERENCE_UNITS = 24
UNIT_CURRENT = REFERENCE_CURRENT / REFERENCE_UNITS

# A half unit carries 0.557 of a unit in the kit's models at tt, not 0.5, so the LSB of 1/16 half
# unit is set against 13 fixed units, which puts it at 0.5 % of the code-16 current.
FIXED_UNITS = 13
BIAS_CURRENT = 250e-9
BIAS_LENGTH = 8.0
CASCODE_LENGTH = 2.0
GMID_CASCODE = 16
GMID_UNIT = 16

# The bits are built from a half unit of twice the unit's length, so the unit may be at most 8 um long.
UNIT_LENGTH = 8.0
HALF_LENGTH = 2 * UNIT_LENGTH

# gain budget share of the trim ratio, sigma of output against reference
SIGMA_RATIO = 0.012

# bit k: half units in series (weights 1/2, 1/4, 1/8 unit) or in parallel (weights 1/2, 1 unit)
SERIES_HALVES = {0: 8, 1: 4, 2: 2, 3: 1, 4: 1}
PARALLEL_HALVES = {0: 1, 1: 1, 2: 1, 3: 1, 4: 2}


def half_names():
    names = []
    for bit in range(5):
        for branch in range(PARALLEL_HALVES[bit]):
            for stage in range(SERIES_HALVES[bit]):
                names.append(f"xb{bit}_{branch}{stage}")
    return names


def size(tables):
    table = tables["tt"]
    sizes = {}

    # mirror unit, 42 nA, and the half unit of the bits
    unit = table.drawn_width("nfet_01v8", UNIT_LENGTH, GMID_UNIT, UNIT_CURRENT)
    for i in range(1, REFERENCE_UNITS + 1):
        sizes[f"xr{i:02d}"] = (unit, UNIT_LENGTH)
    for i in range(1, FIXED_UNITS + 1):
        sizes[f"xf{i:02d}"] = (unit, UNIT_LENGTH)
    for name in half_names():
        sizes[name] = (unit, HALF_LENGTH)

    # the drawn unit must meet the ratio budget at the gm/ID it runs at
    pair_sigma = math.sqrt(mirror_area("nfet_01v8", GMID_UNIT, 1.0) / (unit * UNIT_LENGTH))
    ratio_sigma = pair_sigma / math.sqrt(2) * math.sqrt(1 / REFERENCE_UNITS + 1 / FIXED_UNITS)
    if ratio_sigma > SIGMA_RATIO:
        raise ValueError(f"trim ratio sigma {100 * ratio_sigma:.2f} % over its budget")

    # one cascode on each side
    cascode = table.drawn_width("nfet_01v8", CASCODE_LENGTH, GMID_CASCODE, REFERENCE_CURRENT)
    sizes["xcr"] = (cascode, CASCODE_LENGTH)
    sizes["xco"] = (cascode, CASCODE_LENGTH)

    # ib diode of two units in series sets the cascode gate
    bias = table.drawn_width("nfet_01v8", BIAS_LENGTH, 10, BIAS_CURRENT)
    sizes["xib1"] = (bias, BIAS_LENGTH)
    sizes["xib2"] = (bias, BIAS_LENGTH)
    return sizes
