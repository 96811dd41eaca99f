import re
from types import SimpleNamespace

import pytest

from meas import MeasureError
from meas.bench import LOOPS, broken_top, deck_text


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
