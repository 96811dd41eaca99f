from pathlib import Path

from meas import MeasureError


def subckt_lines(path, name, seen=None):
    """The lines of one subcircuit, following .include lines."""
    seen = seen or set()
    if path in seen:
        return None
    seen.add(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    inside = False
    lines = []
    for raw in path.read_text().splitlines():
        tokens = raw.split()
        if not tokens:
            continue
        head = tokens[0].lower()
        if head == ".include" and not inside and len(tokens) > 1:
            included = Path(tokens[1].strip("\"'"))
            found = subckt_lines(included if included.is_absolute() else path.parent / included, name, seen)
            if found is not None:
                return found
        elif head == ".subckt" and len(tokens) > 1 and tokens[1].lower() == name:
            inside = True
        elif head == ".ends" and inside:
            return lines
        elif inside:
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
    if inside:
        raise MeasureError(f"{path}: .subckt {name} has no .ends")
    return None
