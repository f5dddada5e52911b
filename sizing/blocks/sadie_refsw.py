"""sadie_refsw device sizes"""

import math

from gmid_tables import mirror_area

REFERENCE_CURRENT = 600e-9
BIAS_CURRENT = 250e-9
TABLE_LENGTH = 8.0
MAX_LENGTH = 16.0

# gain budget: pair sigma of the PMOS diode against a source unit, and of the two NMOS units
SIGMA_PMOS = 0.006
SIGMA_NMOS = 0.010
GMID_SOURCE = 12
GMID_SINK = 8

CASCODE_LENGTH = 0.5
# The source's cascode is 1 um long, because at 0.5 um its gain of about 17 let the source
# move 0.103% between E = 0 and +0.5 V at ss, 0 C, 1.7 V.
CASCODE_LENGTH_P = 1.0
GMID_CASCODE = 16
SWITCH = (0.42, 0.5)
SWAP_SWITCH_P = (1.0, 0.35)
BIAS_LENGTH = 16.0
GMID_BIAS_N = 5
GMID_BIAS_P = 6

PMOS_UNITS = ["xpd", "xpa", "xpb"]
NMOS_UNITS = ["xnc", "xnd"]
PMOS_CASCODES = ["xpdc", "xpkc", "xpwe", "xpdump"]
NMOS_CASCODES = ["xnkc", "xnwe", "xndump"]
SWAP_SWITCHES_P = ["xspa_src", "xspa_copy", "xspb_src", "xspb_copy"]
SWITCHES = [
    "xsnc_diode", "xsnc_sink", "xsnd_diode", "xsnd_sink",
    "xgpwe_up1", "xgpwe_up2", "xgpwe_on1", "xgpwe_on2",
    "xgpdump_up1", "xgpdump_up2", "xgpdump_on1", "xgpdump_on2",
    "xgnwe_dn1", "xgnwe_dn2", "xgnwe_on1", "xgnwe_on2",
    "xgndump_dn1", "xgndump_dn2", "xgndump_on1", "xgndump_on2",
    "xmp_p", "xmp_pc", "xmp_nc", "xmp_n",
    "xsl_p", "xsl_pc", "xsl_nc", "xsl_n",
    "xout_p", "xout_n", "xq_p", "xq_n", "xrst",
    "xtgs_n", "xtgs_p", "xtgp_n", "xtgp_p", "xnb_p", "xnb_n",
    "xpd_itrim", "xpd_vbp", "xpd_nd", "xpd_ib",
]


def unit(table, device, gmid, sigma):
    """width and length of a mirror unit whose pair ratio error is sigma at the given gm/ID"""
    area = mirror_area(device, gmid, sigma)
    aspect = table.width_for(device, TABLE_LENGTH, gmid, REFERENCE_CURRENT) / TABLE_LENGTH
    length = min(MAX_LENGTH, round(math.sqrt(area / aspect), 1))
    return round(max(0.42, aspect * length), 2), length


def size(tables):
    table = tables["tt"]
    sizes = {}

    # PMOS diode, source and copy units, one 600 nA unit each
    source = unit(table, "pfet_01v8", GMID_SOURCE, SIGMA_PMOS)
    for name in PMOS_UNITS:
        sizes[name] = source

    # NMOS diode and sink units
    sink = unit(table, "nfet_01v8", GMID_SINK, SIGMA_NMOS)
    for name in NMOS_UNITS:
        sizes[name] = sink

    # cascodes, the steering pair among them
    cascode_p = table.drawn_width("pfet_01v8_lvt", CASCODE_LENGTH_P, GMID_CASCODE, REFERENCE_CURRENT)
    cascode_n = table.drawn_width("nfet_01v8_lvt", CASCODE_LENGTH, GMID_CASCODE, REFERENCE_CURRENT)
    for name in PMOS_CASCODES:
        sizes[name] = (cascode_p, CASCODE_LENGTH_P)
    for name in NMOS_CASCODES:
        sizes[name] = (cascode_n, CASCODE_LENGTH)

    # swap and steering logic
    for name in SWITCHES:
        sizes[name] = SWITCH

    # The PMOS swap switches sit in the source's headroom, so they are wider and shorter.
    for name in SWAP_SWITCHES_P:
        sizes[name] = SWAP_SWITCH_P

    # vbn diode of two long units in series and its copy into the vbp diode
    bias_n = table.drawn_width("nfet_01v8", TABLE_LENGTH, GMID_BIAS_N, BIAS_CURRENT * TABLE_LENGTH / BIAS_LENGTH)
    for name in ["xnib1", "xnib2", "xnpb1", "xnpb2"]:
        sizes[name] = (bias_n, BIAS_LENGTH)
    sizes["xppb"] = (table.drawn_width("pfet_01v8_lvt", TABLE_LENGTH, GMID_BIAS_P, BIAS_CURRENT), TABLE_LENGTH)
    return sizes
