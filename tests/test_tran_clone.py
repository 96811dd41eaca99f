import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from meas.bench import COSIM_FATAL, PINS, RESET_CODE, ROOT, WRITE_EDGE, pin_code
from meas.table import read_table

TREE = ["Makefile", "benches", "ip", "meas", "rtl"]
CELLS = ["bif_gm", "bif_damp", "bif_cmfb", "bif_receiver", "bif_bias", "bif_pole1"]
WRITTEN = 8          # every bit differs from the reset code
RESET_RELEASE = 2.52e-6
STOP = 3.2e-6        # the reset, the write edge and the pins settling on the written code
TIMEOUT = 600

# The driver runs in the clone, so meas/bench.py takes the clone as its root, as it would under signoff
DRIVER = """
from meas import bench
corner = bench.Corner()
bench.place_register(corner.folder)
bench.tran_run(corner, "signal", {{"code": {code}, "phase_i": 90, "write_edge": "{edge:g}", "stop": "{stop:g}"}})
"""


def tt_header():
    """The header that signoff gives a command bench at tt with no mismatch sample: the kit's tt section
    with whole paths, the seed, the temperature and vdd."""
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    section = re.search(r"^\.lib tt[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
    assert section, f"{library} has no section tt"
    lines = []
    for line in section.group(1).splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        assert not line.startswith(".lib "), f"section tt of {library} calls another section: {line}"
        if line.startswith(".include "):
            included = library.parent / words[1].strip("\"'")
            assert included.is_file(), f"{included} is missing"
            line = f".include {included}"
        lines.append(line)
    return "\n".join(["* tt"] + lines + [".option seed=1", ".temp 27", ".param vdd=1.8"]) + "\n"


def clone(folder):
    """The files that the tran bench reads, at a path with capital letters, with the register built there."""
    for name in TREE:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, folder / name)
        else:
            shutil.copy2(source, folder / name)
    result = subprocess.run(["make", "rtl"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, f"make rtl failed: {result.stdout}{result.stderr}"


def test_tran_bench_runs_the_register_from_a_path_with_capital_letters(tmp_path):
    root = tmp_path / "Clone"
    root.mkdir()
    clone(root)
    run = root / "build" / "Tran"
    run.mkdir()
    header = run / "header.spice"
    header.write_text(tt_header())
    # Schematic netlists of the bench's cells, pole 1 among them
    netlist = run / "cells.spice"
    netlist.write_text("".join((root / "ip" / f"{cell}.sp").read_text() for cell in CELLS))

    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_") and key != "SPICE_USERINIT_DIR"}
    environment.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(run))
    driver = DRIVER.format(code=WRITTEN, edge=WRITE_EDGE, stop=STOP)
    result = subprocess.run([sys.executable, "-c", driver], cwd=root, env=environment, capture_output=True,
                            text=True, timeout=TIMEOUT)
    log = run / "tran_signal.log"
    assert result.returncode == 0, result.stderr
    assert not [line for line in log.read_text().splitlines() if COSIM_FATAL.search(line)]

    # PIN CODES
    # The buffers give logic levels on the ramping supply from 2 us (0.72 V) on.
    table = read_table(run / "tran_signal.txt", ["time", "out_i", "out_q", "supply"] + PINS, stop=STOP)
    time = table["time"]
    windows = {"under reset": ((time > 2.0e-6) & (time < RESET_RELEASE), RESET_CODE),
               "released": ((time > RESET_RELEASE + 20e-9) & (time < WRITE_EDGE - 10e-9), RESET_CODE),
               "written": (time > WRITE_EDGE + 100e-9, WRITTEN)}
    for name, (inside, code) in windows.items():
        samples = np.flatnonzero(inside)
        assert len(samples) > 10, f"{name}: too few samples"
        codes = {pin_code(table, index) for index in samples}
        assert codes == {code}, f"{name}: codes {sorted(codes)}, not {code}"
