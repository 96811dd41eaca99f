import re
from types import SimpleNamespace

import pytest

from meas import MeasureError
from meas.bench import LOOPS, broken_top, deck_text, fixed_code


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
