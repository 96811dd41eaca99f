import math
import numbers
import re

import numpy as np

from meas import MeasureError

STOP_TOLERANCE = 1e-7  # of the stop: above the rounding of a time printed to 8 digits, below a step (2 ns in 50 us)


def read_table(path, required=None, *, rows=None, stop=None):
    """Read a wrdata table written with wr_vecnames and wr_singlescale.

    Every caller states how the table must end, since a table cut between two lines parses whole: rows is the
    number of data rows of a sweep (sweep_rows gives it from the deck's analysis line), stop the time at which
    a transient ends (tran_stop), which the last scale value must reach. A call with neither or both fails.

    Returns the columns by name, in file order, so the first key is the scale.
    """
    if (rows is None) == (stop is None):
        raise MeasureError(f"{path}: give the row count of a sweep or the stop time of a transient, "
                           f"{'not both' if rows is not None else 'or a cut table passes'}")
    if rows is not None and (isinstance(rows, bool) or not isinstance(rows, numbers.Integral) or rows < 1):
        raise MeasureError(f"{path}: a row count of {rows!r} is no positive whole number")
    if stop is not None and not (isinstance(stop, numbers.Real) and math.isfinite(stop) and stop > 0):
        raise MeasureError(f"{path}: a stop time of {stop!r} is not positive")
    try:
        with open(path, encoding="ascii") as stream:
            lines = stream.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read table ({error})") from error

    # Drop trailing blank lines
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty table")

    # HEADER
    names = lines[0].split()
    if len(names) < 2:
        raise MeasureError(f"{path}: header needs a scale and at least one vector")
    for name in names:
        if _is_number(name):
            raise MeasureError(f"{path}: header holds a number ({name}), so wr_vecnames was not set")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}: repeated column {', '.join(repeated)} (complex vector written whole?)")

    # ROWS
    values = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: not a number ({error})") from error
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: NaN or infinity")
        values.append(row)
    if not values:
        raise MeasureError(f"{path}: no data rows")
    data = np.array(values, dtype=float)

    # SCALE
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0)) + 3
        raise MeasureError(f"{path}:{bad}: {names[0]} is not strictly increasing")

    # END
    if rows is not None and len(data) != rows:
        raise MeasureError(f"{path}: {len(data)} data rows, the sweep has {rows}")
    if stop is not None and abs(data[-1, 0] - stop) > STOP_TOLERANCE * stop:
        raise MeasureError(f"{path}: {names[0]} ends at {data[-1, 0]:.9g}, the run stops at {stop:.9g}")

    table = {name: data[:, k].copy() for k, name in enumerate(names)}
    missing = [name for name in (required or ()) if name not in table]
    if missing:
        raise MeasureError(f"{path}: missing column {', '.join(missing)} (has {', '.join(names)})")
    return table


def complex_column(table, real, imag):
    """Join a real and an imaginary column into one complex vector."""
    for name in (real, imag):
        if name not in table:
            raise MeasureError(f"missing column {name}")
    if real == imag:
        raise MeasureError(f"real and imaginary part are the same column ({real})")
    return table[real] + 1j * table[imag]


# ANALYSIS LINES

def analysis_line(text, kind):
    """The fields after the name of a deck's analysis line of one kind (ac, dc, noise, tran).

    A deck may repeat the line, once for each run that writes a table, but every copy must be the same
    sweep, since a table gives no sign of which of two different ones wrote it.
    """
    found = set()
    for line in text.splitlines():
        fields = re.split(r";|\s\$", line)[0].lower().split()
        if fields and fields[0] in (kind, f".{kind}"):
            found.add(tuple(fields[1:]))
    if not found:
        raise MeasureError(f"the deck has no {kind} line")
    if len(found) > 1:
        lines = "; ".join(" ".join((kind,) + fields) for fields in sorted(found))
        raise MeasureError(f"the deck has {len(found)} different {kind} lines ({lines}), not one")
    return list(found.pop())


def sweep_rows(text, kind="ac"):
    """Rows of the table of a deck's ac, noise or dc sweep: the count that ngspice gives for its one line.

    lin N gives N. dec N and oct N give a point at every N-th of a decade or octave from the start, up to
    the stop and on to any point within delta * reltol above it (delta being the ratio of two points). A
    stop just short of a point fails, since that point's row then depends on reltol; reltol of up to 1e-2
    is covered.
    """
    fields = analysis_line(text, kind)
    line = " ".join([kind] + fields)
    if kind == "dc":
        if len(fields) != 4:
            raise MeasureError(f"'{line}' is no dc sweep of one source")
        start, end, step = (spice_number(field) for field in fields[1:])
        if step == 0 or (end - start) / step < 0:
            raise MeasureError(f"'{line}' never reaches its stop")
        return _points_to((end - start) / step, line)
    if kind not in ("ac", "noise"):
        raise MeasureError(f"no row count for a {kind} analysis")
    types = [index for index, field in enumerate(fields) if field in ("lin", "dec", "oct")]
    if len(types) != 1 or len(fields) < types[0] + 4:
        raise MeasureError(f"'{line}' has no sweep of lin, dec or oct, points, start and stop")
    sweep, points, start, end = fields[types[0]:types[0] + 4]
    points, start, end = spice_number(points), spice_number(start), spice_number(end)
    if not points.is_integer() or points < 1 or not 0 < start <= end:
        raise MeasureError(f"'{line}' needs a whole number of points and 0 < start <= stop")
    if sweep == "lin":
        return int(points)
    base = 10.0 if sweep == "dec" else 2.0
    delta = base ** (1 / points)
    return _points_to(points * math.log(end / start, base), line, math.log(1 + 1e-2 * delta, delta))


def tran_stop(text):
    """The stop time of a deck's one tran line, which the last row of its tables must reach."""
    fields = analysis_line(text, "tran")
    if len(fields) < 2:
        raise MeasureError(f"'tran {' '.join(fields)}' has no stop time")
    stop = spice_number(fields[1])
    if stop <= 0:
        raise MeasureError(f"'tran {' '.join(fields)}' stops at {stop:g}")
    return stop


def _points_to(steps, line, margin=0.0):
    """Points of a sweep whose stop lies steps steps from its start, the start included. A stop that lies
    within margin steps below a point fails."""
    nearest = round(steps)
    if abs(steps - nearest) <= 1e-9 * max(1.0, abs(steps)):
        return int(nearest) + 1
    if math.ceil(steps) - steps <= margin:
        raise MeasureError(f"'{line}' stops just short of a point, so its row count depends on reltol")
    return math.floor(steps) + 1


SCALE_SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
                  "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A number as ngspice reads it (0.5meg, 2n, 1e3), letters after the scale suffix ignored."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise MeasureError(f"{text} is not a number")
    return float(match.group(1)) * SCALE_SUFFIXES.get(match.group(2), 1.0)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
