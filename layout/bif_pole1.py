import math
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds" / "bif_pole1.gds"

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)

# RULES AND PITCHES (um)
SD = 0.46                # contacted source or drain between gates
STRIP = 0.32             # met1 strip and gate stub width
GATE_ZONE = 0.75         # poly beyond the diffusion on the contacted side
ENDCAP = 0.13
TAP_HEIGHT = 0.41
TAP_GAP = 0.65           # inner edge to tap, keeps the opposite implants 0.38 apart
EDGE = 0.35
STRIP_GAP = 0.8
MARGIN = 1.2
TRACK = 0.32
PITCH = 0.6
SIGNAL_PITCH = 1.2       # node tracks, wider to cut their coupling
TRUNK = 0.4
TRUNK_PITCH = 1.2
LANE_PITCH = 1.2
PAD_CLEARANCE = 2.0      # capm edge to a via3 pad's centre: 1.34 from capm, 1.2 from the bottom plate
BLOCK_GAP = 3.0
RING_GAP = 2.0
WIDEST_FINGER = {1: 16.0, 3: 7.2, 5: 6.0}
BODY = {1: "vss", 3: "vnw", 5: "vdd"}

# Substrate taps on both sides of the nmos band, since every n-diffusion must lie within 15 um of one.
TAPS = {1: [("bottom", "vss"), ("top", "vss")], 3: [("top", "vnw")], 5: [("top", "vdd")]}

# FLOORPLAN
# Unit rows left to right, the trunk channel between the fourth and fifth column. The lower row is the
# upper one mirrored in y, with the cell of the other channel and the same group in each column.
UPPER_UNITS = ["xcouple_i1", "xterm_i", "xcouple_i3", "xtrim_i1", "xtrim_q1", "xcouple_q3", "xterm_q", "xcouple_q1"]
LOWER_UNITS = ["xcouple_q2", "xmain_q2", "xcouple_q4", "xtrim_q2", "xtrim_i2", "xcouple_i4", "xmain_i2", "xcouple_i2"]

# Amplifier rows: each bif_cmfb as two half-columns, a above the unit rows and b below them.
UPPER_CMFB = [("xcmfb_i", "a"), ("xcmfb_q", "a")]
LOWER_CMFB = [("xcmfb_q", "b"), ("xcmfb_i", "b")]

# Capacitor quads, [row nearer the array, row beyond the lanes], left to right
C1_QUAD = [["xcap_q1b", "xcap_i1b"], ["xcap_i1a", "xcap_q1a"]]
BALLAST_QUAD = [["xcm_ip", "xcm_qp"], ["xcm_qn", "xcm_in"]]
LANES = ["vss", "n1ip", "n1in", "vss", "n1qp", "n1qn", "vss"]

# Trunks of the I side from the axis outward. The Q side is their mirror, and vss runs on the axis.
CHANNEL = ["n1ip", "n1in", "vdd", "n2ip", "n2in", "vbp", "vctl_i", "cmfb_i", "xcmfb_i_sumx", "vcm", "vnw"]

PORTS = "n1ip n1in n1qp n1qn n2ip n2in n2qp n2qn vbp vnw vcm vctl_i vctl_q cmfb_i cmfb_q vdd vss".split()

# TRACKS
# Each row's tracks, bottom up in the row's own frame (the lower rows are drawn mirrored in y). s1 and s2
# stay inside a column; every other track runs the row's full width, so each I track has the length of
# its Q twin. The lower unit row carries the other channel on each slot of the upper one, and the node 2
# slots of the upper row, which it does not use, are vss shields. The two node 1 lines of a channel stand
# either side of the other channel's pair, so that the I and Q lines of a row lie at the same mean height.
# The upper amplifier row takes the Q slot for I, so that the crossings its strips add to n1ip make up for
# those of the unit rows, and the lower one has the n sides on the slots of the p sides.
UNIT_TRACKS = [
    {0: "vctl_i vss vctl_q vss", 2: "n1ip vss n1qp n1qn vss n1in vss vss vss vss vss vss vss",
     4: "s1 s2 vnw", 6: "vdd vbp"},
    {0: "vctl_q vss vctl_i vss", 2: "n1qp vss n1ip n1in vss n1qn vss n2qp n2qn vss n2ip n2in vss",
     4: "s1 s2 vnw", 6: "vdd vbp"},
]
CMFB_TRACKS = [
    {0: "vss vdd", 2: "cmfb_q vss cmfb_i vss vcm vss n1qp vss n1ip vss xcmfb_q_sumx vss xcmfb_i_sumx vss",
     4: "s1 s2 vnw", 6: "vdd vbp"},
    {0: "vss vdd", 2: "cmfb_i vss cmfb_q vss vcm vss n1in vss n1qn vss xcmfb_i_sumx vss xcmfb_q_sumx vss",
     4: "s1 s2 vnw", 6: "vdd vbp"},
]

# CELLS
# The strips of each device band left to right, as (arrangement, devices), the side by which the
# contacts of each net leave their band, and the side of the gates. A bif_cmfb half draws its tail nodes
# as s1 and s2.
UNIT_CELL = {1: [("pair", "xload_p", "xload_n")],
             3: [("single", "xinput_p"), ("antiparallel", "xtriode_p", "xtriode_n"), ("reversed", "xinput_n")],
             5: [("pair", "xsource_p", "xsource_n")]}
UNIT_SIDES = {1: {"outp": "top", "outn": "top", "vss": "bottom"},
              3: {"outp": "bottom", "outn": "bottom", "s1": "top", "s2": "top", "vnw": "top"},
              5: {"s1": "bottom", "s2": "bottom", "vdd": "top"}}
UNIT_GATES = {1: "bottom", 3: "bottom", 5: "top"}

CMFB_HALVES = {
    "a": {1: [("reversed", "xmirror_in"), ("single", "xrescue_p")],
          3: [("chain", "xdegen_a1a", "xdegen_a1b", "xdegen_a2a", "xdegen_a2b"),
              ("single", "xsense_a1"), ("reversed", "xsense_a2")],
          5: [("pair", "xtail_a1", "xtail_a2")]},
    "b": {1: [("reversed", "xmirror_out"), ("single", "xrescue_n")],
          3: [("chain", "xdegen_b1a", "xdegen_b1b", "xdegen_b2a", "xdegen_b2b"),
              ("single", "xsense_b1"), ("reversed", "xsense_b2")],
          5: [("pair", "xtail_b1", "xtail_b2")]},
}
CMFB_LOCALS = {"sa1": "s1", "sa2": "s2", "sb1": "s1", "sb2": "s2"}
CMFB_SIDES = {1: {"sumx": "top", "vctl": "top", "vss": "bottom", "vdd": "bottom"},
              3: {"s1": "top", "s2": "top", "sumx": "bottom", "vctl": "bottom", "vnw": "top"},
              5: {"s1": "bottom", "s2": "bottom", "vdd": "top"}}
CMFB_GATES = {1: "top", 3: "bottom", 5: "top"}


def snap(value):
    return round(value * 200) / 200


def nanometres(value):
    return round(value * 200) * 5


def centre(a, b):
    return snap((a + b) / 2)


def other_channel(net):
    """n1ip gives n1qp, vctl_i vctl_q, xcmfb_i_sumx xcmfb_q_sumx; a bias net stays."""
    swap = {"i": "q", "q": "i"}
    node = re.fullmatch(r"(n[12])([iq])([pn])", net)
    if node:
        return node[1] + swap[node[2]] + node[3]
    return re.sub(r"_([iq])(?=_|$)", lambda match: "_" + swap[match[1]], net)


# NETLIST
def read_subckts(*names):
    """Devices, instances and ports of each subcircuit, read from ip/."""
    subckts = {}
    for name in names:
        text = (ROOT / "ip" / f"{name}.sp").read_text().replace("\n+", " ")
        current = None
        for line in text.splitlines():
            tokens = line.split()
            if not tokens or tokens[0].startswith("*"):
                continue
            head = tokens[0].lower()
            if head == ".subckt":
                current = {"ports": tokens[2:], "devices": {}, "instances": {}}
                subckts[tokens[1]] = current
            elif head == ".ends":
                current = None
            elif current is not None and head.startswith("x"):
                params = dict(token.split("=", 1) for token in tokens if "=" in token)
                *nodes, model = [token for token in tokens[1:] if "=" not in token]
                if model.startswith("sky130_fd_pr__"):
                    current["devices"][tokens[0]] = {"nodes": nodes, "w": float(params["w"]),
                                                     "l": float(params["l"]), "nf": int(params.get("nf", 0))}
                else:
                    current["instances"][tokens[0]] = {"nodes": nodes, "cell": model}
    return subckts


# SHAPES
class Shapes:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted(nanometres(value) for value in (x1, x2))
        bottom, top = sorted(nanometres(value) for value in (y1, y2))
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Box(left, bottom, right, top))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y):
        self.square(VIA1, x, y, 0.15)

    def via2(self, x, y):
        self.square(MET2, x, y, 0.4)
        self.square(VIA2, x, y, 0.2)

    def via3(self, x, y):
        self.square(MET3, x, y, 0.4)
        self.square(VIA3, x, y, 0.2)
        self.square(MET4, x, y, 0.4)

    def vertical(self, layer, x, y1, y2, width=STRIP):
        self.box(layer, x - width / 2, y1, x + width / 2, y2)

    def horizontal(self, layer, y, x1, x2, width=TRACK):
        self.box(layer, x1, y - width / 2, x2, y + width / 2)


def spread(start, stop, size, space, inset):
    """Centres of cuts of one size spread evenly between start and stop."""
    span = stop - start - 2 * inset
    count = max(1, int((span - size) / (size + space) + 1e-9) + 1)
    used = count * size + (count - 1) * space
    first = math.floor((start + inset + (span - used) / 2 + size / 2) * 200 + 1e-6) / 200
    return [snap(first + i * (size + space)) for i in range(count)]


# STRIPS
class Strip:
    """One diffusion with its gates: regions[i] and regions[i + 1] flank gates[i]."""

    def __init__(self, width, length, regions, gates, gate_side):
        self.width = width
        self.length = length
        self.regions = regions
        self.gates = gates
        self.gate_side = gate_side
        self.extent = len(gates) * length + len(regions) * SD


def strip(arrangement, names, devices, band, side):
    """One strip of the cell table.

    A device has the block file's nf where it gives one, else as few fingers as the band's widest finger
    allows. A pair with a multiple of four fingers each is drawn AABBBBAA with the shared node at both ends,
    with two each ABBA and with one each AB about the shared node.
    """
    first = devices[names[0]]
    for name in names:
        if (devices[name]["w"], devices[name]["l"], devices[name]["nf"]) != (first["w"], first["l"], first["nf"]):
            raise SystemExit(f"{name} differs in size from {names[0]}")
    count = first["nf"] or max(1, math.ceil(first["w"] / WIDEST_FINGER[band] - 1e-9))
    width = snap(first["w"] / count)
    if width > WIDEST_FINGER[band]:
        raise SystemExit(f"{names[0]}: {first['w']} um in {count} fingers is wider than band {band} allows")
    drain, gate, source = first["nodes"][:3]

    if arrangement in ("single", "reversed"):
        ends = [drain, source] if arrangement == "single" else [source, drain]
        regions = [ends[i % 2] for i in range(count + 1)]
        gates = [gate] * count
    elif arrangement == "pair":
        other = devices[names[1]]["nodes"]
        shared = {drain, source} & {other[0], other[2]}
        if len(shared) != 1:
            raise SystemExit(f"{names[0]} and {names[1]} share no single node")
        common = shared.pop()
        ends = {"c": common, "a": source if drain == common else drain,
                "b": other[2] if other[0] == common else other[0]}
        if count % 4 == 0:
            tokens = "c" + "".join(letter + "c" for letter in "abba" * (count // 4))
        elif count % 2 == 0:
            tokens = "".join("c" if i % 2 else "ab"[(i // 2) % 2] for i in range(2 * count + 1))
        elif count == 1:
            tokens = "acb"
        else:
            raise SystemExit(f"{names[0]} and {names[1]} have an odd number of fingers")
        regions = [ends[token] for token in tokens]
        gates = [gate if "a" in pair else other[1] for pair in zip(tokens, tokens[1:])]
    elif arrangement == "antiparallel":
        other = devices[names[1]]["nodes"]
        if {other[0], other[2]} != {drain, source}:
            raise SystemExit(f"{names[0]} and {names[1]} are not across the same nodes")
        regions = [drain if i % 2 == 0 else source for i in range(2 * count + 1)]
        gates = [gate if i % 4 in (0, 3) else other[1] for i in range(2 * count)]
    else:
        # devices in series, drain to source; a node between two that nothing else touches gets no contact
        nodes = [drain] + [devices[name]["nodes"][2] for name in names]
        if count > 1 or any(devices[name]["nodes"][0] != node for name, node in zip(names, nodes)):
            raise SystemExit(f"{', '.join(names)} are not a chain of single fingers")
        outside = {node for other, device in devices.items() if other not in names for node in device["nodes"][:3]}
        regions = nodes[:1] + [node if node in outside else None for node in nodes[1:-1]] + nodes[-1:]
        gates = [devices[name]["nodes"][1] for name in names]

    return Strip(width, first["l"], regions, gates, side)


def with_dummies(strips, band):
    """A dummy finger of its neighbour's size at both ends of a band, gate, source and drain on the body.

    Where the strip ends on the body net the dummy shares that diffusion, at the finger pitch. Elsewhere it
    stands a strip gap away, as the next strip does: a dummy on a signal node's diffusion has a gate on
    another net, and LVS keeps it as a device.
    """
    body = BODY[band]
    for end in (0, -1):
        strip = strips[end]
        dummy = Strip(strip.width, strip.length, [body, body], [body], "bottom" if band == 1 else "top")
        if strip.regions[end] != body:
            strips.insert(len(strips) if end else 0, dummy)
        elif end == 0:
            strips[0] = Strip(strip.width, strip.length, [body] + strip.regions, [body] + strip.gates,
                              strip.gate_side)
        else:
            strips[-1] = Strip(strip.width, strip.length, strip.regions + [body], strip.gates + [body],
                               strip.gate_side)
    return strips


def cell_plan(name, ports, table, sides, gate_sides, devices):
    """A column of three device bands (1 nmos, 3 vnw pmos, 5 vdd pmos) between four track bands."""
    strips = {band: with_dummies([strip(entry[0], entry[1:], devices, band, gate_sides[band])
                                  for entry in entries], band) for band, entries in table.items()}
    return {"name": name, "ports": ports, "strips": strips, "sides": sides,
            "devices": [name for entries in table.values() for entry in entries for name in entry[1:]]}


def end_plan(name, template):
    """A row's end column: one dummy finger per band at the size of the cell's first, on the body."""
    strips = {band: [Strip(template["strips"][band][0].width, template["strips"][band][0].length,
                           [body, body], [body], "bottom" if band == 1 else "top")] for band, body in BODY.items()}
    sides = {band: {body: "bottom" if band == 1 else "top"} for band, body in BODY.items()}
    return {"name": name, "ports": list(BODY.values()), "strips": strips, "sides": sides}


# ROW GEOMETRY
def row_geometry(plans, tracks):
    """Band edges, diffusions, taps and track heights shared by every column of one kind of row."""
    row = {"bottom": {}, "top": {}, "diff": {}, "widest": {}, "taps": {}, "tracks": {}}
    y = 0.0
    for band in range(7):
        row["bottom"][band] = snap(y)
        if band % 2 == 0:
            pitch = SIGNAL_PITCH if band == 2 else PITCH
            row["tracks"][band] = [snap(y + 0.3 + pitch / 2 + slot * pitch) for slot in range(len(tracks[band]))]
            y += 0.6 + len(tracks[band]) * pitch
        else:
            strips = [strip for plan in plans for strip in plan["strips"][band]]
            widest = max(strip.width for strip in strips)
            below = GATE_ZONE if any(strip.gate_side == "bottom" for strip in strips) else 0
            above = max([widest] + [strip.width + GATE_ZONE for strip in strips if strip.gate_side == "top"])
            tap_sides = [side for side, _ in TAPS[band]]
            under = snap(below + (TAP_GAP + TAP_HEIGHT if "bottom" in tap_sides else 0) + EDGE)
            over = snap(above - widest + (TAP_GAP + TAP_HEIGHT if "top" in tap_sides else 0) + EDGE)
            y0 = row["diff"][band] = snap(y + under)
            row["widest"][band] = widest
            row["taps"][(band, "top")] = (snap(y0 + above + TAP_GAP), snap(y0 + above + TAP_GAP + TAP_HEIGHT))
            row["taps"][(band, "bottom")] = (snap(y0 - below - TAP_GAP - TAP_HEIGHT), snap(y0 - below - TAP_GAP))
            y = y + under + widest + over
        row["top"][band] = snap(y)
    row["height"] = snap(y)
    return row


# DEVICES
def mos(shapes, strip, x, y0):
    """One strip of fingers from its lower left corner, each gate contacted on the strip's gate side.

    Returns the contacted sources and drains as (x, net, lowest mcon less enclosure, highest mcon plus
    enclosure), and the gates as (x, net, where the gate's met1 stub starts).
    """
    y1 = y0 + strip.width
    shapes.box(DIFF, x, y0, x + strip.extent, y1)
    centres = [snap(x + index * (SD + strip.length) + SD / 2) for index in range(len(strip.regions))]
    rows_licon = spread(y0, y1, 0.17, 0.17, 0.06)
    contacts = []
    for centre_x, net in zip(centres, strip.regions):
        if net is None:
            continue
        for y in rows_licon:
            shapes.square(LICON, centre_x, y, 0.17)
        li_bottom, li_top = rows_licon[0] - 0.165, rows_licon[-1] + 0.165
        shapes.box(LI, centre_x - 0.165, li_bottom, centre_x + 0.165, li_top)
        cuts = spread(li_bottom, li_top, 0.17, 0.19, 0.0)
        for y in cuts:
            shapes.square(MCON, centre_x, y, 0.17)
        contacts.append((centre_x, net, cuts[0] - 0.145, cuts[-1] + 0.145))

    gates = []
    half = strip.length / 2
    for left, net in zip(centres, strip.gates):
        gate_x = centre(left + SD / 2, left + SD / 2 + strip.length)
        if strip.gate_side == "top":
            shapes.box(POLY, gate_x - half, y0 - ENDCAP, gate_x + half, y1 + GATE_ZONE)
            if strip.length < 0.37:
                shapes.box(POLY, gate_x - 0.185, y1 + 0.3, gate_x + 0.185, y1 + GATE_ZONE)
            contact = y1 + 0.535
            start = contact - 0.145
        else:
            shapes.box(POLY, gate_x - half, y0 - GATE_ZONE, gate_x + half, y1 + ENDCAP)
            if strip.length < 0.37:
                shapes.box(POLY, gate_x - 0.185, y0 - GATE_ZONE, gate_x + 0.185, y0 - 0.3)
            contact = y0 - 0.535
            start = contact + 0.145
        shapes.square(LICON, gate_x, contact, 0.17)
        shapes.square(NPC, gate_x, contact, 0.37)
        shapes.square(LI, gate_x, contact, 0.33)
        shapes.square(MCON, gate_x, contact, 0.17)
        gates.append((gate_x, net, start))
    return contacts, gates


def tap(shapes, x1, y1, x2, y2, implant, crossings=(), metal=False):
    """A tap on li, with an mcon where a strip of its own net crosses it, or along its length with metal."""
    shapes.box(TAP, x1, y1, x2, y2)
    shapes.box(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    along_x = x2 - x1 > y2 - y1
    start, stop = (x1, x2) if along_x else (y1, y2)
    middle = centre(y1, y2) if along_x else centre(x1, x2)

    def at(position):
        return (position, middle) if along_x else (middle, position)

    for cut in spread(start, stop, 0.17, 0.34, 0.12):
        shapes.square(LICON, *at(cut), 0.17)
    li = (x1 + 0.05, middle - 0.165, x2 - 0.05, middle + 0.165) if along_x else \
        (middle - 0.165, y1 + 0.05, middle + 0.165, y2 - 0.05)
    shapes.box(LI, *li)
    for cut in spread(start, stop, 0.17, 0.19, 0.15) if metal else crossings:
        shapes.square(MCON, *at(cut), 0.17)
    if metal:
        shapes.box(MET1, *(li[0], middle - 0.16, li[2], middle + 0.16) if along_x else
                   (middle - 0.16, li[1], middle + 0.16, li[3]))
    return middle


# CELL DRAWING
def draw_cell(layout, plan, row, local_tracks):
    """Devices, taps, wells and local tracks of one column; returns its pins on the band edges."""
    cell = layout.create_cell(plan["name"])
    shapes = Shapes(layout, cell)
    width = snap(2 * MARGIN + max(sum(s.extent for s in strips) + STRIP_GAP * (len(strips) - 1)
                                  for strips in plan["strips"].values()))
    pins = []
    vias = {}                   # y of a local track -> x of every via on it

    def reach(net, x, band, side, start):
        """A met1 strip from start to the band edge, or on to the local track and its via."""
        if net in plan["ports"]:
            shapes.vertical(MET1, x, start, row["top"][band] if side == "top" else row["bottom"][band])
            pins.append((net, x, band, side))
            return
        track = band + 1 if side == "top" else band - 1
        if net not in local_tracks[track]:
            raise SystemExit(f"{plan['name']}: no track for {net} in band {track}")
        y = row["tracks"][track][local_tracks[track].index(net)]
        shapes.vertical(MET1, x, start, y + 0.16 if side == "top" else y - 0.16)
        shapes.via1(x, y)
        vias.setdefault(y, []).append(x)

    for band in (1, 3, 5):
        y0 = row["diff"][band]
        crossings = {side: [] for side, _ in TAPS[band]}
        x = MARGIN
        for strip in plan["strips"][band]:
            x = snap(x)
            contacts, gates = mos(shapes, strip, x, y0)
            for centre_x, net, low, high in contacts:
                side = plan["sides"][band][net]
                reach(net, centre_x, band, side, low if side == "top" else high)
                if (side, net) in TAPS[band]:
                    crossings[side].append(centre_x)
            for gate_x, net, start in gates:
                reach(net, gate_x, band, strip.gate_side, start)
            x += strip.extent + STRIP_GAP
        shapes.box(NSDM if band == 1 else PSDM, 0, y0 - 0.125, width, y0 + row["widest"][band] + 0.125)

        # BODY TAPS
        for tap_side, tap_net in TAPS[band]:
            bottom, top = row["taps"][(band, tap_side)]
            middle = tap(shapes, 0.3, bottom, width - 0.3, top, PSDM if band == 1 else NSDM, crossings[tap_side])
            shapes.box(PSDM if band == 1 else NSDM, 0, bottom - 0.125, width, top + 0.125)
            if not crossings[tap_side]:
                stub = snap(MARGIN / 2)
                shapes.square(MCON, stub, middle, 0.17)
                reach(tap_net, stub, band, tap_side, middle - 0.145 if tap_side == "top" else middle + 0.145)

        if band in (3, 5):
            shapes.box(NWELL, 0, row["bottom"][band], width, row["top"][band])

    # LOCAL TRACKS
    for y, xs in vias.items():
        shapes.horizontal(MET2, y, min(xs) - 0.2, max(xs) + 0.2)
    return cell, width, pins


def draw_mim(layout, name, width, length):
    """capm of exactly width by length on a met3 plate, its top plate reached by via3 along the lower edge only.

    A met4 patch over the whole top plate would add its overlap with the bottom plate to the node.
    """
    cell = layout.create_cell(name)
    shapes = Shapes(layout, cell)
    shapes.box(CAPM, 0, 0, width, length)
    shapes.box(MET3, -0.3, -0.3, width + 0.3, length + 0.3)
    shapes.box(MET4, 0.2, 0.2, width - 0.2, 0.8)
    for x in spread(0.2, width - 0.2, 0.2, 0.6, 0.1):
        shapes.square(VIA3, x, 0.5, 0.2)
    return cell


# ARRAY
def main():
    subckts = read_subckts("bif_gm", "bif_damp", "bif_cmfb", "bif_pole1")
    pole = subckts["bif_pole1"]
    if pole["ports"] != PORTS:
        raise SystemExit(f"bif_pole1 ports changed: {pole['ports']}")
    placed = UPPER_UNITS + LOWER_UNITS + [name for name, _ in UPPER_CMFB + LOWER_CMFB]
    if sorted(set(placed)) != sorted(pole["instances"]):
        raise SystemExit(f"bif_pole1 instances differ from the floorplan: {sorted(pole['instances'])}")
    caps = pole["devices"]
    if sorted(name for quad in (C1_QUAD, BALLAST_QUAD) for row in quad for name in row) != sorted(caps):
        raise SystemExit(f"bif_pole1 devices differ from the floorplan: {sorted(caps)}")

    # CELL PLANS
    cmfb = subckts["bif_cmfb"]
    cmfb_devices = {name: dict(device, nodes=[CMFB_LOCALS.get(node, node) for node in device["nodes"]])
                    for name, device in cmfb["devices"].items()}
    plans = {block: cell_plan(block, subckts[block]["ports"], UNIT_CELL, UNIT_SIDES, UNIT_GATES,
                              subckts[block]["devices"]) for block in ("bif_gm", "bif_damp")}
    for half, table in CMFB_HALVES.items():
        plans[half] = cell_plan(f"bif_cmfb_{half}", cmfb["ports"] + ["sumx"], table, CMFB_SIDES, CMFB_GATES,
                                cmfb_devices)
    for block, drawn in (("bif_gm", plans["bif_gm"]["devices"]), ("bif_damp", plans["bif_damp"]["devices"]),
                         ("bif_cmfb", plans["a"]["devices"] + plans["b"]["devices"])):
        if sorted(drawn) != sorted(subckts[block]["devices"]):
            raise SystemExit(f"{block} devices differ from the cell table: {sorted(subckts[block]['devices'])}")
    unit_end = end_plan("bif_pole1_dummy", plans["bif_gm"])
    cmfb_end = end_plan("bif_pole1_cmfb_dummy", plans["a"])

    def columns(placed, end):
        """(plan, instance, the block's net of each port) left to right, the channel as None in the middle."""
        found = []
        for instance, plan in placed:
            entry = pole["instances"][instance]
            if plan["name"] not in (entry["cell"], f"{entry['cell']}_a", f"{entry['cell']}_b"):
                raise SystemExit(f"{instance} is a {entry['cell']}, not a {plan['name']}")
            rename = dict(zip(subckts[entry["cell"]]["ports"], entry["nodes"]), sumx=f"{instance}_sumx")
            found.append((plan, instance, {net: rename[net] for net in plan["ports"]}))
        ends = (end, None, {net: net for net in end["ports"]})
        middle = len(found) // 2
        return [ends] + found[:middle] + [None] + found[middle:] + [ends]

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bif_pole1")
    shapes = Shapes(layout, top)

    def insert(cell, trans, name=None):
        """An instance in the top cell, named by GDS property 1 after the netlist's instance or device."""
        array = db.CellInstArray(cell.cell_index(), trans)
        if name is None:
            top.insert(array)
        else:
            top.insert(array, layout.properties_id([[1, name]]))

    # ROWS
    rows = [("unit", UNIT_TRACKS, [columns([(name, plans[pole["instances"][name]["cell"]]) for name in units],
                                           unit_end) for units in (UPPER_UNITS, LOWER_UNITS)]),
            ("cmfb", CMFB_TRACKS, [columns([(name, plans[half]) for name, half in halves], cmfb_end)
                                   for halves in (UPPER_CMFB, LOWER_CMFB)])]
    channel_half = snap(len(CHANNEL) * TRUNK_PITCH + TRUNK / 2 + MARGIN)
    track_y = {}                # net -> y of every track and lane that its trunks reach
    base = 0.0
    for kind, track_tables, member_rows in rows:
        tables = [{band: nets.split() for band, nets in table.items()} for table in track_tables]
        distinct = {member[0]["name"]: member[0] for members in member_rows for member in filter(None, members)}
        row = row_geometry(list(distinct.values()), tables[0])
        drawn = {name: draw_cell(layout, plan, row, tables[0]) for name, plan in distinct.items()}

        for members, tracks, flipped in zip(member_rows, tables, (False, True)):
            sign = -1 if flipped else 1
            widths = [drawn[m[0]["name"]][1] if m else 2 * channel_half for m in members]
            if widths != widths[::-1]:
                raise SystemExit(f"{kind} row columns are not symmetric about the axis: {widths}")
            x = left_edge = -sum(widths) / 2
            for member, width in zip(members, widths):
                if member is not None:
                    plan, instance, rename = member
                    cell, _, pins = drawn[plan["name"]]
                    insert(cell, db.Trans(0, flipped, nanometres(x), nanometres(sign * base)), instance)
                    for net, px, band, side in pins:
                        track = band + 1 if side == "top" else band - 1
                        if rename[net] not in tracks[track]:
                            raise SystemExit(f"{instance}: no track for {rename[net]} in band {track}")
                        y = row["tracks"][track][tracks[track].index(rename[net])]
                        edge, end = (row["top"][band], y + 0.16) if side == "top" else (row["bottom"][band], y - 0.16)
                        shapes.vertical(MET1, x + px, sign * (base + edge), sign * (base + end))
                        shapes.via1(x + px, snap(sign * (base + y)))
                x += width

            # FULL-WIDTH TRACKS
            for band in (0, 2, 4, 6):
                for net, y in zip(tracks[band], row["tracks"][band]):
                    if net not in ("s1", "s2"):
                        y = snap(sign * (base + y))
                        shapes.horizontal(MET2, y, left_edge, -left_edge)
                        track_y.setdefault(net, []).append(y)
        base += row["height"]

    array_top = max(max(ys) for ys in track_y.values())
    array_bottom = min(min(ys) for ys in track_y.values())

    # CAPACITOR QUADS
    # C1 above the array, the ballast below it. In each the row nearer the array leaves the channel free for
    # the trunks, the lanes run between the two rows, and the far row is the near one mirrored about them.
    # Each capacitor's top plate and bottom plate reach their lanes by met3 stubs beside the plate.
    for index, (quad, direction, base) in enumerate(((C1_QUAD, 1, array_top), (BALLAST_QUAD, -1, array_bottom))):
        size = caps[quad[0][0]]["w"]
        if any((caps[name]["w"], caps[name]["l"]) != (size, size) for row in quad for name in row):
            raise SystemExit(f"{quad[0][0]} and the rest of its quad are not squares of one size")
        mim = draw_mim(layout, f"bif_pole1_mim_{index + 1}", size, size)
        near = base + direction * BLOCK_GAP
        lane_start = near + direction * (size + PAD_CLEARANCE + 1.5)
        lane_y = {}
        for lane, net in enumerate(LANES):
            lane_y.setdefault(net, []).append(snap(lane_start + direction * lane * LANE_PITCH))
        far = lane_start + direction * ((len(LANES) - 1) * LANE_PITCH + 1.5 + PAD_CLEARANCE)
        reach = channel_half + size + 2.0
        for net, y in ((net, y) for net, ys in lane_y.items() for y in ys):
            shapes.horizontal(MET2, y, -reach, reach)
            track_y.setdefault(net, []).append(y)
        for row_index, names in enumerate(quad):
            # capm from its edge facing the lanes outward
            edge = near + direction * size if row_index == 0 else far
            outward = -direction if row_index == 0 else direction
            for side, name in zip((-1, 1), names):
                top_net, bottom_net = caps[name]["nodes"]
                left = channel_half if side == 1 else -channel_half - size
                insert(mim, db.Trans(0, outward < 0, nanometres(left), nanometres(edge)), name)
                # stubs of the left capacitor, mirrored on the right
                top_x, bottom_x = (side * snap(channel_half + size * share)
                                   for share in ((0.2, 0.4), (0.6, 0.8))[row_index])
                pad = edge - outward * PAD_CLEARANCE
                shapes.vertical(MET4, top_x, edge + outward * 0.8, pad, width=0.6)
                shapes.via3(top_x, pad)
                top_lane = min(lane_y[top_net], key=lambda y: abs(y - pad))
                bottom_lane = min(lane_y[bottom_net], key=lambda y: abs(y - pad))
                shapes.vertical(MET3, top_x, pad, top_lane - outward * 0.2, width=0.4)
                shapes.via2(top_x, top_lane)
                shapes.vertical(MET3, bottom_x, edge, bottom_lane - outward * 0.2, width=0.4)
                shapes.via2(bottom_x, bottom_lane)

    # TRUNKS
    # Each I trunk at -x and its Q twin at +x reach the same span, so the channel is its own mirror.
    trunk_x = {"vss": [0.0]}
    for index, net in enumerate(CHANNEL):
        x = snap((index + 1) * TRUNK_PITCH)
        trunk_x.setdefault(net, []).append(-x)
        trunk_x.setdefault(other_channel(net), []).append(x)
    missing = set(track_y) - set(trunk_x)
    if missing:
        raise SystemExit(f"no trunk for {sorted(missing)}")
    for net, xs in trunk_x.items():
        ys = track_y[net] + track_y.get(other_channel(net), [])
        for x in xs:
            shapes.vertical(MET3, x, min(ys) - 0.3, max(ys) + 0.3, width=TRUNK)
            for y in sorted(set(track_y[net])):
                shapes.via2(x, y)

    # SUBSTRATE RING
    box = top.dbbox()
    x1, y1, x2, y2 = box.left - RING_GAP, box.bottom - RING_GAP, box.right + RING_GAP, box.top + RING_GAP
    tap(shapes, x1, y1, x2, y1 + TAP_HEIGHT, PSDM, metal=True)
    tap(shapes, x1, y2 - TAP_HEIGHT, x2, y2, PSDM, metal=True)
    tap(shapes, x1, y1 + 1.0, x1 + TAP_HEIGHT, y2 - 1.0, PSDM, metal=True)
    tap(shapes, x2 - TAP_HEIGHT, y1 + 1.0, x2, y2 - 1.0, PSDM, metal=True)
    for middle in (x1 + TAP_HEIGHT / 2, x2 - TAP_HEIGHT / 2):
        shapes.vertical(MET1, middle, y1, y2)
        shapes.vertical(PSDM, middle, y1, y2, width=TAP_HEIGHT + 0.25)
    for y in track_y["vss"]:
        shapes.horizontal(MET2, y, x1, x2)
        shapes.via1(x1 + TAP_HEIGHT / 2, y)
        shapes.via1(x2 - TAP_HEIGHT / 2, y)

    # PORT LABELS
    for net in PORTS:
        ys = track_y[net] + track_y.get(other_channel(net), [])
        for x in trunk_x[net]:
            top.shapes(layout.layer(*MET3_LABEL)).insert(
                db.Text(net, db.Trans(nanometres(x), nanometres(centre(min(ys), max(ys))))))

    OUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUT))
    box = top.dbbox()
    print(f"{OUT.relative_to(ROOT)}: {box.width():.2f} um x {box.height():.2f} um, "
          f"{box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    sys.exit(main())
