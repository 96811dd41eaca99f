import numpy as np
import pytest

import make_cases
from meas import MeasureError
from meas.spectrum import im3, irr_tran, tone
from meas.table import read_table


def record(cases, name):
    stop = make_cases.RUN_STOP if name.startswith("tran_") else make_cases.TWO_TONE_STOP
    table = read_table(cases / name, required=["time", "out_i", "out_q"], stop=stop)
    return table["time"], table["out_i"], table["out_q"]


# SINGLE TONE

@pytest.fixture
def uneven_time():
    return make_cases.nonuniform_time(6e-6, seed=7)


def test_tone_amplitude_and_phase(uneven_time):
    v = 0.25 * np.cos(2 * np.pi * 2e6 * uneven_time - 1.1) + 0.4 + 0.05 * np.cos(2 * np.pi * 3e6 * uneven_time)
    amplitude, phase = tone(uneven_time, v, 2e6, 10)
    assert amplitude == pytest.approx(0.25, rel=3e-3)
    assert phase == pytest.approx(-1.1, abs=2e-3)


def test_tone_at_a_wrong_frequency_reads_nothing(uneven_time):
    v = 0.25 * np.cos(2 * np.pi * 1e6 * uneven_time)
    assert tone(uneven_time, v, 1e6, 5)[0] == pytest.approx(0.25, rel=3e-3)
    assert tone(uneven_time, v, 2e6, 10)[0] < 1e-4
    assert tone(uneven_time, v, 0.5e6, 2)[0] < 1e-4


def test_tone_needs_a_long_enough_record(uneven_time):
    v = np.cos(2 * np.pi * 2e6 * uneven_time)
    with pytest.raises(MeasureError, match="shorter than"):
        tone(uneven_time, v, 2e6, 13)


@pytest.mark.parametrize("cycles", [0, 2.5, True])
def test_tone_needs_whole_cycles(uneven_time, cycles):
    with pytest.raises(MeasureError, match="cycles"):
        tone(uneven_time, np.zeros_like(uneven_time), 2e6, cycles)


def test_tone_refuses_a_coarse_record():
    time = np.linspace(0, 5e-6, 301)
    with pytest.raises(MeasureError, match="too coarse"):
        tone(time, np.cos(2 * np.pi * 2e6 * time), 2e6, 8)


def test_tone_refuses_nan(uneven_time):
    v = np.cos(2 * np.pi * 2e6 * uneven_time)
    v[-5] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        tone(uneven_time, v, 2e6, 4)


# TWO-TONE TEST

def test_im3_of_a_known_cubic(cases):
    figure, tones = im3(*record(cases, "im3_100mv.txt"))
    assert figure == pytest.approx(make_cases.IM3_DBC, abs=0.5)
    assert sorted(tones) == ["i_f1", "i_f2", "q_f1", "q_f2"]
    assert all(value == pytest.approx(0.1, rel=0.005) for value in tones.values())


def test_im3_fails_at_90_mv(cases):
    with pytest.raises(MeasureError, match="outside 100 mV"):
        im3(*record(cases, "im3_90mv.txt"))


def test_im3_level_window_is_the_tolerance(cases):
    time, v_i, v_q = record(cases, "im3_100mv.txt")
    im3(time, 1.015 * v_i, 1.015 * v_q)
    with pytest.raises(MeasureError, match="outside"):
        im3(time, 1.025 * v_i, 1.025 * v_q)


@pytest.mark.parametrize("swap", [False, True])
def test_im3_takes_the_worse_output_in_both_orders(cases, swap):
    time, v_i, v_q = record(cases, "im3_100mv.txt")
    x = np.cos(2 * np.pi * make_cases.F1 * time) + np.cos(2 * np.pi * make_cases.F2 * time)
    clean = 0.1 * x
    outputs = (v_q, clean) if swap else (clean, v_q)
    figure, _ = im3(time, *outputs)
    assert figure == pytest.approx(make_cases.IM3_DBC, abs=0.5)
    assert im3(time, clean, clean)[0] < -80


def test_im3_needs_the_whole_window(cases):
    time, v_i, v_q = record(cases, "im3_100mv.txt")
    short = time <= 15e-6
    with pytest.raises(MeasureError, match="shorter than"):
        im3(time[short], v_i[short], v_q[short])


def test_im3_window_must_hold_whole_periods(cases):
    with pytest.raises(MeasureError, match="not a whole number"):
        im3(*record(cases, "im3_100mv.txt"), window=19.9e-6)


def test_im3_refuses_a_coarse_record(cases):
    time, v_i, v_q = record(cases, "im3_100mv.txt")
    with pytest.raises(MeasureError, match="too coarse"):
        im3(time[::3], v_i[::3], v_q[::3])


# IMAGE REJECTION FROM TRANSIENTS

@pytest.fixture
def runs(cases):
    return record(cases, "tran_signal.txt"), record(cases, "tran_image.txt")


def test_irr_tran_of_known_records(runs):
    (time, signal_i, signal_q), (image_time, image_i, image_q) = runs
    assert irr_tran(time, signal_i, signal_q, image_i, image_q, image_time=image_time) == pytest.approx(47.0, abs=0.1)
    assert irr_tran(time, signal_q, signal_i, image_q, image_i, image_time=image_time) == pytest.approx(47.0, abs=0.1)


def test_irr_tran_signal_and_image_swapped_is_caught(runs):
    (time, signal_i, signal_q), (image_time, image_i, image_q) = runs
    swapped = irr_tran(image_time, image_i, image_q, signal_i, signal_q, image_time=time)
    assert swapped == pytest.approx(-52.0, abs=0.1)


def test_irr_tran_needs_matching_time(runs):
    (time, signal_i, signal_q), (_, image_i, image_q) = runs
    with pytest.raises(MeasureError, match="samples against"):
        irr_tran(time, signal_i, signal_q, image_i, image_q)


def test_irr_tran_window_must_hold_whole_periods(runs):
    (time, signal_i, signal_q), (image_time, image_i, image_q) = runs
    with pytest.raises(MeasureError, match="not a whole number"):
        irr_tran(time, signal_i, signal_q, image_i, image_q, window=10.2e-6, image_time=image_time)


def test_irr_tran_of_a_silent_image_fails(runs):
    (time, signal_i, signal_q), _ = runs
    with pytest.raises(MeasureError, match="no 2e\\+06 Hz component"):
        irr_tran(time, signal_i, signal_q, np.zeros_like(time), np.zeros_like(time))


def test_irr_tran_phase_is_ignored(uneven_time):
    signal = 0.1 * np.cos(2 * np.pi * 2e6 * uneven_time)
    image = 0.1 * 10 ** (-45 / 20) * np.sin(2 * np.pi * 2e6 * uneven_time + 0.3)
    assert irr_tran(uneven_time, signal, signal, image, image, window=5e-6) == pytest.approx(45.0, abs=0.05)
