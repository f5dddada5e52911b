"""Control amplifier sizes"""

IB = 0.25e-6
TAIL = 6 * IB
TOP = 4 * IB
FOLD = TOP - TAIL / 2
OUTPUT_RATIO = 6
WMIN = 0.42
SWITCH = (0.42, 0.15)
SLOW_INVERTER = (0.42, 2.0)
SHIFT = (0.42, 16.0)
SWITCHES = ["xoffib", "xoffbp", "xoffcp", "xoffcl", "xoffcn", "xoffgp", "xoffgn", "xoffready", "xreadywait",
            "xoffcasn", "xbufn", "xbufp"]
# follower switches of the wake: LVT so that they conduct across the whole set-voltage range, the output
# switch wider because it carries the cell current in series with the counter electrode
WAKE_OUTPUT_N = (4.0, 0.15)
WAKE_OUTPUT_P = (4.0, 0.35)
WAKE_SENSE_N = (1.0, 0.15)
WAKE_SENSE_P = (1.0, 0.35)


def snap(width):
    return round(max(width, WMIN), 2)


def fingers(sizes, name, count, width, length):
    # Ratios are set by repeating one unit, because the kit's width bins break ratioed widths.
    for index in range(1, count + 1):
        sizes[f"{name}{index}"] = (width, length)


def size(tables):
    tt = tables["tt"]
    sizes = {}

    # input pair, deep weak inversion and large area for offset
    pair = snap(tt.width_for("nfet_01v8_lvt", 4.0, 24.5, TAIL / 2))
    sizes["xinn"] = (pair, 4.0)
    sizes["xinp"] = (pair, 4.0)

    # bias diode and its NMOS copies
    unit_n = snap(tt.width_for("nfet_01v8", 4.0, 17, IB))
    for name in ["xbias", "xprefsink", "xcassink", "xstackpsink"]:
        sizes[name] = (unit_n, 4.0)
    fingers(sizes, "xtail", round(TAIL / IB), unit_n, 4.0)

    # PMOS reference and folding sources, long and strongly inverted for offset
    unit_p = snap(tt.width_for("pfet_01v8", 8.0, 8, IB))
    for name in ["xpref", "xstacknsrc", "xreadysrc", "xcasnsrc"]:
        sizes[name] = (unit_p, 8.0)
    fingers(sizes, "xtopn", round(TOP / IB), unit_p, 8.0)
    fingers(sizes, "xtopp", round(TOP / IB), unit_p, 8.0)

    # PMOS cascodes and their bias stack
    # 2 um long, so that the fold nodes do not follow the 0.37 V between the cascodes' drains
    cascode = snap(tt.width_for("pfet_01v8_lvt", 2.0, 14, FOLD))
    for name in ["xcasn", "xcasp", "xcasbias"]:
        sizes[name] = (cascode, 2.0)
    sizes["xcasdrop"] = (snap(tt.width_for("pfet_01v8_lvt", 1.0, 13, IB)), 1.0)

    # NMOS mirror load, low gm/ID for offset
    load = snap(tt.width_for("nfet_01v8", 8.0, 10, FOLD))
    sizes["xloadn"] = (load, 8.0)
    sizes["xloadp"] = (load, 8.0)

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

    # power-down clamps and wake delay logic
    for name in SWITCHES:
        sizes[name] = SWITCH

    # wake follower switches
    sizes["xswon"] = WAKE_OUTPUT_N
    sizes["xswop"] = WAKE_OUTPUT_P
    for name, size in (("xswin", WAKE_SENSE_N), ("xswip", WAKE_SENSE_P), ("xswfn", WAKE_SENSE_N), ("xswfp", WAKE_SENSE_P)):
        sizes[name] = size
    for name in ["xinvn", "xinvp"]:
        sizes[name] = SLOW_INVERTER
    return sizes
