import math
import subprocess

import numpy as np
import pytest

import make_cases
from meas import MeasureError
from meas.model import (BLOCK_FIGURES, GM_FIGURES, NETLIST, NODES, ROOT, agreement, band_gain_error,
                        cell_parameters, check_mim_sizes, distribution, figures, fixture_network, instances,
                        ladder, matching_estimate, model_admittance, model_response, node_totals, parameters,
                        phase_times, quadrature_irr, response_figures, section_bodies, wire_loads,
                        within_sigma)

OMEGA = 2 * math.pi * 2e6
GM_CASE = {"g_us": 4.89034, "gout_2m_ns": 94.0112, "cout_ff": 32.4859, "cin_ff": 43.9445, "phase_2m_deg": 0.0610598}


# AGREEMENT

def outputs(fc_i, fc_q, peak_i, peak_q):
    return {"fc_i": fc_i, "fc_q": fc_q, "peak_i": peak_i, "peak_q": peak_q}


def test_agreement_known_answer():
    fc_error, gain_error = agreement(outputs(2.06e6, 2.06e6, 99.0, 99.0), outputs(2.0e6, 2.0e6, 99.6, 99.6))
    # the transistors are the reference: 2.0/2.06 would give 2.91 %
    assert fc_error == pytest.approx(3.0, abs=1e-9)
    assert gain_error == pytest.approx(0.6, abs=1e-9)


@pytest.mark.parametrize("model, expected", [
    (outputs(2.02e6, 2.04e6, 100.1, 100.3), (2.0, 0.3)),
    (outputs(2.04e6, 2.02e6, 100.3, 100.1), (2.0, 0.3)),
    (outputs(1.98e6, 1.96e6, 99.9, 99.7), (2.0, 0.3)),
])
def test_agreement_takes_the_worse_output(model, expected):
    fc_error, gain_error = agreement(model, outputs(2.0e6, 2.0e6, 100.0, 100.0))
    assert (fc_error, gain_error) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("model", [
    {"fc_i": 2e6, "peak_i": 100.0, "peak_q": 100.0},
    outputs(2e6, float("nan"), 100.0, 100.0),
    outputs(2e6, 2e6, 100.0, float("inf")),
    outputs(0.0, 2e6, 100.0, 100.0),
])
def test_agreement_refuses_a_missing_or_bad_figure(model):
    with pytest.raises(MeasureError):
        agreement(model, outputs(2.0e6, 2.0e6, 100.0, 100.0))


# BAND GAIN

def band_responses(tilt_db, channel="i"):
    """Flat unit responses on a 0.5 to 4 MHz grid, one output tilted by tilt_db per MHz from 2 MHz."""
    freq = np.linspace(0.5e6, 4e6, 701)
    flat = np.ones(freq.size, dtype=complex)
    tilted = flat * 10 ** (tilt_db * (freq - 2e6) / 1e6 / 20)
    other = "q" if channel == "i" else "i"
    return freq, {f"signal_{channel}": tilted, f"signal_{other}": flat}, {"signal_i": flat, "signal_q": flat}


@pytest.mark.parametrize("channel", ["i", "q"])
def test_band_gain_error_is_the_largest_difference_over_the_band(channel):
    # 0.8 dB per MHz reaches 0.4 dB at both edges of 1.5 to 2.5 MHz, and 1.6 dB at 4 MHz outside it
    freq, model, transistors = band_responses(0.8, channel)
    assert band_gain_error(freq, model, transistors) == pytest.approx(0.4, abs=1e-6)
    assert band_gain_error(freq, transistors, model) == pytest.approx(0.4, abs=1e-6)


def test_band_gain_error_refuses_a_sweep_short_of_the_band():
    freq, model, transistors = band_responses(0.8)
    inside = freq < 2.4e6
    with pytest.raises(MeasureError):
        band_gain_error(freq[inside], {key: value[inside] for key, value in model.items()},
                        {key: value[inside] for key, value in transistors.items()})
    with pytest.raises(MeasureError):
        band_gain_error(freq, {"signal_i": model["signal_i"]}, transistors)


# FIGURES OF THE GM AND BLOCKS DECKS

def test_gm_log_gives_the_cell(cases):
    values = figures((cases / "model_gm.log").read_text(), GM_FIGURES)
    assert values["g_us"] == GM_CASE["g_us"]
    cell = cell_parameters(values)
    assert cell["g"] == pytest.approx(GM_CASE["g_us"] * 1e-6, rel=1e-9)
    assert cell["gout"] == pytest.approx(GM_CASE["gout_2m_ns"] * 1e-9, rel=1e-9)
    assert cell["cout"] == pytest.approx(GM_CASE["cout_ff"] * 1e-15, rel=1e-9)
    assert cell["cin"] == pytest.approx(GM_CASE["cin_ff"] * 1e-15, rel=1e-9)
    # a lead at 2 MHz is a zero
    assert cell["tz"] == pytest.approx(math.radians(GM_CASE["phase_2m_deg"]) / OMEGA, rel=0.02)
    assert cell["tp"] == 0


@pytest.mark.parametrize("name", ["model_gm_truncated.log", "model_gm_garbled.log"])
def test_gm_log_refuses_a_truncated_or_garbled_log(cases, name):
    with pytest.raises(MeasureError):
        figures((cases / name).read_text(), GM_FIGURES)


def test_blocks_log_gives_every_block(cases):
    blocks = figures((cases / "model_blocks.log").read_text(), BLOCK_FIGURES)
    damp = cell_parameters(blocks, "damp_")
    assert damp["g"] == pytest.approx(blocks["damp_g_us"] * 1e-6, rel=1e-9)
    assert damp["tz"] > 0
    values = parameters(cell_parameters(figures((cases / "model_gm.log").read_text(), GM_FIGURES)), blocks,
                        wire_loads([]))
    # each receiver output is one pin, so twice the mixed-mode figure
    assert values["receiver"]["gout"] == pytest.approx(2e-9 * blocks["receiver_gout_ns"], rel=1e-9)
    assert values["capacitance"]["c_mim1"] == pytest.approx(
        1e-15 * np.mean([blocks[f"mim{k}_ff"] for k in range(1, 5)]), rel=1e-9)
    assert values["capacitance"]["c_ballast"] == pytest.approx(1e-15 * blocks["mim7_ff"], rel=1e-9)


def test_blocks_log_refuses_a_missing_block(cases):
    text = (cases / "model_blocks.log").read_text()
    with pytest.raises(MeasureError):
        figures(text.replace("cmfb_cin_ff", "cmfb_cin"), BLOCK_FIGURES)


def test_figures_refuses_a_repeated_or_infinite_figure():
    with pytest.raises(MeasureError):
        figures("g_us = 4.8\ng_us = 4.9\n", ["g_us"])
    with pytest.raises(MeasureError):
        figures("g_us = inf\n", ["g_us"])


@pytest.mark.parametrize("sign", [1, -1])
def test_phase_gives_a_zero_for_a_lead_and_a_pole_for_a_lag(sign):
    tau = 150e-12
    phases = {f: sign * math.degrees(2 * math.pi * f * tau) for f in (1.5e6, 2e6, 2.5e6)}
    tz, tp = phase_times(phases)
    assert (tz, tp) == pytest.approx((tau, 0) if sign > 0 else (0, tau), abs=1e-15)


# ADMITTANCE OF THE LADDER

CELL = {"g": 5e-6, "gout": 0.1e-6, "cout": 10e-15, "cin": 20e-15, "tz": 0.0, "tp": 0.0}
DAMP = {"g": 0.5e-6, "gout": 0.01e-6, "cout": 1e-15, "cin": 2e-15, "tz": 0.0, "tp": 0.0}
SMALL = """
nterm n1ip n1in n1ip n1in bif_gm_unit
ntrim n1in n1ip n1ip n1in bif_damp_unit
nforward n1in n1ip n2ip n2in bif_gm_unit
ncouple n2qp n2qn n2ip n2in bif_gm_unit
ncmfb n2ip n2in bif_cmfb_unit
nreceiver iip iin n1ip n1in bif_receiver_unit
ccap n2in n2ip {c_two}
cside n2ip 0 {c_wire_n2ip}
"""
SMALL_VALUES = {"cell": CELL, "damp": DAMP, "cmfb": {"gin": 30e-9, "cin": 40e-15},
                "receiver": {"gout": 0.4e-6, "cout": 200e-15}, "capacitance": {"c_two": 1e-12},
                "wires": {"c_wire_n2ip": 400e-15}}


def test_model_admittance_known_answer():
    elements = ladder(SMALL)
    assert elements["across"] == [(NODES.index("2i"), "c_two")]
    assert elements["sides"] == [(NODES.index("2i"), "c_wire_n2ip")]
    y = model_admittance(elements, SMALL_VALUES, OMEGA)
    one, two, two_q = NODES.index("1i"), NODES.index("2i"), NODES.index("2q")
    # node 1: the termination is g, the crossed tenth-scale cell -g/10, the receiver's output half a pin's
    assert y[one, one] == pytest.approx(5e-6 - 0.5e-6 + 0.1e-6 + 0.01e-6 + 0.2e-6
                                        + 1j * OMEGA * (2 * 20e-15 + 10e-15 + 2e-15 + 1e-15 + 100e-15))
    assert y[two, one] == pytest.approx(-5e-6)
    assert y[two, two_q] == pytest.approx(5e-6)
    # node 2: two cell outputs, the amplifier, the capacitor across it and a quarter of one side's wire
    assert y[two, two] == pytest.approx(0.2e-6 + 30e-9 + 1j * OMEGA * (20e-15 + 40e-15 + 1e-12 + 100e-15))
    assert y[one, two] == 0


def test_model_ladder_is_that_of_the_circuit():
    model = ladder(NETLIST.read_text())
    circuit = {"cells": [], "amplifiers": []}
    for pole in (1, 2, 3):
        found = ladder((ROOT / "ip" / f"bif_pole{pole}.sp").read_text(), prefix="x", suffix="")
        circuit["cells"] += found["cells"]
        circuit["amplifiers"] += found["amplifiers"]
    assert len(model["cells"]) == 52
    assert sorted(model["cells"]) == sorted(circuit["cells"])
    assert sorted(model["amplifiers"]) == sorted(circuit["amplifiers"]) == sorted(NODES.index(n) for n in NODES)
    assert sorted(model["receivers"]) == [NODES.index("1i"), NODES.index("1q")]
    assert sorted(name for _, name in model["across"]) == sorted(
        4 * ["c_mim1", "c_mim2", "c_mim3"] + [f"c_wire_n{node}" for node in NODES])
    assert sorted(name for _, name in model["sides"]) == sorted(
        [f"c_wire_n{node}{side}" for node in NODES for side in "pn"]
        + 8 * ["c_ballast"])


def test_instances_name_every_cell_and_integrating_capacitor():
    found = instances(NETLIST.read_text())
    assert sum(size is None for _, size in found) == 44
    assert ("xpole2.ncouple_i8", None) in found
    assert ("xpole3.ccap_q3b", "c_mim3") in found
    assert not any(size and not size.startswith("c_mim") for _, size in found)


# WIRES

EXTRACTED = """
.subckt bif_pole1 n1ip n1in n1qp n1qn n2ip n2in n2qp n2qn vbp vnw vcm vctl_i vctl_q cmfb_i cmfb_q vdd vss
X0 n1ip vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=1
C0 n1ip n1in 58.3f
C1 n1ip vss 12.5f
C2 n1in vss 1.25e-14
C3 n1in n1qp 7.5f
C4 n1in n1qn 7.5f
C5 n2ip vbp 2f
C6 vbp vss 100f
.ends bif_pole1
"""


def test_wire_loads_known_answer(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    wires = wire_loads(section_bodies(netlist))
    assert wires["c_wire_n1i"] == pytest.approx(58.3e-15)
    assert wires["c_wire_n1ip"] == pytest.approx(12.5e-15)
    # a coupling to both sides of the other channel's node is a load to ground for each net
    assert wires["c_wire_n1in"] == pytest.approx(27.5e-15)
    assert wires["c_wire_n1qp"] == pytest.approx(7.5e-15)
    # node 2 takes the 2 fF drawn in the core and the estimates of ip/bif_pole2.sp
    assert wires["c_wire_n2ip"] == pytest.approx(361e-15)
    assert wires["c_wire_n2i"] == pytest.approx(66e-15)
    assert wires["c_wire_n3qn"] == pytest.approx(320e-15)


def test_wire_loads_refuse_a_garbled_capacitor(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED.replace("12.5f", "12,5f"))
    with pytest.raises(MeasureError):
        wire_loads(section_bodies(netlist))


def test_schematic_sections_give_their_own_estimates(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no drawn section\n")
    wires = wire_loads(section_bodies(netlist))
    assert wires["c_wire_n1ip"] == 0
    assert wires["c_wire_n3i"] == pytest.approx(58e-15)


def test_the_blocks_deck_and_the_fixture_are_read():
    check_mim_sizes()
    assert fixture_network()["r_ip"] == "200k"
    assert fixture_network()["c_qn"] == "0.5p"
    assert fixture_network()["load_ip"] == "1p"


# THE MODEL

def compiled(folder):
    osdi = []
    for name in ("bif_gm", "bif_cmfb", "bif_receiver"):
        target = folder / f"{name}.osdi"
        subprocess.run(["openvaf", str(ROOT / "model" / f"{name}.va"), "-o", str(target)], check=True,
                       capture_output=True)
        osdi.append(target)
    return osdi


def test_ideal_model_is_the_shifted_butterworth(tmp_path):
    """Ideal cells and the plan's capacitors must give the closed form of the leapfrog ladder."""
    g = make_cases.G_UNIT
    ideal = {"g": g, "gout": 0.0, "cout": 0.0, "cin": 0.0, "tz": 0.0, "tp": 0.0}
    # the fixture's 1 pF on each output is half of it across node 3
    load = 0.5 * 1e-12
    values = {"cell": ideal, "damp": {**ideal, "g": 0.0},
              "cmfb": {"gin": 0.0, "cin": 0.0},
              "receiver": {"gin": 1.0, "cin": 0.0, "alpha": 1.0, "gout": 0.0, "cout": 0.0},
              "capacitance": {"c_mim1": make_cases.C_NODE[0] / 2, "c_mim2": make_cases.C_NODE[1] / 2,
                              "c_mim3": (make_cases.C_NODE[2] - load) / 2, "c_ballast": 0.0},
              "wires": wire_loads([])}
    freq, responses = model_response(tmp_path, values, osdi=compiled(tmp_path))
    found = response_figures(freq, responses)

    centre = 4 * g / (2 * math.pi * make_cases.C_NODE[0])
    cutoff = g / (2 * math.pi * make_cases.C_NODE[0])
    image_loss = 10 * math.log10(1 + ((-2e6 - centre) / cutoff) ** 6)
    signal_loss = 10 * math.log10(1 + ((2e6 - centre) / cutoff) ** 6)
    for channel in "iq":
        assert found[f"fc_{channel}"] == pytest.approx(centre, abs=3e3)
        assert found[f"peak_{channel}"] == pytest.approx(20 * math.log10(1 / (2 * g)), abs=0.02)
    assert found["irr_2m"] == pytest.approx(image_loss - signal_loss, abs=0.1)


def test_a_tenth_larger_mim_capacitance_moves_the_centre_frequency(tmp_path, cases):
    """Every node is built from the block decks, so the MIM capacitors' own figure must move the model."""
    cell = cell_parameters(figures((cases / "model_gm.log").read_text(), GM_FIGURES))
    blocks = figures((cases / "model_blocks.log").read_text(), BLOCK_FIGURES)
    osdi = compiled(tmp_path)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* every section a schematic\n")
    centre = {}
    for scale in (1.0, 1.1):
        scaled = {name: value * scale if name.startswith("mim") else value for name, value in blocks.items()}
        values = parameters(cell, scaled, wire_loads(section_bodies(netlist)))
        folder = tmp_path / f"scale_{scale}"
        folder.mkdir()
        freq, responses = model_response(folder, values, osdi=osdi)
        centre[scale] = response_figures(freq, responses)["fc_i"]
    # the integrating and ballast capacitors hold about 40 % of the ladder's capacitance with no drawn
    # wiring, and the centre frequency goes as one over it, so it falls by about 3.5 %
    shift = 100 * (centre[1.1] / centre[1.0] - 1)
    assert -5.0 < shift < -2.0


# MISMATCH STATISTICS

def test_within_sigma_known_answer():
    rows = [[1.01, 0.99], [1.02, 0.98]]
    assert within_sigma(rows) == pytest.approx(math.sqrt(5e-4), rel=1e-9)
    # a shift that every copy shares is no mismatch
    assert within_sigma([[2.02, 1.98], [4.08, 3.92]]) == pytest.approx(math.sqrt(5e-4), rel=1e-9)


@pytest.mark.parametrize("rows", [[], [[1.0], [1.1]], [[1.0, float("nan")]], [[1.0, -1.0]],
                                  [["a", 1.0]]])
def test_within_sigma_refuses_missing_or_garbled_samples(rows):
    with pytest.raises(MeasureError):
        within_sigma(rows)


@pytest.mark.parametrize("values", [[45.0, 29.0, 41.0, 37.0], [37.0, 41.0, 29.0, 45.0]])
def test_distribution_in_both_orders(values):
    found = distribution(values)
    assert found["worst"] == 29.0
    assert found["mean"] == pytest.approx(38.0)
    assert found["sigma"] == pytest.approx(np.std([45, 29, 41, 37], ddof=1))
    assert found["share"] == {30: 0.75, 36: 0.75, 40: 0.5}


@pytest.mark.parametrize("values", [[], [40.0], [40.0, float("nan")], "40 41"])
def test_distribution_refuses_missing_or_garbled_values(values):
    with pytest.raises(MeasureError):
        distribution(values)


def test_iq_error_estimates():
    # (1.01^2 + 2.02 + 1) / (1.01^2 - 2.02 + 1) = 4.0401 / 0.0001
    assert quadrature_irr(0.01, 0) == pytest.approx(10 * math.log10(40401), abs=1e-9)
    assert matching_estimate(0.01, 0) == pytest.approx(20 * math.log10(200), abs=1e-9)
    assert quadrature_irr(0, 1) == pytest.approx(41.18, abs=0.01)
    assert matching_estimate(0.01, 1) == pytest.approx(39.95, abs=0.01)
    with pytest.raises(MeasureError):
        matching_estimate(0, 0)
    with pytest.raises(MeasureError):
        quadrature_irr(0, 0)
