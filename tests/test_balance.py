import klayout.db as db
import pytest

from meas import MeasureError
from meas.balance import NAME_PROPERTY, couplings, group_offset, members, mirrored, require_nets, subckt_lines, total


def test_couplings_add_parallel_capacitors(cases):
    pairs = couplings(subckt_lines(cases / "balance_top.spice", "bif_pole1"))
    assert pairs[frozenset(("n1ip", "vbp"))] == pytest.approx(2.5)
    assert pairs[frozenset(("n1qp", "n1qn"))] == pytest.approx(3.0)


def test_node_totals_count_a_coupling_between_the_sides_once(cases):
    pairs = couplings(subckt_lines(cases / "balance_core.spice", "bif_pole1"))
    assert total(pairs, ("n1ip", "n1in")) == pytest.approx(2.5 + 10 + 3)
    assert total(pairs, ("n1qp", "n1qn")) == pytest.approx(2.5 + 10 + 3)


def test_mirrored_couplings_name_the_worst_pair(cases):
    pairs = couplings(subckt_lines(cases / "balance_core.spice", "bif_pole1"))
    pairs[frozenset(("n1qn", "vss"))] = 12.0
    worst, where = mirrored(pairs)
    assert worst == pytest.approx(2.0)
    assert where in ("n1in-vss", "n1qn-vss")


def test_a_cut_subcircuit_fails(cases):
    with pytest.raises(MeasureError, match="no .ends"):
        subckt_lines(cases / "balance_core_cut.spice", "bif_pole1")


def test_a_garbled_capacitor_fails(cases):
    with pytest.raises(MeasureError, match="unparsed"):
        couplings(subckt_lines(cases / "balance_core_garbled.spice", "bif_pole1"))


def test_a_missing_include_fails(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(".include gone.spice\n")
    with pytest.raises(MeasureError, match="missing"):
        subckt_lines(top, "bif_pole1")


def drawn(tmp_path, places):
    """A top cell with one gate cell placed at each (name, x, y), in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    gate = layout.create_cell("gate")
    gate.shapes(layout.layer(65, 20)).insert(db.Box(0, 0, 2000, 1000))
    gate.shapes(layout.layer(66, 20)).insert(db.Box(500, -200, 1500, 1200))
    top = layout.create_cell("bif_pole1")
    for name, x, y in places:
        instance = top.insert(db.CellInstArray(gate.cell_index(), db.Trans(x * 1000, y * 1000)))
        if name:
            instance.set_property(NAME_PROPERTY, name)
    path = tmp_path / "core.gds"
    layout.write(str(path))
    return path


def test_a_cross_quad_has_coincident_centres(tmp_path):
    placed = members(drawn(tmp_path, [("a_i1", 0, 0), ("a_q1", 10, 0), ("a_q2", 0, 10), ("a_i2", 10, 10),
                                      (None, 40, 40)]))
    assert group_offset(placed, ["a_i1", "a_i2"], ["a_q1", "a_q2"]) == pytest.approx(0, abs=1e-6)


def test_side_by_side_cells_are_a_column_apart(tmp_path):
    placed = members(drawn(tmp_path, [("a_i1", 0, 0), ("a_q1", 10, 0)]))
    assert group_offset(placed, ["a_i1"], ["a_q1"]) == pytest.approx(10)


def test_an_unplaced_member_fails(tmp_path):
    placed = members(drawn(tmp_path, [("a_i1", 0, 0)]))
    with pytest.raises(MeasureError, match="a_q1"):
        group_offset(placed, ["a_i1"], ["a_q1"])


def test_a_net_with_no_wiring_fails(cases):
    pairs = couplings(subckt_lines(cases / "balance_core.spice", "bif_pole1"))
    with pytest.raises(MeasureError, match="vctl_q"):
        require_nets(pairs, ("n1ip", "vctl_q"))
