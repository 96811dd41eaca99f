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
WIDEST_FINGER = {1: 16.0, 3: 7.2, 5: 6.0}
SHIELD = "vss"


def snap(value):
    return round(value * 200) / 200


def nanometres(value):
    """Database units on the kit's 5 nm grid."""
    return round(value * 200) * 5


def centre(a, b):
    return snap((a + b) / 2)


# NETLIST
def read_subckts(*names):
    """Devices and ports of each subcircuit, read from ip/."""
    subckts = {}
    for name in names:
        text = (ROOT / "ip" / f"{name}.sp").read_text()
        lines = []
        for raw in text.splitlines():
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
        index = self.layout.layer(*layer)
        left, right = sorted(nanometres(value) for value in (x1, x2))
        bottom, top = sorted(nanometres(value) for value in (y1, y2))
        self.cell.shapes(index).insert(db.Box(left, bottom, right, top))

    def square(self, layer, x, y, size):
        half = size / 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, x, y, text):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.Text(text, db.Trans(nanometres(x), nanometres(y))))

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
    device = devices[name]
    drain, gate, source = device["nodes"][:3]
    count, width = fingers(device, band)
    ends = [drain, source] if drain_first else [source, drain]
    regions = [ends[i % 2] for i in range(count + 1)]
    return Strip(width, device["l"], regions, [gate] * count, gate_side)


def pair(devices, first, second, band, gate_side, common=None):
    """Two devices on a shared node, fingers in ABBA order where there are several."""
    a, b = devices[first], devices[second]
    if (a["w"], a["l"]) != (b["w"], b["l"]):
        raise SystemExit(f"{first} and {second} differ in size")
    if common is None:
        shared = {a["nodes"][0], a["nodes"][2]} & {b["nodes"][0], b["nodes"][2]}
        if len(shared) != 1:
            raise SystemExit(f"{first} and {second} share no single node")
        common = shared.pop()
    ends = {}
    for key, device in (("a", a), ("b", b)):
        drain, _, source = device["nodes"][:3]
        if common not in (drain, source):
            raise SystemExit(f"{first} and {second} do not share {common}")
        ends[key] = source if drain == common else drain
    count, width = fingers(a, band)
    if count % 2 == 0:
        tokens = ["c"]
        for i in range(count):
            tokens += ["a" if i % 4 in (0, 3) else "b", "c"]
    else:
        tokens = ["a" if i % 2 == 0 else "c" for i in range(count + 1)]
        tokens += ["b" if i % 2 == 0 else "c" for i in range(count)]
    gates = [{"a": a, "b": b}[left if left != "c" else right]["nodes"][1] for left, right in zip(tokens, tokens[1:])]
    regions = [common if token == "c" else ends[token] for token in tokens]
    return Strip(width, a["l"], regions, gates, gate_side)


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
    regions = [regions[0]] + [None if node not in ports and touching[node] == 2 else node
                              for node in regions[1:-1]] + [regions[-1]]
    return Strip(first["w"], first["l"], regions, gates, gate_side)


# CELL PLANS
# Substrate taps on both sides of the nmos band, since every n-diffusion must lie within 15 um of one.
TAPS = {1: [("bottom", "vss"), ("top", "vss")], 3: [("top", "vnw")], 5: [("top", "vdd")]}


class Plan:
    """A column of three device bands (1 nmos, 3 vnw pmos, 5 vdd pmos) between four track bands."""

    def __init__(self, name, ports, strips, sides, taps):
        self.name = name
        self.ports = ports
        self.strips = strips        # band -> strips
        self.sides = sides          # band -> net -> side its contacts leave by
        self.taps = taps            # band -> [(side, net)]

    def accesses(self):
        """(net, band, side) of every contact, gate and tap that leaves a device band."""
        found = []
        for band, strips in self.strips.items():
            for strip in strips:
                for net in strip.regions:
                    if net is not None:
                        found.append((net, band, self.sides[band][net]))
                for net in strip.gates:
                    found.append((net, band, strip.gate_side))
            for side, net in self.taps[band]:
                if not self.tap_crossed(band, side, net):
                    found.append((net, band, side))
        return found

    def tap_crossed(self, band, side, net):
        return any(region == net and self.sides[band].get(region) == side
                   for strip in self.strips[band] for region in strip.regions)


def track_band(band, side):
    """The track band that a contact leaving a device band reaches, and the group there."""
    return (band + 1, "low") if side == "top" else (band - 1, "high")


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
             3: {"outp": "bottom", "outn": "bottom", "s1": "top", "s2": "top"},
             5: {"s1": "bottom", "s2": "bottom", "vdd": "top"}}
    return Plan(name, subckts[name]["ports"], strips, sides, TAPS)


def cmfb_plan(subckts):
    devices = subckts["bif_cmfb"]["devices"]
    ports = subckts["bif_cmfb"]["ports"]
    strips = {
        1: [pair(devices, "xrescue_p", "xrescue_n", 1, "top", common="vctl"),
            pair(devices, "xmirror_in", "xmirror_out", 1, "top")],
        3: [chain(devices, ["xdegen_a1a", "xdegen_a1b", "xdegen_a2a", "xdegen_a2b"], ports, "bottom"),
            pair(devices, "xsense_a1", "xsense_b1", 3, "bottom"),
            pair(devices, "xsense_a2", "xsense_b2", 3, "bottom"),
            chain(devices, ["xdegen_b1a", "xdegen_b1b", "xdegen_b2a", "xdegen_b2b"], ports, "bottom")],
        5: [pair(devices, "xtail_a1", "xtail_a2", 5, "top"),
            pair(devices, "xtail_b1", "xtail_b2", 5, "top")],
    }
    sides = {1: {"sumx": "top", "vctl": "top", "vss": "bottom", "vdd": "bottom"},
             3: {"sa1": "top", "sa2": "top", "sb1": "top", "sb2": "top", "sumx": "bottom", "vctl": "bottom"},
             5: {"sa1": "bottom", "sa2": "bottom", "sb1": "bottom", "sb2": "bottom", "vdd": "top"}}
    return Plan("bif_cmfb", subckts["bif_cmfb"]["ports"], strips, sides, TAPS)


def dummy_plan(name, template):
    """One finger per band, every terminal on the band's body net, at the size of the cell's first device there."""
    bodies = {1: "vss", 3: "vnw", 5: "vdd"}
    strips = {}
    for band, body in bodies.items():
        reference = template.strips[band][0]
        gate_side = "bottom" if band == 1 else "top"
        strips[band] = [Strip(reference.width, reference.length, [body, body], [body], gate_side)]
    sides = {band: {body: ("bottom" if band == 1 else "top")} for band, body in bodies.items()}
    return Plan(name, list(bodies.values()), strips, sides, TAPS)


# ROW GEOMETRY
SIGNAL_CLASSES = [("vctl_i", "cmfb_i"), ("vctl_q", "cmfb_q"), ("vcm",), ("n1ip", "n1in"), ("n1qp", "n1qn"),
                  ("n2ip", "n2in"), ("n2qp", "n2qn")]
ORDER = [net for group in SIGNAL_CLASSES for net in group] + ["vnw", "vss", "vdd", "vbp"]


def twin(net):
    """The name shared by a net and its twin in the other channel (n1ip and n1qp give n1p)."""
    return re.sub(r"^(n[12])[iq]", r"\1", re.sub(r"_[iq]$", "", net))


def signal_class(net):
    for index, group in enumerate(SIGNAL_CLASSES):
        if net in group:
            return index
    return None


def shielded(nets):
    """Global tracks in a fixed order, with a vss track between any two classes of signal."""
    ordered = sorted(set(nets), key=ORDER.index)
    result = []
    for net in ordered:
        if result and signal_class(net) is not None and signal_class(result[-1]) is not None \
                and signal_class(net) != signal_class(result[-1]):
            result.append(SHIELD)
        result.append(net)
    return result


class Row:
    """Band heights and track positions shared by every column of one row."""

    def __init__(self, plans, global_nets):
        self.plans = plans
        self.diff_bottom = {}
        self.band_bottom = {}
        self.band_top = {}
        self.tracks = {}            # (band, group) -> list of global net names in order, bottom up
        self.local_slots = {}       # (band, group) -> number of local tracks
        self.y_global = {}          # (band, group, net) -> [y], a shield net can have several
        self.y_local = {}           # (band, group, slot) -> y

        for band in (0, 2, 4, 6):
            for group in ("low", "high"):
                self.tracks[(band, group)] = []
                self.local_slots[(band, group)] = 0
        for (band, group), nets in global_nets.items():
            self.tracks[(band, group)] = shielded(nets)
        self.merged = {band for band in (2, 4) if self.mergeable(band)}
        for plan in plans:
            for key, nets in local_groups(plan, self.merged).items():
                self.local_slots[key] = max(self.local_slots[key], len(nets))
        for band in self.merged:
            nets = global_nets.get((band, "low"), set()) | global_nets.get((band, "high"), set())
            self.tracks[(band, "low")] = shielded(nets)
            self.tracks[(band, "high")] = []
        for band in (2, 4):
            low, high = self.tracks[(band, "low")], self.tracks[(band, "high")]
            if low and high and signal_class(low[-1]) is not None and signal_class(high[0]) is not None:
                self.tracks[(band, "low")] = low + [SHIELD]

        y = 0.0
        for band in range(7):
            self.band_bottom[band] = snap(y)
            if band % 2 == 0:
                y = self.place_tracks(band, y)
            else:
                below, above, widest = self.zones(band)
                self.diff_bottom[band] = snap(y + below)
                y = y + below + widest + above
            self.band_top[band] = snap(y)
        self.height = snap(y)

    def mergeable(self, band):
        """True where one set of tracks can serve both sides of a track band.

        That holds when every strip coming up lies at least 0.5 um in x from every strip coming down, or
        carries the same net and overlaps it, so that both end on one track and share a via.
        """
        for plan in self.plans:
            for x_up, net_up in exits(plan, band - 1, "top"):
                for x_down, net_down in exits(plan, band + 1, "bottom"):
                    apart = abs(x_up - x_down)
                    if apart < 0.5 and not (net_up == net_down and apart < STRIP - 0.02):
                        return False
        return True

    def group(self, band, group):
        return "low" if band in self.merged else group

    def inner(self, band):
        """Heights of the gate contacts below and above the diffusions, and the widest diffusion."""
        strips = [strip for plan in self.plans for strip in plan.strips[band]]
        widest = max(strip.width for strip in strips)
        below = GATE_ZONE if any(strip.gate_side == "bottom" for strip in strips) else 0
        above = max([widest] + [strip.width + GATE_ZONE for strip in strips if strip.gate_side == "top"])
        return below, above, widest

    def tap_sides(self, band):
        sides = {tuple(side for side, _ in plan.taps[band]) for plan in self.plans}
        if len(sides) != 1:
            raise SystemExit(f"band {band} has taps that differ between cells")
        return sides.pop()

    def zones(self, band):
        below, above, widest = self.inner(band)
        sides = self.tap_sides(band)
        tap = TAP_GAP + TAP_HEIGHT
        below = below + (tap if "bottom" in sides else 0) + EDGE
        above = above - widest + (tap if "top" in sides else 0) + EDGE
        return snap(below), snap(above), widest

    def place_tracks(self, band, y):
        pitch = SIGNAL_PITCH if band == 2 else PITCH
        y += 0.3 + pitch / 2
        for group in ("low", "high"):
            names = self.tracks[(band, group)]
            slots = self.local_slots[(band, group)]
            entries = [("global", net) for net in names]
            locals_ = [("local", slot) for slot in range(slots)]
            entries = locals_ + entries if group == "low" else entries + locals_[::-1]
            for kind, key in entries:
                if kind == "global":
                    self.y_global.setdefault((band, group, key), []).append(snap(y))
                else:
                    self.y_local[(band, group, key)] = snap(y)
                y += pitch
        return y - pitch / 2 + 0.3

    def tap_y(self, band, side):
        below, above, _ = self.inner(band)
        if side == "top":
            inner = self.diff_bottom[band] + above
            return snap(inner + TAP_GAP), snap(inner + TAP_GAP + TAP_HEIGHT)
        inner = self.diff_bottom[band] - below
        return snap(inner - TAP_GAP - TAP_HEIGHT), snap(inner - TAP_GAP)


def local_groups(plan, merged):
    """Local nets of a plan by (track band, group), in a fixed order."""
    groups = {}
    for net, band, side in plan.accesses():
        if net in plan.ports:
            continue
        track, group = track_band(band, side)
        key = (track, "low" if track in merged else group)
        groups.setdefault(key, [])
        if net not in groups[key]:
            groups[key].append(net)
    return {key: sorted(nets) for key, nets in groups.items()}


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


def tap(shapes, bottom, top, width, implant, crossings):
    """A tap the width of the column, on li, with an mcon where a strip of its own net crosses it."""
    middle = centre(bottom, top)
    shapes.box(TAP, 0.3, bottom, width - 0.3, top)
    shapes.box(implant, 0, bottom - 0.125, width, top + 0.125)
    for x_cut in spread(0.3, width - 0.3, 0.17, 0.34, 0.12):
        shapes.square(LICON, x_cut, middle, 0.17)
    shapes.box(LI, 0.35, middle - 0.165, width - 0.35, middle + 0.165)
    for x_cut in crossings:
        shapes.square(MCON, x_cut, middle, 0.17)
    return middle


# CELL DRAWING
def band_width(plan, band):
    strips = plan.strips[band]
    return sum(s.extent for s in strips) + STRIP_GAP * (len(strips) - 1)


def jumpers(plan, merged):
    groups = local_groups(plan, merged)
    result = {}
    for band in (2, 4):
        low, high = groups.get((band, "low"), []), groups.get((band, "high"), [])
        result[band] = [net for net in low if net in high]
    return result


def jumper_x(plan, band, index):
    """Jumpers stand just clear of the device bands on either side, to keep local tracks short."""
    return snap(MARGIN + max(band_width(plan, band - 1), band_width(plan, band + 1)) + 0.9 + index * PITCH)


def cell_width(plan, merged):
    core = max(band_width(plan, band) for band in (1, 3, 5))
    ends = [jumper_x(plan, band, len(nets) - 1) + MARGIN / 2
            for band, nets in jumpers(plan, merged).items() if nets]
    return snap(max([MARGIN + core + MARGIN] + ends))


def draw_cell(layout, plan, row):
    """Devices, taps, wells and local tracks of one column; returns its pins on the band edges."""
    cell = layout.create_cell(plan.name)
    shapes = Shapes(layout, cell)
    width = cell_width(plan, row.merged)
    groups = local_groups(plan, row.merged)
    slot_of = {key: {net: slot for slot, net in enumerate(nets)} for key, nets in groups.items()}
    pins = []
    vias = {}                   # (band, group, net) -> x of every via on a local track

    def reach(net, x, band, side, start):
        """A met1 strip from start to the band edge, or on to the local track and its via."""
        track, group = track_band(band, side)
        key = (track, row.group(track, group))
        if net in plan.ports:
            edge = row.band_top[band] if side == "top" else row.band_bottom[band]
            shapes.vertical(MET1, x, start, edge)
            pins.append((net, x, band, side))
            return
        y = row.y_local[key + (slot_of[key][net],)]
        end = y + 0.16 if side == "top" else y - 0.16
        shapes.vertical(MET1, x, start, end)
        shapes.via1(x, y)
        vias.setdefault(key + (net,), []).append(x)

    for band in (1, 3, 5):
        y0 = row.diff_bottom[band]
        widest = max(s.width for p in row.plans for s in p.strips[band])
        x = MARGIN
        implant = NSDM if band == 1 else PSDM
        tap_implant = PSDM if band == 1 else NSDM
        crossings = {side: [] for side, _ in plan.taps[band]}
        tap_nets = dict(plan.taps[band])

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

        shapes.box(implant, 0, y0 - 0.125, width, y0 + widest + 0.125)

        # BODY TAPS
        for tap_side, tap_net in plan.taps[band]:
            tap_mid = tap(shapes, *row.tap_y(band, tap_side), width, tap_implant, crossings[tap_side])
            if not crossings[tap_side]:
                stub = snap(MARGIN / 2)
                shapes.square(MCON, stub, tap_mid, 0.17)
                start = tap_mid - 0.145 if tap_side == "top" else tap_mid + 0.145
                reach(tap_net, stub, band, tap_side, start)

        if band in (3, 5):
            shapes.box(NWELL, 0, row.band_bottom[band], width, row.band_top[band])

    # LOCAL TRACKS AND JUMPERS
    for band, nets in jumpers(plan, row.merged).items():
        for index, net in enumerate(nets):
            x = jumper_x(plan, band, index)
            y_low = row.y_local[(band, "low", slot_of[(band, "low")][net])]
            y_high = row.y_local[(band, "high", slot_of[(band, "high")][net])]
            shapes.vertical(MET1, x, y_low - 0.16, y_high + 0.16)
            shapes.via1(x, y_low)
            shapes.via1(x, y_high)
            vias.setdefault((band, "low", net), []).append(x)
            vias.setdefault((band, "high", net), []).append(x)
    for (band, group, net), xs in vias.items():
        y = row.y_local[(band, group, slot_of[(band, group)][net])]
        shapes.horizontal(MET2, y, min(xs) - 0.2, max(xs) + 0.2)
    return cell, width, pins


# CAPACITORS
def mim(shapes, x, y, width, length, edge, plate=0.3):
    """capm of exactly width by length, contacted by via3 along one edge only.

    A met4 patch over the whole top plate would add its overlap with the bottom plate to the node, so the
    top plate is reached by one strip along the edge that faces the lanes.
    """
    shapes.box(CAPM, x, y, x + width, y + length)
    if plate:
        shapes.box(MET3, x - plate, y - plate, x + width + plate, y + length + plate)
    if edge == "right":
        strip = (x + width - 0.8, y + 0.2, x + width - 0.2, y + length - 0.2)
        cuts = [(x + width - 0.5, cy) for cy in spread(y + 0.2, y + length - 0.2, 0.2, 0.6, 0.1)]
    else:
        inner = y + length - 0.8 if edge == "top" else y + 0.2
        strip = (x + 0.2, inner, x + width - 0.2, inner + 0.6)
        cuts = [(cx, inner + 0.3) for cx in spread(x + 0.2, x + width - 0.2, 0.2, 0.6, 0.1)]
    shapes.box(MET4, *strip)
    for cx, cy in cuts:
        shapes.square(VIA3, cx, cy, 0.2)
    if edge == "right":
        return x + width - 0.5, None
    return None, (y + length - 0.5 if edge == "top" else y + 0.5)


def main():
    subckts = read_subckts("bif_gm", "bif_damp", "bif_cmfb", "bif_pole1")
    pole = subckts["bif_pole1"]
    expected = "n1ip n1in n1qp n1qn n2ip n2in n2qp n2qn vbp vnw vcm vctl_i vctl_q cmfb_i cmfb_q vdd vss".split()
    if pole["ports"] != expected:
        raise SystemExit(f"bif_pole1 ports changed: {pole['ports']}")

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bif_pole1")
    shapes = Shapes(layout, top)

    gm = gm_plan(subckts, "bif_gm")
    damp = gm_plan(subckts, "bif_damp")
    cmfb = cmfb_plan(subckts)
    unit_dummy = dummy_plan("bif_pole1_dummy", gm)
    cmfb_dummy = dummy_plan("bif_pole1_cmfb_dummy", cmfb)

    # FLOORPLAN
    # Each full-size I cell has its Q twin of the same group at the point reflection through the centre of
    # the two rows, and each tenth-scale cell the other cell of its own channel.
    upper = ["xcouple_q1", "xcouple_i1", "xterm_i", "xtrim_i1", "xtrim_q1", "xmain_i2", "xcouple_i2", "xcouple_q2"]
    lower = ["xcouple_i3", "xcouple_q3", "xmain_q2", "xtrim_q2", "xtrim_i2", "xterm_q", "xcouple_q4", "xcouple_i4"]
    if sorted(upper + lower + ["xcmfb_i", "xcmfb_q"]) != sorted(pole["instances"]):
        raise SystemExit("bif_pole1 instances changed")
    plans = {"bif_gm": gm, "bif_damp": damp, "bif_cmfb": cmfb}
    rows = [("unit", lower), ("unit", upper), ("cmfb", ["xcmfb_i"]), ("cmfb", ["xcmfb_q"])]

    def mapping(instance):
        entry = pole["instances"][instance]
        ports = subckts[entry["cell"]]["ports"]
        return dict(zip(ports, entry["nodes"]))

    def global_nets(plan_list):
        found = {}
        for plan, instance in plan_list:
            rename = mapping(instance) if instance else {net: net for net in plan.ports}
            for net, band, side in plan.accesses():
                if net in plan.ports:
                    found.setdefault(track_band(band, side), set()).add(rename[net])
        return found

    # ROWS
    row_specs = []
    for kind, instances in rows:
        dummy = unit_dummy if kind == "unit" else cmfb_dummy
        members = [(plans[pole["instances"][name]["cell"]], name) for name in instances]
        members = [(dummy, None)] + members + [(dummy, None)]
        row_specs.append((kind, members))

    geometry = {}
    for kind, members in row_specs:
        if kind in geometry:
            continue
        same = [m for k, ms in row_specs if k == kind for m in ms]
        distinct = list({plan.name: plan for plan, _ in same}.values())
        geometry[kind] = Row(distinct, global_nets(same))

    drawn = {}
    for kind, row in geometry.items():
        for plan in row.plans:
            drawn[(kind, plan.name)] = draw_cell(layout, plan, row)

    # PLACEMENT
    # A node track runs from its trunk to its last via and no further, so each amplifier has a row. The I and
    # Q twins of a track are then stretched to the longer of the two, so that both nodes carry the same wire.
    track_y = {}                # net -> y of every track and lane that its trunk must reach
    placed = []                 # (kind, y_base, {(y, net): right end})
    y_base = 0.0
    for kind, members in row_specs:
        row = geometry[kind]
        x = 0.0
        used = {}
        for plan, instance in members:
            cell, cell_w, pins = drawn[(kind, plan.name)]
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(nanometres(x), nanometres(y_base))))
            rename = mapping(instance) if instance else {net: net for net in plan.ports}
            for net, px, band, side in pins:
                track, group = track_band(band, side)
                y_track = row.y_global[(track, row.group(track, group), rename[net])][0]
                used[(y_track, rename[net])] = max(used.get((y_track, rename[net]), 0), x + px + 0.2)
                edge = y_base + (row.band_top[band] if side == "top" else row.band_bottom[band])
                end = y_base + y_track + (0.16 if side == "top" else -0.16)
                shapes.vertical(MET1, x + px, edge, end)
                shapes.via1(x + px, y_base + y_track)
            x += cell_w
        for (band, group, net), ys in row.y_global.items():
            if net == SHIELD:
                used.update({(y, SHIELD): x - 0.3 for y in ys})
        placed.append((kind, y_base, used))
        y_base = snap(y_base + row.height)
    array_height = y_base

    reach_of = {}
    for kind, _, used in placed:
        for (y, net), right_end in used.items():
            reach_of[(kind, twin(net))] = max(reach_of.get((kind, twin(net)), 0), right_end)
    tracks = []
    for kind, base, used in placed:
        for (y, net), right_end in sorted(used.items()):
            track_y.setdefault(net, []).append(base + y)
            tracks.append((net, base + y, reach_of[(kind, twin(net))]))

    # TRUNKS
    # Left of the array, outermost first: vss, the node 1 lines that the capacitors reach (I and Q apart),
    # then the rest.
    order = ["vss", "n1ip", "n1in", "vdd", "n1qp", "n1qn", "vbp", "vcm", "n2ip", "n2in", "n2qp", "n2qn",
             "vnw", "cmfb_i", "cmfb_q", "vctl_i", "vctl_q"]
    missing = set(track_y) - set(order)
    if missing:
        raise SystemExit(f"no trunk for {sorted(missing)}")
    trunk_x = {net: snap(-1.5 - (len(order) - 1 - index) * TRUNK_PITCH) for index, net in enumerate(order)}
    for net, y, right_end in tracks:
        shapes.horizontal(MET2, y, trunk_x[net] - 0.2, right_end)
        shapes.via2(trunk_x[net], y)

    # CAPACITOR BLOCK
    caps = {name: device for name, device in pole["devices"].items() if "cap_mim" in device["model"]}
    ballast = {device["nodes"][0]: (name, device) for name, device in caps.items() if device["nodes"][1] == "vss"}
    halves = {name: device for name, device in caps.items() if device["nodes"][1] != "vss"}
    if sorted(ballast) != ["n1in", "n1ip", "n1qn", "n1qp"] or len(halves) != 4:
        raise SystemExit("bif_pole1 capacitors changed")
    spans = []                  # (net, y) met4 lanes to the trunks, drawn last

    def lane(net, x_from, y):
        spans.append((net, x_from, y))

    right = trunk_x["vss"] - 2.0
    gap = 2.4

    # Ballast quad: ip and in on one diagonal, qp and qn on the other, on one vss plate.
    side = max(d["w"] for _, d in ballast.values())
    quad = [["n1qn", "n1ip"], ["n1in", "n1qp"]]       # [top row, bottom row], left to right
    block_right = right - 1.5
    x_left = snap(block_right - 2 * side - gap)
    y_bottom = snap(array_height / 2 - side - gap / 2 - 12)
    shapes.box(MET3, x_left - 0.3, y_bottom - 0.3, block_right + 0.3, y_bottom + 2 * side + gap + 0.3)
    shapes.horizontal(MET3, y_bottom + side, block_right, trunk_x["vss"] + 0.2, width=1.0)
    lanes_above = y_bottom + 2 * side + gap + 1.8
    lanes_below = y_bottom - 1.8
    for r, row_nets in enumerate(quad):
        for c, net in enumerate(row_nets):
            name, device = ballast[net]
            w, l = device["w"], device["l"]
            cx = x_left + c * (side + gap)
            cy = y_bottom + (1 - r) * (side + gap)
            if c == 1:
                strip_x, _ = mim(shapes, cx, cy, w, l, "right", plate=0)
                lane(net, strip_x, centre(cy, cy + l))
            else:
                _, strip_y = mim(shapes, cx, cy, w, l, "top" if r == 0 else "bottom", plate=0)
                y_lane = lanes_above if r == 0 else lanes_below
                tab = centre(cx, cx + w)
                shapes.vertical(MET4, tab, strip_y, y_lane, width=0.6)
                lane(net, tab, y_lane)

    # C1 quad above the ballast: each half's top plate and bottom plate on the same node's trunk.
    size = max(max(d["w"], d["l"]) for d in halves.values())
    quad_bottom = snap(lanes_above + 6.0)
    quad_left = snap(block_right - 2 * size - 2 * gap)
    positions = {}
    order_halves = [["xcap_q1b", "xcap_i1a"], ["xcap_i1b", "xcap_q1a"]]
    for r, names in enumerate(order_halves):
        for c, name in enumerate(names):
            positions[name] = (c, r, quad_left + c * (size + 2 * gap), quad_bottom + (1 - r) * (size + 2 * gap))
    for name, (c, r, cx, cy) in positions.items():
        device = halves[name]
        w, l = device["w"], device["l"]
        top_net, bottom_net = device["nodes"]
        if c == 1:
            strip_x, _ = mim(shapes, cx, cy, w, l, "right")
            lane(top_net, strip_x, centre(cy, cy + l) + 2.0)
            shapes.horizontal(MET3, centre(cy, cy + l) - 2.0, cx + w, cx + w + 1.2, width=1.0)
            shapes.via3(cx + w + 0.9, centre(cy, cy + l) - 2.0)
            lane(bottom_net, cx + w + 0.9, centre(cy, cy + l) - 2.0)
        else:
            _, strip_y = mim(shapes, cx, cy, w, l, "top" if r == 0 else "bottom")
            outward = 1 if r == 0 else -1
            edge = cy + l + 0.3 if r == 0 else cy - 0.3
            y_near = edge + outward * 1.8
            y_far = edge + outward * 3.0
            tab_top = snap(cx + w * 0.3)
            tab_bottom = snap(cx + w * 0.7)
            shapes.vertical(MET4, tab_top, strip_y, y_far, width=0.6)
            lane(top_net, tab_top, y_far)
            shapes.vertical(MET3, tab_bottom, edge - outward * 0.3, y_near, width=1.0)
            shapes.via3(tab_bottom, y_near)
            lane(bottom_net, tab_bottom, y_near)

    for net, x_from, y in spans:
        shapes.horizontal(MET4, y, x_from, trunk_x[net] + 0.2, width=0.6)
        shapes.via3(trunk_x[net], y)
        track_y.setdefault(net, []).append(y)

    for net, x in trunk_x.items():
        ys = track_y[net]
        shapes.vertical(MET3, x, min(ys) - 0.3, max(ys) + 0.3, width=TRUNK)

    # PORT LABELS
    for net in pole["ports"]:
        ys = sorted(track_y[net])
        shapes.label(MET3_LABEL, trunk_x[net], ys[len(ys) // 2], net)

    OUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUT))
    box = top.dbbox()
    print(f"{OUT.relative_to(ROOT)}: {box.width():.2f} um x {box.height():.2f} um, "
          f"{box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    sys.exit(main())
