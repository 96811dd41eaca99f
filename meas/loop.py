import numpy as np

from meas import MeasureError

LARGEST_PHASE_STEP_DEG = 45


def phase_margin(freq, loop):
    """Unity-gain frequency and phase margin (deg) of a return ratio T(jw).

    T is the return ratio of the broken loop with the sign taken so that
    negative feedback makes T positive and real at low frequency (closed loop
    A / (1 + T)). The margin is 180 minus the phase lag at the first crossing
    of |T| = 1, from the unwrapped phase, so it is negative for an unstable loop.
    """
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if freq.ndim != 1 or freq.size < 2 or loop.shape != freq.shape:
        raise MeasureError("frequency and return ratio must be vectors of one length, two points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(loop))):
        raise MeasureError("sweep holds NaN or infinity")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must be positive and strictly increasing")

    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        raise MeasureError("return ratio is zero at some frequency")
    if magnitude[0] <= 1:
        raise MeasureError(f"|T| is {magnitude[0]:.3g} at the first point, so no crossing can be found")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 90:
        raise MeasureError(f"T has a phase of {phase[0]:.0f} deg at the first point, so the loop is "
                           "not negative feedback in this sign convention")

    below = np.flatnonzero(magnitude <= 1)
    if below.size == 0:
        raise MeasureError(f"|T| stays above 1 up to {freq[-1]:g} Hz")
    k = below[0]

    # Large phase steps make both the unwrap and the interpolation guesswork, so a coarse sweep is refused
    step = np.abs(np.diff(phase[:k + 1])).max()
    if step > LARGEST_PHASE_STEP_DEG:
        raise MeasureError(f"phase moves {step:.0f} deg between two points before the crossing")

    # Interpolate on log frequency and log magnitude
    log_f = np.log10(freq[k - 1:k + 1])
    log_m = np.log10(magnitude[k - 1:k + 1])
    fraction = log_m[0] / (log_m[0] - log_m[1])
    unity = 10 ** (log_f[0] + fraction * (log_f[1] - log_f[0]))
    lag = -(phase[k - 1] + fraction * (phase[k] - phase[k - 1]))
    return float(unity), float(180 - abs(lag))


def return_ratio(drive_side, load_side, break_current):
    """Return ratio T of a loop cut by a series voltage probe and a shunt current probe.

    drive_side and load_side are the voltages on either side of the series source in the voltage
    injection run; break_current is the current through the series source, from the drive side to the
    load side, in the current injection run with 1 A injected into the load side. The two partial
    ratios combine as in Middlebrook's double injection, which is exact for a single loop whatever
    the loading at the cut.
    """
    drive_side = np.asarray(drive_side, dtype=complex)
    load_side = np.asarray(load_side, dtype=complex)
    break_current = np.asarray(break_current, dtype=complex)
    if not drive_side.shape == load_side.shape == break_current.shape:
        raise MeasureError("the two injection runs differ in length")
    if np.any(load_side == 0) or np.any(break_current == -1):
        raise MeasureError("a probe reads zero, so the loop was not cut where it was driven")
    voltage_ratio = -drive_side / load_side
    current_ratio = -break_current / (1 + break_current)
    denominator = voltage_ratio + current_ratio + 2
    if np.any(denominator == 0):
        raise MeasureError("the injection ratios cancel, so no return ratio follows")
    return (voltage_ratio * current_ratio - 1) / denominator
