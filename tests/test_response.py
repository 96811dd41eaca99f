import math

import numpy as np
import pytest

import make_cases
from meas import MeasureError
from meas.response import (NoPeakError, att, band_edges, gain_at, input_noise, irr, irr_at, irr_min, peak,
                           peak_offset, pick_code, worst)
from meas.table import complex_column, read_table

# Closed form of the reference: Butterworth of cutoff g / (2 pi C1) shifted to 4 g / (2 pi C1)
F_CENTRE = 4 * make_cases.G_UNIT / (2 * math.pi * make_cases.C_NODE[0])
F_CUTOFF = make_cases.G_UNIT / (2 * math.pi * make_cases.C_NODE[0])
ZT_PEAK_DB = 20 * math.log10(1 / (2 * make_cases.G_UNIT))


def butterworth_loss_db(f):
    return 10 * math.log10(1 + ((f - F_CENTRE) / F_CUTOFF) ** 6)


def ideal_irr_db(f):
    return butterworth_loss_db(-f) - butterworth_loss_db(f)


def load_ac(path):
    table = read_table(path, rows=401)
    return (table["frequency"],
            complex_column(table, "real(out_i)", "imag(out_i)"),
            complex_column(table, "real(out_q)", "imag(out_q)"))


def figures(freq, signal_i, signal_q, image_i, image_q):
    """Every figure of the ac bench, or the error that stops it."""
    results = {}
    steps = {
        "fc": lambda: peak(freq, signal_i)[0],
        "irr_min": lambda: irr_min(freq, signal_i, image_i, signal_q, image_q),
        "irr_2m": lambda: irr_at(freq, signal_i, image_i, signal_q, image_q),
        "att_3m": lambda: att(freq, signal_i),
    }
    for name, step in steps.items():
        try:
            results[name] = step()
        except MeasureError as error:
            results[name] = error
    return results


REFERENCE = {"fc": (F_CENTRE, 3e3), "irr_min": (ideal_irr_db(1.5e6), 0.05), "irr_2m": (ideal_irr_db(2e6), 0.05),
             "att_3m": (butterworth_loss_db(3e6) - butterworth_loss_db(2e6), 0.05)}


# KNOWN COMPLEX RESPONSE

@pytest.fixture
def reference(cases):
    freq, signal_i, signal_q = load_ac(cases / "butterworth_signal.txt")
    image_freq, image_i, image_q = load_ac(cases / "butterworth_image.txt")
    assert np.array_equal(freq, image_freq)
    return freq, signal_i, signal_q, image_i, image_q


def test_reference_closed_form_matches_the_stated_figures():
    assert F_CENTRE == pytest.approx(2e6, rel=0.002)
    assert ideal_irr_db(1.5e6) == pytest.approx(47.7, abs=0.1)
    assert ideal_irr_db(2e6) == pytest.approx(54.2, abs=0.1)


def test_reference_figures(reference):
    results = figures(*reference)
    for name, (expected, tolerance) in REFERENCE.items():
        assert results[name] == pytest.approx(expected, abs=tolerance), name


def test_reference_peak_gain_and_band(reference):
    freq, signal_i, signal_q = reference[:3]
    for output in (signal_i, signal_q):
        assert peak(freq, output)[1] == pytest.approx(ZT_PEAK_DB, abs=0.02)
        low, high = band_edges(freq, output)
        assert low == pytest.approx(F_CENTRE - F_CUTOFF, abs=2e3)
        assert high == pytest.approx(F_CENTRE + F_CUTOFF, abs=2e3)
        assert abs(peak_offset(freq, output)) < 3e3


def test_reference_irr_curve(reference):
    freq, signal_i, signal_q, image_i, image_q = reference
    curve = irr(freq, signal_i, image_i, signal_q, image_q)
    expected = [ideal_irr_db(f) for f in freq]
    assert curve == pytest.approx(expected, abs=1e-3)


def far_or_failed(results):
    """Names of figures that a variant moved well outside the reference tolerance, or stopped."""
    moved = set()
    for name, (expected, tolerance) in REFERENCE.items():
        value = results[name]
        if isinstance(value, MeasureError) or abs(value - expected) > 20 * tolerance:
            moved.add(name)
    return moved


def leapfrog_case(freq, swap=False, **options):
    signal_drive, image_drive = make_cases.SIGNAL_INPUT, make_cases.IMAGE_INPUT
    if swap:
        signal_drive, image_drive = signal_drive[::-1], image_drive[::-1]
    signal_i, signal_q = make_cases.leapfrog(freq, signal_drive, **options)
    image_i, image_q = make_cases.leapfrog(freq, image_drive, **options)
    return freq, signal_i, signal_q, image_i, image_q


@pytest.mark.parametrize("variant", ["frequency_doubled", "frequency_halved", "g_doubled",
                                     "i_q_swapped", "coupling_sign", "signal_image_swapped"])
def test_faulty_variants_are_caught(reference, variant):
    freq, signal_i, signal_q, image_i, image_q = reference
    if variant == "frequency_doubled":
        case = (2 * freq, signal_i, signal_q, image_i, image_q)
    elif variant == "frequency_halved":
        case = (freq / 2, signal_i, signal_q, image_i, image_q)
    elif variant == "g_doubled":
        case = leapfrog_case(freq, g=2 * make_cases.G_UNIT)
    elif variant == "i_q_swapped":
        case = leapfrog_case(freq, swap=True)
    elif variant == "coupling_sign":
        case = leapfrog_case(freq, q_coupling_sign=-1)
    else:
        case = (freq, image_i, image_q, signal_i, signal_q)
    assert far_or_failed(figures(*case)) == set(REFERENCE)


def test_sign_errors_in_the_figures_are_caught(reference):
    freq, signal_i, signal_q, image_i, image_q = reference
    assert irr_at(freq, image_i, signal_i, image_q, signal_q) == pytest.approx(-ideal_irr_db(2e6), abs=0.05)
    assert gain_at(freq, signal_i, 3e6) - gain_at(freq, signal_i, 2e6) < -REFERENCE["att_3m"][0] + 0.1


# WORSE OF I AND Q

def test_irr_takes_the_worse_output_in_both_orders():
    freq = make_cases.sweep()
    capacitance = list(make_cases.C_NODE)
    capacitance[0] *= 1.03
    _, signal_i, signal_q, image_i, image_q = leapfrog_case(freq, q_capacitance=capacitance)

    at_i = irr_at(freq, signal_i, image_i, signal_i, image_i)
    at_q = irr_at(freq, signal_q, image_q, signal_q, image_q)
    low_i = irr_min(freq, signal_i, image_i, signal_i, image_i)
    low_q = irr_min(freq, signal_q, image_q, signal_q, image_q)
    assert abs(at_i - at_q) > 0.3 and abs(low_i - low_q) > 0.2

    for outputs in ((signal_i, image_i, signal_q, image_q), (signal_q, image_q, signal_i, image_i)):
        assert irr_at(freq, *outputs) == min(at_i, at_q)
        assert irr_min(freq, *outputs) == min(low_i, low_q)
        assert np.array_equal(irr(freq, *outputs), np.minimum(irr(freq, *outputs[:2], *outputs[:2]),
                                                              irr(freq, *outputs[2:], *outputs[2:])))


def test_irr_min_interpolates_the_band_edges():
    freq = np.array([1.0e6, 1.6e6, 2.0e6, 2.4e6, 3.0e6])
    rejection = np.array([30.0, 50.0, 60.0, 50.0, 40.0])
    signal = 10 ** (rejection / 20)
    image = np.ones_like(freq)
    assert irr_min(freq, signal, image, signal, image) == pytest.approx(30 + 20 * 5 / 6)


def test_irr_needs_the_whole_band(reference):
    freq, signal_i, signal_q, image_i, image_q = reference
    inner = (freq >= 1.6e6) & (freq <= 2.4e6)
    with pytest.raises(MeasureError, match="outside the sweep"):
        irr_min(freq[inner], signal_i[inner], image_i[inner], signal_q[inner], image_q[inner])
    with pytest.raises(MeasureError, match="outside the sweep"):
        irr_at(freq, signal_i, image_i, signal_q, image_q, f=3.5e6)


def test_irr_refuses_a_zero_or_nan_output(reference):
    freq, signal_i, signal_q, image_i, image_q = reference
    broken = image_q.copy()
    broken[100] = 0
    with pytest.raises(MeasureError, match="zero"):
        irr(freq, signal_i, image_i, signal_q, broken)
    broken[100] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        irr_min(freq, signal_i, image_i, signal_q, broken)


# PEAK

@pytest.fixture
def peaks(cases):
    return read_table(cases / "peaks.txt", rows=201)


@pytest.mark.parametrize("column, expected", [("tilt_up", 2.04e6), ("tilt_down", 1.96e6),
                                               ("tied", 2.0e6), ("tied_pair", 2.0025e6)])
def test_peak_on_a_flat_top(peaks, column, expected):
    assert peak(peaks["frequency"], peaks[column])[0] == pytest.approx(expected, abs=500)


def test_tied_case_really_ties(peaks):
    top = peaks["tied"] == peaks["tied"].max()
    assert top.sum() >= 10
    assert abs(peaks["frequency"][np.argmax(peaks["tied"])] - 2e6) > 20e3


@pytest.mark.parametrize("column", ["end_low", "end_high"])
def test_peak_on_a_sweep_end_fails(peaks, column):
    with pytest.raises(NoPeakError):
        peak(peaks["frequency"], peaks[column])
    with pytest.raises(NoPeakError):
        band_edges(peaks["frequency"], peaks[column])


def test_peak_needs_three_points(peaks):
    with pytest.raises(MeasureError, match="only 1 points"):
        peak(peaks["frequency"], peaks["sharp"])


@pytest.mark.parametrize("higher, expected", [(1.9e6, 1.9e6), (2.1e6, 2.1e6)])
def test_peak_of_two_separate_maxima_is_the_higher(higher, expected):
    freq = np.linspace(1.5e6, 2.5e6, 201)
    level = np.maximum(-((freq - 1.9e6) / 50e3) ** 2, -((freq - 2.1e6) / 50e3) ** 2)
    level = level + 0.05 * np.exp(-((freq - higher) / 60e3) ** 2)
    f_peak, top = peak(freq, 10 ** (level / 20))
    assert abs(f_peak - expected) < 2e3
    assert abs(top - 0.05) < 0.01


def test_pick_code_passes_over_a_code_with_tied_maxima():
    freq = np.linspace(1.5e6, 2.5e6, 201)
    tied = np.maximum(-((freq - 1.9e6) / 50e3) ** 2, -((freq - 2.1e6) / 50e3) ** 2)
    single = -((freq - 1.96e6) / 100e3) ** 2
    for order in ((3, 4), (4, 3)):
        sweeps = {order[0]: (freq, 10 ** (tied / 20)), order[1]: (freq, 10 ** (single / 20))}
        pick = pick_code(sweeps)
        assert pick.code == order[1]
        assert abs(pick.f_peak - 1.96e6) < 2e3


def test_peak_refuses_two_separate_maxima():
    freq = np.linspace(1.5e6, 2.5e6, 201)
    level = np.maximum(-((freq - 1.9e6) / 50e3) ** 2, -((freq - 2.1e6) / 50e3) ** 2)
    with pytest.raises(MeasureError, match="two separate maxima"):
        peak(freq, 10 ** (level / 20))


def test_peak_refuses_bad_input():
    freq = np.linspace(1.5e6, 2.5e6, 201)
    magnitude = 10 ** (-((freq - 2e6) / 100e3) ** 2 / 20)
    with pytest.raises(MeasureError, match="NaN"):
        peak(freq, np.where(freq == 2e6, np.nan, magnitude))
    with pytest.raises(MeasureError, match="against"):
        peak(freq, magnitude[1:])
    with pytest.raises(MeasureError, match="increasing"):
        peak(freq[::-1], magnitude)


# FLAT AND RIPPLED TOPS

@pytest.fixture
def flat_tops(cases):
    return read_table(cases / "flat_tops.txt", ["frequency"] + list(make_cases.FLAT_TOPS), rows=401)


def highest(shape):
    """Frequency and dB level of the true maximum of a flat-top case, from its closed form on a 1 Hz grid."""
    fine = np.arange(1.5e6, 2.5e6 + 1, 1.0)
    level = make_cases.flat_top_db(fine, **make_cases.FLAT_TOPS[shape])
    return fine[np.argmax(level)], level.max()


@pytest.mark.parametrize("shape, expected", [("dip_high_left", 1.756e6), ("dip_high_right", 2.074e6),
                                             ("tilted", 2.097e6)])
def test_peak_on_a_flat_top_is_the_highest_point(flat_tops, shape, expected):
    f_true, top_true = highest(shape)
    assert f_true == pytest.approx(expected, abs=1e3)
    f_peak, gain = peak(flat_tops["frequency"], flat_tops[shape])
    assert f_peak == pytest.approx(f_true, abs=500)
    assert gain == pytest.approx(100 + top_true, abs=1e-3)


def test_flat_top_cases_are_flat_and_rippled(flat_tops):
    freq = flat_tops["frequency"]
    middle = (freq >= 1.7e6) & (freq <= 2.1e6)
    for shape in make_cases.FLAT_TOPS:
        level = 20 * np.log10(flat_tops[shape])
        assert np.ptp(level[middle]) < 0.04
        assert np.interp(1.5e6, freq, level) - level.max() == pytest.approx(-1.5, abs=0.05)
        assert np.interp(2.5e6, freq, level) - level.max() == pytest.approx(-4.9, abs=0.05)

    # the lower of the two tops lies 3 to 10 mdB under the higher, with a 0.03 dB dip between them
    for shape, lower_side in (("dip_high_left", freq > 1.9e6), ("dip_high_right", freq < 1.9e6)):
        level = 20 * np.log10(flat_tops[shape])
        assert 0.003 < level.max() - level[lower_side].max() < 0.01
        assert level.max() - level[freq == 1.9e6][0] == pytest.approx(0.03, abs=0.005)


@pytest.mark.parametrize("shape", list(make_cases.FLAT_TOPS))
def test_whole_window_fit_misses_the_flat_tops(flat_tops, shape):
    # The parabola through the whole 0.1 dB window lands over 100 kHz from the highest point here
    freq = flat_tops["frequency"]
    level = 20 * np.log10(flat_tops[shape])
    window = np.flatnonzero(level >= level.max() - 0.1)
    middle = 0.5 * (freq[window[0]] + freq[window[-1]])
    half = 0.5 * (freq[window[-1]] - freq[window[0]])
    a, b, _ = np.polyfit((freq[window] - middle) / half, level[window], 2)
    assert abs(middle - b / (2 * a) * half - highest(shape)[0]) > 100e3


@pytest.mark.parametrize("shape", list(make_cases.FLAT_TOPS))
def test_peak_fits_equal_highest_points_together(shape):
    # Six digits leave three or four equal points at the top
    freq = make_cases.sweep()
    magnitude = np.array([float(f"{value:.5e}") for value in
                          1e5 * 10 ** (make_cases.flat_top_db(freq, **make_cases.FLAT_TOPS[shape]) / 20)])
    assert np.sum(magnitude == magnitude.max()) >= 3
    assert peak(freq, magnitude)[0] == pytest.approx(highest(shape)[0], abs=2.5e3)


def test_flat_top_on_a_sweep_end_still_fails(flat_tops):
    freq = flat_tops["frequency"]
    part = freq <= 2.0e6
    with pytest.raises(NoPeakError):
        peak(freq[part], flat_tops["tilted"][part])


def test_band_edge_outside_the_sweep_fails(reference):
    freq, signal_i = reference[:2]
    part = freq >= 1.6e6
    with pytest.raises(MeasureError, match="low end"):
        band_edges(freq[part], signal_i[part])


def test_gain_at_interpolates_on_db():
    freq = np.array([1e6, 2e6, 3e6])
    magnitude = np.array([1.0, 10.0, 100.0])
    assert gain_at(freq, magnitude, 1.5e6) == pytest.approx(10.0)
    assert att(freq, magnitude, f_pass=3e6, f_stop=1e6) == pytest.approx(40.0)
    with pytest.raises(MeasureError, match="outside"):
        gain_at(freq, magnitude, 3.1e6)


# TRIM PICK

def trim_sweeps(centres, order=1):
    freq = make_cases.sweep(1.2e6, 2.8e6)
    sweeps = {code: (freq, 10 ** (make_cases.butterworth_db(freq, centre) / 20)) for code, centre in centres.items()}
    return dict(list(sweeps.items())[::order])


@pytest.mark.parametrize("order", [1, -1])
def test_pick_code_nearest_target(order):
    sweeps = trim_sweeps({5: 1.85e6, 6: 1.94e6, 7: 2.03e6, 8: 2.12e6}, order)
    code, f_peak, at_end = pick_code(sweeps)
    assert (code, at_end) == (7, False)
    assert f_peak == pytest.approx(2.03e6, abs=500)


@pytest.mark.parametrize("order", [1, -1])
def test_pick_code_skips_codes_without_peak(order):
    sweeps = trim_sweeps({0: 0.9e6, 1: 1.0e6, 2: 1.75e6, 14: 2.3e6, 15: 3.0e6}, order)
    assert pick_code(sweeps).code == 2
    assert pick_code(sweeps, target=1.0e6).code == 2
    assert pick_code(sweeps, target=2.9e6).code == 14


@pytest.mark.parametrize("order", [1, -1])
def test_pick_code_tie_takes_the_lower_code(order):
    sweeps = trim_sweeps({9: 2.0e6, 6: 2.0e6, 12: 2.2e6}, order)
    assert pick_code(sweeps).code == 6


@pytest.mark.parametrize("order", [1, -1])
def test_pick_code_flags_the_range_ends(order):
    assert pick_code(trim_sweeps({0: 1.95e6, 1: 2.1e6}, order)) == (0, pytest.approx(1.95e6, abs=500), True)
    assert pick_code(trim_sweeps({14: 1.8e6, 15: 1.97e6}, order)).at_end


def test_pick_code_without_any_peak_fails():
    with pytest.raises(MeasureError, match="no trim code"):
        pick_code(trim_sweeps({0: 0.5e6, 15: 3.5e6}))


def test_pick_code_does_not_skip_a_broken_sweep():
    sweeps = trim_sweeps({6: 1.95e6, 7: 2.0e6})
    freq, magnitude = sweeps[6]
    sweeps[6] = (freq, np.where(freq == 1.5e6, np.nan, magnitude))
    with pytest.raises(MeasureError, match="NaN"):
        pick_code(sweeps)


@pytest.mark.parametrize("code", [16, -1, "7", 7.0, True])
def test_pick_code_refuses_a_bad_code(code):
    sweeps = trim_sweeps({6: 1.95e6})
    sweeps[code] = sweeps[6]
    with pytest.raises(MeasureError, match="trim code"):
        pick_code(sweeps)


def test_pick_code_needs_sweeps():
    with pytest.raises(MeasureError):
        pick_code({})


# WORST CASE

@pytest.mark.parametrize("values", [[41.2, 39.5, 44.0], [44.0, 39.5, 41.2]])
def test_worst_in_both_orders(values):
    assert worst(values, "min") == 39.5
    assert worst(values, "max") == 44.0


def test_worst_of_one_value():
    assert worst((3.0,), "min") == worst((3.0,), "max") == 3.0


@pytest.mark.parametrize("values, sense", [([], "min"), ([1.0, float("nan")], "max"), ([1.0, np.inf], "min"),
                                           ({"tt": 1.0}, "min"), (["40.1", "x"], "max"), ([1.0, 2.0], "lower")])
def test_worst_refuses_bad_input(values, sense):
    with pytest.raises(MeasureError):
        worst(values, sense)


# INPUT-REFERRED NOISE

NOISE_FREQ = np.array([1.9e6, 2.0e6, 2.1e6])


def noise_case(own_kohm, other_kohm, density_pa):
    """Transimpedances 60 degrees apart, and the output noise that density_pa at each pair gives."""
    z_own = own_kohm * 1e3 * np.exp(-0.3j) * np.array([1.02, 1.0, 0.97])
    z_other = other_kohm * 1e3 * np.exp(-0.3j + 1j * np.pi / 3) * np.array([0.99, 1.0, 1.03])
    onoise = density_pa * 1e-12 * np.hypot(np.abs(z_own), np.abs(z_other))
    return z_own, z_other, onoise


@pytest.mark.parametrize("swap", [False, True])
def test_input_noise_adds_the_pairs_in_power(swap):
    z_own, z_other, _ = noise_case(30, 40, 0)
    onoise = np.full(3, 250e-9)
    pair = (z_other, z_own) if swap else (z_own, z_other)
    # 250 nV over 50 kohm; the in-phase sum (60.8 kohm) or one pair alone (30 or 40 kohm) would miss
    assert input_noise(NOISE_FREQ, onoise, *pair) * 1e12 == pytest.approx(5.0, abs=0.01)


def test_input_noise_of_the_filter_at_tt():
    z_own, z_other, onoise = noise_case(50.9, 50.9, 6.03)
    assert np.hypot(50.9, 50.9) == pytest.approx(72.0, abs=0.05)
    assert input_noise(NOISE_FREQ, onoise, z_own, z_other) * 1e12 == pytest.approx(6.03, abs=0.005)
    assert input_noise(NOISE_FREQ, onoise, z_own, z_other, f=1.95e6) * 1e12 == pytest.approx(6.03, abs=0.005)


def test_input_noise_refuses_bad_input():
    z_own, z_other, onoise = noise_case(50.9, 50.9, 6.03)
    with pytest.raises(MeasureError, match="outside"):
        input_noise(NOISE_FREQ, onoise, z_own, z_other, f=2.5e6)
    with pytest.raises(MeasureError, match="output noise"):
        input_noise(NOISE_FREQ, np.array([onoise[0], np.nan, onoise[2]]), z_own, z_other)
    with pytest.raises(MeasureError, match="output noise"):
        input_noise(NOISE_FREQ, -onoise, z_own, z_other)
    with pytest.raises(MeasureError, match="output noise"):
        input_noise(NOISE_FREQ, onoise[:2], z_own, z_other)
    with pytest.raises(MeasureError, match="zero"):
        input_noise(NOISE_FREQ, onoise, z_own, np.zeros(3))
    with pytest.raises(MeasureError, match="against"):
        input_noise(NOISE_FREQ, onoise, z_own[:2], z_other)
