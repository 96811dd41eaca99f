import math

import numpy as np

from meas import MeasureError


def read_table(path, required=None):
    """Read a wrdata table written with wr_vecnames and wr_singlescale.

    Returns the columns by name, in file order, so the first key is the scale.
    """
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
    rows = []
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
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    data = np.array(rows, dtype=float)

    # SCALE
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0)) + 3
        raise MeasureError(f"{path}:{bad}: {names[0]} is not strictly increasing")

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


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
