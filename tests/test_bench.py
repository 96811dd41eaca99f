import re
from types import SimpleNamespace

import pytest

import make_cases
from meas import MeasureError
from meas.bench import (LOOPS, broken_top, deck_text, fixed_code, gm_figures, most_gds, printed, unit_g,
                        worst_over_g)


def test_broken_top_cuts_every_loop_once():
    text = broken_top()
    for number in range(1, len(LOOPS) + 1):
        assert len(re.findall(rf"^vbreak{number} probe_a{number} probe_b{number} ", text, re.MULTILINE)) == 1
        assert len(re.findall(rf"^ibreak{number} 0 probe_b{number} ", text, re.MULTILINE)) == 1
        # the amplifier output appears on its pole and on the probe only
        assert len(re.findall(rf"\bprobe_a{number}\b", text)) == 2


def test_broken_top_keeps_the_receivers_on_the_load_side():
    text = broken_top()
    receivers = [line for line in text.splitlines() if line.startswith("xreceiver")]
    assert len(receivers) == 2
    assert any("probe_b1" in line for line in receivers)
    assert any("probe_b2" in line for line in receivers)


def test_deck_text_sets_parameters_and_includes(tmp_path):
    corner = SimpleNamespace(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice")
    text = deck_text(corner, "ac", {"code": 12})
    lines = text.splitlines()
    assert lines[1] == f".include {corner.header}"
    assert lines[2] == f".include {corner.netlist}"
    assert ".param code=12" in lines
    assert "$ROOT" not in text


def test_deck_text_refuses_an_unknown_parameter(tmp_path):
    corner = SimpleNamespace(header=tmp_path / "h", netlist=tmp_path / "n")
    with pytest.raises(MeasureError):
        deck_text(corner, "ac", {"codes": 3})


@pytest.mark.parametrize("text, code", [("0", 0), ("7", 7), ("15", 15), ("12.0", 12)])
def test_fixed_code_reads_the_parameter(text, code):
    assert fixed_code({"SIGNOFF_CODE": text}) == code


@pytest.mark.parametrize("environ", [{}, {"SIGNOFF_CODE": "16"}, {"SIGNOFF_CODE": "-1"}, {"SIGNOFF_CODE": "7.5"},
                                     {"SIGNOFF_CODE": "seven"}, {"SIGNOFF_CODE": ""}, {"SIGNOFF_CODE": "nan"}])
def test_fixed_code_refuses_a_missing_or_bad_code(environ):
    with pytest.raises(MeasureError):
        fixed_code(environ)


def included_blocks(text):
    """The ip/ blocks that deck_text adds, less those that the ac deck includes itself."""
    own = {"bif_pole2", "bif_pole3", "bitimage_filter"}
    return sorted(set(re.findall(r"^\.include \S+/ip/(\w+)\.sp$", text, re.MULTILINE)) - own)


def test_deck_text_includes_the_blocks_the_netlist_lacks(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bif_pole1 a b\n.ends bif_pole1\n")
    corner = SimpleNamespace(header=tmp_path / "header.spice", netlist=netlist)
    blocks = included_blocks(deck_text(corner, "ac", {"code": 7}))
    assert blocks == ["bif_bias", "bif_cmfb", "bif_damp", "bif_gm", "bif_receiver"]

    netlist.write_text("".join(f".SUBCKT {name} a b\n.ends\n" for name in blocks + ["bif_pole1"]))
    assert included_blocks(deck_text(corner, "ac", {"code": 7})) == []


def test_deck_text_lets_signoff_set_the_mixer_current(tmp_path, monkeypatch):
    corner = SimpleNamespace(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice")
    monkeypatch.setenv("SIGNOFF_IMIX", "1.6e-05")
    lines = deck_text(corner, "ac", {"code": 7}).splitlines()
    fixture = next(i for i, line in enumerate(lines) if line.endswith("benches/fixture.sp"))
    override = lines.index(".param imix=1.6e-05")
    assert fixture < override < lines.index(".control")

    monkeypatch.delenv("SIGNOFF_IMIX")
    assert not any(line.startswith(".param imix") for line in deck_text(corner, "ac", {"code": 7}).splitlines())


# OUTPUT CONDUCTANCE

GDS_STOP = make_cases.gds_record()[0][-1]  # where the record's run stops


def test_most_gds_takes_the_window_alone(cases):
    conductances = most_gds(cases / "im3_gds.txt", GDS_STOP)
    # every group reaches GDS_OUTSIDE just before the window
    assert conductances == pytest.approx(make_cases.GDS_PEAKS, rel=1e-9)
    assert list(conductances) == list(make_cases.GDS_GROUPS)


def test_most_gds_over_the_whole_record_finds_the_earlier_peak(cases):
    conductances = most_gds(cases / "im3_gds.txt", GDS_STOP, window=50e-6)
    assert conductances == pytest.approx({group: make_cases.GDS_OUTSIDE for group in make_cases.GDS_GROUPS})


@pytest.mark.parametrize("name", ["im3_gds_truncated.txt", "im3_gds_short.txt", "short.txt", "missing.txt"])
def test_most_gds_refuses_a_damaged_or_short_record(cases, name):
    with pytest.raises(MeasureError):
        most_gds(cases / name, GDS_STOP)


@pytest.mark.parametrize("conductances", [{"src_n1": 1.3e-6, "load_n2": 2.9e-6},
                                          {"load_n2": 2.9e-6, "src_n1": 1.3e-6}])
def test_worst_over_g_takes_the_largest(conductances):
    assert worst_over_g(conductances, 5.8e-6) == pytest.approx(0.5, rel=1e-12)


def test_worst_over_g_of_the_record(cases):
    assert worst_over_g(most_gds(cases / "im3_gds.txt", GDS_STOP), 5.8e-6) == pytest.approx(0.5, rel=1e-9)


@pytest.mark.parametrize("conductances, g", [({}, 5e-6), ({"src_n1": 1e-6}, 0.0),
                                             ({"src_n1": 1e-6}, -5e-6), ({"src_n1": 1e-6}, float("nan"))])
def test_worst_over_g_refuses_no_conductance_or_no_g(conductances, g):
    with pytest.raises(MeasureError):
        worst_over_g(conductances, g)


@pytest.mark.parametrize("transimpedances", [[1e5, 1e5, 1e5, 1e5], [0.9e5, 1.1e5, 1.05e5, 0.95e5],
                                             [1.05e5, 0.95e5, 1.1e5, 0.9e5]])
def test_unit_g_is_half_the_inverse_mean_transimpedance(transimpedances):
    assert unit_g(transimpedances) == pytest.approx(5e-6, rel=1e-12)


@pytest.mark.parametrize("transimpedances", [[], [0.0, 0.0], [1e5, float("nan")], [-1e5, -1e5]])
def test_unit_g_refuses_a_bad_transimpedance(transimpedances):
    with pytest.raises(MeasureError):
        unit_g(transimpedances)


def test_gm_figures_read_the_conductance(cases):
    figures = dict(gm_figures((cases / "gm_gds.log").read_text()))
    assert figures["gds_max_us_source"] == 0.230997
    assert figures["gds_max_us_load"] == 0.339782
    assert figures["vds_margin_mv_load"] == 151.662
    assert figures["g_us"] == 4.85623


@pytest.mark.parametrize("name", ["gm_gds_zero.log", "model_gm.log", "model_gm_garbled.log"])
def test_gm_figures_refuse_a_zero_missing_or_garbled_figure(cases, name):
    with pytest.raises(MeasureError):
        gm_figures((cases / name).read_text())


# SUPPLY CURRENT

def test_printed_reads_the_supply_current(cases):
    assert printed((cases / "idd.log").read_text(), "idd_ua") == 381.5028


@pytest.mark.parametrize("name", ["idd_missing.log", "idd_garbled.log"])
def test_printed_refuses_a_missing_or_garbled_line(cases, name):
    with pytest.raises(MeasureError):
        printed((cases / name).read_text(), "idd_ua")


@pytest.mark.parametrize("text", ["idd_ua = 381.5\nidd_ua = 381.5\n", "idd_ua = nan\n", "idd_ua =\n",
                                  "idd_avg = -3.815e-04\n"])
def test_printed_refuses_a_repeated_empty_or_other_figure(text):
    with pytest.raises(MeasureError):
        printed(text, "idd_ua")
