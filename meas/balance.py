import os
import re
import sys
from pathlib import Path

import klayout.db as db

from meas import MeasureError
from meas.netlist import subckt_lines

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "bif_pole1.gds"
CELL = "bif_pole1"
NAME_PROPERTY = 1

POLY = (66, 20)
DIFF = (65, 20)
CAPM = (89, 44)

# MATCHED GROUPS
# A termination and a main cell of one channel sit at the two ends of a diagonal, so the two are judged as one group.
GROUPS = [
    ("term_main", ["xterm_i", "xmain_i2"], ["xterm_q", "xmain_q2"]),
    ("couple", ["xcouple_i1", "xcouple_i2", "xcouple_i3", "xcouple_i4"],
     ["xcouple_q1", "xcouple_q2", "xcouple_q3", "xcouple_q4"]),
    ("tenth", ["xtrim_i1", "xtrim_i2"], ["xtrim_q1", "xtrim_q2"]),
    ("cmfb", ["xcmfb_i"], ["xcmfb_q"]),
    ("c1", ["xcap_i1a", "xcap_i1b"], ["xcap_q1a", "xcap_q1b"]),
    ("ballast", ["xcm_ip", "xcm_in"], ["xcm_qp", "xcm_qn"]),
]

NODE1_I = ("n1ip", "n1in")
NODE1_Q = ("n1qp", "n1qn")
MIRROR = {"n1ip": "n1qp", "n1in": "n1qn", "n2ip": "n2qp", "n2in": "n2qn", "vctl_i": "vctl_q", "cmfb_i": "cmfb_q"}
MIRROR.update({value: key for key, value in list(MIRROR.items())})
BIAS = ("vbp", "vnw", "vcm", "vdd", "vss")


# LAYOUT
def active_area(layout, cell):
    """Gate area of a MOS cell, or the capacitor area of a MIM cell, as a region in database units."""
    def merged(layer):
        region = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
        region.merge()
        return region

    gates = merged(POLY) & merged(DIFF)
    return gates if not gates.is_empty() else merged(CAPM)


def centroid(region):
    """Area and area-weighted centre of a region, from its trapezoids."""
    area = sx = sy = 0.0
    for polygon in region.decompose_trapezoids_to_region().each():
        box_area = polygon.area()
        centre = polygon.bbox().center()
        area += box_area
        sx += box_area * centre.x
        sy += box_area * centre.y
    if area == 0:
        raise MeasureError("a placed member has no gate or capacitor area")
    return area, sx / area, sy / area


def members(path):
    """Area and centre (um) of every instance of the top cell that names a netlist instance."""
    if not path.is_file():
        raise MeasureError(f"{path} is missing: run make layout")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(CELL)
    if top is None:
        raise MeasureError(f"{path} has no cell {CELL}")
    areas = {}
    found = {}
    for instance in top.each_inst():
        name = instance.property(NAME_PROPERTY)
        if name is None:
            continue
        cell = layout.cell(instance.cell_index)
        if cell.cell_index() not in areas:
            areas[cell.cell_index()] = centroid(active_area(layout, cell))
        area, x, y = areas[cell.cell_index()]
        point = instance.dcplx_trans * db.DPoint(x * layout.dbu, y * layout.dbu)
        total, sx, sy = found.get(name, (0.0, 0.0, 0.0))
        found[name] = (total + area, sx + area * point.x, sy + area * point.y)
    return {name: (area, sx / area, sy / area) for name, (area, sx, sy) in found.items()}


def group_offset(placed, i_names, q_names):
    """Distance (um) between the area-weighted centres of a group's I members and its Q members."""
    centres = []
    for names in (i_names, q_names):
        missing = [name for name in names if name not in placed]
        if missing:
            raise MeasureError(f"{GDS.name} names no instance {', '.join(missing)}")
        area = sum(placed[name][0] for name in names)
        centres.append((sum(placed[name][0] * placed[name][1] for name in names) / area,
                        sum(placed[name][0] * placed[name][2] for name in names) / area))
    (xi, yi), (xq, yq) = centres
    return ((xi - xq) ** 2 + (yi - yq) ** 2) ** 0.5


# EXTRACTED NETLIST
def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(f|p|a)?", text.lower())
    if not match:
        raise MeasureError(f"unparsed capacitance {text}")
    scale = {"f": 1e-15, "p": 1e-12, "a": 1e-18, None: 1.0}[match.group(2)]
    return float(match.group(1)) * scale


def couplings(lines):
    """Wiring capacitance (fF) between each pair of nets, from the extraction's capacitors."""
    pairs = {}
    for line in lines:
        tokens = line.split()
        if not tokens[0].lower().startswith("c"):
            continue
        if len(tokens) < 4:
            raise MeasureError(f"unparsed capacitor: {line}")
        key = frozenset(tokens[1:3])
        pairs[key] = pairs.get(key, 0.0) + value(tokens[3]) * 1e15
    if not pairs:
        raise MeasureError(f"the extracted {CELL} holds no capacitor")
    return pairs


def require_nets(pairs, nets):
    """Every net that a figure compares must have wiring, or the figure would compare zeros."""
    present = set().union(*pairs)
    missing = sorted(set(nets) - present)
    if missing:
        raise MeasureError(f"the extracted {CELL} has no capacitor on {', '.join(missing)}")


def total(pairs, nets):
    return sum(c for key, c in pairs.items() if key & set(nets) and len(key) == 2)


def mirrored(pairs):
    """Largest difference (fF) between a signal-to-bias coupling and its I/Q mirror, and the pair."""
    worst, where = 0.0, ""
    for net, twin in MIRROR.items():
        for bias in BIAS:
            difference = abs(pairs.get(frozenset((net, bias)), 0.0) - pairs.get(frozenset((twin, bias)), 0.0))
            if difference > worst:
                worst, where = difference, f"{net}-{bias}"
    return worst, where


def report(name, figure):
    print(f"{name} = {figure:.6g}", flush=True)


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise MeasureError("not run by signoff: SIGNOFF_NETLIST unset")

    # CENTROIDS
    placed = members(GDS)
    offsets = {name: group_offset(placed, i_names, q_names) for name, i_names, q_names in GROUPS}
    for name, offset in offsets.items():
        report(f"offset_{name}_um", offset)
    report("centroid_um", max(offsets.values()))

    # NODE 1 AND COUPLINGS
    lines = subckt_lines(Path(netlist), CELL)
    if lines is None:
        raise MeasureError(f"{netlist} holds no extracted {CELL}")
    pairs = couplings(lines)
    require_nets(pairs, NODE1_I + NODE1_Q + tuple(MIRROR) + BIAS)
    node_i, node_q = total(pairs, NODE1_I), total(pairs, NODE1_Q)
    report("n1_i_ff", node_i)
    report("n1_q_ff", node_q)
    report("n1_iq_pct", 200 * abs(node_i - node_q) / (node_i + node_q))
    sides = [total(pairs, (net,)) for net in NODE1_I + NODE1_Q]
    report("n1_pn_pct", max(200 * abs(p - n) / (p + n) for p, n in (sides[0:2], sides[2:4])))
    worst, where = mirrored(pairs)
    print(f"note: the largest mirrored coupling difference is {where}", flush=True)
    report("coupling_mirror_ff", worst)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
