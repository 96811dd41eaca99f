import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
WELL_LOAD = ROOT / "benches" / "well_load.sp"
BLOCKS = {"cells": "bif_gm", "damps": "bif_damp", "amplifiers": "bif_cmfb"}

# devices of the well load, the block and its devices that each stands for
STANDS_FOR = {
    "xcell_source": ("bif_gm", ["xsource_p", "xsource_n"]),
    "xcell_input": ("bif_gm", ["xinput_p", "xinput_n"]),
    "xcell_triode": ("bif_gm", ["xtriode_p", "xtriode_n"]),
    "xdamp_source": ("bif_damp", ["xsource_p", "xsource_n"]),
    "xdamp_input": ("bif_damp", ["xinput_p", "xinput_n"]),
    "xdamp_triode": ("bif_damp", ["xtriode_p", "xtriode_n"]),
    "xcmfb_tail": ("bif_cmfb", ["xtail_a1", "xtail_a2", "xtail_b1", "xtail_b2"]),
    "xcmfb_sense": ("bif_cmfb", ["xsense_a1", "xsense_a2", "xsense_b1", "xsense_b2"]),
    "xcmfb_degen": ("bif_cmfb", [f"xdegen_{side}{pair}{half}" for side in "ab" for pair in "12" for half in "ab"]),
    "xcmfb_mirror": ("bif_cmfb", ["xmirror_in", "xmirror_out"]),
}


def devices(text):
    """Kit devices by instance name: (model, {parameter: text})."""
    found = {}
    for line in text.splitlines():
        tokens = line.split()
        models = [token for token in tokens if token.startswith("sky130_fd_pr__")]
        if tokens and tokens[0].startswith("x") and models:
            found[tokens[0]] = (models[0], dict(re.findall(r"\b(\w+)=(\S+)", line)))
    return found


def instances(path, blocks):
    """How many instances of each block a netlist or deck holds, by the block named last on the line."""
    counts = dict.fromkeys(blocks, 0)
    for line in path.read_text().splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower().startswith("x") and tokens[-1] in counts:
            counts[tokens[-1]] += 1
    return counts


def filter_counts():
    counts = dict.fromkeys(BLOCKS.values(), 0)
    for pole in (1, 2, 3):
        for block, count in instances(ROOT / "ip" / f"bif_pole{pole}.sp", counts).items():
            counts[block] += count
    return counts


def test_the_filter_holds_the_expected_blocks():
    assert filter_counts() == {"bif_gm": 44, "bif_damp": 8, "bif_cmfb": 6}


@pytest.mark.parametrize("deck", ["gm.sp", "model_blocks.sp"])
def test_each_deck_with_its_well_load_holds_every_cell_of_the_filter(deck):
    text = (ROOT / "benches" / deck).read_text()
    loads = [line for line in text.splitlines() if "bif_well_load" in line.split()[:-3]]
    assert len(loads) == 1
    counts = dict(re.findall(r"\b(cells|damps|amplifiers)=(\d+)", loads[0]))
    own = instances(ROOT / "benches" / deck, BLOCKS.values())
    for key, block in BLOCKS.items():
        assert int(counts[key]) + own[block] == filter_counts()[block], block


def test_every_well_load_device_is_its_cells_devices_scaled():
    load = devices(WELL_LOAD.read_text())
    assert set(load) == set(STANDS_FOR)
    for name, (block, members) in STANDS_FOR.items():
        model, parameters = load[name]
        cell = devices((ROOT / "ip" / f"{block}.sp").read_text())
        assert all(cell[member][0] == model for member in members), name
        assert {cell[member][1]["l"] for member in members} == {parameters["l"]}, name
        for key in ("w", "nf", "ad", "as", "pd", "ps"):
            scaled = re.fullmatch(r"\{([\d.]+)\*(cells|damps|amplifiers)\}", parameters[key])
            assert scaled, f"{name} {key}"
            assert BLOCKS[scaled.group(2)] == block, f"{name} {key}"
            total = sum(float(cell[member][1].get(key, "1")) for member in members)
            assert float(scaled.group(1)) == pytest.approx(total, rel=1e-9), f"{name} {key}"
