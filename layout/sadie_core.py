# SADIE core layout

import fnmatch
import math
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ["spice/sadie_core.spice", "spice/sadie_ctia_amp.spice",
            "spice/sadie_refsw.spice", "spice/sadie_trim.spice"]
TOP = "sadie_core"
OUTPUT = ROOT / "build" / "layout" / "sadie_core.gds"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
PIN_TEXTTYPE = 16

GRID = 0.005
DEVICE_GAP = 0.8
FLAVOUR_GAP = 1.4
RING_GAP = 0.7
TAP = 0.41
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.32
ROW_GAP = 1.5
WELL_GAP = 3.0
SPINE_PITCH = 1.0
SPINE_WIDTH = 0.4
RAIL_SPINE_WIDTH = 1.4
ROW_LENGTH = 160.0
# Wider devices are cut into fingers of at most this width, so that no diffusion lies 15 um or more
# from its row's taps (LU.2). Every finger is an instance of the extracted netlist, so the limit is kept
# near that bound, and every finger stays in the kit's widest width bin.
FINGER_WIDTH = 28.0

CINT_UNIT = 31.5
CINT_COLUMNS = 5
CAPM_GAP = 1.0

TRIM_UNITS = ["xtrim.xr*", "xtrim.xf*"]
TRIM_BITS = ["xtrim.xb0_*", "xtrim.xb1_*", "xtrim.xb2_*", "xtrim.xm1_*", "xtrim.xm2_*", "xtrim.xm3_*"]

# Placement table, rows from the bottom up. A segment is ("row", patterns),
# devices in netlist order, or ("cc", groups, fingers, rows, index), slice
# index of a common-centroid array over that many rows with dummies at its ends.
# A third entry names the body net of a PMOS row in a well of its own.
PLACEMENT = [
    ("n", [("cc", ["xref.xnc", "xref.xnd"], 2, 1, 0),
           ("row", ["xref.xsnc_diode", "xref.xsnd_sink", "xref.xsnc_sink", "xref.xsnd_diode"]),
           ("row", ["xref.xnkc"])]),
    ("n", [("row", ["xhn"]),
           ("cc", ["xamp.xminn", "xamp.xminp"], 4, 1, 0),
           ("row", ["xref.xnwe", "xref.xndump"])]),
    ("p", [("row", ["xhp"]),
           ("row", ["xref.xpwe", "xref.xpdump"]),
           ("row", ["xref.xspa_src", "xref.xspb_copy", "xref.xspa_copy", "xref.xspb_src"]),
           ("row", ["xref.xpdc", "xref.xpkc"])]),
    ("p", [("cc", ["xref.xpa", "xref.xpd", "xref.xpb"], 2, 1, 0)]),
    ("n", [("row", ["xamp.xmtaildiode", "xamp.xmtail"]),
           ("row", ["xamp.xmbias", "xamp.xmpgen*", "xamp.xmfgen", "xamp.xmclassgen", "xamp.xmcpgen",
                    "xamp.xmsensesink*", "xamp.xmpdsgen*"])]),
    ("n", [("cc", ["xamp.xmloadl*", "xamp.xmloadr*"], 1, 1, 0),
           ("cc", ["xamp.xmcnl", "xamp.xmcnr"], 1, 1, 0),
           ("row", ["xamp.xmcndiode", "xamp.xmcnshift*"]),
           ("row", ["xamp.xpdib", "xamp.xpdmirror", "xamp.xpdclassn", "xamp.xpdgaten", "xamp.xpdload*",
                    "xamp.xmkicken", "xamp.xpdkick*"]),
           ("row", ["xamp.xmkick", "xamp.xmvcpkick", "xamp.xmkicksink*", "xamp.xmstartbn", "xamp.xmstartn", "xamp.xmmirrorsense", "xamp.xmmirrorkick"])]),
    ("n", [("row", ["xamp.xmrepln", "xamp.xmoutn"]),
           ("row", ["xamp.xmstackn", "xamp.xmfloatn*", "xamp.xmclamp*"])]),
    ("p", [("cc", ["xamp.xmsrcl*", "xamp.xmsrcr*"], 3, 2, 0),
           ("row", ["xamp.xmpdiode[5-8]"])]),
    ("p", [("cc", ["xamp.xmsrcl*", "xamp.xmsrcr*"], 3, 2, 1),
           ("row", ["xamp.xmpdiode[1-4]", "xamp.xmtailsrc*"]),
           ("row", ["xamp.xmfdiode", "xamp.xmcngen", "xamp.xmclasssrc", "xamp.xmkickinv", "xamp.xmstartbp", "xamp.xmstartp",
                    "xamp.xmmirrorsrc"])]),
    ("p", [("cc", ["xamp.xmcasl", "xamp.xmcasr"], 1, 1, 0),
           ("row", ["xamp.xmpdcas*", "xamp.xmpdscas*", "xamp.xmtailcas", "xamp.xmcpdiode", "xamp.xmcpshift*"]),
           ("row", ["xamp.xmpds[0-9][ab]"]),
           ("row", ["xamp.xmreplp", "xamp.xmoutp"]),
           ("row", ["xamp.xmsense*"]),
           ("row", ["xamp.xpdvbp", "xamp.xpdvbpf", "xamp.xpdvcp", "xamp.xpdclassp", "xamp.xpdgatep",
                    "xamp.xpdfold*"])]),
    ("p", [("row", ["xamp.xmfloatp*"])], "xamp.gatep"),
    ("p", [("row", ["xamp.xmstackp"])], "xamp.stackp"),
    ("p", [("row", ["xref.xgp*", "xref.xmp_p", "xref.xmp_pc", "xref.xsl_p", "xref.xsl_pc",
                    "xref.xout_p", "xref.xq_p", "xref.xtg*_p", "xref.xnb_p", "xref.xpd_*"]),
           ("row", ["xref.xppb"])]),
    ("n", [("row", ["xref.xgn*", "xref.xmp_n*", "xref.xsl_n*", "xref.xout_n", "xref.xq_n",
                    "xref.xrst", "xref.xtg*_n", "xref.xnb_n", "xref.xpd_*"]),
           ("row", ["xref.xnib*", "xref.xnpb*"])]),
    ("n", [("row", ["xtrim.xsw_in", "xtrim.xcr", "xtrim.xco", "xtrim.xsw*"]),
           ("row", ["xtrim.xib*", "xtrim.xpd_*"])]),
    ("n", [("cc", TRIM_UNITS, 1, 3, 0)]),
    ("n", [("cc", TRIM_UNITS, 1, 3, 1)]),
    ("n", [("cc", TRIM_UNITS, 1, 3, 2)]),
    ("n", [("cc", TRIM_BITS, 1, 3, 0)]),
    ("n", [("cc", TRIM_BITS, 1, 3, 1)]),
    ("n", [("cc", TRIM_BITS, 1, 3, 2)]),
]

RAIL = {"n": "vssa", "p": "vdda"}


def snap(value):
    return round(value / GRID) * GRID


def snap_down(value):
    return math.floor(value / GRID + 1e-6) * GRID


# Netlist reading

def read_subcircuits(paths):
    subcircuits = {}
    for path in paths:
        lines = []
        for raw in (ROOT / path).read_text().splitlines():
            line = raw.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
                continue
            lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            key = words[0].lower()
            if key == ".subckt":
                current = {"ports": [w.lower() for w in words[2:]], "elements": []}
                subcircuits[words[1].lower()] = current
            elif key == ".ends":
                current = None
            elif current is not None and key.startswith("x"):
                nodes = [w.lower() for w in words[1:] if "=" not in w]
                params = {}
                for word in words[1:]:
                    if "=" in word:
                        name, value = word.split("=", 1)
                        params[name.lower()] = value
                current["elements"].append((key, nodes[:-1], nodes[-1], params))
    return subcircuits


def flatten(subcircuits, name, prefix, netmap, devices):
    for instance, nodes, model, params in subcircuits[name]["elements"]:
        nets = [netmap.get(node, prefix + node) for node in nodes]
        if model in subcircuits:
            inner = dict(zip(subcircuits[model]["ports"], nets))
            flatten(subcircuits, model, prefix + instance + ".", inner, devices)
            continue
        device = {"name": prefix + instance, "model": model,
                  "w": float(params["w"]), "l": float(params["l"]),
                  "m": int(float(params.get("m", 1)))}
        if "cap_mim" in model:
            device.update(kind="mim", top=nets[0], bottom=nets[1])
        elif "fet" in model:
            device.update(kind=model.split("__")[1][0], d=nets[0], g=nets[1], s=nets[2], b=nets[3])
        else:
            sys.exit(f"{device['name']}: no layout for model {model}")
        devices.append(device)


# Placement

# Spread each group's labels evenly along one sequence.
def spread(groups):
    keyed = []
    for label, count in groups:
        keyed += [((index + 0.5) / count, label) for index in range(count)]
    return [label for _, label in sorted(keyed, key=lambda item: (item[0], item[1]))]


# Cut a palindrome of labels into rows, so that the array is point symmetric.
# A None slot is a fill dummy.
def centroid_slots(counts, rows):
    total = sum(counts.values())
    length = math.ceil(total / rows)
    fill = length * rows - total
    half = spread([(label, count // 2) for label, count in counts.items() if count >= 2])
    singles = [label for label, count in counts.items() if count % 2]
    middle = singles[:len(singles) // 2] + [None] * (fill % 2) + singles[len(singles) // 2:]
    edge = [None] * (fill // 2)
    sequence = edge + half + middle + half[::-1] + edge
    return [sequence[row * length:(row + 1) * length] for row in range(rows)]


def finger(device, count):
    count = max(count, math.ceil(device["w"] / FINGER_WIDTH - 1e-6))
    width = snap(device["w"] / count)
    if count > 1 and (width < 0.42 or abs(width * count - device["w"]) > 0.005 * device["w"]):
        return finger(device, 1)
    return [dict(device, w=width) for _ in range(count * device["m"])]


def dummy(template, rail):
    return dict(template, name="dummy", d=rail, g=rail, s=rail, b=rail)


def expand(patterns, free, kind):
    matched = []
    for pattern in patterns:
        hits = [d for d in free if d["kind"] == kind and fnmatch.fnmatchcase(d["name"], pattern)
                and d not in matched]
        if not hits:
            print(f"  placement: no device matches {pattern}")
        matched += hits
    return matched


def place_segment(segment, free, kind, arrays):
    if segment[0] == "row":
        devices = expand(segment[1], free, kind)
        for device in devices:
            free.remove(device)
        return [f for device in devices for f in finger(device, 1)]
    _, patterns, fingers, rows, index = segment
    key = tuple(patterns)
    if key not in arrays:
        groups = {}
        for number, pattern in enumerate(patterns):
            members = expand([pattern], free, kind)
            for device in members:
                free.remove(device)
            items = [f for device in members for f in finger(device, fingers)]
            if items:
                groups[number] = items
        slots = centroid_slots({label: len(items) for label, items in groups.items()}, rows)
        queues = {label: list(items) for label, items in groups.items()}
        template = next(iter(groups.values()))[0] if groups else None
        arrays[key] = []
        for row in slots:
            items = [queues[label].pop(0) if label is not None else dummy(template, RAIL[kind])
                     for label in row]
            if items:
                items = [dummy(items[0], RAIL[kind])] + items + [dummy(items[-1], RAIL[kind])]
            arrays[key].append(items)
    return arrays[key][index]


def leftover_rows(free):
    rows = []
    for kind in ("n", "p"):
        devices = [d for d in free if d.get("kind") == kind]
        while devices:
            length, chunk = 0.0, []
            while devices and length < ROW_LENGTH:
                device = devices.pop(0)
                chunk.append(device)
                length += device["l"] + 2.0
            noun = "device" if len(chunk) == 1 else "devices"
            print(f"  placement: {len(chunk)} {noun} not in the table go to an extra {kind} row")
            rows.append((kind, [[f for device in chunk for f in finger(device, 1)]]))
    return rows


# Device geometry

# Short gates get longer source and drain, so that the stubs and their via pads
# clear the gate pad by the met1 spacing.
def sd_offset(length):
    return max(0.145, snap(0.47 - length / 2))


def contact_rows(span):
    count = max(1, int((span - 0.12 - 0.17) / 0.38 + 1e-6) + 1)
    start = snap_down((span - (count - 1) * 0.38 - 0.17) / 2)
    return [start + index * 0.38 for index in range(count)]


class Block:
    def __init__(self):
        self.cell = gdstk.Cell(TOP)

    def rect(self, layer, x0, y0, x1, y1):
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=number, datatype=datatype))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    # Draw one finger, gate's left edge at x, diffusion from y up.
    def mos(self, device, x, y):
        w, l = device["w"], device["l"]
        offset = sd_offset(l)
        reach = offset + 0.145
        self.rect("diff", x - reach, y, x + l + reach, y + w)

        # draw the gate and its contact
        centre = x + l / 2
        top = y + w + (0.49 if l >= 0.33 else 0.16)
        self.rect("poly", x, y - 0.13, x + l, top)
        # Magic's licon.9 needs the gate contact 0.235 um from p diffusion.
        contact = y + w + 0.325
        if l < 0.33:
            self.square("poly", centre, contact, 0.33)
        self.square("licon", centre, contact, 0.17)
        self.square("npc", centre, contact, 0.37)
        self.square("li1", centre, contact, 0.33)
        self.square("mcon", centre, contact, 0.17)
        self.square("met1", centre, contact, 0.30)
        terminals = {"g": (centre, contact + 0.15, contact - 0.15)}

        # contact the source and drain
        rows = contact_rows(w)
        for name, column in (("s", x - offset), ("d", x + l + offset)):
            for row in rows:
                self.square("licon", column, y + row + 0.085, 0.17)
                self.square("mcon", column, y + row + 0.085, 0.17)
            self.rect("li1", column - 0.085, y + rows[0] - 0.1, column + 0.085, y + rows[-1] + 0.27)
            low, high = y + rows[0] - 0.06, y + rows[-1] + 0.23
            self.rect("met1", column - 0.115, low, column + 0.115, high)
            terminals[name] = (column, high, low)
        return terminals


# Row layout

class Row:
    def __init__(self, kind, segments, start, rail=None):
        self.kind = kind
        self.rail = rail or RAIL[kind]
        self.segments = [s for s in segments if s]
        self.places = []
        self.sides = []
        self.start = x = start
        for segment in self.segments:
            self.sides.append(x)
            x += TAP + RING_GAP
            previous = None
            for device in segment:
                if device["kind"] != kind:
                    sys.exit(f"{device['name']} is not a {kind}fet but sits in a {kind} row")
                if device["b"] != self.rail:
                    sys.exit(f"{device['name']}: body {device['b']} is not the rail {self.rail}")
                if previous is not None:
                    x += FLAVOUR_GAP if previous["model"] != device["model"] else DEVICE_GAP
                x += sd_offset(device["l"]) + 0.145
                self.places.append((device, x))
                x += device["l"] + sd_offset(device["l"]) + 0.145
                previous = device
            x += RING_GAP
        self.sides.append(x)
        self.end = x + TAP
        self.width = max(device["w"] for device, _ in self.places)
        self.ring = self.width + 0.8

        # send rail sources and drains down, the rest up to tracks
        self.terminals = []
        for number, (device, x) in enumerate(self.places):
            offset = sd_offset(device["l"])
            for name, tx in (("s", x - offset), ("g", x + device["l"] / 2),
                             ("d", x + device["l"] + offset)):
                net = device[name]
                down = name != "g" and net == self.rail
                self.terminals.append((net, snap(tx), name, number, down))

    def nets(self):
        return {net for net, _, _, _, down in self.terminals if not down}

    def assign_tracks(self, spines):
        spans = {}
        for net, x, _, _, down in self.terminals:
            if down:
                continue
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net in spans:
            if net in spines:
                low, high = spans[net]
                spans[net] = (min(low, spines[net]), max(high, spines[net]))
        ends = []
        self.tracks = {}
        for net, (low, high) in sorted(spans.items(), key=lambda item: item[1][0]):
            for index, end in enumerate(ends):
                if end + 1.0 < low:
                    break
            else:
                index = len(ends)
                ends.append(0)
            ends[index] = high
            self.tracks[net] = (index, low - 0.3, high + 0.3)
        self.height = 1.1 + self.ring + TAP + 0.66 + TRACK_PITCH * len(ends)

    def track_y(self, net):
        return self.y + self.ring + TAP + 0.66 + TRACK_PITCH * self.tracks[net][0]

    def draw(self, block, x0, reach, spine=None):
        y = self.y
        start, end = x0 + self.start, x0 + self.end
        tap_type = "psdm" if self.kind == "n" else "nsdm"
        diff_type = "nsdm" if self.kind == "n" else "psdm"

        # draw the rail and the guard ring
        rail_low, rail_high = y - 0.8, y - 0.8 + TAP
        top_low, top_high = y + self.ring, y + self.ring + TAP
        block.rect("tap", start, rail_low, end, rail_high)
        block.rect("tap", start, top_low, end, top_high)
        for side in self.sides:
            block.rect("tap", x0 + side, rail_low, x0 + side + TAP, top_high)
        block.rect(tap_type, start - 0.125, rail_low - 0.125, end + 0.125, rail_high + 0.125)
        block.rect(tap_type, start - 0.125, top_low - 0.125, end + 0.125, top_high + 0.125)
        for side in self.sides:
            block.rect(tap_type, x0 + side - 0.125, rail_low, x0 + side + TAP + 0.125, top_high)
        count = int((end - start - 0.6) / 0.38)
        for index in range(count):
            cx = start + 0.3 + 0.085 + index * 0.38
            block.square("licon", cx, rail_low + 0.205, 0.17)
            block.square("mcon", cx, rail_low + 0.205, 0.17)
            if start + 0.6 < cx < end - 0.6:
                block.square("licon", cx, top_low + 0.205, 0.17)
        block.rect("li1", start + 0.12, rail_low + 0.12, end - 0.12, rail_low + 0.29)
        block.rect("li1", start + 0.12, top_low + 0.12, end - 0.12, top_low + 0.29)
        # A well of its own is joined at its net's spine, wherever that falls.
        left, right = min(start, x0 + reach), end
        if spine is not None:
            left, right = min(left, x0 + spine - 1.0), max(right, x0 + spine + 1.0)
        block.rect("met1", left, rail_low - 0.3, right, rail_high)
        for side in self.sides:
            sx = x0 + side + 0.12
            block.rect("li1", sx, rail_low + 0.12, sx + 0.17, top_low + 0.29)
            ly = rail_high + 0.3
            while ly + 0.17 <= top_low - 0.3:
                block.rect("licon", sx, ly, sx + 0.17, ly + 0.17)
                ly += 0.38
        if self.kind == "p":
            block.rect("nwell", start - 0.5, rail_low - 0.5, end + 0.5, top_high + 0.5)

        # draw the devices and their implants
        placed = []
        for device, x in self.places:
            placed.append(block.mos(device, x0 + x, y))
        for segment_start, segment_end in zip(self.sides[:-1], self.sides[1:]):
            inside = [(d, x) for d, x in self.places if segment_start < x < segment_end]
            if not inside:
                continue
            left = min(x - sd_offset(d["l"]) - 0.145 for d, x in inside)
            right = max(x + d["l"] + sd_offset(d["l"]) + 0.145 for d, x in inside)
            height = max(d["w"] for d, _ in inside)
            block.rect(diff_type, x0 + left - 0.125, y - 0.125, x0 + right + 0.125, y + height + 0.125)
            lvt = [gdstk.rectangle((x0 + x - sd_offset(d["l"]) - 0.145 - 0.18, y - 0.18),
                                   (x0 + x + d["l"] + sd_offset(d["l"]) + 0.145 + 0.18,
                                    y + d["w"] + 0.18))
                   for d, x in inside if d["model"].endswith("_lvt")]
            if lvt:
                closed = gdstk.offset(gdstk.offset(lvt, 0.3), -0.3)
                for polygon in closed:
                    polygon.layer, polygon.datatype = LAYERS["lvtn"]
                    block.cell.add(polygon)

        # run the stubs to the rail and to the tracks
        for net, x, name, number, down in self.terminals:
            column, high, low = placed[number][name]
            if down:
                block.rect("met1", column - 0.115, rail_high - 0.05, column + 0.115, low + 0.01)
                continue
            ty = self.track_y(net)
            block.rect("met1", column - 0.115, high - 0.01, column + 0.115, ty)
            block.square("met1", column, ty, 0.32)
            block.square("via", column, ty, 0.15)

        # draw the tracks
        for net, (_, low, high) in self.tracks.items():
            ty = self.track_y(net)
            block.rect("met2", x0 + low, ty - TRACK_WIDTH / 2, x0 + high, ty + TRACK_WIDTH / 2)


# Spines

# Ports whose spines are placed after every other spine, wherever a column is free from the bottom edge to
# their highest row, so that adding one does not move the spines of the others. The CTIA's starting port
# in the first column after ib_ref moved most spines and the routing's couplings, and the core's offset
# current at tt went from -0.02 to -1.17 nA (offset_short deck without mismatch, extracted core).
LATE_PORTS = {"starting"}


def port_columns(ports):
    columns, column = {}, 1
    for net in [net for net in ports if net not in LATE_PORTS]:
        wide = net in RAIL.values()
        columns[net] = (column, wide)
        column += 3 if wide else 2
    return columns


def assign_spines(rows, ports, extra):
    rows_of = {}
    for index, row in enumerate(rows):
        for net in row.nets() | {row.rail}:
            rows_of.setdefault(net, set()).add(index)
    wanted = [net for net, found in rows_of.items()
              if len(found) > 1 or net in ports or net in extra]
    columns = {}
    spines = {}

    def free(column, low, high, wide):
        for c in range(column - 1, column + (3 if wide else 2)):
            for other_low, other_high in columns.get(c, []):
                if low <= other_high and other_low <= high:
                    return False
        return True

    def take(column, low, high, wide):
        for c in ([column, column + 1] if wide else [column]):
            columns.setdefault(c, []).append((low, high))

    # place the port spines in the subcircuit's order
    for net, (column, wide) in port_columns(ports).items():
        take(column, -1, max(rows_of.get(net, {0})), wide)
        spines[net] = column * SPINE_PITCH + (SPINE_PITCH / 2 if wide else 0)

    # place the other spines near the median of their terminals, the late ports last from the bottom edge
    late = [net for net in ports if net in LATE_PORTS]
    for net in sorted(set(wanted) - set(ports)) + late:
        found = rows_of[net]
        low, high = (-1 if net in late else min(found)), max(found)
        xs = [x for index in found for n, x, _, _, _ in rows[index].terminals if n == net]
        target = int(round(sorted(xs)[len(xs) // 2] / SPINE_PITCH))
        for step in range(0, 1000):
            choice = target + (step + 1) // 2 * (1 if step % 2 else -1)
            if choice >= 1 and free(choice, low, high, False):
                break
        take(choice, low, high, False)
        spines[net] = choice * SPINE_PITCH
    return spines, rows_of


# Capacitors

def draw_capacitors(block, units, others):
    pitch = CINT_UNIT + CAPM_GAP
    columns = CINT_COLUMNS
    lines = math.ceil(len(units) / columns)
    base = 5.0
    capm = []
    for number, unit in enumerate(units):
        if unit["w"] != CINT_UNIT or unit["l"] != CINT_UNIT:
            sys.exit(f"{unit['name']}: Cint unit is {unit['w']} x {unit['l']}, not {CINT_UNIT}")
        column, line = number % columns, number // columns
        x, y = 0.14 + column * pitch, base + line * pitch
        capm.append((x, y, x + CINT_UNIT, y + CINT_UNIT))
    array_right = 0.14 + columns * pitch - CAPM_GAP
    array_top = base + lines * pitch - CAPM_GAP
    plate_right = array_right + 0.14

    # stack the Miller capacitors on the same plate, above the array, in the order given
    extra = []
    x = plate_right - 0.14
    y = array_top + CAPM_GAP
    for other in others:
        size_x, size_y = other["w"], other["l"]
        extra.append((other, (x - size_x, y, x, y + size_y)))
        y += size_y + CAPM_GAP + 2.0
    plate_top = max([array_top] + [box[3] for _, box in extra]) + 0.14
    block.rect("met3", 0, 0.5, plate_right, plate_top)

    def plates(box):
        x0, y0, x1, y1 = box
        block.rect("capm", *box)
        block.rect("met4", x0 + 0.2, y0 + 0.2, x1 - 0.2, y1 - 0.2)
        count_x = int((x1 - x0 - 0.8) / 1.2) + 1
        count_y = int((y1 - y0 - 0.8) / 1.2) + 1
        start_x = snap_down(x0 + (x1 - x0 - (count_x - 1) * 1.2) / 2)
        start_y = snap_down(y0 + (y1 - y0 - (count_y - 1) * 1.2) / 2)
        for i in range(count_x):
            for j in range(count_y):
                block.square("via3", start_x + i * 1.2, start_y + j * 1.2, 0.2)

    for box in capm:
        plates(box)

    # join the top plates on we
    for number, box in enumerate(capm):
        column, line = number % columns, number // columns
        x0, y0, x1, y1 = box
        cy, cx = (y0 + y1) / 2, (x0 + x1) / 2
        if column + 1 < columns and number + 1 < len(capm):
            block.rect("met4", x1 - 1, cy - 2, x1 + CAPM_GAP + 1, cy + 2)
        if number + columns < len(capm):
            block.rect("met4", cx - 2, y1 - 1, cx + 2, y1 + CAPM_GAP + 1)
    east = [box for number, box in enumerate(capm)
            if number % columns == columns - 1 or number == len(capm) - 1]
    bus_low, bus_high = min(b[1] for b in east) + 0.2, max(b[3] for b in east) - 0.2
    block.rect("met4", array_right - 1.0, bus_low, plate_right + 2.5, bus_high)

    for other, box in extra:
        plates(box)

    # contact the bottom plate below the array
    for i in range(8):
        for j in range(2):
            block.square("via3", plate_right - 10 + i * 1.2, 1.7 + j * 1.2, 0.2)
    block.rect("met4", plate_right - 10.5, 1.2, plate_right - 1.0, 3.6)
    return {"right": plate_right, "we_bus": (bus_low, bus_high), "top": plate_top,
            "extra": extra, "out": (1.2, 3.6)}


def bridge(block, x0, x1, y, width=1.0):
    # An off-grid centre would round the via to 0.195 um.
    y = snap(y)
    block.rect("met4", x0, y - width / 2, x1 + 0.3, y + width / 2)
    block.square("via3", x1, y, 0.2)


# Build

def main():
    print(f"reading {', '.join(NETLISTS)}")
    subcircuits = read_subcircuits(NETLISTS)
    ports = subcircuits[TOP]["ports"]
    devices = []
    flatten(subcircuits, TOP, "", {port: port for port in ports}, devices)
    mos = [d for d in devices if d["kind"] in "np"]
    mims = [d for d in devices if d["kind"] == "mim"]
    print(f"  {len(mos)} transistors, {len(mims)} MIM capacitors")

    # place the rows from the table
    # The rows start right of the we spine, so that no track of a switching net crosses it.
    start = port_columns(ports)["we"][0] * SPINE_PITCH + 1.0
    free = list(mos)
    arrays = {}
    rows = []
    for kind, segments, *rail in PLACEMENT:
        rows.append(Row(kind, [place_segment(s, free, kind, arrays) for s in segments], start, *rail))
    for kind, segments in leftover_rows(free):
        rows.append(Row(kind, segments, start))
    print(f"  {len(rows)} rows, {sum(len(r.places) for r in rows)} fingers with dummies")

    # split Cint from the other capacitors
    units = [d for d in mims if d["top"] == "we" and d["bottom"] == "out"]
    others = [d for d in mims if d not in units]
    for other in others:
        if other["bottom"] != "out":
            sys.exit(f"{other['name']}: only capacitors on the out plate are drawn")

    # place the spines, then the tracks of each row
    spines, rows_of = assign_spines(rows, ports, {d["top"] for d in others})
    for row in rows:
        row.assign_tracks({net: x for net, x in spines.items()
                           if rows_of.get(net) and rows.index(row) in rows_of[net]})

    # stack the rows
    y = 1.5
    for index, row in enumerate(rows):
        if index:
            y += WELL_GAP if row.kind != rows[index - 1].kind else ROW_GAP
        row.y = y + 1.1
        y += row.height

    # find the spans of the spines
    bottom = 0.0
    spans = {}
    for net, x in spines.items():
        ys = [row.track_y(net) for row in rows if net in row.tracks]
        ys += [row.y - 0.745 for row in rows if row.rail == net]
        spans[net] = [min(ys), max(ys)] if ys else [bottom, bottom]

    # draw the capacitors, then the rows beside their we edge
    # The Miller capacitors are stacked in the order of their spines, so that no link crosses another.
    others.sort(key=lambda other: sum(spans[other["top"]]))
    block = Block()
    caps = draw_capacitors(block, units, others)
    x0 = snap(caps["right"] + 6.0)
    # The met1 rails reach left to the supply spines, under the we spine.
    reach = min(spines[net] for net in RAIL.values()) - 1.0
    for row in rows:
        row.draw(block, x0, reach, None if row.rail in RAIL.values() else spines[row.rail])

    # link we, out and the Miller plate to their spines in met4
    links = {}
    links["we"] = (caps["we_bus"][0] + 8.0, caps["right"] + 2.5)
    links["out"] = (sum(caps["out"]) / 2, caps["right"] - 10.5)
    shapes = []
    for number, (other, box) in enumerate(caps["extra"]):
        net = other["top"]
        channel = caps["right"] + 4.0 + 1.5 * number
        ty = (spans[net][0] + spans[net][1]) / 2
        my = (box[1] + box[3]) / 2
        if ty < links["we"][0] + 3.0:
            sys.exit(f"{net}: its spine sits too low for the capacitor channel")
        strap = (box[2] - 1.0, my - 1.0, channel + 0.5, my + 1.0)
        drop = (channel - 0.5, min(ty - 0.5, my - 1.0), channel + 0.5, max(ty + 0.5, my + 1.0))
        run = (channel, ty - 0.5, x0 + spines[net] + 0.3, ty + 0.5)
        for shape in (strap, drop):
            block.rect("met4", *shape)
        shapes += [(net, shape) for shape in (strap, drop, run)]
        links[net] = (ty, channel)

    # check the Miller links for crossings, met4 spacing 0.3 um
    for index, (net, (ax0, ay0, ax1, ay1)) in enumerate(shapes):
        for other_net, (bx0, by0, bx1, by1) in shapes[index + 1:]:
            if net != other_net and ax0 < bx1 + 0.3 and bx0 < ax1 + 0.3 and ay0 < by1 + 0.3 and by0 < ay1 + 0.3:
                sys.exit(f"{net} and {other_net}: Miller links cross")
    for net, (ly, origin) in links.items():
        bridge(block, origin, x0 + spines[net], ly)
        spans[net] = [min(spans[net][0], ly - 0.5), max(spans[net][1], ly + 0.5)]

    # draw the spines, their vias and the rail contacts
    for net, x in spines.items():
        low, high = spans[net]
        if net in ports:
            low = bottom
        wide = net in RAIL.values()
        width = RAIL_SPINE_WIDTH if wide else SPINE_WIDTH
        block.rect("met3", x0 + x - width / 2, low - 0.3, x0 + x + width / 2, high + 0.3)
        for row in rows:
            if net in row.tracks:
                block.square("via2", x0 + x, row.track_y(net), 0.2)
            if row.rail == net:
                ry = row.y - 0.745
                for dx in ((-0.35, 0.35) if wide else (0,)):
                    block.rect("met2", x0 + x + dx - 0.2, ry - 0.3, x0 + x + dx + 0.2, ry + 0.3)
                    block.square("via", x0 + x + dx, ry, 0.15)
                    block.square("via2", x0 + x + dx, ry, 0.2)

    # label the pins at the bottom edge
    for net in ports:
        block.cell.add(gdstk.Label(net, (x0 + spines[net], bottom + 0.3),
                                   layer=LAYERS["met3"][0], texttype=PIN_TEXTTYPE))

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(block.cell)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)
    (x_low, y_low), (x_high, y_high) = block.cell.bounding_box()
    print(f"wrote {OUTPUT.relative_to(ROOT)}, {x_high - x_low:.1f} x {y_high - y_low:.1f} um")


if __name__ == "__main__":
    main()
