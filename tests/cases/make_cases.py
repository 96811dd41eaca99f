#!/usr/bin/env python3
# Generates the .txt test inputs in this folder, which are committed together with this script.
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

# REFERENCE FILTER
G_UNIT = 5e-6                 # unit transconductance g
C_NODE = (1.59e-12, 3.18e-12, 1.59e-12)
COUPLING = (4, 8, 4)          # coupling conductance in units of g
SIGNAL_INPUT = (1, -1j)       # Q lags I
IMAGE_INPUT = (-1, -1j)       # I inverted

# TRANSIENT RECORDS
F1, F2 = 1.95e6, 2.05e6
TWO_TONE_STOP = 21e-6         # where the two-tone records end, as a run ends at its tran line's stop
RUN_STOP = 12e-6              # where the signal and image runs end
IM3_DBC = -40.0
STEP_RANGE = (5e-9, 11e-9)    # nonuniform like the simulator's, under the 11.6 ns accepted at 2.15 MHz

# OUTPUT CONDUCTANCE RECORD
GDS_GROUPS = ("src_n1", "load_n1", "src_n2", "load_n2", "src_n3", "load_n3")
GDS_FLOOR = 0.3e-6
GDS_PEAKS = {"src_n1": 0.41e-6, "load_n1": 1.2e-6, "src_n2": 0.52e-6,
             "load_n2": 2.9e-6, "src_n3": 0.45e-6, "load_n3": 1.35e-6}
GDS_OUTSIDE = 5.8e-6          # every group's largest value, one step before the 20 us window


def leapfrog(freq, drive, g=G_UNIT, capacitance=C_NODE, q_capacitance=None, damping=0.0, q_coupling_sign=1):
    """I and Q output phasors of the leapfrog complex filter for input currents drive = (I, Q).

    q_coupling_sign = -1 gives the Q path the same coupling sign as the I path,
    a sign error that leaves no complex filter.
    """
    q_capacitance = capacitance if q_capacitance is None else q_capacitance
    core = np.array([[-g, -g, 0],
                     [g, -damping * g, -g],
                     [0, g, -g]])
    coupling = np.diag([k * g for k in COUPLING])
    system = np.block([[core, -coupling], [q_coupling_sign * coupling, core]])
    storage = np.diag(list(capacitance) + list(q_capacitance))
    source = np.zeros(6, dtype=complex)
    source[0], source[3] = drive

    out_i = np.empty(len(freq), dtype=complex)
    out_q = np.empty(len(freq), dtype=complex)
    for n, f in enumerate(freq):
        nodes = np.linalg.solve(2j * np.pi * f * storage - system, source)
        out_i[n], out_q[n] = nodes[2], nodes[5]
    return out_i, out_q


def sweep(start=1.0e6, stop=3.0e6, step=5e3):
    return start + step * np.arange(round((stop - start) / step) + 1)


def butterworth_db(freq, centre, cutoff=0.5e6):
    return -10 * np.log10(1 + ((freq - centre) / cutoff) ** 6)


def flat_top_db(freq, tilt=0.0, dip=0.0):
    """A top flat within 0.04 dB from 1.7 to 2.1 MHz, 1.5 dB down at 1.5 MHz and 4.9 dB down at 2.5 MHz.

    tilt (dB per 200 kHz) raises the high side, and dip (dB) is a 60 kHz dip at 1.9 MHz.
    """
    x = (freq - 1.9e6) / 200e3
    corner = np.where(x < 0, 2.234, 2.736)
    return -10 * np.log10(1 + (x / corner) ** 8) + tilt * x - dip * np.exp(-(x / 0.3) ** 2)


FLAT_TOPS = {"dip_high_left": {"tilt": -0.004, "dip": 0.03},
             "dip_high_right": {"tilt": 0.004, "dip": 0.03},
             "tilted": {"tilt": 0.01}}


def nonuniform_time(stop, seed):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(*STEP_RANGE, size=int(2 * stop / STEP_RANGE[0]))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def two_tone_record(level, seed=1):
    """Quadrature two-tone output with a compressive cubic, IM3 exactly IM3_DBC at level volts per tone."""
    time = nonuniform_time(TWO_TONE_STOP, seed)
    ratio = 10 ** (IM3_DBC / 20)
    cubic = -ratio / (0.75 + 2.25 * ratio)           # x + cubic x^3, with x of unit tones
    gain = level / (1 + 2.25 * cubic)
    settling = 0.05 * np.exp(-time / 0.1e-6)
    columns = []
    for phase in (0, -np.pi / 2):
        x = np.cos(2 * np.pi * F1 * time + phase) + np.cos(2 * np.pi * F2 * time + phase)
        columns.append(gain * (x + cubic * x ** 3 + 0.003 * x ** 2) + 0.002 + settling)
    return time, columns


def gds_record(step=120e-9, window=20e-6):
    """gds of every group over 50 us: a floor, one peak inside the last window and a larger one just
    before it. The window is no whole number of steps, so that no sample lies on its start."""
    time = step * np.arange(round(50e-6 / step) + 1)
    stop = time[-1]
    before = int(np.searchsorted(time, stop - window)) - 1
    columns = []
    for number, group in enumerate(GDS_GROUPS):
        values = np.full(len(time), GDS_FLOOR)
        values[before] = GDS_OUTSIDE
        values[int(np.searchsorted(time, stop - window + (2 + 3 * number) * 1e-6))] = GDS_PEAKS[group]
        columns.append(values)
    return time, columns


def image_run_record(rejection_i_db, rejection_q_db, seed, level=0.1, f=2e6, image=False):
    """Output of a 2 MHz run at the I and Q outputs, after a supply ramp settles."""
    time = nonuniform_time(RUN_STOP, seed)
    columns = []
    for phase, rejection in ((0.0, rejection_i_db), (-np.pi / 2, rejection_q_db)):
        amplitude = level * 10 ** (-rejection / 20) if image else level
        ramp = 0.3 * np.exp(-time / 0.15e-6)
        harmonic = 0.2 * amplitude * np.cos(6 * np.pi * f * time)
        columns.append(amplitude * np.cos(2 * np.pi * f * time + phase + 0.4) + harmonic + ramp - 0.001)
    return time, columns


def two_pole_loop(freq, gain=1000.0, pole1=10e3, pole2=10e6):
    s = 2j * np.pi * freq
    return gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


# WRITING

def table_lines(names, columns, digits=8):
    """Lines of a table as ngspice's wrdata writes it with wr_vecnames and wr_singlescale."""
    width = digits + 7
    lines = ["".join(f" {name:<{width}}" for name in names)]
    for row in zip(*columns):
        lines.append("".join(f"{value: .{digits}e} " for value in row))
    return lines


def write_lines(path, lines, end="\n"):
    Path(path).write_text("\n".join(lines) + end, encoding="ascii")


def write_table(path, names, columns, digits=8):
    write_lines(path, table_lines(names, columns, digits))


def replace_field(line, index, text):
    fields = line.split()
    return line.replace(fields[index], text.ljust(len(fields[index])), 1)


def complex_names(*vectors):
    return [f"{part}({vector})" for vector in vectors for part in ("real", "imag")]


def complex_columns(*vectors):
    return [part for vector in vectors for part in (vector.real, vector.imag)]


def write_all(folder=HERE):
    folder = Path(folder)

    # Ideal response, signal and image tests as an ac bench writes them
    freq = sweep()
    names = ["frequency"] + complex_names("out_i", "out_q")
    for name, drive in (("signal", SIGNAL_INPUT), ("image", IMAGE_INPUT)):
        write_table(folder / f"butterworth_{name}.txt", names, [freq] + complex_columns(*leapfrog(freq, drive)))

    # Damaged copies of a short table
    lines = table_lines(names, [freq[:12]] + complex_columns(*leapfrog(freq[:12], SIGNAL_INPUT)))
    write_lines(folder / "short.txt", lines)
    write_lines(folder / "short_truncated.txt", lines[:-1] + [lines[-1][:40]], end="")
    write_lines(folder / "short_cut.txt", lines[:-1])  # cut between two lines: every row whole, the last missing
    write_lines(folder / "short_garbled.txt", lines[:6] + [replace_field(lines[6], 1, "-1.1755520#e+04")] + lines[7:])
    write_lines(folder / "short_nan.txt", lines[:4] + [replace_field(lines[4], 1, "nan")] + lines[5:])
    write_lines(folder / "short_missing_column.txt", [" ".join(line.split()[:-1]) for line in lines])
    repeated = lines[0].replace("real(out_q)", "out_q      ").replace("imag(out_q)", "out_q      ")
    write_lines(folder / "short_repeated.txt", [repeated] + lines[1:])
    write_lines(folder / "short_no_header.txt", lines[1:])
    write_lines(folder / "short_appended.txt", lines + lines[1:4])
    write_lines(folder / "short_header_only.txt", lines[:1])

    # Peak shapes, written at six digits so that the flat tops tie
    freq = sweep(1.5e6, 2.5e6)
    offset = freq - 2.0e6
    curvature = 0.1 / 200e3 ** 2                     # dB/Hz^2, 0.1 dB at 200 kHz
    tilt = 0.2e-6                                    # dB/Hz, moves the vertex by tilt / (2 curvature) = 40 kHz
    shapes = {
        "tilt_up": -curvature * offset ** 2 + tilt * offset,
        "tilt_down": -curvature * offset ** 2 - tilt * offset,
        "tied": butterworth_db(freq, 2.0e6),
        "tied_pair": butterworth_db(freq, 2.0025e6),
        "end_low": butterworth_db(freq, 1.2e6),
        "end_high": butterworth_db(freq, 2.8e6),
        "sharp": np.maximum(-0.2 * (offset / 5e3) ** 2, -60),
    }
    write_table(folder / "peaks.txt", ["frequency"] + list(shapes),
                [freq] + [1e5 * 10 ** (level / 20) for level in shapes.values()], digits=5)

    # Flat, tilted and rippled tops on the trim sweep's grid
    freq = sweep()
    write_table(folder / "flat_tops.txt", ["frequency"] + list(FLAT_TOPS),
                [freq] + [1e5 * 10 ** (flat_top_db(freq, **shape) / 20) for shape in FLAT_TOPS.values()], digits=9)

    # Two-tone records
    for name, level in (("im3_100mv", 0.100), ("im3_90mv", 0.090)):
        time, columns = two_tone_record(level)
        write_table(folder / f"{name}.txt", ["time", "out_i", "out_q"], [time] + columns)

    # Output conductance of the im3 deck's groups, whole, cut short and cut off in a line
    time, columns = gds_record()
    names = ["time"] + [f"gds_{group}" for group in GDS_GROUPS]
    lines = table_lines(names, [time] + columns)
    write_lines(folder / "im3_gds.txt", lines)
    write_lines(folder / "im3_gds_truncated.txt", lines[:-1] + [lines[-1][:50]], end="")
    short = time >= 35e-6
    write_table(folder / "im3_gds_short.txt", names, [time[short]] + [column[short] for column in columns])

    # Signal and image runs, each on its own time grid, and the signal run cut between two lines, so that
    # its time stops one step short of RUN_STOP
    for name, image, seed in (("tran_signal", False, 2), ("tran_image", True, 3)):
        time, columns = image_run_record(52.0, 47.0, seed, image=image)
        lines = table_lines(["time", "out_i", "out_q"], [time] + columns)
        write_lines(folder / f"{name}.txt", lines)
        if not image:
            write_lines(folder / "tran_signal_cut.txt", lines[:-1])

    # Loop with two poles
    freq = 1e3 * 10 ** (np.arange(121) / 20)
    write_table(folder / "loop_two_pole.txt", ["frequency"] + complex_names("tloop"),
                [freq] + complex_columns(two_pole_loop(freq)))


if __name__ == "__main__":
    write_all(sys.argv[1] if len(sys.argv) > 1 else HERE)
