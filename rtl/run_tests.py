#!/usr/bin/env python3
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "rtl"
DESIGN = ROOT / "rtl" / "bif_trim.sv"

# testbench, figures that its run must print
BENCHES = {
    "bif_trim_tb": ("checks", "failures"),
    "bif_trim_reset_tb": ("reset_checks", "reset_failures", "load_checks", "load_failures", "unknown_outputs"),
}


class BenchError(Exception):
    pass


def run(name, command, folder=BUILD):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = folder / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: {command[0]} exit code {result.returncode}, see {log}")
    return result.stdout


def figures(name, text, names):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BenchError(f"{name}: {match.group(1)} printed twice")
            if not re.fullmatch(r"\d+", match.group(2)):
                raise BenchError(f"{name}: {line.strip()} is not a count")
            found[match.group(1)] = int(match.group(2))
    missing = [figure for figure in names if figure not in found]
    if missing:
        raise BenchError(f"{name}: no {', '.join(missing)} in its output")
    return found


def bench(name, names, design=DESIGN, folder=BUILD):
    testbench = ROOT / "rtl" / "tb" / f"{name}.sv"
    compiled = folder / f"{name}.vvp"
    compiled.unlink(missing_ok=True)
    run(f"{name}.compile", ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", name, "-o", str(compiled),
                            str(testbench), str(design)], folder)
    return figures(name, run(name, ["vvp", "-n", str(compiled)], folder), names)


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    try:
        results = {}
        for name, names in BENCHES.items():
            results.update(bench(name, names))
        if 0 in (results["checks"], results["reset_checks"], results["load_checks"]):
            raise BenchError("a testbench made no checks")
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    # FIGURES
    # Printed only once both runs have compiled, finished and reported, so that a broken run gives none
    print(f"checks = {results['checks'] + results['reset_checks'] + results['load_checks']}")
    print(f"failures = {results['failures'] + results['reset_failures'] + results['load_failures']}")
    print(f"unknown_outputs = {results['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
