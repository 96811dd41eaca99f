import math
import subprocess

import numpy as np
import pytest

import make_cases
from meas import MeasureError
from meas.model import (GM_FIGURES, NETLIST, NODES, ROOT, agreement, cell_parameters, check_mim_sizes,
                        distribution, figures, instances, ladder, matching_estimate, model_admittance,
                        model_response, node_admittance, phase_times, quadrature_irr, residuals,
                        response_figures, source_network, within_sigma)

OMEGA = 2 * math.pi * 2e6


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


# FIGURES OF THE GM DECK

def test_gm_log_gives_the_cell(cases):
    values = figures((cases / "model_gm.log").read_text(), GM_FIGURES)
    assert values["g_us"] == 4.85623
    assert values["cin_ff"] == 25.5064
    cell = cell_parameters(values)
    assert cell["g"] == pytest.approx(4.85623e-6, rel=1e-9)
    assert cell["gout"] == pytest.approx(120.793e-9, rel=1e-9)
    assert cell["cin"] == pytest.approx(25.5064e-15, rel=1e-9)
    # a lead of 0.110 degrees at 2 MHz is a zero at about 150 ps
    assert cell["tz"] == pytest.approx(math.radians(0.109764) / OMEGA, rel=0.02)
    assert cell["tp"] == 0


@pytest.mark.parametrize("name", ["model_gm_truncated.log", "model_gm_garbled.log"])
def test_gm_log_refuses_a_truncated_or_garbled_log(cases, name):
    with pytest.raises(MeasureError):
        figures((cases / name).read_text(), GM_FIGURES)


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

CELL = {"g": 5e-6, "gout": 0.1e-6, "cin": 20e-15, "tz": 0.0, "tp": 0.0}
SMALL = """
nterm n1ip n1in n1ip n1in bif_gm_unit
nforward n1in n1ip n2ip n2in bif_gm_unit
ncouple n2qp n2qn n2ip n2in bif_gm_unit
ccap n2in n2ip {c_two}
"""


def test_model_admittance_known_answer():
    cells, capacitors = ladder(SMALL)
    assert capacitors == [(NODES.index("2i"), "c_two")]
    y = model_admittance(cells, capacitors, CELL, {"c_two": 1e-12}, OMEGA)
    one, two, two_q = NODES.index("1i"), NODES.index("2i"), NODES.index("2q")
    # the termination is g across node 1, the crossed forward cell -g from node 1 to node 2
    assert y[one, one] == pytest.approx(5e-6 + 0.1e-6 + 2j * 20e-15 * OMEGA)
    assert y[two, one] == pytest.approx(-5e-6)
    assert y[two, two_q] == pytest.approx(5e-6)
    assert y[two, two] == pytest.approx(0.2e-6 + 1j * OMEGA * 1e-12)
    assert y[one, two] == 0


def test_model_ladder_is_that_of_the_circuit():
    model, capacitors = ladder(NETLIST.read_text())
    circuit = []
    for pole in (1, 2, 3):
        circuit += ladder((ROOT / "ip" / f"bif_pole{pole}.sp").read_text(), cell="bif_gm", prefix="x")[0]
    assert len(model) == 44
    assert sorted(model) == sorted(circuit)
    assert sorted(name for _, name in capacitors) == sorted(4 * ["c_mim1", "c_mim2", "c_mim3"])


def test_instances_name_every_cell_and_capacitor():
    found = instances(NETLIST.read_text())
    assert sum(size is None for _, size in found) == 44
    assert ("xpole2.ncouple_i8", None) in found
    assert ("xpole3.ccap_q3b", "c_mim3") in found


def write_nodes(folder, admittance, frequencies=(1.5e6, 2e6, 2.5e6)):
    """The nodes deck's six tables of an admittance, beside the deck as it was run."""
    (folder / "nodes.sp").write_text((ROOT / "benches" / "nodes.sp").read_text())
    impedance = np.linalg.inv(admittance)
    header = "frequency " + " ".join(f"v{name}_re v{name}_im" for name in NODES)
    for column in range(6):
        rows = []
        for f in frequencies:
            # 0.5 A into each side of the injected node
            voltages = impedance[:, column] * 0.5
            rows.append(" ".join(f"{x:.12e}" for x in [f] + [part for v in voltages for part in (v.real, v.imag)]))
        (folder / f"nodes_{column + 1}.txt").write_text(header + "\n" + "\n".join(rows) + "\n")


def test_node_admittance_returns_the_matrix(tmp_path):
    rng = np.random.default_rng(3)
    admittance = np.eye(6) * (1e-6 + 2e-5j) + (rng.standard_normal((6, 6)) + 1j * rng.standard_normal((6, 6))) * 1e-6
    write_nodes(tmp_path, admittance)
    assert np.allclose(node_admittance(tmp_path), admittance, rtol=1e-9, atol=1e-15)


def test_node_admittance_refuses_a_short_or_missing_table_or_deck(tmp_path):
    write_nodes(tmp_path, np.eye(6) * (1e-6 + 2e-5j), frequencies=(1.5e6, 2.5e6))
    with pytest.raises(MeasureError, match="2 data rows, the sweep has 3"):
        node_admittance(tmp_path)
    write_nodes(tmp_path, np.eye(6) * (1e-6 + 2e-5j))
    (tmp_path / "nodes_4.txt").unlink()
    with pytest.raises(MeasureError):
        node_admittance(tmp_path)
    write_nodes(tmp_path, np.eye(6) * (1e-6 + 2e-5j))
    (tmp_path / "nodes.sp").unlink()
    with pytest.raises(FileNotFoundError):
        node_admittance(tmp_path)


def test_residuals_are_what_the_model_leaves_out():
    measured = np.diag([complex(k, 10 * k) for k in range(1, 7)]) * 1e-6
    modelled = np.diag([complex(k / 2, 4 * k) for k in range(1, 7)]) * 1e-6
    found = residuals(measured, modelled, OMEGA)
    assert found["3i"] == pytest.approx((18e-6 / OMEGA, 1.5e-6))
    assert found["1q"] == pytest.approx((24e-6 / OMEGA, 2e-6))


def test_the_blocks_deck_and_the_fixture_are_read():
    check_mim_sizes()
    assert source_network()["r_ip"] == "200k"
    assert source_network()["c_qn"] == "0.5p"


# KNOWN COMPLEX RESPONSE

def test_ideal_model_is_the_shifted_butterworth(tmp_path):
    """Ideal cells and the plan's capacitors must give the closed form of the leapfrog ladder."""
    osdi = []
    for name in ("bif_gm", "bif_node", "bif_receiver"):
        target = tmp_path / f"{name}.osdi"
        subprocess.run(["openvaf", str(ROOT / "model" / f"{name}.va"), "-o", str(target)], check=True,
                       capture_output=True)
        osdi.append(target)
    g = make_cases.G_UNIT
    values = {"cell": {"g": g, "gout": 0.0, "cin": 0.0, "tz": 0.0, "tp": 0.0},
              "capacitance": {f"c_mim{k}": make_cases.C_NODE[k - 1] / 2 for k in (1, 2, 3)},
              "receiver": {"gin": 1.0, "cin": 0.0, "alpha": 1.0},
              "node": {name: {"c": 0.0, "g": 0.0} for name in NODES}}
    freq, responses = model_response(tmp_path, values, osdi=osdi)
    found = response_figures(freq, responses)

    centre = 4 * g / (2 * math.pi * make_cases.C_NODE[0])
    cutoff = g / (2 * math.pi * make_cases.C_NODE[0])
    image_loss = 10 * math.log10(1 + ((-2e6 - centre) / cutoff) ** 6)
    signal_loss = 10 * math.log10(1 + ((2e6 - centre) / cutoff) ** 6)
    for channel in "iq":
        assert found[f"fc_{channel}"] == pytest.approx(centre, abs=3e3)
        assert found[f"peak_{channel}"] == pytest.approx(20 * math.log10(1 / (2 * g)), abs=0.02)
    assert found["irr_2m"] == pytest.approx(image_loss - signal_loss, abs=0.1)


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
