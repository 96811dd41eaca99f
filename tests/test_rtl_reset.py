import shutil
import subprocess

import pytest

from rtl import run_tests

RESET_BENCH = "bif_trim_reset_tb"
FIGURES = run_tests.BENCHES[RESET_BENCH]
BROKEN_REGISTERS = ["trim_ignores_reset.patch", "trim_loads_without_enable.patch", "trim_drops_first_write.patch"]


def patched_register(patch, folder):
    """A copy of rtl/bif_trim.sv in folder with the patch applied."""
    design = folder / "rtl" / "bif_trim.sv"
    design.parent.mkdir(parents=True)
    shutil.copy(run_tests.DESIGN, design)
    result = subprocess.run(["git", "apply", str(patch)], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, f"{patch.name} does not apply: {result.stderr}"
    assert design.read_text() != run_tests.DESIGN.read_text()
    return design


def test_the_register_passes_the_reset_test(tmp_path):
    figures = run_tests.bench(RESET_BENCH, FIGURES, run_tests.DESIGN, tmp_path)
    assert figures["reset_checks"] > 0
    assert figures["load_checks"] > 0
    assert figures["reset_failures"] == 0
    assert figures["load_failures"] == 0
    assert figures["unknown_outputs"] == 0


@pytest.mark.parametrize("patch", BROKEN_REGISTERS)
def test_the_reset_test_fails_a_broken_register(cases, tmp_path, patch):
    design = patched_register(cases / patch, tmp_path)
    figures = run_tests.bench(RESET_BENCH, FIGURES, design, tmp_path)
    assert figures["reset_failures"] + figures["load_failures"] + figures["unknown_outputs"] > 0
