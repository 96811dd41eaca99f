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
SHIELD = "vss"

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


def snap(value):
    return round(value * 200) / 200


def nanometres(value):
    return round(value * 200) * 5


def centre(a, b):
    return snap((a + b) / 2)


# NET NAMES
def other_channel(net):
    """n1ip gives n1qp, vctl_i vctl_q, xcmfb_i_sumx xcmfb_q_sumx; a bias net stays."""
    swap = {"i": "q", "q": "i"}
    node = re.fullmatch(r"(n[12])([iq])([pn])", net)
    if node:
        return node[1] + swap[node[2]] + node[3]
    return re.sub(r"_([iq])(?=_|$)", lambda match: "_" + swap[match[1]], net)


def other_polarity(net):
    """The other side of a node: n1ip gives n1in; any other net stays."""
    node = re.fullmatch(r"(n[12][iq])([pn])", net)
    return node[1] + {"p": "n", "n": "p"}[node[2]] if node else net


# NETLIST
def read_subckts(*names):
    """Devices and ports of each subcircuit, read from ip/."""
    subckts = {}
    for name in names:
        lines = []
        for raw in (ROOT / "ip" / f"{name}.sp").read_text().splitlines():
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        current = None
        for line in lines:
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
                nodes = [token for token in tokens[1:] if "=" not in token]
                model = nodes.pop()
                if model.startswith("sky130_fd_pr__"):
                    current["devices"][tokens[0]] = {"nodes": nodes, "model": model,
                                                     "w": float(params["w"]), "l": float(params["l"]),
                                                     "nf": int(params.get("nf", 0))}
                else:
                    current["instances"][tokens[0]] = {"nodes": nodes, "cell": model}
    return subckts


# SHAPES
class Shapes:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.vias = {}          # y -> x of every via1 on a track at y

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted(nanometres(value) for value in (x1, x2))
        bottom, top = sorted(nanometres(value) for value in (y1, y2))
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Box(left, bottom, right, top))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, x, y, text):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Text(text, db.Trans(nanometres(x), nanometres(y))))

    def via1(self, x, y):
        """A via1 on a track, unless a strip of the same net already lands there and overlaps this one."""
        placed = self.vias.setdefault(snap(y), [])
        if any(abs(x - other) < STRIP for other in placed):
            return
        placed.append(x)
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

    @property
    def extent(self):
        return len(self.gates) * self.length + len(self.regions) * SD


def fingers(device, band):
    """The block file's nf where it gives one, else as few fingers as the band's widest finger allows."""
    count = device["nf"] or max(1, math.ceil(device["w"] / WIDEST_FINGER[band] - 1e-9))
    return count, snap(device["w"] / count)


def single(devices, name, band, gate_side, drain_first=True):
    drain, gate, source = devices[name]["nodes"][:3]
    count, width = fingers(devices[name], band)
    ends = [drain, source] if drain_first else [source, drain]
    return Strip(width, devices[name]["l"], [ends[i % 2] for i in range(count + 1)], [gate] * count, gate_side)


def pair(devices, first, second, band, gate_side):
    """Two devices on a shared node with coincident centroids.

    A multiple of four fingers each is drawn AABBBBAA with the shared node at both ends, two each ABBA with
    their own nodes at the ends, and one each AB about the shared node.
    """
    a, b = devices[first], devices[second]
    if (a["w"], a["l"], a["nf"]) != (b["w"], b["l"], b["nf"]):
        raise SystemExit(f"{first} and {second} differ in size")
    shared = {a["nodes"][0], a["nodes"][2]} & {b["nodes"][0], b["nodes"][2]}
    if len(shared) != 1:
        raise SystemExit(f"{first} and {second} share no single node")
    common = shared.pop()
    ends = {"c": common}
    for key, device in (("a", a), ("b", b)):
        drain, _, source = device["nodes"][:3]
        ends[key] = source if drain == common else drain
    count, width = fingers(a, band)
    if count % 4 == 0:
        tokens = ["c"] + [token for letter in "abba" * (count // 4) for token in (letter, "c")]
    elif count % 2 == 0:
        tokens = ["c" if i % 2 else "ab"[(i // 2) % 2] for i in range(2 * count + 1)]
    elif count == 1:
        tokens = ["a", "c", "b"]
    else:
        raise SystemExit(f"{first} and {second} have an odd number of fingers")
    gates = [devices[{"a": first, "b": second}[left if left != "c" else right]]["nodes"][1]
             for left, right in zip(tokens, tokens[1:])]
    return Strip(width, a["l"], [ends[token] for token in tokens], gates, gate_side)


def antiparallel(devices, first, second, band, gate_side):
    """Two devices between the same two nodes, as the triode pair is."""
    a, b = devices[first], devices[second]
    left, right = a["nodes"][0], a["nodes"][2]
    if {b["nodes"][0], b["nodes"][2]} != {left, right}:
        raise SystemExit(f"{first} and {second} are not across the same nodes")
    count, width = fingers(a, band)
    gates = [a["nodes"][1] if i % 4 in (0, 3) else b["nodes"][1] for i in range(2 * count)]
    regions = [left if i % 2 == 0 else right for i in range(2 * count + 1)]
    return Strip(width, a["l"], regions, gates, gate_side)


def chain(devices, names, ports, gate_side):
    """Devices in series, drain to source. A node between two of them that nothing else touches gets no contact."""
    first = devices[names[0]]
    regions = [first["nodes"][0]]
    gates = []
    for name in names:
        device = devices[name]
        if device["nodes"][0] != regions[-1] or (device["w"], device["l"]) != (first["w"], first["l"]):
            raise SystemExit(f"{name} does not continue the chain")
        if device["w"] > WIDEST_FINGER[3] or device["nf"] > 1:
            raise SystemExit(f"{name} is wider than one finger")
        gates.append(device["nodes"][1])
        regions.append(device["nodes"][2])
    touching = {}
    for device in devices.values():
        for node in set(device["nodes"][:3]):
            touching[node] = touching.get(node, 0) + 1
    inner = [None if node not in ports and touching[node] == 2 else node for node in regions[1:-1]]
    return Strip(first["w"], first["l"], [regions[0]] + inner + [regions[-1]], gates, gate_side)


def with_dummies(strips, band):
    """A dummy finger of its neighbour's size at both ends of a band, gate, source and drain on the body.

    Where the strip ends on the body net the dummy shares that diffusion, at the finger pitch. Elsewhere it
    stands a strip gap away, as the next strip does, so that no signal node carries its gate.
    """
    body = BODY[band]
    gate_side = "bottom" if band == 1 else "top"
    strips = list(strips)
    for end in (0, -1):
        strip = strips[end]
        if strip.regions[end] == body:
            regions = [body] + strip.regions if end == 0 else strip.regions + [body]
            gates = [body] + strip.gates if end == 0 else strip.gates + [body]
            strips[end] = Strip(strip.width, strip.length, regions, gates, strip.gate_side)
        else:
            dummy = Strip(strip.width, strip.length, [body, body], [body], gate_side)
            strips = [dummy] + strips if end == 0 else strips + [dummy]
    return strips


# CELL PLANS
# Substrate taps on both sides of the nmos band, since every n-diffusion must lie within 15 um of one.
TAPS = {1: [("bottom", "vss"), ("top", "vss")], 3: [("top", "vnw")], 5: [("top", "vdd")]}


class Plan:
    """A column of three device bands (1 nmos, 3 vnw pmos, 5 vdd pmos) between four track bands."""

    def __init__(self, name, ports, strips, sides, devices=(), dummies=True):
        self.name = name
        self.ports = ports
        self.devices = sorted(devices)
        self.strips = {band: with_dummies(s, band) if dummies else s for band, s in strips.items()}
        self.sides = sides          # band -> net -> side its contacts leave by
        self.taps = TAPS

    def accesses(self):
        """(net, band, side) of every contact, gate and tap that leaves a device band."""
        found = []
        for band, strips in self.strips.items():
            for strip in strips:
                found += [(net, band, self.sides[band][net]) for net in strip.regions if net is not None]
                found += [(net, band, strip.gate_side) for net in strip.gates]
            found += [(net, band, side) for side, net in self.taps[band] if not self.tap_crossed(band, side, net)]
        return found

    def tap_crossed(self, band, side, net):
        return any(region == net and self.sides[band].get(region) == side
                   for strip in self.strips[band] for region in strip.regions)


def track_band(band, side):
    """The track band that a contact leaving a device band by side reaches."""
    return band + 1 if side == "top" else band - 1


def gm_plan(subckts, name):
    devices = subckts[name]["devices"]
    strips = {
        1: [pair(devices, "xload_p", "xload_n", 1, "bottom")],
        3: [single(devices, "xinput_p", 3, "bottom"),
            antiparallel(devices, "xtriode_p", "xtriode_n", 3, "bottom"),
            single(devices, "xinput_n", 3, "bottom", drain_first=False)],
        5: [pair(devices, "xsource_p", "xsource_n", 5, "top")],
    }
    sides = {1: {"outp": "top", "outn": "top", "vss": "bottom"},
             3: {"outp": "bottom", "outn": "bottom", "s1": "top", "s2": "top", "vnw": "top"},
             5: {"s1": "bottom", "s2": "bottom", "vdd": "top"}}
    names = [f"x{kind}_{side}" for kind in ("load", "input", "triode", "source") for side in "pn"]
    return Plan(name, subckts[name]["ports"], strips, sides, names)


def cmfb_half_plan(subckts, half):
    """Half a of bif_cmfb (the outp side and the input of the mirror) or half b; sumx joins the two."""
    devices = subckts["bif_cmfb"]["devices"]
    ports = subckts["bif_cmfb"]["ports"] + ["sumx"]
    degeneration = [f"xdegen_{half}{pair}{end}" for pair in "12" for end in "ab"]
    mirror, rescue = ("xmirror_in", "xrescue_p") if half == "a" else ("xmirror_out", "xrescue_n")
    strips = {
        1: [single(devices, mirror, 1, "top", drain_first=False), single(devices, rescue, 1, "top")],
        3: [chain(devices, degeneration, ports, "bottom"),
            single(devices, f"xsense_{half}1", 3, "bottom"),
            single(devices, f"xsense_{half}2", 3, "bottom", drain_first=False)],
        5: [pair(devices, f"xtail_{half}1", f"xtail_{half}2", 5, "top")],
    }
    sides = {1: {"sumx": "top", "vctl": "top", "vss": "bottom", "vdd": "bottom"},
             3: {f"s{half}1": "top", f"s{half}2": "top", "sumx": "bottom", "vctl": "bottom", "vnw": "top"},
             5: {f"s{half}1": "bottom", f"s{half}2": "bottom", "vdd": "top"}}
    names = degeneration + [mirror, rescue] + [f"x{kind}_{half}{i}" for kind in ("sense", "tail") for i in "12"]
    return Plan(f"bif_cmfb_{half}", ports, strips, sides, names)


def dummy_plan(name, template):
    """A row's end column: one finger per band at the size of the cell's first, every terminal on the body."""
    strips = {}
    for band, body in BODY.items():
        reference = template.strips[band][0]
        strips[band] = [Strip(reference.width, reference.length, [body, body], [body],
                              "bottom" if band == 1 else "top")]
    sides = {band: {body: ("bottom" if band == 1 else "top")} for band, body in BODY.items()}
    return Plan(name, list(BODY.values()), strips, sides, dummies=False)


# ROW GEOMETRY
# The two node 1 lines of one channel stand either side of the other channel's pair, so that the I and Q
# lines of a row lie at the same mean height: the term cells' inputs are node 1 and the main cells' node 2,
# and the strips of one channel would otherwise be longer in sum.
SIGNAL_CLASSES = [("vctl_i", "cmfb_i"), ("vctl_q", "cmfb_q"), ("vcm",), ("n1ip",), ("n1qp", "n1qn"), ("n1in",),
                  ("n2ip", "n2in"), ("n2qp", "n2qn"), ("xcmfb_i_sumx",), ("xcmfb_q_sumx",)]
ORDER = [net for group in SIGNAL_CLASSES for net in group] + ["vnw", "vss", "vdd", "vbp"]


def signal_class(net):
    return next((index for index, group in enumerate(SIGNAL_CLASSES) if net in group), None)


def shielded(nets):
    """Global tracks in a fixed order, with a vss track between any two classes of signal."""
    result = []
    for net in sorted(set(nets), key=ORDER.index):
        if result and signal_class(net) is not None and signal_class(result[-1]) is not None \
                and signal_class(net) != signal_class(result[-1]):
            result.append(SHIELD)
        result.append(net)
    return result


class Row:
    """Band heights and track positions shared by every column of one kind of row.

    Each track band serves the device bands on both sides with one set of tracks, local nets below the
    block's nets, which holds while no strip coming up lies within 0.5 um of one coming down with another net.
    """

    def __init__(self, plans, global_nets):
        self.plans = plans
        self.diff_bottom = {}
        self.band_bottom = {}
        self.band_top = {}
        self.tracks = {band: shielded(global_nets.get(band, ())) for band in (0, 2, 4, 6)}
        self.local_slots = {band: max(len(local_nets(plan).get(band, ())) for plan in plans) for band in (0, 2, 4, 6)}
        self.y_global = {}          # (band, net) -> [y], a shield net can have several
        self.y_local = {}           # (band, slot) -> y
        for plan in plans:
            for band in (2, 4):
                for x_up, net_up in exits(plan, band - 1, "top"):
                    for x_down, net_down in exits(plan, band + 1, "bottom"):
                        apart = abs(x_up - x_down)
                        if apart < 0.5 and not (net_up == net_down and apart < STRIP - 0.02):
                            raise SystemExit(f"{plan.name}: strips of {net_up} and {net_down} meet in band {band}")

        y = 0.0
        for band in range(7):
            self.band_bottom[band] = snap(y)
            if band % 2 == 0:
                pitch = SIGNAL_PITCH if band == 2 else PITCH
                y += 0.3 + pitch / 2
                for slot in range(self.local_slots[band]):
                    self.y_local[(band, slot)] = snap(y)
                    y += pitch
                for net in self.tracks[band]:
                    self.y_global.setdefault((band, net), []).append(snap(y))
                    y += pitch
                y += 0.3 - pitch / 2
            else:
                below, above, widest = self.zones(band)
                self.diff_bottom[band] = snap(y + below)
                y = y + below + widest + above
            self.band_top[band] = snap(y)
        self.height = snap(y)

    def inner(self, band):
        """Heights of the gate contacts below and above the diffusions, and the widest diffusion."""
        strips = [strip for plan in self.plans for strip in plan.strips[band]]
        widest = max(strip.width for strip in strips)
        below = GATE_ZONE if any(strip.gate_side == "bottom" for strip in strips) else 0
        above = max([widest] + [strip.width + GATE_ZONE for strip in strips if strip.gate_side == "top"])
        return below, above, widest

    def zones(self, band):
        below, above, widest = self.inner(band)
        sides = [side for side, _ in TAPS[band]]
        tap = TAP_GAP + TAP_HEIGHT
        below = below + (tap if "bottom" in sides else 0) + EDGE
        above = above - widest + (tap if "top" in sides else 0) + EDGE
        return snap(below), snap(above), widest

    def tap_y(self, band, side):
        below, above, _ = self.inner(band)
        if side == "top":
            inner = self.diff_bottom[band] + above
            return snap(inner + TAP_GAP), snap(inner + TAP_GAP + TAP_HEIGHT)
        inner = self.diff_bottom[band] - below
        return snap(inner - TAP_GAP - TAP_HEIGHT), snap(inner - TAP_GAP)


def local_nets(plan):
    """Nets that stay inside a column, by track band, in a fixed order."""
    found = {}
    for net, band, side in plan.accesses():
        if net not in plan.ports:
            found.setdefault(track_band(band, side), set()).add(net)
    return {band: sorted(nets) for band, nets in found.items()}


# DEVICES
def strip_centres(strip, x):
    """Centres of the sources and drains, and of the gates, of a strip whose left edge is x."""
    regions = [snap(x + index * (SD + strip.length) + SD / 2) for index in range(len(strip.regions))]
    gates = [centre(left + SD / 2, left + SD / 2 + strip.length) for left in regions[:-1]]
    return regions, gates


def exits(plan, band, side):
    """(x, net) of every met1 strip that leaves a device band of a column on one side."""
    found = []
    x = MARGIN
    for strip in plan.strips[band]:
        x = snap(x)
        regions, gates = strip_centres(strip, x)
        found += [(cx, net) for cx, net in zip(regions, strip.regions)
                  if net is not None and plan.sides[band][net] == side]
        if strip.gate_side == side:
            found += list(zip(gates, strip.gates))
        x += strip.extent + STRIP_GAP
    for tap_side, net in plan.taps[band]:
        if tap_side == side and not plan.tap_crossed(band, tap_side, net):
            found.append((snap(MARGIN / 2), net))
    return found


def mos(shapes, strip, x, y0):
    """One strip of fingers from its lower left corner, each gate contacted on the strip's gate side.

    Returns the contacted sources and drains as (x, net, lowest mcon less enclosure, highest mcon plus
    enclosure), and the gates as (x, net, where the gate's met1 stub starts).
    """
    y1 = y0 + strip.width
    shapes.box(DIFF, x, y0, x + strip.extent, y1)
    centres, gate_centres = strip_centres(strip, x)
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
    for gate_x, net in zip(gate_centres, strip.gates):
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
def draw_cell(layout, plan, row):
    """Devices, taps, wells and local tracks of one column; returns its pins on the band edges."""
    cell = layout.create_cell(plan.name)
    shapes = Shapes(layout, cell)
    width = snap(MARGIN + max(sum(s.extent for s in plan.strips[band]) + STRIP_GAP * (len(plan.strips[band]) - 1)
                              for band in (1, 3, 5)) + MARGIN)
    slot_of = {band: {net: slot for slot, net in enumerate(nets)} for band, nets in local_nets(plan).items()}
    pins = []
    vias = {}                   # (band, net) -> x of every via on a local track

    def reach(net, x, band, side, start):
        """A met1 strip from start to the band edge, or on to the local track and its via."""
        track = track_band(band, side)
        if net in plan.ports:
            shapes.vertical(MET1, x, start, row.band_top[band] if side == "top" else row.band_bottom[band])
            pins.append((net, x, band, side))
            return
        y = row.y_local[(track, slot_of[track][net])]
        shapes.vertical(MET1, x, start, y + 0.16 if side == "top" else y - 0.16)
        shapes.via1(x, y)
        vias.setdefault((track, net), []).append(x)

    for band in (1, 3, 5):
        y0 = row.diff_bottom[band]
        widest = max(s.width for p in row.plans for s in p.strips[band])
        crossings = {side: [] for side, _ in plan.taps[band]}
        tap_nets = dict(plan.taps[band])
        x = MARGIN
        for strip in plan.strips[band]:
            x = snap(x)
            contacts, gates = mos(shapes, strip, x, y0)
            for centre_x, net, low, high in contacts:
                side = plan.sides[band][net]
                reach(net, centre_x, band, side, low if side == "top" else high)
                if tap_nets.get(side) == net:
                    crossings[side].append(centre_x)
            for gate_x, net, start in gates:
                reach(net, gate_x, band, strip.gate_side, start)
            x += strip.extent + STRIP_GAP
        shapes.box(NSDM if band == 1 else PSDM, 0, y0 - 0.125, width, y0 + widest + 0.125)

        # BODY TAPS
        for tap_side, tap_net in plan.taps[band]:
            bottom, top = row.tap_y(band, tap_side)
            middle = tap(shapes, 0.3, bottom, width - 0.3, top, PSDM if band == 1 else NSDM, crossings[tap_side])
            shapes.box(PSDM if band == 1 else NSDM, 0, bottom - 0.125, width, top + 0.125)
            if not crossings[tap_side]:
                stub = snap(MARGIN / 2)
                shapes.square(MCON, stub, middle, 0.17)
                reach(tap_net, stub, band, tap_side, middle - 0.145 if tap_side == "top" else middle + 0.145)

        if band in (3, 5):
            shapes.box(NWELL, 0, row.band_bottom[band], width, row.band_top[band])

    # LOCAL TRACKS
    for (band, net), xs in vias.items():
        shapes.horizontal(MET2, row.y_local[(band, slot_of[band][net])], min(xs) - 0.2, max(xs) + 0.2)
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
    placed_names = UPPER_UNITS + LOWER_UNITS + [name for name, _ in UPPER_CMFB + LOWER_CMFB]
    if sorted(set(placed_names)) != sorted(pole["instances"]):
        raise SystemExit(f"bif_pole1 instances differ from the floorplan: {sorted(pole['instances'])}")
    caps = {name: d for name, d in pole["devices"].items() if "cap_mim" in d["model"]}
    if sorted(name for quad in (C1_QUAD, BALLAST_QUAD) for row in quad for name in row) != sorted(caps) \
            or sorted(caps) != sorted(pole["devices"]):
        raise SystemExit(f"bif_pole1 devices differ from the floorplan: {sorted(pole['devices'])}")

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bif_pole1")
    shapes = Shapes(layout, top)

    plans = {"bif_gm": gm_plan(subckts, "bif_gm"), "bif_damp": gm_plan(subckts, "bif_damp"),
             "a": cmfb_half_plan(subckts, "a"), "b": cmfb_half_plan(subckts, "b")}
    for cell, drawn in (("bif_gm", plans["bif_gm"].devices), ("bif_damp", plans["bif_damp"].devices),
                        ("bif_cmfb", plans["a"].devices + plans["b"].devices)):
        if sorted(drawn) != sorted(subckts[cell]["devices"]):
            raise SystemExit(f"{cell} devices differ from the cell plan: {sorted(subckts[cell]['devices'])}")
    plans["unit_end"] = dummy_plan("bif_pole1_dummy", plans["bif_gm"])
    plans["cmfb_end"] = dummy_plan("bif_pole1_cmfb_dummy", plans["a"])

    def mapping(instance, plan):
        entry = pole["instances"][instance]
        rename = dict(zip(subckts[entry["cell"]]["ports"], entry["nodes"]))
        rename["sumx"] = f"{instance}_sumx"
        return {net: rename[net] for net in plan.ports}

    def members(units, cmfb):
        """(plan, instance, rename) left to right, with the channel as None between the halves."""
        if units:
            cells = [(plans[pole["instances"][name]["cell"]], name) for name in units]
            end = plans["unit_end"]
        else:
            cells = [(plans[half], name) for name, half in cmfb]
            end = plans["cmfb_end"]
        listed = [(end, None, {net: net for net in end.ports})]
        listed += [(plan, name, mapping(name, plan)) for plan, name in cells]
        listed += [(end, None, {net: net for net in end.ports})]
        middle = len(listed) // 2
        return listed[:middle] + [None] + listed[middle:]

    def used_nets(row_members):
        """The block's nets that a row's columns reach, by track band."""
        found = {}
        for plan, _, rename in filter(None, row_members):
            for net, band, side in plan.accesses():
                if net in plan.ports:
                    found.setdefault(track_band(band, side), set()).add(rename[net])
        return found

    # ROWS
    # (columns, the net on each track slot of the kind of row, mirrored in y). The lower unit row carries
    # the other channel on each slot of the upper one. The upper amplifier row takes the Q slot for I, so
    # that the crossings its strips add to n1ip make up for those of the unit rows, and the lower one is
    # the upper with the p and n sides swapped, its first column being the other channel's half b.
    unit_rows = [(members(UPPER_UNITS, None), lambda net: net, False),
                 (members(LOWER_UNITS, None), other_channel, True)]
    cmfb_rows = [(members(None, UPPER_CMFB), other_channel, False),
                 (members(None, LOWER_CMFB), other_polarity, True)]
    channel_half = snap(len(CHANNEL) * TRUNK_PITCH + TRUNK / 2 + MARGIN)

    track_y = {}                # net -> y of every track and lane that its trunks reach
    full_width = []             # (y, left, right) of every track, for the ring's reach of the shields

    def insert(cell, trans, name=None):
        """An instance in the top cell, named by GDS property 1 after the netlist's instance or device."""
        array = db.CellInstArray(cell.cell_index(), trans)
        if name is None:
            top.insert(array)
        else:
            top.insert(array, layout.properties_id([[1, name]]))

    rows_drawn = []
    for kind, rows in (("unit", unit_rows), ("cmfb", cmfb_rows)):
        needed = {}
        for row_members, naming, _ in rows:
            for key, nets in used_nets(row_members).items():
                needed.setdefault(key, set()).update(naming(net) for net in nets)
        distinct = {member[0].name: member[0] for row_members, _, _ in rows for member in row_members if member}
        row = Row(list(distinct.values()), needed)
        drawn = {name: draw_cell(layout, plan, row) for name, plan in distinct.items()}
        rows_drawn.append((kind, row, rows, drawn))

    unit_height = rows_drawn[0][1].height
    for kind, row, rows, drawn in rows_drawn:
        for row_members, naming, flipped in rows:
            base = 0.0 if kind == "unit" else unit_height
            sign = -1 if flipped else 1

            def y_of(y):
                return snap(sign * (base + y))

            widths = [drawn[m[0].name][1] if m else 2 * channel_half for m in row_members]
            if widths != widths[::-1]:
                raise SystemExit(f"{kind} row columns are not symmetric about the axis: {widths}")
            x = -sum(widths) / 2
            left_edge = x
            used = used_nets(row_members)
            for member, width in zip(row_members, widths):
                if member is None:
                    x += width
                    continue
                plan, instance, rename = member
                cell, _, pins = drawn[plan.name]
                insert(cell, db.Trans(0, flipped, nanometres(x), nanometres(sign * base)), instance)
                for net, px, band, side in pins:
                    y_track = row.y_global[(track_band(band, side), naming(rename[net]))][0]
                    edge = row.band_top[band] if side == "top" else row.band_bottom[band]
                    end = y_track + (0.16 if side == "top" else -0.16)
                    shapes.vertical(MET1, x + px, y_of(edge), y_of(end))
                    shapes.via1(x + px, y_of(y_track))
                x += width

            # TRACKS
            # Every track runs the row's full width, so that each I track has the length of its Q twin.
            # A slot whose net this row does not use is a shield.
            for (band, name), ys in row.y_global.items():
                net = naming(name)
                if name != SHIELD and net not in used.get(band, set()):
                    net = SHIELD
                for y in ys:
                    shapes.horizontal(MET2, y_of(y), left_edge, -left_edge)
                    track_y.setdefault(net, []).append(y_of(y))
                    if net == SHIELD:
                        full_width.append((y_of(y), left_edge, -left_edge))

    array_top = max(max(ys) for ys in track_y.values())
    array_bottom = min(min(ys) for ys in track_y.values())

    # CAPACITOR QUADS
    # C1 above the array, the ballast below it. In each the row nearer the array leaves the channel free for
    # the trunks, the lanes run between the two rows, and the far row is the near one mirrored about them.
    # Each capacitor's top plate and bottom plate reach their lanes by met3 stubs beside the plate.
    mims = {}
    for quad, direction, base in ((C1_QUAD, 1, array_top), (BALLAST_QUAD, -1, array_bottom)):
        size = max(max(caps[name]["w"], caps[name]["l"]) for row in quad for name in row)
        key = (caps[quad[0][0]]["w"], caps[quad[0][0]]["l"])
        if key not in mims:
            mims[key] = draw_mim(layout, f"bif_pole1_mim_{len(mims) + 1}", *key)
        near = base + direction * BLOCK_GAP
        lane_start = near + direction * (size + PAD_CLEARANCE + 1.5)
        lane_y = {}
        for index, net in enumerate(LANES):
            lane_y.setdefault(net, []).append(snap(lane_start + direction * index * LANE_PITCH))
        far = lane_start + direction * ((len(LANES) - 1) * LANE_PITCH + 1.5 + PAD_CLEARANCE)
        for net, y in ((net, y) for net, ys in lane_y.items() for y in ys):
            shapes.horizontal(MET2, y, -(channel_half + size + 2.0), channel_half + size + 2.0)
            track_y.setdefault(net, []).append(y)
            if net == SHIELD:
                full_width.append((y, -(channel_half + size + 2.0), channel_half + size + 2.0))
        for row_index, names in enumerate(quad):
            # capm from its edge facing the lanes outward
            edge = near + direction * size if row_index == 0 else far
            outward = -direction if row_index == 0 else direction
            for column, name in enumerate(names):
                device = caps[name]
                if (device["w"], device["l"]) != key:
                    raise SystemExit(f"{name} differs in size from the rest of its quad")
                top_net, bottom_net = device["nodes"]
                left = channel_half if column == 1 else -channel_half - device["w"]
                insert(mims[key], db.Trans(0, outward < 0, nanometres(left), nanometres(edge)), name)
                # stubs of the left capacitor, mirrored on the right
                side = 1 if column == 1 else -1
                top_x, bottom_x = (side * snap(channel_half + device["w"] * share)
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
    trunk_x = {SHIELD: [0.0]}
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
    for y, left, right in full_width:
        shapes.horizontal(MET2, y, x1, left)
        shapes.horizontal(MET2, y, right, x2)
        shapes.via1(x1 + TAP_HEIGHT / 2, y)
        shapes.via1(x2 - TAP_HEIGHT / 2, y)

    # PORT LABELS
    for net in PORTS:
        ys = track_y[net] + track_y.get(other_channel(net), [])
        for x in trunk_x[net]:
            shapes.label(MET3_LABEL, x, centre(min(ys), max(ys)), net)

    OUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUT))
    box = top.dbbox()
    print(f"{OUT.relative_to(ROOT)}: {box.width():.2f} um x {box.height():.2f} um, "
          f"{box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    sys.exit(main())
