import math

import numpy as np
import pytest

import make_cases
from meas import MeasureError
from meas.loop import phase_margin, return_ratio
from meas.table import complex_column, read_table


def two_pole_margin(gain=1000.0, pole1=10e3, pole2=10e6):
    """Unity frequency and phase margin of gain / ((1 + s/p1)(1 + s/p2)), solved exactly."""
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1 ** 2 + 1 / pole2 ** 2
    c = 1 - gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return unity, 180 - math.degrees(math.atan(unity / pole1) + math.atan(unity / pole2))


def log_sweep(start, stop, per_decade):
    count = round(per_decade * math.log10(stop / start)) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


def test_two_pole_loop(cases):
    table = read_table(cases / "loop_two_pole.txt", rows=121)
    unity, margin = phase_margin(table["frequency"], complex_column(table, "real(tloop)", "imag(tloop)"))
    expected_unity, expected_margin = two_pole_margin()
    assert margin == pytest.approx(expected_margin, abs=1.0)
    assert unity == pytest.approx(expected_unity, rel=0.01)


def test_three_pole_loop_past_180_degrees():
    freq = log_sweep(1e3, 1e9, 50)
    gain, pole = 100.0, 1e5
    loop = gain / (1 + 1j * freq / pole) ** 3
    x = math.sqrt(gain ** (2 / 3) - 1)
    unity, margin = phase_margin(freq, loop)
    assert margin == pytest.approx(180 - 3 * math.degrees(math.atan(x)), abs=1.0)
    assert margin < 0
    assert unity == pytest.approx(pole * x, rel=0.01)


def test_inverted_loop_fails():
    freq = log_sweep(1e3, 1e9, 20)
    with pytest.raises(MeasureError, match="not negative feedback"):
        phase_margin(freq, -make_cases.two_pole_loop(freq))


def test_loop_that_never_crosses_fails():
    freq = log_sweep(1e3, 1e6, 20)
    with pytest.raises(MeasureError, match="stays above 1"):
        phase_margin(freq, make_cases.two_pole_loop(freq))


def test_loop_below_unity_at_the_start_fails():
    freq = log_sweep(1e7, 1e9, 20)
    with pytest.raises(MeasureError, match="first point"):
        phase_margin(freq, make_cases.two_pole_loop(freq))


def test_coarse_sweep_fails():
    freq = log_sweep(1e3, 1e9, 2)
    with pytest.raises(MeasureError, match="phase moves"):
        phase_margin(freq, 100.0 / (1 + 1j * freq / 1e5) ** 3)


def test_bad_input_fails():
    freq = log_sweep(1e3, 1e9, 20)
    loop = make_cases.two_pole_loop(freq)
    loop[3] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        phase_margin(freq, loop)
    with pytest.raises(MeasureError, match="one length"):
        phase_margin(freq[1:], make_cases.two_pole_loop(freq))


def probe_runs(forward, drive_admittance, load_admittance):
    """Both injection runs on a loop cut between a Norton driver and its load, solved by hand."""
    # voltage run: drive side 1 V above the load side
    load_side = -drive_admittance / (forward + load_admittance + drive_admittance) + 0j
    drive_side = load_side + 1
    # current run: both sides at one voltage, 1 A into the load side
    voltage = 1 / (drive_admittance + forward + load_admittance)
    break_current = -(drive_admittance + forward) * voltage
    return drive_side, load_side, break_current


def test_return_ratio_is_exact_under_loading():
    freq = log_sweep(1e3, 1e9, 40)
    s = 2j * np.pi * freq
    forward = 1e-3 / (1 + s / (2 * np.pi * 1e6))
    drive = 1e-5 + s * 2e-12
    load = 1e-6 + s * 1e-12
    drive_side, load_side, current = probe_runs(forward, drive, load)
    loop = return_ratio(drive_side, load_side, current)
    assert np.allclose(loop, forward / (drive + load), rtol=1e-9)
    # the voltage ratio alone misses the load's admittance
    assert not np.allclose(-drive_side / load_side, forward / (drive + load), rtol=0.05)


def test_return_ratio_refuses_unequal_runs():
    with pytest.raises(MeasureError):
        return_ratio(np.ones(3), np.ones(3), np.ones(2))
