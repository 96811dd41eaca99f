import math

import numpy as np

from meas import MeasureError

GRID_POINTS_PER_PERIOD = 64  # uniform grid, at the highest frequency measured
STEP_POINTS_PER_PERIOD = 40  # coarsest simulator step accepted, same reference
WHOLE_PERIOD_TOLERANCE = 1e-6


# RECORD CHECKS

def _record(time, *signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("time must be a vector of at least two points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise MeasureError("time holds NaN or is not strictly increasing")
    arrays = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise MeasureError(f"{signal.size} samples against {time.size} time points")
        if not np.all(np.isfinite(signal)):
            raise MeasureError("record holds NaN or infinity")
        arrays.append(signal)
    return time, arrays


def _whole_periods(f, window):
    if not f > 0 or not window > 0:
        raise MeasureError(f"frequency {f:g} Hz and window {window:g} s must be positive")
    cycles = f * window
    if round(cycles) < 1 or abs(cycles - round(cycles)) > WHOLE_PERIOD_TOLERANCE * cycles:
        raise MeasureError(f"a {window:g} s window holds {cycles:.6g} periods of {f:g} Hz, not a whole number")


def _resample(time, signals, window, f_max):
    """Last window seconds of each signal on one uniform grid (endpoint excluded)."""
    start = time[-1] - window
    if start < time[0]:
        raise MeasureError(f"record of {time[-1] - time[0]:g} s is shorter than the {window:g} s window")

    # The step check covers the interval that holds the window start
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    step = np.diff(time[first:]).max()
    if step > 1 / (STEP_POINTS_PER_PERIOD * f_max):
        raise MeasureError(f"simulator step of {step:g} s is too coarse for {f_max:g} Hz "
                           f"(at most {1 / (STEP_POINTS_PER_PERIOD * f_max):g} s)")

    count = max(math.ceil(window * f_max * GRID_POINTS_PER_PERIOD), time.size - first)
    grid = start + window * np.arange(count) / count
    return grid, [np.interp(grid, time, signal) for signal in signals]


def _component(grid, values, f):
    """Complex amplitude of the cosine at f, from a single DFT bin."""
    return 2 * np.mean(values * np.exp(-2j * np.pi * f * grid))


# TONES

def tone(time, v, f, cycles):
    """Amplitude and phase (rad, of a cosine at t = 0) of the component at f.

    Taken over the last `cycles` whole periods of the record.
    """
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise MeasureError(f"cycles must be a positive integer, not {cycles!r}")
    if not f > 0:
        raise MeasureError(f"frequency {f:g} Hz must be positive")
    time, (v,) = _record(time, v)
    grid, (values,) = _resample(time, [v], cycles / f, f)
    component = _component(grid, values, f)
    return float(abs(component)), float(np.angle(component))


def im3(time, v_i, v_q, f1=1.95e6, f2=2.05e6, window=20e-6, amplitude=0.1, tolerance=0.02):
    """Third-order intermodulation of a two-tone quadrature test, in dBc.

    The figure is the larger product (2 f1 - f2 or 2 f2 - f1) over the smaller
    tone, the worse of the I and Q outputs. Returns the figure and the tone
    amplitudes by output and tone ("i_f1", "i_f2", "q_f1", "q_f2").
    """
    if not 0 < f1 < f2 < 2 * f1:
        raise MeasureError(f"tones {f1:g} and {f2:g} Hz must satisfy 0 < f1 < f2 < 2 f1")
    products = (2 * f1 - f2, 2 * f2 - f1)
    for f in (f1, f2) + products:
        _whole_periods(f, window)
    time, signals = _record(time, v_i, v_q)
    grid, signals = _resample(time, signals, window, products[1])

    figure = -np.inf
    tones = {}
    for output, values in zip(("i", "q"), signals):
        low, high = (abs(_component(grid, values, f)) for f in (f1, f2))
        tones[f"{output}_f1"], tones[f"{output}_f2"] = float(low), float(high)

        # Tone level is part of the test, so a record off the nominal level fails
        for name in (f"{output}_f1", f"{output}_f2"):
            if abs(tones[name] / amplitude - 1) > tolerance:
                raise MeasureError(f"tone {name} is {tones[name] * 1e3:.2f} mV, "
                                   f"outside {amplitude * 1e3:g} mV +/- {tolerance:.0%}")

        product = max(abs(_component(grid, values, f)) for f in products)
        if product <= 0:
            raise MeasureError(f"no intermodulation at all on {output}, so the record is suspect")
        figure = max(figure, 20 * math.log10(product / min(low, high)))
    return float(figure), tones


def irr_tran(time, signal_i, signal_q, image_i, image_q, f=2e6, window=10e-6, image_time=None):
    """Image rejection in dB from a signal run and an image run, the worse of I and Q.

    The image run may have its own time vector (image_time).
    """
    _whole_periods(f, window)
    cycles = round(f * window)
    rejection = np.inf
    for signal, image in ((signal_i, image_i), (signal_q, image_q)):
        wanted, _ = tone(time, signal, f, cycles)
        unwanted, _ = tone(time if image_time is None else image_time, image, f, cycles)
        if wanted <= 0 or unwanted <= 0:
            raise MeasureError(f"no {f:g} Hz component in the signal or the image run")
        rejection = min(rejection, 20 * math.log10(wanted / unwanted))
    return float(rejection)
