from collections.abc import Mapping
from typing import NamedTuple

import numpy as np

from meas import MeasureError

PEAK_WINDOW_DB = 0.1
PEAK_FLAT_DB = 0.001  # on a parabolic top, a tenth of the window's half-width from the vertex
TRIM_CODES = range(16)


class NoPeakError(MeasureError):
    """The maximum of a sweep lies on one of its ends."""


class AmbiguousPeakError(MeasureError):
    """Two separate maxima of a sweep lie within PEAK_FLAT_DB of each other."""


class Pick(NamedTuple):
    code: int
    f_peak: float
    at_end: bool  # code 0 or 15, the end of the trim range


# INPUT CHECKS

def _frequency(freq):
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or freq.size < 2:
        raise MeasureError("frequency must be a vector of at least two points")
    if not np.all(np.isfinite(freq)):
        raise MeasureError("frequency holds NaN or infinity")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency is not strictly increasing")
    return freq


def _decibels(freq, mag):
    """dB of a magnitude (or of the modulus of a complex response) on freq."""
    values = np.asarray(mag)
    values = np.abs(values) if np.iscomplexobj(values) else values.astype(float)
    if values.shape != freq.shape:
        raise MeasureError(f"{values.size} values against {freq.size} frequencies")
    if not np.all(np.isfinite(values)):
        raise MeasureError("response holds NaN or infinity")
    if np.any(values <= 0):
        raise MeasureError("magnitude is zero or negative, so it has no dB value")
    return 20 * np.log10(values)


def _inside(freq, f, what):
    if not freq[0] <= f <= freq[-1]:
        raise MeasureError(f"{what} {f:g} Hz is outside the sweep ({freq[0]:g} to {freq[-1]:g} Hz)")


# PASSBAND

def _vertex(freq, level, points):
    """Vertex (frequency, dB) of a least-squares parabola through the given points, or None."""
    # Centre and scale the abscissa so the fit stays well conditioned on a 5 kHz grid
    middle = 0.5 * (freq[points[0]] + freq[points[-1]])
    half = 0.5 * (freq[points[-1]] - freq[points[0]])
    x = (freq[points] - middle) / half
    a, b, c = np.polyfit(x, level[points], 2)
    if not a < 0:
        return None
    vertex = -b / (2 * a)
    if not -1 <= vertex <= 1:
        return None
    return float(middle + vertex * half), float(c - b * b / (4 * a))


def peak(freq, mag):
    """Centre (peak-gain) frequency and peak gain (dB) of a bandpass sweep.

    The peak is the vertex of a least-squares parabola, in dB against
    frequency, through every point within 0.1 dB of the maximum. Where that
    vertex is not at the top (a flat, tilted or rippled top), the parabola is
    fitted to the highest point and its two neighbours instead.
    """
    freq = _frequency(freq)
    level = _decibels(freq, mag)
    top = level.max()
    near = np.flatnonzero(level >= top - PEAK_WINDOW_DB)

    if near[0] == 0 or near[-1] == freq.size - 1:
        raise NoPeakError(f"maximum within {PEAK_WINDOW_DB} dB reaches the end of the sweep "
                          f"({freq[0]:g} to {freq[-1]:g} Hz)")
    if near.size < 3:
        raise MeasureError(f"only {near.size} points within {PEAK_WINDOW_DB} dB of the maximum, "
                           "so the sweep is too coarse for the fit")

    # SEPARATE MAXIMA
    # A rippled top can hold two maxima within the window. The centre is the peak-gain frequency, so
    # the fit keeps to the run of points around the highest one, and only a tie is refused.
    highest = int(np.argmax(level))
    first, last = highest, highest
    while level[first - 1] >= top - PEAK_WINDOW_DB:
        first -= 1
    while level[last + 1] >= top - PEAK_WINDOW_DB:
        last += 1
    others = near[(near < first) | (near > last)]
    if others.size and level[others].max() >= top - PEAK_FLAT_DB:
        raise AmbiguousPeakError(f"two separate maxima within {PEAK_FLAT_DB} dB "
                                 f"({freq[near[0]]:g} to {freq[near[-1]]:g} Hz)")
    near = np.arange(first, last + 1)

    # WHOLE WINDOW
    # On a flat top the fitted vertex can sit tens of kHz from the highest point and still inside the
    # window, so it is kept only where the response there is within PEAK_FLAT_DB of the maximum.
    window = _vertex(freq, level, near)
    if window is not None and np.interp(window[0], freq, level) >= top - PEAK_FLAT_DB:
        return window

    # HIGHEST POINT
    # Equal highest points (a table written with few digits) are fitted together
    first = int(np.argmax(level))
    last = first
    while level[last + 1] == top:
        last += 1
    local = _vertex(freq, level, np.arange(first - 1, last + 2))
    if local is None:
        raise MeasureError(f"no concave top at the highest point ({freq[first]:g} Hz)")
    return local


def band_edges(freq, mag, drop_db=3):
    """Frequencies, linearly interpolated, where the gain is drop_db below the peak."""
    freq = _frequency(freq)
    level = _decibels(freq, mag)
    f_peak, top = peak(freq, mag)
    threshold = top - drop_db
    centre = int(np.argmin(np.abs(freq - f_peak)))

    below = np.flatnonzero(level[:centre] < threshold)
    if below.size == 0:
        raise MeasureError(f"gain does not fall {drop_db} dB below the peak at the low end of the sweep")
    k = below[-1]
    low = np.interp(threshold, level[k:k + 2], freq[k:k + 2])

    above = np.flatnonzero(level[centre:] < threshold)
    if above.size == 0:
        raise MeasureError(f"gain does not fall {drop_db} dB below the peak at the high end of the sweep")
    k = centre + above[0]
    high = np.interp(threshold, level[k - 1:k + 1][::-1], freq[k - 1:k + 1][::-1])
    return float(low), float(high)


def peak_offset(freq, mag):
    """Peak frequency minus the middle of the -3 dB band, in Hz."""
    f_peak, _ = peak(freq, mag)
    low, high = band_edges(freq, mag)
    return f_peak - 0.5 * (low + high)


def gain_at(freq, mag, f):
    """Gain in dB at f, interpolated linearly on dB."""
    freq = _frequency(freq)
    level = _decibels(freq, mag)
    _inside(freq, f, "frequency")
    return float(np.interp(f, freq, level))


def att(freq, mag, f_pass=2e6, f_stop=3e6):
    """Gain at f_pass minus gain at f_stop in dB, positive when f_stop is attenuated."""
    return gain_at(freq, mag, f_pass) - gain_at(freq, mag, f_stop)


# IMAGE REJECTION

def _rejection(freq, signal, image):
    """Signal over image output, in dB, for one output (I or Q)."""
    return _decibels(freq, signal) - _decibels(freq, image)


def irr(freq, signal_i, image_i, signal_q, image_q):
    """Image rejection in dB at each frequency, the worse of the I and Q outputs.

    signal_x and image_x are the complex outputs of the signal test (Q input
    lagging I) and of the image test (I input inverted).
    """
    freq = _frequency(freq)
    return np.minimum(_rejection(freq, signal_i, image_i), _rejection(freq, signal_q, image_q))


def irr_min(freq, signal_i, image_i, signal_q, image_q, f_lo=1.5e6, f_hi=2.5e6):
    """Least image rejection over f_lo to f_hi, band edges included."""
    freq = _frequency(freq)
    if not f_lo < f_hi:
        raise MeasureError(f"empty band {f_lo:g} to {f_hi:g} Hz")
    _inside(freq, f_lo, "band edge")
    _inside(freq, f_hi, "band edge")
    worst_value = np.inf
    for signal, image in ((signal_i, image_i), (signal_q, image_q)):
        rejection = _rejection(freq, signal, image)
        band = (freq >= f_lo) & (freq <= f_hi)
        edges = np.interp([f_lo, f_hi], freq, rejection)
        worst_value = min(worst_value, rejection[band].min(initial=np.inf), edges.min())
    return float(worst_value)


def irr_at(freq, signal_i, image_i, signal_q, image_q, f=2e6):
    """Image rejection at f, interpolated on dB, the worse of I and Q."""
    freq = _frequency(freq)
    _inside(freq, f, "frequency")
    return float(min(np.interp(f, freq, _rejection(freq, signal_i, image_i)),
                     np.interp(f, freq, _rejection(freq, signal_q, image_q))))


# TRIM AND WORST CASE

def pick_code(sweeps, target=2e6):
    """Trim code whose peak lies nearest target, as Pick(code, f_peak, at_end).

    A code whose sweep has its maximum on an end, or two equal separate
    maxima, is no candidate. The lower code wins a tie.
    """
    if not isinstance(sweeps, Mapping) or not sweeps:
        raise MeasureError("no trim sweeps given")
    for code in sweeps:
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or code not in TRIM_CODES:
            raise MeasureError(f"trim code {code!r} is not an integer from 0 to 15")

    best = None
    for code in sorted(sweeps):
        freq, mag = sweeps[code]
        try:
            f_peak, _ = peak(freq, mag)
        except (NoPeakError, AmbiguousPeakError):
            continue
        if best is None or abs(f_peak - target) < abs(best.f_peak - target):
            best = Pick(int(code), f_peak, code in (TRIM_CODES[0], TRIM_CODES[-1]))
    if best is None:
        raise MeasureError(f"no trim code of {sorted(sweeps)} has a peak inside its sweep")
    return best


def worst(values, sense):
    """Worst of several samples or conditions: sense 'min' (lower is worse) or 'max'."""
    if sense not in ("min", "max"):
        raise MeasureError(f"sense must be 'min' or 'max', not {sense!r}")
    if isinstance(values, (Mapping, str)):
        raise MeasureError("values must be a sequence of numbers")
    try:
        array = np.array(list(values), dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"values are not all numbers ({error})") from error
    if array.ndim != 1 or array.size == 0:
        raise MeasureError("no values to take the worst of")
    if not np.all(np.isfinite(array)):
        raise MeasureError("values hold NaN or infinity")
    return float(array.min() if sense == "min" else array.max())


# NOISE

def input_noise(freq, onoise, z_own, z_other, f=2e6):
    """Noise density at f referred to one input pair, with both pairs noisy and independent.

    onoise is the output's noise density and z_own and z_other the complex
    transimpedances to that output from its own pair and from the other pair,
    which add in power.
    """
    freq = _frequency(freq)
    _inside(freq, f, "frequency")
    density = np.asarray(onoise, dtype=float)
    if density.shape != freq.shape or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasureError("output noise must be finite, non-negative and one value per frequency")
    gain = np.hypot(*(10 ** (_decibels(freq, z) / 20) for z in (z_own, z_other)))
    return float(np.interp(f, freq, density / gain))
