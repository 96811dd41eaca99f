#!/usr/bin/env python3
import re
import subprocess
import sys
import tomllib
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "crossings" / "crossings.toml"
RUNS = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.md"
BENCHES = ["gm", "dac", "cmfb", "startup", "ac"]
CODES = [0, 7, 15]

RUN_LINE = re.compile(r"^(?P<bench>\w+) (?P<where>[^:]+): (?P<rest>.*)$")
FIGURE = re.compile(r"^(\w+)=(\S+)$")
LOGGED = re.compile(r"^(\w+) = (\S+)$")


class ReportError(Exception):
    pass


class Run(NamedTuple):
    figures: dict
    error: str | None  # signoff's message for a run that failed


def configuration():
    """The [[corner]] entries of the crossings configuration itself (not those of the file it includes), and
    the cells that it simulates as extracted from their layout."""
    config = tomllib.loads(CONFIG.read_text())
    if not config.get("corner"):
        raise ReportError(f"{CONFIG} has no [[corner]]")
    return config["corner"], [cell["name"] for cell in config.get("cell", []) if "layout" in cell]


def figures_of(fields, line):
    try:
        return {name: float(value) for name, value in fields}
    except ValueError:
        raise ReportError(f"unparsed figure in: {line}")


def printed_before(message, root):
    """Figures that a failed command bench printed before it stopped, from the log that signoff names."""
    match = re.search(r"see (build/\S+/command\.log)$", message)
    if not match or not (root / match[1]).is_file():
        return {}
    lines = (root / match[1]).read_text().splitlines()
    return figures_of([found.groups() for found in map(LOGGED.match, lines) if found], match[1])


def read_runs(log, benches, root=ROOT):
    """Figures and failure of every run that signoff printed a line for, by (bench, corner, code)."""
    if not log.is_file():
        raise ReportError(f"{log} is missing")
    runs = {}
    for line in log.read_text().splitlines():
        match = RUN_LINE.match(line)
        if not match or match["bench"] not in benches:
            continue
        corner = match["where"].split()[0].rstrip(",")
        code = re.search(r"\bcode=(\d+)", match["where"])
        key = (match["bench"], corner, int(code[1]) if code else None)
        fields = [FIGURE.match(field) for field in match["rest"].split(", ")]
        if all(fields):
            runs[key] = Run(figures_of([field.groups() for field in fields], line), None)
        else:
            runs[key] = Run(printed_before(match["rest"], root), match["rest"])
    return runs


def netlists(log):
    """What signoff says it simulated, schematic or extracted, from its last line."""
    for line in reversed(log.read_text().splitlines()):
        match = re.match(r"^Not a sign-off\. (.*?); runs in ", line)
        if match:
            return match[1]
    return None


def gather(blocks, codes, names):
    """Result of every expected run, by (bench, corner, code), and a line for each that failed or is missing."""
    expected = [(bench, name, None) for bench in BENCHES for name in names]
    expected += [("ac_code", name, code) for code in CODES for name in names]
    results = {}
    failures = []
    for key in expected:
        result = (codes if key[0] == "ac_code" else blocks).get(key, Run({}, "signoff printed no result for this run"))
        results[key] = result
        if result.error is not None:
            where = f"{key[0]} at {key[1]}" + (f", code {key[2]}" if key[2] is not None else "")
            failures.append(f"{where}: {result.error}")
    return results, failures


def number(value):
    return f"{value:.5g}" if abs(value) < 1e5 else f"{value:.0f}"


def figure_table(title, runs):
    """One table of a bench, a figure a line and a corner a column. A failed run's missing figures say so."""
    lines = [f"### {title}", "", "| Figure | " + " | ".join(name for name, _ in runs) + " |",
             "| --- |" + " --- |" * len(runs)]
    figures = []
    for _, run in runs:
        figures += [name for name in run.figures if name not in figures]
    for figure in figures:
        cells = [number(run.figures[figure]) if figure in run.figures else "failed" if run.error else ""
                 for _, run in runs]
        lines.append(f"| {figure} | " + " | ".join(cells) + " |")
    if not figures:
        lines.append("| every figure | " + " | ".join("failed" for _ in runs) + " |")
    return lines + [""]


def main():
    corners, extracted = configuration()
    names = [corner["name"] for corner in corners]

    # RUN RESULTS
    blocks = read_runs(RUNS / "benches.log", BENCHES)
    codes = read_runs(RUNS / "codes.log", ["ac_code"])
    results, failures = gather(blocks, codes, names)
    sources = {}
    for name in ("benches", "codes"):
        sources[name] = netlists(RUNS / f"{name}.log")
        if sources[name] is None:
            failures.append(f"signoff printed no netlist line in build/crossings/{name}.log")
    table = RUNS / "benches" / "spec" / "table.md"
    if not table.is_file():
        failures.append(f"signoff wrote no table of rows ({table.relative_to(ROOT)})")
    describe = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if describe.returncode != 0:
        raise ReportError(f"git describe failed: {describe.stderr.strip()}")

    # DOCUMENT
    lines = [
        "# Crossings",
        "",
        f"Generated by crossings/report.py from the runs of `make crossings` on revision {describe.stdout.strip()}.",
        "",
        "The filter is run at the crossings of the specification's supply, temperature and process ranges, with "
        "the poly resistors and MIM capacitors set against the transistors. At each crossing the shortest bench "
        "of each block (gm, dac, cmfb, startup) and the ac bench after trim are run, and the ac bench at the "
        "fixed codes 0, 7 and 15 with no trim sweep. The locked rows are judged at these corners by signoff.",
        "",
        "The netlists:",
        "",
        f"- extracted from their layout: {', '.join(extracted) or 'none'} (the configuration's [[cell]] entries)",
        f"- signoff's summary of the block benches and ac after trim: {sources['benches'] or 'not printed'}",
        f"- signoff's summary of ac at fixed codes: {sources['codes'] or 'not printed'}",
        "",
        "| Corner | Process | Supply (V) | Temperature (C) | R and C |",
        "| --- | --- | --- | --- | --- |",
    ]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | "
                     f"{corner.get('res', 'typical')} |")
    lines += ["", "## Rows", "",
              "The rows of the specification that the benches above measure, worst of the crossings, as signoff "
              "printed them (after trim).", ""]
    lines += table.read_text().splitlines() if table.is_file() else ["signoff wrote no table of rows."]
    lines += ["", "## Figures", ""]
    for bench in BENCHES:
        title = "ac after trim" if bench == "ac" else bench
        lines += figure_table(title, [(name, results[(bench, name, None)]) for name in names])
    for code in CODES:
        lines += figure_table(f"ac at code {code}", [(name, results[("ac_code", name, code)]) for name in names])
    lines += ["## Failed runs", ""]
    lines += [f"- {failure}" for failure in failures] if failures else ["No run failed."]
    DOC.write_text("\n".join(lines) + "\n")

    print(f"wrote {DOC.relative_to(ROOT)}, {len(failures)} failed runs")
    for failure in failures:
        print(f"failed: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ReportError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
