import os
import re
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech"
OUT = ROOT / "build" / "gds"
SPICE = ROOT / "spice"


# layer numbers from the kit's klayout layer properties
def read_layers():
    text = (TECH / "klayout" / "tech" / "sky130A.lyp").read_text()
    layers = {}
    for name, layer, datatype in re.findall(r"<name>(\S+) - (\d+)/(\d+)</name>", text):
        layers.setdefault(name, (int(layer), int(datatype)))
    return layers


# rule values in nm, from the klayout deck or else from magic's drc section
def read_rules():
    deck = (TECH / "klayout" / "drc" / "sky130A_mr.drc").read_text()
    tech = (TECH / "magic" / "sky130A.tech").read_text().replace("\\\n", " ")
    rules = {}
    for name, value in re.findall(r'output\("([^"]+)",\s*"[^"]*:\s*([0-9.]+)um', deck):
        rules.setdefault(name, round(float(value) * 1000))
    for line in tech.splitlines():
        found = re.search(r'\s(\d+)(?:\s+[a-z_]+)*\s+"[^"]*\(([^)]+)\)"', line)
        if found:
            name = found.group(2).split(" + ")[0]
            rules.setdefault("magic:" + name, int(found.group(1)))
    return rules


LAYER = read_layers()
RULE = read_rules()

# rules the drawing uses
LICON = RULE["licon.3"]
LICON_SPACE = RULE["licon.2"]
LICON_DIFF = RULE["magic:licon.5a"]
LICON_DIFF_END = RULE["magic:licon.5c"]
LICON_TAP_END = RULE["magic:licon.7"]
LICON_GATE = RULE["magic:licon.11"]
LICON_POLY_END = RULE["magic:licon.8a"]
PC_PDIFF = RULE["magic:licon.9"]
LI_END = RULE["magic:li.5"]
LI_WIDTH = RULE["li.1"]
MCON = RULE["ct.1_a"]
MCON_M1 = RULE["m1.5"]
VIA = RULE["via.1a_a"]
VIA_END = max(RULE["via.5a"], RULE["m2.5"])
VIA2 = RULE["via2.1a_a"]
VIA3 = RULE["via3.1_a"]
MIM_SPACE = RULE["capm.2b_a"]
POLY_END = RULE["magic:poly.8"]
DIFF_SPACE = RULE["difftap.3"]
IMPLANT = RULE["magic:psd.5a"]
NWELL_PDIFF = RULE["magic:diff/tap.8"]
NWELL_NDIFF = RULE["magic:diff/tap.9"]

# derived pitches, on the 5 nm grid
END = LICON_DIFF_END + LICON + LICON_GATE + 5
JOINT = 2 * LICON_GATE + LICON
TAP = LICON + 2 * LICON_TAP_END
TAP_GAP = DIFF_SPACE + 30
SPINE_GAP = PC_PDIFF + 15
SPINE = LICON + 2 * LICON_POLY_END
STUB = VIA + 2 * VIA_END
PARENTS = {"kaobi", "ctat_gen"}
ROW = ["startup", "oguey_bias", "ctat_bias", "ctat_pair", "ref_mos", "ptat_core", "mirror_bank"]
TRACK = 400
TRACK_PITCH = 800


def nm(value):
    return int(round(value * 1000 / 5)) * 5


# device sizes from the leaf netlist, so a resized schematic redraws without edits
class Netlist:
    def __init__(self, cell):
        self.ports, self.devices, self.capacitors = [], {}, {}
        lines = (SPICE / f"{cell}.sp").read_text().splitlines()
        for line in lines:
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            if fields[0].lower() == ".subckt" and fields[1] == cell:
                self.ports = fields[2:]
            elif fields[0][0] in "Xx" and "cap_mim" in line:
                self.add_capacitor(line, fields)
            elif fields[0][0] in "Xx":
                self.add(line, fields)
            elif fields[0].lower() != ".ends":
                raise ValueError(f"{cell}: no layout for netlist line: {line}")
        if not self.ports or not self.devices:
            raise ValueError(f"{cell}: no subcircuit with devices in {SPICE / cell}.sp")

    def add(self, line, fields):
        if len(fields) < 6 or "=" in "".join(fields[1:6]):
            raise ValueError(f"unparsed device line: {line}")
        params = {}
        for field in fields[6:]:
            key, _, value = field.partition("=")
            params[key.lower()] = value
        if "w" not in params or "l" not in params or "m" in params or "nf" in params:
            raise ValueError(f"device line needs W and L and no m or nf: {line}")
        drain, gate, source, body = fields[1:5]
        self.devices[fields[0][1:]] = {
            "drain": drain, "gate": gate, "source": source, "body": body, "model": fields[5],
            "width": nm(float(params["w"])), "length": nm(float(params["l"]))}

    def add_capacitor(self, line, fields):
        params = dict(field.lower().partition("=")[::2] for field in fields[4:])
        if len(fields) < 4 or "w" not in params or "l" not in params or "m" in params:
            raise ValueError(f"mim line needs W and L and no m: {line}")
        self.capacitors[fields[0][1:]] = {"top": fields[1], "bottom": fields[2], "model": fields[3],
                                          "width": float(params["w"]), "length": float(params["l"])}

    # the segment below a joint: a net between exactly two alike devices, never a gate or a port
    def below(self, device, net):
        ends = [other for other in self.devices.values() if net in (other["drain"], other["source"])]
        gates = [other for other in self.devices.values() if other["gate"] == net]
        if len(ends) != 2 or gates or net in self.ports:
            return None
        other = ends[0] if ends[1] is device else ends[1]
        alike = all(other[key] == device[key] for key in ("gate", "body", "model", "width", "length"))
        return other if alike else None

    # segments in series from the named one down through its joints
    def stack(self, name):
        segments = [self.devices[name]]
        net = segments[0]["source"]
        while (device := self.below(segments[-1], net)) is not None:
            segments.append(device)
            net = device["source"] if device["drain"] == net else device["drain"]
        first = segments[0]
        return {"width": first["width"], "length": first["length"], "segments": len(segments),
                "drain": first["drain"], "gate": first["gate"], "source": net}

    # stacks drawn as one unit must agree in size
    def same(self, *names):
        stacks = [self.stack(name) for name in names]
        sizes = {(stack["width"], stack["length"], stack["segments"]) for stack in stacks}
        if len(sizes) > 1:
            raise ValueError(f"{', '.join(names)} are drawn alike and must have one size")
        return stacks[0]

    # every stack with the named one's terminals
    def copies(self, name):
        first = self.stack(name)
        found = []
        for other in self.devices:
            stack = self.stack(other)
            if all(stack[key] == first[key] for key in ("drain", "gate", "source")):
                found.append(other)
        return found


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.vias = {}
        self.tracks = {}
        self.mims = []
        self.pins = {}

    def rect(self, layer, x0, y0, x1, y1):
        number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((min(x0, x1) / 1000, min(y0, y1) / 1000),
                                      (max(x0, x1) / 1000, max(y0, y1) / 1000),
                                      layer=number, datatype=datatype))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    # licons down a diffusion column, with li over them
    def column(self, x, y0, y1):
        count = max(1, (y1 - y0 - 2 * LICON_DIFF + LICON_SPACE) // (LICON + LICON_SPACE))
        span = count * LICON + (count - 1) * LICON_SPACE
        bottom = y0 + (y1 - y0 - span) // 2 // 5 * 5
        for index in range(count):
            yc = bottom + index * (LICON + LICON_SPACE)
            self.rect("licon1.drawing", x - LICON // 2, yc, x + LICON // 2, yc + LICON)
        self.rect("li1.drawing", x - LI_WIDTH // 2, bottom - LI_END, x + LI_WIDTH // 2, bottom + span + LI_END)
        return bottom - LI_END, bottom + span + LI_END

    # mcon on li, a metal1 stub to a track and the via onto it
    def connect(self, net, x, y):
        self.square("mcon.drawing", x, y, MCON)
        track_x = self.tracks[net]
        reach = VIA // 2 + VIA_END
        left = min(x - MCON // 2 - MCON_M1, track_x - reach)
        right = max(x + MCON // 2 + MCON_M1, track_x + reach)
        self.rect("met1.drawing", left, y - STUB // 2, right, y + STUB // 2)
        self.square("via.drawing", track_x, y, VIA)
        self.vias.setdefault((net, track_x), []).append(y)

    # vertical metal2 tracks through every via placed on them
    def finish_tracks(self, ports):
        for (net, x), ys in self.vias.items():
            y0, y1 = min(ys) - TRACK // 2, max(ys) + TRACK // 2
            self.rect("met2.drawing", x - TRACK // 2, y0, x + TRACK // 2, y1)
            if net in ports:
                self.pins[net] = (x, y0, y1)
                number, datatype = LAYER["met2.label"]
                self.cell.add(gdstk.Label(net, (x / 1000, (y0 + y1) / 2000),
                                          layer=number, texttype=datatype))
                ports.remove(net)
        assert not ports, f"ports without a track: {ports}"

    # one row of tap: ptap in substrate, ntap in the well
    def tap_row(self, net, x0, x1, y, kind):
        self.rect("tap.drawing", x0, y, x1, y + TAP)
        implant = "psdm.drawing" if kind == "p" else "nsdm.drawing"
        self.rect(implant, x0 - IMPLANT, y - IMPLANT, x1 + IMPLANT, y + TAP + IMPLANT)
        count = max(1, (x1 - x0 - 2 * LICON_TAP_END) // 1000)
        pitch = (x1 - x0 - 2 * LICON_TAP_END - LICON) // max(1, count - 1) // 5 * 5
        yc = y + TAP // 2
        for index in range(count):
            xc = x0 + LICON_TAP_END + LICON // 2 + index * pitch
            self.square("licon1.drawing", xc, yc, LICON)
        self.rect("li1.drawing", x0 + LICON_TAP_END - LI_END, yc - LI_WIDTH // 2,
                  x0 + LICON_TAP_END + LICON + (count - 1) * pitch + LI_END, yc + LI_WIDTH // 2)
        self.connect(net, x0 + LICON_TAP_END + LICON // 2, yc)
        return y + TAP

    # gates on one diffusion row; an island list breaks the diffusion between fingers
    def fingers(self, x, y, width, lengths, kind, breaks=(), gap=600):
        regions, gates, islands = [], [], []
        cursor, start = x, x
        regions.append((cursor, cursor + END))
        cursor += END
        for index, length in enumerate(lengths):
            gates.append((cursor, cursor + length))
            cursor += length
            if index == len(lengths) - 1:
                break
            if index in breaks:
                regions.append((cursor, cursor + END))
                islands.append((start, cursor + END))
                cursor += END + gap
                start = cursor
                regions.append((cursor, cursor + END))
                cursor += END
            else:
                regions.append((cursor, cursor + JOINT))
                cursor += JOINT
        regions.append((cursor, cursor + END))
        islands.append((start, cursor + END))
        end = cursor + END

        for x0, x1 in islands:
            self.rect("diff.drawing", x0, y, x1, y + width)
        implant = "nsdm.drawing" if kind == "n" else "psdm.drawing"
        self.rect(implant, x - IMPLANT, y - IMPLANT, end + IMPLANT, y + width + IMPLANT)

        spine = y + width + SPINE_GAP
        for x0, x1 in gates:
            self.rect("poly.drawing", x0, y - POLY_END, x1, spine + SPINE)
        self.rect("poly.drawing", x, spine, end, spine + SPINE)
        return {"regions": regions, "y0": y, "y1": y + width, "spine": spine + SPINE // 2, "top": spine + SPINE}

    # poly contact on the spine
    def gate_contact(self, x, y):
        self.square("licon1.drawing", x, y, LICON)
        self.square("npc.drawing", x, y, LICON + 200)
        self.rect("li1.drawing", x - 115, y - LICON // 2 - LI_END, x + 115, y + LICON // 2 + LI_END)

    def region_x(self, row, index):
        x0, x1 = row["regions"][index]
        return (x0 + x1) // 2


# every region contacted and tied, gate included, to the li of a tap row
def dummy(d, row, tap_y):
    last = len(row["regions"]) - 1
    mid = (row["y0"] + row["y1"]) // 2
    xg = d.region_x(row, 0)
    d.gate_contact(xg, row["spine"])
    for index in range(last + 1):
        d.column(d.region_x(row, index), row["y0"], row["y1"])
    d.rect("li1.drawing", xg - LI_WIDTH // 2, mid - LI_WIDTH // 2, d.region_x(row, last) + LI_WIDTH // 2,
           mid + LI_WIDTH // 2)
    d.rect("li1.drawing", xg - LI_WIDTH // 2, min(mid, tap_y), xg + LI_WIDTH // 2, max(mid, tap_y))


# a stack half on one strip, gate contact over its left end
def stack_row(d, x, y, width, length, segments, kind, left, right, gate):
    row = d.fingers(x, y, width, [length] * segments, kind)
    last = len(row["regions"]) - 1
    mid = (row["y0"] + row["y1"]) // 2
    xg = d.region_x(row, 0)
    d.gate_contact(xg, row["spine"])
    d.column(xg, row["y0"], row["y1"])
    d.column(d.region_x(row, last), row["y0"], row["y1"])
    d.connect(left, xg, mid)
    d.connect(right, d.region_x(row, last), mid)
    d.connect(gate, xg, row["spine"])
    return row


# rows between tap rows, a dummy first and last; make(entry, y) draws one row
def strip_array(d, x, y, kind, rail, span, entries, make, tapped=False):
    tap = "p" if kind == "n" else "n"
    if not tapped:
        y = d.tap_row(rail, x, x + span, y, tap)
    for entry in [None] + entries + [None]:
        y += TAP_GAP
        row = make(entry, y)
        if entry is None:
            dummy(d, row, row["top"] + TAP_GAP + TAP // 2)
        y = d.tap_row(rail, x, x + span, row["top"] + TAP_GAP, tap)
    return y


def stacks(d, x, width, length, segments, kind, gate):
    def make(entry, y):
        if entry is None:
            return d.fingers(x, y, width, [length] * segments, kind)
        return stack_row(d, x, y, width, length, segments, kind, entry[0], entry[1], gate)
    return make


# parallel fingers, sources and drains alternating, each net on its own metal1 line
def multi_row(d, x, y, width, length, count, kind, source, drain, gate):
    row = d.fingers(x, y, width, [length] * count, kind)
    low, high = y + width // 3 // 5 * 5, y + 2 * width // 3 // 5 * 5
    for index in range(count + 1):
        xc = d.region_x(row, index)
        d.column(xc, row["y0"], row["y1"])
        d.connect(*((source, xc, low) if index % 2 == 0 else (drain, xc, high)))
    xg = d.region_x(row, 0)
    d.gate_contact(xg, row["spine"])
    d.connect(gate, xg, row["spine"])
    return row


def multis(d, x, width, length, count, kind):
    def make(entry, y):
        if entry is None:
            return d.fingers(x, y, width, [length] * count, kind)
        return multi_row(d, x, y, width, length, count, kind, *entry)
    return make


# single-finger islands under one gate line, a dummy island at either end
def islands(d, x, y, width, length, count, kind, gap=600):
    island = strip_span(length, 1)
    left = d.fingers(x, y, width, [length], kind)
    row = d.fingers(x + island + gap, y, width, [length] * count, kind, breaks=range(count), gap=gap)
    right = d.fingers(row["regions"][-1][1] + gap, y, width, [length], kind)
    implant = "nsdm.drawing" if kind == "n" else "psdm.drawing"
    d.rect(implant, x - IMPLANT, y - IMPLANT, right["regions"][-1][1] + IMPLANT, y + width + IMPLANT)
    for end in (left, right):
        dummy(d, end, row["top"] + TAP_GAP + TAP // 2)
    return row


# one device an island, each terminal on a line of its own
def island_row(d, x, y, width, length, pairs, kind, gate, gap=600):
    row = islands(d, x, y, width, length, len(pairs), kind, gap)
    d.gate_contact(d.region_x(row, 0), row["spine"])
    d.connect(gate, d.region_x(row, 0), row["spine"])
    step = min(700, (width - 800) // max(1, 2 * len(pairs) - 1) // 5 * 5)
    if step < STUB + RULE["m1.2"]:
        raise ValueError(f"islands of width {width} nm are too narrow for {2 * len(pairs)} terminal lines")
    for index, nets in enumerate(pairs):
        for side, net in enumerate(nets):
            xc = d.region_x(row, 2 * index + side)
            d.column(xc, row["y0"], row["y1"])
            d.connect(net, xc, row["y0"] + 400 + step * (2 * index + side))
    return row


# cascodes on islands, each pair (source, drain)
# a drain on the gate net is tied up to the gate line in li, and an output drain gets a pad
# over its own column, so the output net carries no line across the cell
def cascode_row(d, x, y, width, length, pairs, kind, gate, outputs):
    row = islands(d, x, y, width, length, len(pairs), kind)
    terminals = [(2 * index + side, net) for index, nets in enumerate(pairs) for side, net in enumerate(nets)]
    for region, _ in terminals:
        bottom, top = d.column(d.region_x(row, region), row["y0"], row["y1"])

    # diode drains onto the spine
    diodes = [region for region, net in terminals if net == gate]
    for region in diodes:
        xc = d.region_x(row, region)
        d.gate_contact(xc, row["spine"])
        d.rect("li1.drawing", xc - LI_WIDTH // 2, bottom, xc + LI_WIDTH // 2, row["spine"])
    if not diodes:
        d.gate_contact(d.region_x(row, 0), row["spine"])
    d.connect(gate, d.region_x(row, (diodes or [0])[0]), row["spine"])

    # lines to the tracks, one level each
    lines = [(region, net) for region, net in terminals if net != gate and net not in outputs]
    low, high = bottom + MCON // 2, top - MCON // 2
    step = min(700, (high - low) // max(1, len(lines) - 1) // 5 * 5)
    if step < STUB + RULE["m1.2"]:
        raise ValueError(f"islands of width {width} nm are too narrow for {len(lines)} terminal lines")
    levels = [low + step * index for index in range(max(1, len(lines)))]
    owners = {}
    for level, (region, net) in zip(levels, lines):
        d.connect(net, d.region_x(row, region), level)
        owners[level] = region

    # output pads, on a level that no line crosses at their column
    for region, net in terminals:
        if net not in outputs:
            continue
        free = [level for level in levels if owners.get(level, -1) < region]
        if not free:
            raise ValueError(f"no free level for the {net} pad")
        d.tracks[net] = d.region_x(row, region)
        d.connect(net, d.tracks[net], min(free, key=lambda level: owners.get(level, -1)))
    return row


# single-finger islands, each on a gate line of its own, a dummy island at either end
# every terminal and gate takes a level of its own to its track, the gate through li over its poly
def unit_row(d, x, y, width, length, units, kind, gap=600):
    island = strip_span(length, 1)
    rows = [d.fingers(x + index * (island + gap), y, width, [length], kind) for index in range(len(units) + 2)]
    implant = "nsdm.drawing" if kind == "n" else "psdm.drawing"
    d.rect(implant, x - IMPLANT, y - IMPLANT, rows[-1]["regions"][-1][1] + IMPLANT, y + width + IMPLANT)
    for end in (rows[0], rows[-1]):
        dummy(d, end, end["top"] + TAP_GAP + TAP // 2)

    lines = []
    for row, (left, right, gate) in zip(rows[1:-1], units):
        for region, net in ((0, left), (1, right)):
            xc = d.region_x(row, region)
            d.column(xc, row["y0"], row["y1"])
            lines.append((net, xc, None))
        lines.append((gate, (row["regions"][0][1] + row["regions"][1][0]) // 10 * 5, row))
    step = min(700, (width - 800) // max(1, len(lines) - 1) // 5 * 5)
    if step < STUB + RULE["m1.2"]:
        raise ValueError(f"islands of width {width} nm are too narrow for {len(lines)} lines")
    for index, (net, xc, row) in enumerate(lines):
        level = y + 400 + step * index
        if row is not None:
            d.gate_contact(xc, row["spine"])
            d.rect("li1.drawing", xc - LI_WIDTH // 2, level - MCON // 2 - LI_END, xc + LI_WIDTH // 2, row["spine"])
        d.connect(net, xc, level)
    return rows[0]


# ends of a stack folded into strips, each strip joined to the next at alternate ends
def serpentine(key, count, head, tail, first="left"):
    other = {"left": "right", "right": "left"}
    ends, side = [], first
    for index in range(count):
        here = {side: head if index == 0 else ("strap", f"{key}{index - 1}")}
        here[other[side]] = tail if index == count - 1 else ("strap", f"{key}{index}")
        ends.append((here["left"], here["right"]))
        side = other[side]
    return ends


# strips between tap rows, each entry with its x, width, length, segments, gate and ends;
# an end goes ("net", name) to its track, ("strap", key) in metal1 to the other end of that key,
# or ("tap", None) in li to the tap row above; an entry without a gate is a dummy
# gate contacts sit on a poly stub left of every strip, so that the straps pass them
def fold_array(d, y, x0, x1, kind, rail, entries, gate_x, tapped=False):
    tap = "p" if kind == "n" else "n"
    if not tapped:
        y = d.tap_row(rail, x0, x1, y, tap)
    straps = {}
    for entry in entries:
        y += TAP_GAP
        row = d.fingers(entry["x"], y, entry["width"], [entry["length"]] * entry["segments"], kind)
        tap_y = row["top"] + TAP_GAP + TAP // 2
        if entry.get("gate") is None:
            dummy(d, row, tap_y)
            y = d.tap_row(rail, x0, x1, row["top"] + TAP_GAP, tap)
            continue

        mid = (row["y0"] + row["y1"]) // 2
        for region, (action, value) in zip((0, len(row["regions"]) - 1), entry["ends"]):
            xc = d.region_x(row, region)
            d.column(xc, row["y0"], row["y1"])
            if action == "net":
                d.connect(value, xc, mid)
            elif action == "strap":
                d.square("mcon.drawing", xc, mid, MCON)
                straps.setdefault(value, []).append((xc, mid))
            else:
                d.rect("li1.drawing", xc - LI_WIDTH // 2, mid, xc + LI_WIDTH // 2, tap_y)
        d.rect("poly.drawing", gate_x - SPINE // 2, row["spine"] - SPINE // 2, entry["x"] + 10,
               row["spine"] + SPINE // 2)
        d.gate_contact(gate_x, row["spine"])
        d.connect(entry["gate"], gate_x, row["spine"])
        y = d.tap_row(rail, x0, x1, row["top"] + TAP_GAP, tap)

    for key, points in straps.items():
        if len(points) != 2 or points[0][0] != points[1][0]:
            raise ValueError(f"strap {key} needs two ends in one column: {points}")
        (xc, ya), (_, yb) = points
        d.rect("met1.drawing", xc - STUB // 2, min(ya, yb) - STUB // 2, xc + STUB // 2, max(ya, yb) + STUB // 2)
    return y


# cascodes on islands with a feed stack on a strip to their right, in one row; the feed's drain
# and gate lines share the levels of the cascode terminals on those nets, so no line is added
def cascodes_and_feed(d, x, y, cascode, pairs, gate, feed, kind, gap=600):
    if feed["width"] != cascode["width"]:
        raise ValueError("a feed stack beside cascode islands needs their width")
    row = island_row(d, x, y, cascode["width"], cascode["length"], pairs, kind, gate, gap)
    step = min(700, (cascode["width"] - 800) // max(1, 2 * len(pairs) - 1) // 5 * 5)
    levels = {net: y + 400 + step * index for index, net in enumerate(net for pair in pairs for net in pair)}
    island = strip_span(cascode["length"], 1)
    start = x + (len(pairs) + 2) * island + (len(pairs) + 2) * gap
    strip = d.fingers(start, y, feed["width"], [feed["length"]] * feed["segments"], kind)
    implant = "nsdm.drawing" if kind == "n" else "psdm.drawing"
    d.rect(implant, x - IMPLANT, y - IMPLANT, strip["regions"][-1][1] + IMPLANT, y + feed["width"] + IMPLANT)
    drain, source = d.region_x(strip, 0), d.region_x(strip, len(strip["regions"]) - 1)
    d.column(drain, strip["y0"], strip["y1"])
    d.connect(feed["drain"], drain, levels[feed["drain"]])
    d.column(source, strip["y0"], strip["y1"])
    d.rect("li1.drawing", source - LI_WIDTH // 2, (strip["y0"] + strip["y1"]) // 2, source + LI_WIDTH // 2,
           strip["top"] + TAP_GAP + TAP // 2)

    # gate through li over the first finger, down to the level of its net
    xg = (strip["regions"][0][1] + strip["regions"][1][0]) // 10 * 5
    d.gate_contact(xg, strip["spine"])
    d.rect("li1.drawing", xg - LI_WIDTH // 2, levels[feed["gate"]] - MCON // 2 - LI_END, xg + LI_WIDTH // 2,
           strip["spine"])
    d.connect(feed["gate"], xg, levels[feed["gate"]])
    return row


# one row, then a tap row over it
def tapped_row(d, y, x0, x1, kind, rail, draw):
    row = draw(y + TAP_GAP)
    return d.tap_row(rail, x0, x1, row["top"] + TAP_GAP, "p" if kind == "n" else "n")


def strip_span(length, segments):
    return 2 * END + segments * length + (segments - 1) * JOINT


def place_tracks(d, x, nets, step):
    for index, net in enumerate(nets):
        d.tracks[net] = x + step * index * TRACK_PITCH


# nets of a series stack from its drain down to its source, joints included
def chain_nets(netlist, name):
    device = netlist.devices[name]
    nets = [device["drain"], device["source"]]
    while (device := netlist.below(device, nets[-1])) is not None:
        nets.append(device["source"] if device["drain"] == nets[-1] else device["drain"])
    return nets


def unit_span(units, gap=600):
    lengths = [units[0][0]] + [length for length, _, _ in units] + [units[-1][0]]
    counts = [1] + [len(regions) - 1 for _, _, regions in units] + [1]
    return sum(strip_span(length, count) for length, count in zip(lengths, counts)) + gap * (len(units) + 1)


# islands side by side, each on a gate line of its own, a dummy island at either end
# a unit is (length, gate, nets of its regions left to right), None leaving a joint open
# every net gets a metal1 level in the diffusion; the first gate net is contacted on the
# spine and every other one on a level above it, reached by li, so no two gate lines meet
def gate_row(d, x, y, width, units, kind, gap=600):
    nets = list(dict.fromkeys(net for _, _, regions in units for net in regions if net))
    gates = list(dict.fromkeys(gate for _, gate, _ in units))
    step = min(700, (width - 800) // max(1, len(nets) - 1) // 5 * 5)
    if step < STUB + RULE["m1.2"]:
        raise ValueError(f"islands of width {width} nm are too narrow for {len(nets)} terminal lines")

    rows, cursor = [], x
    for length, _, regions in [(units[0][0], None, [None] * 2)] + units + [(units[-1][0], None, [None] * 2)]:
        rows.append(d.fingers(cursor, y, width, [length] * (len(regions) - 1), kind))
        cursor = rows[-1]["regions"][-1][1] + gap
    implant = "nsdm.drawing" if kind == "n" else "psdm.drawing"
    d.rect(implant, x - IMPLANT, y - IMPLANT, cursor - gap + IMPLANT, y + width + IMPLANT)

    spine = rows[0]["spine"]
    levels = {gate: spine + index * 700 for index, gate in enumerate(gates)}
    top = max(rows[0]["top"], levels[gates[-1]] + STUB // 2)
    for row, (_, gate, regions) in zip(rows[1:-1], units):
        for index, net in enumerate(regions):
            if net is not None:
                xc = d.region_x(row, index)
                d.column(xc, row["y0"], row["y1"])
                d.connect(net, xc, y + 400 + step * nets.index(net))
        xg = d.region_x(row, 0)
        d.gate_contact(xg, spine)
        d.rect("li1.drawing", xg - 115, spine, xg + 115, levels[gate] + MCON // 2 + LI_END)
        d.connect(gate, xg, levels[gate])
    for row in (rows[0], rows[-1]):
        dummy(d, row, top + TAP_GAP + TAP // 2)
    return {"top": top, "end": cursor - gap}


# mim capacitors from the kit's own generator in magic, one cell a size
def mim_cell(width, length):
    name = f"cap_mim_{width}x{length}".replace(".", "p")
    path = OUT / "mim" / f"{name}.gds"
    if not path.exists():
        path.parent.mkdir(parents=True, exist_ok=True)
        script = path.with_suffix(".tcl")
        script.write_text(
            f"load {name} -force\nbox 0 0 0 0\n"
            f"sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge "
            f"[sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {{w {width} l {length}}}]\n"
            f"gds write {path.name}\nquit -noprompt\n")
        rc = TECH / "magic" / "sky130A.magicrc"
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), script.name],
                             cwd=path.parent, capture_output=True, text=True, timeout=300)
        if run.returncode or not path.exists():
            raise RuntimeError(f"magic did not write {path}: {run.stdout[-500:]} {run.stderr[-500:]}")
    cell = gdstk.read_gds(str(path)).cells
    found = [each for each in cell if each.name == name]
    if len(found) != 1:
        raise RuntimeError(f"{path} holds no cell {name}")
    return found[0]


def layer_boxes(cell, layer):
    number, datatype = LAYER[layer]
    return [[[round(value * 1000) for value in corner] for corner in polygon.bounding_box()]
            for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (number, datatype)]


# a mim with its plates on the tracks of top and bottom, which must lie left of it,
# the top's track further out than the bottom's
# the bottom plate reaches its track on metal3 low down, and the top plate on metal4 high up,
# down through a metal3 island clear of the bottom plate
def mim(d, x, y, width, length, top, bottom):
    cell = mim_cell(width, length)
    plate = layer_boxes(cell, "met3.drawing")
    metal4 = layer_boxes(cell, "met4.drawing")
    if len(plate) != 1 or not metal4:
        raise RuntimeError(f"{cell.name}: expected one metal3 plate and metal4 on it")
    (px0, py0), (px1, py1) = plate[0]
    (tx0, ty0), (tx1, ty1) = max(metal4, key=lambda box: (box[1][0] - box[0][0]) * (box[1][1] - box[0][1]))
    dx, dy = x - px0, y - py0
    d.cell.add(gdstk.Reference(cell, (dx / 1000, dy / 1000)))
    d.mims.append(cell)
    left = x
    bottom_x, top_x = d.tracks[bottom], d.tracks[top]
    pad = 600
    if not top_x + pad // 2 + MIM_SPACE < bottom_x - pad // 2 and bottom_x + pad // 2 <= left:
        raise ValueError(f"mim at {x}: the {top} track must lie left of the {bottom} track, both left of it")

    # bottom plate on metal3 to its track
    yb = y + 1000
    d.rect("met3.drawing", bottom_x - pad // 2, yb - pad // 2, left + 10, yb + pad // 2)
    d.square("via2.drawing", bottom_x, yb, VIA2)
    d.vias.setdefault((bottom, bottom_x), []).append(yb)

    # top plate on metal4 past the bottom plate, then down to its track
    yt = ty1 + dy - 1000
    d.rect("met4.drawing", top_x - pad // 2, yt - pad // 2, tx0 + dx + 10, yt + pad // 2)
    d.square("via3.drawing", top_x, yt, VIA3)
    d.square("met3.drawing", top_x, yt, pad)
    d.square("via2.drawing", top_x, yt, VIA2)
    d.vias.setdefault((top, top_x), []).append(yt)
    return (px1 - px0 + x, py1 - py0 + y)


def write(d):
    OUT.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(d.cell, *d.cell.dependencies(True))
    library.write_gds(OUT / f"{d.cell.name}.gds")
    box = d.cell.bounding_box()
    width, height = box[1][0] - box[0][0], box[1][1] - box[0][1]
    print(f"{d.cell.name}: {width:.2f} x {height:.2f} um, {width * height:.0f} um2")


def mirror_bank():
    netlist = Netlist("mirror_bank")
    nfet = netlist.same("MN1_1", "MN2_1", "MN3_1", "MN4_1")
    ncas = netlist.same("MNC1", "MNC2", "MNC3", "MNC4")
    pfet = netlist.same("MP1_1", "MP2_1")
    pcas = netlist.same("MPC1", "MPC2")
    if nfet["segments"] % 2 or pfet["segments"] % 2:
        raise ValueError("mirror_bank: stacks are drawn in halves and need an even segment count")

    d = Drawing("mirror_bank")
    nhalf, phalf = nfet["segments"] // 2, pfet["segments"] // 2
    nspan = strip_span(nfet["length"], nhalf)
    pspan = strip_span(pfet["length"], phalf)
    span = max(nspan, pspan)

    # tracks either side of the arrays
    place_tracks(d, -1500, ["VSS", "IIN", "sn1", "sn2", "sn3", "sn4", "pgate", "VDD", "sp1", "sp2"], -1)
    place_tracks(d, span + 1500, ["n1", "n2", "n3", "n4", "p1", "p2"], 1)

    # nfet cascodes, one island each, the sinks at the far end from the tracks
    y = d.tap_row("VSS", 0, span, 0, "p") + TAP_GAP
    cascodes = [("sn1", "IIN"), ("sn4", "pgate"), ("sn2", "ISNK1"), ("sn3", "ISNK2")]
    row = cascode_row(d, 0, y, ncas["width"], ncas["length"], cascodes, "n", "IIN", {"ISNK1", "ISNK2"})
    y = d.tap_row("VSS", 0, span, row["top"] + TAP_GAP, "p")

    # nfet stacks split in halves, ABCDDCBA between dummies
    order = [1, 2, 3, 4, 4, 3, 2, 1]
    seen = set()
    entries = []
    for unit in order:
        if unit in seen:
            entries.append(("VSS", f"n{unit}"))
        else:
            entries.append((f"sn{unit}", f"n{unit}"))
        seen.add(unit)
    make = stacks(d, 0, nfet["width"], nfet["length"], nhalf, "n", "IIN")
    y = strip_array(d, 0, y, "n", "VSS", span, entries, make, tapped=True)

    # pfet stacks in the well, ABBA between dummies
    well_y = y + NWELL_NDIFF + 500
    y = well_y + NWELL_PDIFF
    entries = [("sp1", "p1"), ("sp2", "p2"), ("VDD", "p2"), ("VDD", "p1")]
    make = stacks(d, 0, pfet["width"], pfet["length"], phalf, "p", "pgate")
    y = strip_array(d, 0, y, "p", "VDD", span, entries, make)

    # pfet cascodes
    cascodes = [("sp1", "pgate"), ("sp2", "ISRC")]
    row = cascode_row(d, 0, y + TAP_GAP, pcas["width"], pcas["length"], cascodes, "p", "pgate", {"ISRC"})
    y = d.tap_row("VDD", 0, span, row["top"] + TAP_GAP, "n")
    d.rect("nwell.drawing", -NWELL_PDIFF, well_y, span + NWELL_PDIFF, y + NWELL_PDIFF)

    d.finish_tracks({"VDD", "VSS", "IIN", "ISRC", "ISNK1", "ISNK2"})
    write(d)
    return d


def ref_mos():
    netlist = Netlist("ref_mos")
    fingers = netlist.copies("Md1")
    md = netlist.same(*fingers)
    references = netlist.copies("Mref1a")
    mref = netlist.same(*references)
    pattern = "ABBA"
    if md["segments"] != 1 or len(references) != len(fingers) or len(fingers) % len(pattern):
        raise ValueError("ref_mos: each md finger needs an mref stack beside it, in whole ABBA groups")

    d = Drawing("ref_mos")
    md_fingers = len(fingers)
    md_span = strip_span(md["length"], 1)
    mref_span = strip_span(mref["length"], mref["segments"])
    gap = 1000
    span = md_span + gap + mref_span
    place_tracks(d, -1500, ["VSS", "V1", "VCTAT"], -1)
    place_tracks(d, span + 1500, ["VX"], 1)

    # one md finger beside one mref stack a row; B rows are mirrored
    y = d.tap_row("VSS", 0, span, 0, "p")
    for index in range(-1, md_fingers + 1):
        y += TAP_GAP
        tap_below = y - TAP_GAP - TAP // 2
        flipped = 0 <= index < md_fingers and pattern[index % len(pattern)] == "B"
        md_x, mref_x = (mref_span + gap, 0) if flipped else (0, md_span + gap)
        diode = d.fingers(md_x, y, md["width"], [md["length"]], "n")
        stack = d.fingers(mref_x, y, mref["width"], [mref["length"]] * mref["segments"], "n")
        top = max(diode["top"], stack["top"])
        if not 0 <= index < md_fingers:
            dummy(d, diode, top + TAP_GAP + TAP // 2)
            dummy(d, stack, top + TAP_GAP + TAP // 2)
            y = d.tap_row("VSS", 0, span, top + TAP_GAP, "p")
            continue

        # md as a diode, drain on the outer end and gate tied to it in li
        height = min(md["width"], mref["width"])
        low, high = y + height * 3 // 10 // 5 * 5, y + height * 7 // 10 // 5 * 5
        outer, inner = (1, 0) if flipped else (0, 1)
        xd, xs = d.region_x(diode, outer), d.region_x(diode, inner)
        d.gate_contact(xd, diode["spine"])
        bottom, _ = d.column(xd, diode["y0"], diode["y1"])
        d.rect("li1.drawing", xd - LI_WIDTH // 2, bottom, xd + LI_WIDTH // 2, diode["spine"])
        d.connect("V1", xd, high)
        _, source_top = d.column(xs, diode["y0"], diode["y1"])
        d.rect("li1.drawing", xs - LI_WIDTH // 2, tap_below, xs + LI_WIDTH // 2, source_top)

        # mref stack, drain on the outer end, source to the tap row below
        last = len(stack["regions"]) - 1
        outer, inner = (0, last) if flipped else (last, 0)
        xd, xs = d.region_x(stack, outer), d.region_x(stack, inner)
        d.column(xd, stack["y0"], stack["y1"])
        d.connect("VX", xd, low)
        _, source_top = d.column(xs, stack["y0"], stack["y1"])
        d.rect("li1.drawing", xs - LI_WIDTH // 2, tap_below, xs + LI_WIDTH // 2, source_top)
        xg = d.region_x(stack, 0)
        d.gate_contact(xg, stack["spine"])
        d.connect("VCTAT", xg, stack["spine"])
        y = d.tap_row("VSS", 0, span, top + TAP_GAP, "p")

    d.finish_tracks({"VX", "VCTAT", "V1", "VSS"})
    write(d)
    return d


def ctat_pair():
    netlist = Netlist("ctat_pair")
    pair = netlist.same("M17a", "M17b", "M18")
    ncas = netlist.same("M17c", "M18ca", "M18cb")
    load = netlist.same("M13_1", "M14a_1", "M14b_1")
    pcas = netlist.same("M13c", "M14ca", "M14cb")
    pair_fingers = 12
    if pair["segments"] != 1 or pair["width"] % (5 * pair_fingers):
        raise ValueError(f"ctat_pair: the pair is drawn as {pair_fingers} parallel fingers on the 5 nm grid")

    d = Drawing("ctat_pair")
    finger = pair["width"] // pair_fingers
    pair_span = strip_span(pair["length"], pair_fingers)
    load_span = strip_span(load["length"], load["segments"])
    span = max(pair_span, load_span)
    place_tracks(d, -1500, ["VSS", "V1", "VFB", "NCAS", "PCAS", "mir", "s13", "s14"], -1)
    place_tracks(d, span + 1500, ["VDD", "TAIL", "d17", "d18", "VCTAT"], 1)

    # input cascodes, 17 between the two of 18
    y = d.tap_row("VSS", 0, span, 0, "p")
    cascodes = [("d18", "VCTAT"), ("d17", "mir"), ("d18", "VCTAT")]
    row = island_row(d, 0, y + TAP_GAP, ncas["width"], ncas["length"], cascodes, "n", "NCAS")
    y = d.tap_row("VSS", 0, span, row["top"] + TAP_GAP, "p")

    # input pair, 18 between the two halves of 17
    entries = [("TAIL", "d17", "V1"), ("TAIL", "d18", "VFB"), ("TAIL", "d17", "V1")]
    make = multis(d, 0, finger, pair["length"], pair_fingers, "n")
    y = strip_array(d, 0, y, "n", "VSS", span, entries, make, tapped=True)

    # pfet load stacks, 13 between the two of 14
    well_y = y + NWELL_NDIFF + 500
    entries = [("s14", "VDD"), ("s13", "VDD"), ("s14", "VDD")]
    make = stacks(d, 0, load["width"], load["length"], load["segments"], "p", "mir")
    y = strip_array(d, 0, well_y + NWELL_PDIFF, "p", "VDD", span, entries, make)

    # load cascodes
    cascodes = [("s14", "VCTAT"), ("s13", "mir"), ("s14", "VCTAT")]
    row = island_row(d, 0, y + TAP_GAP, pcas["width"], pcas["length"], cascodes, "p", "PCAS")
    y = d.tap_row("VDD", 0, span, row["top"] + TAP_GAP, "n")
    d.rect("nwell.drawing", -NWELL_PDIFF, well_y, span + NWELL_PDIFF, y + NWELL_PDIFF)

    d.finish_tracks({"VDD", "VSS", "V1", "VFB", "VCTAT", "TAIL", "PCAS", "NCAS"})
    write(d)
    return d


def ctat_bias():
    netlist = Netlist("ctat_bias")
    units = [netlist.stack(name) for name in ("Mb1a_1", "Mb1b_1")]
    copy = netlist.same("Mb1a_1", "Mb1b_1")
    pcas = netlist.same("Mb1ca", "Mb1cb")
    tail = netlist.stack("Mtail")
    if any(unit["drain"] != "sb" or unit["source"] != "VDD" for unit in units):
        raise ValueError("ctat_bias: both bias units run from VDD to sb")
    capacitor = netlist.capacitors["Cc"]

    d = Drawing("ctat_bias")
    span = strip_span(copy["length"], copy["segments"])
    place_tracks(d, -1500, ["VSS", "TAIL", "NB", "PB", "PCAS", "sb", "V1", "VCTAT"], -1)
    place_tracks(d, span + 1500, ["VDD"], 1)

    # mim on VCTAT under the devices
    top, bottom = capacitor["top"], capacitor["bottom"]
    mim(d, 0, -nm(capacitor["length"]) - 6000, capacitor["width"], capacitor["length"], top, bottom)

    # pair tail
    y = d.tap_row("VSS", 0, span, 0, "p")
    row = island_row(d, 0, y + TAP_GAP, tail["width"], tail["length"], [("VSS", "TAIL")], "n", "NB")
    y = d.tap_row("VSS", 0, span, row["top"] + TAP_GAP, "p")

    # bias units between dummies
    well_y = y + NWELL_NDIFF + 500
    make = stacks(d, 0, copy["width"], copy["length"], copy["segments"], "p", "PB")
    y = strip_array(d, 0, well_y + NWELL_PDIFF, "p", "VDD", span, [("sb", "VDD"), ("sb", "VDD")], make)

    # cascodes into md
    row = island_row(d, 0, y + TAP_GAP, pcas["width"], pcas["length"], [("sb", "V1"), ("sb", "V1")], "p", "PCAS")
    y = d.tap_row("VDD", 0, span, row["top"] + TAP_GAP, "n")
    d.rect("nwell.drawing", -NWELL_PDIFF, well_y, span + NWELL_PDIFF, y + NWELL_PDIFF)

    d.finish_tracks({"VDD", "VSS", "PB", "NB", "PCAS", "V1", "VCTAT", "TAIL"})
    write(d)
    return d


# rows of parts for a leaf with many small devices
# every terminal rises in li to a metal1 level of its own net above or across the diffusion,
# so parts can sit side by side in one row and any net can reach either bank of tracks
LEVEL = STUB + RULE["m1.2"]
PART_GAP = 700
WELL_SIDE = 800
WELL_GAP = 1700
WELL_TAP_GAP = 300


# fingers along one strip from the netlist; a name with a count is one of that many parallel pieces
def part(netlist, drawn, start, *fingers):
    nets, gates, sizes, models, bodies, names = [start], set(), set(), set(), set(), []
    for finger in fingers:
        name, pieces = finger if isinstance(finger, tuple) else (finger, 1)
        device = netlist.devices[name]
        if device["drain"] == nets[-1]:
            nets.append(device["source"])
        elif device["source"] == nets[-1]:
            nets.append(device["drain"])
        else:
            raise ValueError(f"{name} does not continue the strip from {nets[-1]}")
        if device["width"] % (5 * pieces):
            raise ValueError(f"{name} does not split into {pieces} pieces on the grid")
        gates.add(device["gate"])
        sizes.add((device["width"] // pieces, device["length"]))
        models.add(device["model"])
        bodies.add(device["body"])
        drawn[name] = drawn.get(name, 0) + 1 / pieces
        names.append(name)
    if len(gates) > 1 or len(sizes) > 1 or len(models) > 1 or len(bodies) > 1:
        raise ValueError(f"{', '.join(names)} differ in gate, size, model or body")
    model, body = models.pop(), bodies.pop()
    kind = "n" if "nfet" in model else "p"
    width, length = sizes.pop()

    # a joint between two fingers of the strip is left bare when nothing else touches it
    contacted = [True] * len(nets)
    for index in range(1, len(nets) - 1):
        net = nets[index]
        ends = sum((device["drain"] == net) + (device["source"] == net) for device in netlist.devices.values())
        gated = any(device["gate"] == net for device in netlist.devices.values())
        contacted[index] = ends != 2 or gated or net in netlist.ports
    if kind == "n" and body != "VSS":
        raise ValueError(f"{names[0]} has its body on {body}")
    return {"kind": kind, "width": width, "length": length, "nets": nets, "contacted": contacted,
            "gate": gates.pop(), "lvt": "lvt" in model, "well": body if kind == "p" and body != "VDD" else None,
            "tap": False, "dummy": False, "count": len(fingers)}


def dummy_part(netlist, like, count):
    device = netlist.devices[like]
    kind = "n" if "nfet" in device["model"] else "p"
    return {"kind": kind, "width": device["width"], "length": device["length"], "nets": [None] * (count + 1),
            "contacted": [False] * (count + 1), "gate": None, "lvt": False, "well": None, "tap": False,
            "dummy": True, "count": count}


def part_span(item):
    tap = TAP + WELL_TAP_GAP if item["tap"] else 0
    return tap + strip_span(item["length"], item["count"])


def part_gap(left, right):
    if left["well"] and right["well"] and left["well"] != right["well"]:
        return WELL_GAP
    if bool(left["well"]) != bool(right["well"]):
        return WELL_SIDE
    return PART_GAP


# x of every part and the terminals each brings to the row's levels
def place_row(row):
    x, previous = 0, None
    for item in row["parts"]:
        if previous is not None:
            x += part_gap(previous, item)
        item["x"] = x
        strip = x + (TAP + WELL_TAP_GAP if item["tap"] else 0)
        item["strip"] = strip
        centers, fingers, cursor = [], [], strip
        for index in range(item["count"]):
            edge = END if index == 0 else JOINT
            centers.append(cursor + edge // 2)
            cursor += edge
            fingers.append(cursor + item["length"] // 2)
            cursor += item["length"]
        centers.append(cursor + END // 2)
        item["centers"], item["fingers"] = centers, fingers
        x += part_span(item)
        previous = item
    row["span"] = x
    row["terminals"] = []
    for item in row["parts"]:
        if item["dummy"]:
            continue
        for net, ok, center in zip(item["nets"], item["contacted"], item["centers"]):
            if ok and net != row["rail"]:
                row["terminals"].append({"net": net, "x": center, "kind": "region"})
        row["terminals"].append({"net": item["gate"], "x": None, "kind": "gate", "part": item})
        if item["tap"]:
            row["terminals"].append({"net": item["well"], "x": item["x"] + TAP // 2, "kind": "tap"})


# one metal1 level a net in each row; nets whose spans do not overlap share a level
def assign_levels(d, row):
    spans = {}
    for terminal in row["terminals"]:
        spans.setdefault(terminal["net"], []).append(terminal["x"])
    for net, xs in spans.items():
        if net in d.tracks:
            xs.append(d.tracks[net])
    levels, order = [], sorted(spans, key=lambda net: (min(spans[net]), max(spans[net])))
    row["level"] = {}
    for net in order:
        low, high = min(spans[net]), max(spans[net])
        for index, ends in enumerate(levels):
            if all(high + 500 < start or low > stop + 500 for start, stop in ends):
                ends.append((low, high))
                row["level"][net] = index
                break
        else:
            levels.append([(low, high)])
            row["level"][net] = len(levels) - 1
    row["levels"] = len(levels)


def draw_part(d, item, y, tap_above, tap_below, rail):
    width = item["width"]
    row = d.fingers(item["strip"], y, width, [item["length"]] * item["count"], item["kind"])
    item["row"] = row
    if item["dummy"]:
        dummy(d, row, tap_above)
        return
    for net, ok, center in zip(item["nets"], item["contacted"], item["centers"]):
        if not ok:
            continue
        bottom, _ = d.column(center, y, y + width)
        if net == rail:
            d.rect("li1.drawing", center - LI_WIDTH // 2, tap_below, center + LI_WIDTH // 2, bottom)
    if item["tap"]:
        x0 = item["x"]
        d.rect("tap.drawing", x0, y, x0 + TAP, y + width)
        d.rect("nsdm.drawing", x0 - IMPLANT, y - IMPLANT, item["strip"] - IMPLANT, y + width + IMPLANT)
        d.column(x0 + TAP // 2, y, y + width)


# li from a terminal to its level, an mcon there, and the level's metal1 out to the track
def wire_levels(d, row, y):
    base = y + 100
    spine = {}
    for item in row["parts"]:
        if not item["dummy"]:
            spine[id(item)] = item["row"]["spine"]
    reach = {}
    for terminal in row["terminals"]:
        level = base + LEVEL * row["level"][terminal["net"]]
        x = terminal["x"]
        start = spine[id(terminal["part"])] if terminal["kind"] == "gate" else y + row_width(row, terminal) // 2
        if terminal["kind"] == "gate":
            d.gate_contact(x, start)
        d.rect("li1.drawing", x - LI_WIDTH // 2, min(start, level - MCON // 2 - LI_END),
               x + LI_WIDTH // 2, max(start, level + MCON // 2 + LI_END))
        d.square("mcon.drawing", x, level, MCON)
        reach.setdefault((terminal["net"], level), []).append(x)
    for (net, level), xs in reach.items():
        left, right = min(xs) - MCON // 2 - MCON_M1, max(xs) + MCON // 2 + MCON_M1
        if net in d.tracks:
            track = d.tracks[net]
            left, right = min(left, track - VIA // 2 - VIA_END), max(right, track + VIA // 2 + VIA_END)
            d.square("via.drawing", track, level, VIA)
            d.vias.setdefault((net, track), []).append(level)
        d.rect("met1.drawing", left, level - STUB // 2, right, level + STUB // 2)


def row_width(row, terminal):
    for item in row["parts"]:
        if not item["dummy"] and item["strip"] <= terminal["x"] <= item["strip"] + part_span(item) or \
                item["tap"] and item["x"] <= terminal["x"] <= item["x"] + TAP:
            return item["width"]
    raise ValueError(f"no part under the terminal at {terminal['x']}")


# nets on more than one row get a track: in the array where two neighbouring rows meet at one x,
# otherwise in the bank on the side where most of their terminals lie
def assign_tracks(d, rows, ports, left_first, span):
    uses = {}
    for index, row in enumerate(rows):
        for terminal in row["terminals"]:
            uses.setdefault(terminal["net"], []).append((index, terminal))
    left, right, rows_of, banked = list(left_first), [], {}, []
    for net, found in uses.items():
        rows_of[net] = (min(index for index, _ in found), max(index for index, _ in found))
        if net in left_first:
            continue
        indices = sorted({index for index, _ in found})
        if net not in ports and len(indices) == 1:
            continue
        xs = [terminal["x"] for _, terminal in found if terminal["x"] is not None]
        if net not in ports and len(found) == 2 and len(indices) == 2 and indices[1] == indices[0] + 1 \
                and len(set(xs)) == 1 and len(xs) == 2:
            d.tracks[net] = xs[0]
            continue
        banked.append((sum(xs) / len(xs) if xs else 0, net))

    # the nets furthest right take the right bank, so the two banks are about as wide
    banked.sort()
    split = max(0, (len(banked) - len(left_first)) // 2)
    left += [net for _, net in banked[:split]]
    right += [net for _, net in banked[split:]]
    for net in left_first:
        rows_of.setdefault(net, (0, len(rows)))
    share_bank(d, -1500, left, -1, rows_of, ports, len(left_first))
    share_bank(d, span + 1500, right, 1, rows_of, ports, 0)

    # gate contact over the finger nearest the net's track
    for row in rows:
        for terminal in row["terminals"]:
            if terminal["kind"] == "gate":
                fingers = terminal["part"]["fingers"]
                track = d.tracks.get(terminal["net"])
                terminal["x"] = fingers[-1] if track is not None and track > span / 2 else fingers[0]


# ports and the first few nets keep a column of their own; other nets share one where their rows differ
def share_bank(d, x, nets, step, rows_of, ports, fixed):
    slots = []
    ordered = nets[:fixed] + sorted(nets[fixed:], key=lambda net: rows_of[net])
    for index, net in enumerate(ordered):
        first, last = rows_of[net]
        for slot in slots:
            if index >= fixed and net not in ports and slot["shared"] and all(
                    last < start or first > stop for start, stop in slot["rows"]):
                slot["rows"].append((first, last))
                slot["nets"].append(net)
                break
        else:
            slots.append({"rows": [(first, last)], "nets": [net],
                          "shared": index >= fixed and net not in ports})
    for index, slot in enumerate(slots):
        for net in slot["nets"]:
            d.tracks[net] = x + step * index * TRACK_PITCH


# one lvt marker over each run of neighbouring lvt parts
def lvt_marks(d, row, y):
    runs, current = [], []
    for item in row["parts"]:
        if item["lvt"]:
            current.append(item)
        elif current:
            runs.append(current)
            current = []
    if current:
        runs.append(current)
    for run in runs:
        top = max(item["width"] for item in run)
        d.rect("lvtn.drawing", run[0]["strip"] - NWELL_PDIFF, y - NWELL_PDIFF,
               run[-1]["strip"] + strip_span(run[-1]["length"], run[-1]["count"]) + NWELL_PDIFF,
               y + top + NWELL_PDIFF)


# one n-well over each run of neighbouring parts on the same body
def own_wells(d, row, y):
    runs, previous = [], None
    for item in row["parts"]:
        if item["well"]:
            if previous is not None and previous["well"] == item["well"]:
                runs[-1].append(item)
            else:
                runs.append([item])
        previous = item
    for run in runs:
        top = max(item["width"] for item in run)
        d.rect("nwell.drawing", run[0]["x"] - NWELL_PDIFF, y - NWELL_PDIFF,
               run[-1]["strip"] + strip_span(run[-1]["length"], run[-1]["count"]) + NWELL_PDIFF,
               y + top + NWELL_PDIFF)


# rows between full tap rows; returns the top of the last tap row
def draw_rows(d, rows, y, span):
    for row in rows:
        tap_below = y - TAP // 2
        bottom_gap = TAP_GAP
        if any(item["well"] for item in row["parts"]):
            bottom_gap = RULE["psdm.2"] + 2 * IMPLANT
        row_y = y + bottom_gap
        top = row_y
        for item in row["parts"]:
            top = max(top, row_y + item["width"] + SPINE_GAP + SPINE)
        last_level = row_y + 100 + LEVEL * max(0, row["levels"] - 1)
        tap_y = max(top + TAP_GAP, last_level + MCON // 2 + LI_END + LI_WIDTH + 100,
                    last_level + STUB // 2 + RULE["m1.2"] + 100)
        tap_y = (tap_y + 4) // 5 * 5
        for item in row["parts"]:
            draw_part(d, item, row_y, tap_y + TAP // 2, tap_below, row["rail"])
        wire_levels(d, row, row_y)
        lvt_marks(d, row, row_y)
        own_wells(d, row, row_y)
        y = full_tap(d, row["rail"], span, tap_y, "p" if row["kind"] == "n" else "n")
    return y


# a tap row with its li over the whole span, for rail ties at the far end
def full_tap(d, net, span, y, kind):
    top = d.tap_row(net, 0, span, y, kind)
    d.rect("li1.drawing", 0, y + TAP // 2 - LI_WIDTH // 2, span, y + TAP // 2 + LI_WIDTH // 2)
    return top


def startup():
    netlist = Netlist("startup")
    drawn = {}

    def strip(start, *fingers):
        return part(netlist, drawn, start, *fingers)

    def spare(like, count):
        return dummy_part(netlist, like, count)

    def nrow(*parts):
        return {"kind": "n", "rail": "VSS", "parts": list(parts)}

    def prow(*parts):
        return {"kind": "p", "rail": "VDD", "parts": list(parts)}

    # injection reference's long nfet three segments a row, then the always-on and clamp diodes and
    # the gate replica
    # a long stack folds at the row ends, so each fold is one short track between two rows
    nrows = [
        nrow(spare("Mo1", 3)),
        nrow(strip("pp", "Mo1", "Mo2", "Mo3")),
        nrow(strip("o6", "Mo6", "Mo5", "Mo4")),
        nrow(strip("o6", "Mo7", "Mo8", "Mo9")),
        nrow(strip("o12", "Mo12", "Mo11", "Mo10")),
        nrow(strip("o12", "Mo13", "Mo14", "Mo15")),
        nrow(strip("o18", "Mo18", "Mo17", "Mo16")),
        nrow(strip("o18", "Mo19", "Mo20", "Mo21")),
        nrow(strip("VSS", "Mo22"), strip("on1", "Mcn1"), strip("on2", "Mcn2")),
        nrow(strip("kick", "Mkc1"), strip("kc", "Mkc2"), spare("Mo1", 1)),
        nrow(strip("gx", "Mgx1", "Mgx2", "Mgx3")),
        nrow(strip("VSS", "Mgx6", "Mgx5", "Mgx4")),
    ]

    # bs diodes with the unit pulls that copy them, mirrored about the four-unit brake, and the switches
    nrows.append(nrow(spare("Mbs1", 1), strip("xt", "Mtb1", "Mpcs"),
                      strip("G", "Mirep1", "Mirep2", "Mbs1", "Mbs2", "Mbs3", "Mbs4"),
                      strip("xg2", "Mtgb3", "Mtgb4", "Mtgb5", "Mtgb6"),
                      strip("VSS", "Mbs5", "Mbs6", "Mbs7", "Mbs8", "Mirepc"),
                      strip("xg", "Mtgb1", "Mtgb2", "Mtb2"), spare("Mbs1", 1),
                      strip("xb", "Mswb", "Mswc"), strip("PCAS", "Mswp"), strip("TAIL", "Mswt"),
                      strip("xg", "Mtgs", "Mtgs2")))

    # wide single fingers in one row, since a split would move them to another model bin:
    # clamp replicas and clamped pulls in wells of their own, the follower and its replica in lvt,
    # the injection reference's diodes and the inverters
    wells = [strip("G", "Mlev"), strip("R", "Mlevc"), strip("PB", "Mclb"), strip("PC", "Mclc")]
    wells[0]["tap"] = wells[2]["tap"] = wells[3]["tap"] = True
    nrows.append(nrow(*wells, strip("gx", "Mfr"), strip("PUSH", "Mfol"), strip("st", "Md1"), strip("sd", "Md2"),
                      strip("kickb", "Mi1n"), strip("kickd", "Mi2n"), strip("st", "Mstr")))

    # sense pull-down units round their diode
    nrows.append(nrow(spare("Mk1", 1), strip("kick", "Mk1", "Mk2", "Mk3"), spare("Mk1", 1)))
    nrows.append(nrow(spare("Mk1", 1), strip("kick", "Mk4", "Msd"), strip("VSS", "Mk5"), spare("Mk1", 1)))
    nrows.append(nrow(spare("Mk1", 1), strip("kick", "Mk6", "Mk7", "Mk8"), spare("Mk1", 1)))

    # sense mirror as a cross-coupled quad, reference units round their copies
    prows = [
        prow(spare("Mr", 1), strip("SENSE", ("Mr", 2), ("Ms", 2)), spare("Mr", 1)),
        prow(spare("Mr", 1), strip("sn", ("Ms", 2), ("Mr", 2)), spare("Mr", 1)),
        prow(spare("Mpp1", 1),
             strip("VDD", "Mpp1", "Mpp2", "Mpb1", "Mpb2", "Mgr1", "Mgr2", "Mpb3", "Mpb4", "Mpp3", "Mpp4"),
             spare("Mpp1", 1), strip("R", "Mrep")),
        prow(spare("Mpp1", 1), strip("VDD", "Mpb5", "Mpb6", "Mpp5", "Mpp6", "Mhi4", "Mhi3", "Mhi2", "Mhi1"),
             strip("gg", "Mgr3"), strip("VDD", "Mpp7", "Mpp8", "Mpb7", "Mpb8"), spare("Mpp1", 1),
             strip("kickd", "Mi2p")),

        # always-on pull either side of the chain's pfet diodes, with the injection reference's
        # pfet folded one segment a row beside them and three a row above
        prow(spare("Mloa1", 3)),
        prow(strip("kick", "Mloa1", "Mloa2"), strip("st", "Mst1")),
        prow(strip("VDD", "Mloa4", "Mloa3"), strip("st2", "Mst2")),
        prow(strip("on1", "Mcp1", "Mcp2"), strip("st2", "Mst3")),
        prow(strip("on1", "Mcp3", "Mcp4"), strip("st4", "Mst4")),
        prow(strip("kick", "Mlob1", "Mlob2"), strip("st4", "Mst5")),
        prow(strip("VDD", "Mlob4", "Mlob3"), strip("st6", "Mst6")),
        prow(strip("st6", "Mst7"), strip("st7", "Mst8"), strip("st8", "Mst9")),
        prow(strip("VDD", "Mst11"), strip("st10", "Mst10"), strip("kickb", "Mi1p")),
        prow(spare("Mloa1", 3)),
    ]

    missing = [name for name in netlist.devices if abs(drawn.get(name, 0) - 1) > 1e-9]
    if missing:
        raise ValueError(f"startup: drawn other than once: {', '.join(missing)}")

    d = Drawing("startup")
    rows = nrows + prows
    for row in rows:
        place_row(row)
    span = max(row["span"] for row in rows)
    ports = set(netlist.ports)
    assign_tracks(d, rows, ports, ["VDD", "VSS", "INJ", "kick"], span)
    for row in rows:
        assign_levels(d, row)

    # substrate rows, then the pfet rows in one well
    y = full_tap(d, "VSS", span, 0, "p")
    y = draw_rows(d, nrows, y, span)
    well_y = y + NWELL_NDIFF + 500
    y = full_tap(d, "VDD", span, well_y + NWELL_PDIFF, "n")
    y = draw_rows(d, prows, y, span)
    d.rect("nwell.drawing", -NWELL_PDIFF, well_y, span + NWELL_PDIFF, y + NWELL_PDIFF)

    # kick capacitor over the pfet rows
    if set(netlist.capacitors) != {"Ck"}:
        raise ValueError("startup: one mim, Ck, is drawn")
    cap = netlist.capacitors["Ck"]
    mim(d, 0, well_y + 2000, cap["width"], cap["length"], cap["top"], cap["bottom"])

    d.finish_tracks(set(ports))
    extend_ports(d, ports)
    write(d)
    return d


# leaf instances under the schematic parents, each port with the net it meets there
def instances(cell, nets=None):
    lines = (SPICE / f"{cell}.sp").read_text().splitlines()
    ports, found = [], []
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            ports = fields[2:]
        elif fields[0][0] in "Xx":
            found.append((fields[-1], fields[1:-1]))
    outer = dict(zip(ports, nets or ports))
    leaves = []
    for child, connected in found:
        mapped = [outer.get(net, net) for net in connected]
        if (SPICE / f"{child}.sp").exists() and child in PARENTS:
            leaves += instances(child, mapped)
        else:
            leaves.append((child, dict(zip(Netlist(child).ports, mapped))))
    return leaves


# the leaves in a row over a channel of metal3 lines, one a net, each leaf's port track
# carried down on metal2 to its line; outputs go straight to the cell's edge
def kaobi(leaves):
    d = Drawing("kaobi")
    wiring = dict(instances("kaobi"))
    if sorted(wiring) != sorted(ROW) or sorted(leaves) != sorted(ROW):
        raise ValueError(f"kaobi: the row needs exactly the leaves {ROW}")
    outputs = {"ISRC": "up", "ISNK1": "down", "ISNK2": "down"}
    supplies = ["VSS", "VDD"]

    # leaves side by side, bottoms on one line
    gap = 3000
    x, drops = 0, []
    for name in ROW:
        leaf = leaves[name]
        (x0, y0), (x1, y1) = [[nm(value) for value in corner] for corner in leaf.cell.bounding_box()]
        dx, dy = x - x0, -y0
        d.cell.add(gdstk.Reference(leaf.cell, (dx / 1000, dy / 1000)))
        for port, (track_x, bottom, top) in leaf.pins.items():
            drops.append((wiring[name][port], track_x + dx, bottom + dy, top + dy))
        x += x1 - x0 + gap
    right = x - gap
    height = max(nm(leaf.cell.bounding_box()[1][1] - leaf.cell.bounding_box()[0][1]) for leaf in leaves.values())

    # channel lines, supplies lowest and wider, each from its first drop to its last
    nets = sorted({net for net, *_ in drops if net not in outputs and net not in supplies})
    pitch, width, supply_width = 1600, 800, 1600
    levels, y = {}, -4000
    for net in nets + supplies:
        line = supply_width if net in supplies else width
        levels[net] = y - line // 2
        y -= line + pitch - width
    bottom_edge = y - 2000
    for net, level in levels.items():
        line = supply_width if net in supplies else width
        xs = [drop_x for name, drop_x, *_ in drops if name == net]
        x0 = -2000 if net in supplies else min(xs) - 400
        d.rect("met3.drawing", x0, level - line // 2, max(xs) + 400, level + line // 2)
        number, datatype = LAYER["met3.label"]
        d.cell.add(gdstk.Label(net, (x0 / 1000 + 0.4, level / 1000), layer=number, texttype=datatype))

    # drops onto the lines, outputs to the edge
    for net, drop_x, bottom, top in drops:
        if outputs.get(net) == "up":
            d.rect("met2.drawing", drop_x - TRACK // 2, top - TRACK, drop_x + TRACK // 2, height + 2000)
            label_y = height + 2000 - 400
        elif outputs.get(net) == "down":
            d.rect("met2.drawing", drop_x - TRACK // 2, bottom_edge, drop_x + TRACK // 2, bottom + TRACK)
            label_y = bottom_edge + 400
        else:
            level = levels[net]
            d.rect("met2.drawing", drop_x - TRACK // 2, level - 300, drop_x + TRACK // 2, bottom + TRACK)
            d.square("via2.drawing", drop_x, level, VIA2)
            continue
        number, datatype = LAYER["met2.label"]
        d.cell.add(gdstk.Label(net, (drop_x / 1000, label_y / 1000), layer=number, texttype=datatype))
    d.rect("prBoundary.boundary", -2000, bottom_edge, right + 2000, height + 2000)
    write(d)
    return d


def oguey_bias():
    netlist = Netlist("oguey_bias")
    mirror = ["Mp1", "Mp2", "Mf1"]
    unit = netlist.same(*[f"{name}_1" for name in mirror])
    pcas = netlist.same("Mp1c", "Mp2c", "Mfc", "Mnfc")
    ncas = netlist.same("M1cas", "M2cas", "Mpfc")
    m2 = netlist.copies("M2a")
    pair = netlist.same("M1", *m2)
    triode, diode = netlist.stack("Mt1"), netlist.stack("Mg1")
    ndiode, pdiode = netlist.stack("Mnd1"), netlist.stack("Mpd1")
    nfeed, pfeed = netlist.stack("Mnf4"), netlist.stack("Mpf4")
    startup = netlist.devices["Msu"]
    if unit["segments"] != len(mirror):
        raise ValueError("oguey_bias: the PB mirror is a latin square, one segment a row for each of its stacks")
    if pair["segments"] != 1 or len(m2) != 8:
        raise ValueError("oguey_bias: M1 is drawn at the centre of eight M2 units in three rows of three")
    if triode["length"] != diode["length"] or ndiode["length"] != diode["length"]:
        raise ValueError("oguey_bias: the triode and diode stacks share one folded array and one length")
    if not startup["model"].endswith("_lvt") or startup["body"] != "PCAS" or startup["source"] != "PCAS":
        raise ValueError("oguey_bias: Msu is drawn as an lvt pfet in an n-well of its own on PCAS")

    # strips a fold, and the interleave of triode and gate diode
    fold, pfold = 4, 2
    pattern = "GTGTGGTGTG"
    for stack, per in ((triode, fold), (diode, fold), (ndiode, fold), (pdiode, pfold)):
        if stack["segments"] % per:
            raise ValueError(f"oguey_bias: {stack['segments']} segments do not fold into strips of {per}")
    if pattern.count("T") * fold != triode["segments"] or pattern.count("G") * fold != diode["segments"]:
        raise ValueError(f"oguey_bias: the interleave {pattern} does not hold the triode and gate diode")

    # the netlist spells the triode gate g inside and G as a port
    ports = {net.lower(): net for net in netlist.ports}

    def terminals(name, *keys):
        return tuple(ports.get(netlist.devices[name][key].lower(), netlist.devices[name][key]) for key in keys)

    d = Drawing("oguey_bias")
    gap = 600
    island = strip_span(unit["length"], 1)
    span = 5 * island + 4 * gap
    x0, gate_x = -1000, -600
    joints = [net for name in mirror for net in (netlist.devices[f"{name}_1"]["source"],
                                                    netlist.devices[f"{name}_2"]["source"])]
    drains = [netlist.devices[f"{name}_1"]["drain"] for name in mirror]
    place_tracks(d, -2500, ["VSS", "VDD", "G", "NCAS", "PCAS", "PB", "NB", "G2", "n1", "n2", pfeed["drain"],
                            *drains, nfeed["drain"], *joints], -1)
    place_tracks(d, span + 1500, [triode["drain"]], 1)

    # ncas diode, then gate diode and triode interleaved, dummies at the ends of each
    def strip(width, segments, gate=None, ends=None, x=0):
        return {"x": x, "width": width, "length": diode["length"], "segments": segments, "gate": gate, "ends": ends}
    entries = [strip(ndiode["width"], fold)]
    for ends in serpentine("nd", ndiode["segments"] // fold, ("net", "NCAS"), ("tap", None)):
        entries.append(strip(ndiode["width"], fold, "NCAS", ends))
    entries.append(strip(diode["width"], fold))
    diode_ends = iter(serpentine("gd", diode["segments"] // fold, ("net", "G"), ("tap", None)))
    triode_ends = iter(serpentine("tr", triode["segments"] // fold, ("net", triode["drain"]), ("tap", None), "right"))
    for kind in pattern:
        if kind == "G":
            entries.append(strip(diode["width"], fold, "G", next(diode_ends)))
        else:
            entries.append(strip(triode["width"], fold, "G", next(triode_ends), x=1000))
    entries.append(strip(diode["width"], fold))
    y = fold_array(d, 0, x0, span, "n", "VSS", entries, gate_x)

    # m1 at the centre of the eight m2 units
    m1 = terminals("M1", "drain", "source", "gate")
    m2_unit = terminals("M2a", "drain", "source", "gate")
    for units in ([m2_unit] * 3, [m2_unit, m1, m2_unit], [m2_unit] * 3):
        y = tapped_row(d, y, x0, span, "n", "VSS", lambda at, units=units: unit_row(
            d, 0, at, pair["width"], pair["length"], units, "n", gap))

    # nfet cascodes, the pcas feed stack beside them
    cascodes = [terminals(name, "source", "drain") for name in ("M1cas", "M2cas", "Mpfc")]
    y = tapped_row(d, y, x0, span, "n", "VSS", lambda at: cascodes_and_feed(
        d, 0, at, ncas, cascodes, "NCAS", pfeed, "n", gap))

    # msu, lvt, in an n-well of its own tied to PCAS
    well_y = y + NWELL_NDIFF + 500
    su_span = strip_span(startup["length"], 1)
    y = d.tap_row("PCAS", x0, su_span, well_y + NWELL_PDIFF, "n") + TAP_GAP
    row = d.fingers(0, y, startup["width"], [startup["length"]], "p")
    for region, net, level in ((0, startup["drain"], 400), (1, startup["source"], 1100)):
        xc = d.region_x(row, region)
        d.column(xc, row["y0"], row["y1"])
        d.connect(net, xc, y + level)
    d.gate_contact(d.region_x(row, 0), row["spine"])
    d.connect(startup["gate"], d.region_x(row, 0), row["spine"])
    d.rect("lvtn.drawing", -NWELL_PDIFF, row["y0"] - NWELL_PDIFF, su_span + NWELL_PDIFF, row["y1"] + NWELL_PDIFF)
    d.rect("nwell.drawing", x0 - NWELL_PDIFF, well_y, su_span + NWELL_PDIFF, row["y1"] + NWELL_PDIFF)
    y = row["top"]

    # pfet cascodes, two a row, the ncas feed stack beside the second
    well_y = max(y + 500, row["y1"] + NWELL_PDIFF + RULE["nwell.2a"])
    y = d.tap_row("VDD", x0, span, well_y + NWELL_PDIFF, "n")
    cascodes = [terminals(name, "source", "drain") for name in ("Mp1c", "Mfc")]
    y = tapped_row(d, y, x0, span, "p", "VDD", lambda at: island_row(
        d, 0, at, pcas["width"], pcas["length"], cascodes, "p", "PCAS", gap))
    cascodes = [terminals(name, "source", "drain") for name in ("Mp2c", "Mnfc")]
    y = tapped_row(d, y, x0, span, "p", "VDD", lambda at: cascodes_and_feed(
        d, 0, at, pcas, cascodes, "PCAS", nfeed, "p", gap))

    # pb mirror as a latin square, one segment of each stack a row and a column
    for index in range(len(mirror)):
        pairs = []
        for column in range(len(mirror)):
            pairs.append(terminals(f"{mirror[(index + column) % len(mirror)]}_{index + 1}", "drain", "source"))
        y = tapped_row(d, y, x0, span, "p", "VDD", lambda at, pairs=pairs: island_row(
            d, 0, at, unit["width"], unit["length"], pairs, "p", unit["gate"], gap))

    # pcas diode, folded
    entries = [{"x": 0, "width": pdiode["width"], "length": pdiode["length"], "segments": pfold}]
    for ends in serpentine("pd", pdiode["segments"] // pfold, ("net", "PCAS"), ("tap", None)):
        entries.append({"x": 0, "width": pdiode["width"], "length": pdiode["length"], "segments": pfold,
                        "gate": "PCAS", "ends": ends})
    entries.append(entries[0])
    y = fold_array(d, y, x0, span, "p", "VDD", entries, gate_x, tapped=True)
    d.rect("nwell.drawing", x0 - NWELL_PDIFF, well_y, span + NWELL_PDIFF, y + NWELL_PDIFF)

    d.finish_tracks(set(netlist.ports))
    write(d)
    return d


def ptat_core():
    netlist = Netlist("ptat_core")
    mirror = ["P21_1", "P22_1", "P23_1"]
    pfet = netlist.same(*mirror)
    pcas = netlist.same("P21c", "P22c", "P23c")
    ncas = netlist.same("M21cas", "M22cas")
    units = netlist.copies("M22a")
    unit = netlist.same(*units, "M21")
    sense = netlist.stack("Msense1")
    if pfet["segments"] != 2:
        raise ValueError("ptat_core: the pfet mirror is drawn as two segments a side on three rows")
    if unit["segments"] != 1 or len(units) % 2:
        raise ValueError("ptat_core: the m22 units are drawn as single fingers in pairs either side of m21")
    if sense["segments"] % 2 or sense["source"] != netlist.devices[units[0]]["source"]:
        raise ValueError("ptat_core: the sense stack is drawn in two halves onto the m22 source")

    # nets of every device from the netlist
    device = netlist.devices
    segments = {name: chain_nets(netlist, name) for name in mirror}
    vdd, pc = pfet["source"], pfet["gate"]
    g21, g22 = device["M21"]["gate"], unit["gate"]
    vx, d22 = unit["source"], unit["drain"]
    d21, vss = device["M21"]["drain"], device["M21"]["source"]
    half = sense["segments"] // 2
    sense_nets = chain_nets(netlist, "Msense1")
    joint = sense_nets[half]

    d = Drawing("ptat_core")
    pair = len(units) // 2
    regions = [vx if index % 2 == 0 else d22 for index in range(pair + 1)]
    main = [(unit["length"], g22, regions), (unit["length"], g21, [d21, vss]),
            (unit["length"], g22, regions[::-1])]
    upper = [(sense["length"], g22, [sense_nets[0]] + [None] * (half - 1) + [joint])]
    lower = [(sense["length"], g22, [joint] + [None] * (half - 1) + [sense["source"]])]
    pfet_span = 4 * strip_span(pfet["length"], 1) + 3 * 600
    cascode_span = 5 * strip_span(pcas["length"], 1) + 4 * 600
    span = max(pfet_span, unit_span(main), unit_span(upper), cascode_span)
    place_tracks(d, -1500, [vss, vdd, pc, pcas["gate"], ncas["gate"], g21, g22, sense["drain"],
                            segments["P21_1"][0], segments["P22_1"][0]], -1)
    place_tracks(d, span + 1500, [vx, device["P23c"]["drain"], d21, d22, joint, segments["P23_1"][0]]
                 + [segments[name][1] for name in mirror], 1)

    # m21 between the m22 pairs, the sense stack halves below and above
    y = d.tap_row(vss, 0, span, 0, "p")
    for units_row in (lower, main, upper):
        row = gate_row(d, (span - unit_span(units_row)) // 2 // 5 * 5, y + TAP_GAP, unit["width"]
                       if units_row is main else sense["width"], units_row, "n")
        y = d.tap_row(vss, 0, span, row["top"] + TAP_GAP, "p")

    # nfet cascodes
    cascodes = [(device[name]["drain"], device[name]["source"]) for name in ("M21cas", "M22cas")]
    x = (span - 4 * strip_span(ncas["length"], 1) - 3 * 600) // 2 // 5 * 5
    row = island_row(d, x, y + TAP_GAP, ncas["width"], ncas["length"], cascodes, "n", ncas["gate"])
    y = d.tap_row(vss, 0, span, row["top"] + TAP_GAP, "p")

    # pfet cascodes, 22 between 21 and 23
    well_y = y + NWELL_NDIFF + 500
    y = d.tap_row(vdd, 0, span, well_y + NWELL_PDIFF, "n")
    cascodes = [(device[name]["drain"], device[name]["source"]) for name in ("P21c", "P22c", "P23c")]
    row = island_row(d, (span - cascode_span) // 2 // 5 * 5, y + TAP_GAP, pcas["width"], pcas["length"],
                     cascodes, "p", pcas["gate"])
    y = d.tap_row(vdd, 0, span, row["top"] + TAP_GAP, "n")

    # pfet mirror segments, AB, CC, BA between dummy islands, so 21, 22 and 23 share one centroid
    first, second = ({name: tuple(nets[index:index + 2]) for name, nets in segments.items()} for index in (0, 1))
    for pairs in ([first["P21_1"], first["P22_1"]], [first["P23_1"], second["P23_1"]],
                  [second["P22_1"], second["P21_1"]]):
        row = island_row(d, (span - pfet_span) // 2 // 5 * 5, y + TAP_GAP, pfet["width"], pfet["length"],
                         pairs, "p", pc)
        y = d.tap_row(vdd, 0, span, row["top"] + TAP_GAP, "n")
    d.rect("nwell.drawing", -NWELL_PDIFF, well_y, span + NWELL_PDIFF, y + NWELL_PDIFF)

    d.finish_tracks(set(netlist.ports))
    write(d)
    return d


# port tracks run the full height, so the level above can take them past either edge
def extend_ports(d, ports):
    box = d.cell.bounding_box()
    y0, y1 = nm(box[0][1]), nm(box[1][1])
    for (net, x) in d.vias:
        if net in ports:
            d.rect("met2.drawing", x - TRACK // 2, y0, x + TRACK // 2, y1)


if __name__ == "__main__":
    leaves = {"mirror_bank": mirror_bank(), "ref_mos": ref_mos(), "ctat_pair": ctat_pair(),
              "ctat_bias": ctat_bias(), "oguey_bias": oguey_bias(), "ptat_core": ptat_core(),
              "startup": startup()}
    kaobi(leaves)
