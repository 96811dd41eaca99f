import os
import re
from types import SimpleNamespace

import numpy as np
import pytest

from meas import MeasureError, bench
from meas.bench import PINS, WRITE_EDGE, deck_text, pin_code, register_state

SUPPLY = 1.8
RAMP = 5e-6
END = 50e-6


def record(reset_code=7, written=9, write_at=WRITE_EDGE, step=10e-9):
    """Trim pins of a power-up: each high pin follows the ramping supply, and the code changes at write_at."""
    time = np.arange(0, END + step / 2, step)
    supply = SUPPLY * np.clip(time / RAMP, 0, 1)
    table = {"time": time, "supply": supply}
    for index, pin in enumerate(PINS):
        weight = 1 << (len(PINS) - 1 - index)
        before = bool(reset_code & weight)
        after = bool(written & weight)
        table[pin] = supply * np.where(time < write_at, before, after)
    return table


def test_pin_code_reads_the_most_significant_pin_first():
    table = record(written=8)
    assert pin_code(table, len(table["time"]) - 1) == 8
    assert pin_code(record(written=1), len(table["time"]) - 1) == 1


def test_register_state_gives_reset_code_held_code_and_settling():
    after_reset, held, settled = register_state(record(written=12), 12)
    assert (after_reset, held) == (7, 12)
    # the high pins settle once the ramp is within the margin of its end
    assert settled == pytest.approx(0.9 * RAMP, abs=20e-9)


def test_register_state_refuses_a_code_other_than_the_one_written():
    with pytest.raises(MeasureError, match="holds code 11"):
        register_state(record(written=11), 12)


def test_register_state_refuses_a_wrong_reset_code():
    with pytest.raises(MeasureError, match="code 8 after reset"):
        register_state(record(reset_code=8, written=12), 12)


def test_register_state_refuses_a_write_that_settles_in_the_window():
    with pytest.raises(MeasureError, match="inside the measurement window"):
        register_state(record(written=12, write_at=45e-6), 12)


def test_pin_code_refuses_a_pin_between_the_rails():
    table = record(written=12)
    table["pin1"] = table["pin1"] + 0.5 * table["supply"]
    with pytest.raises(MeasureError, match="no logic level"):
        pin_code(table, len(table["time"]) - 1)


def test_a_missing_or_stale_register_build_fails(tmp_path, monkeypatch):
    source = tmp_path / "bif_trim.sv"
    source.write_text("module bif_trim; endmodule\n")
    monkeypatch.setattr(bench, "REGISTER_SOURCE", source)
    monkeypatch.setattr(bench, "REGISTER", tmp_path / "bif_trim.vvp")
    with pytest.raises(MeasureError, match="missing"):
        bench.compiled_register()

    (tmp_path / "bif_trim.vvp").write_text("")
    os.utime(tmp_path / "bif_trim.vvp", (0, 0))
    with pytest.raises(MeasureError, match="older"):
        bench.compiled_register()


def test_place_register_copies_the_build_into_the_run_folder(tmp_path, monkeypatch):
    source = tmp_path / "bif_trim.sv"
    source.write_text("module bif_trim; endmodule\n")
    build = tmp_path / "Build" / "bif_trim.vvp"
    build.parent.mkdir()
    build.write_text("compiled\n")
    monkeypatch.setattr(bench, "REGISTER_SOURCE", source)
    monkeypatch.setattr(bench, "REGISTER", build)
    run = tmp_path / "Run"
    run.mkdir()
    bench.place_register(run)
    assert (run / bench.REGISTER_COPY).read_text() == "compiled\n"

    os.utime(build, (0, 0))
    (run / bench.REGISTER_COPY).unlink()
    with pytest.raises(MeasureError, match="older"):
        bench.place_register(run)
    assert not (run / bench.REGISTER_COPY).exists()


def test_tran_deck_opens_the_register_copy_by_a_lower_case_relative_path(tmp_path):
    corner = SimpleNamespace(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice")
    text = deck_text(corner, "tran", {"code": 9, "stop": "3.2e-06"})
    assert re.findall(r'sim_args=\["([^"]*)"\]', text) == [bench.REGISTER_COPY]
    assert bench.REGISTER_COPY == bench.REGISTER_COPY.lower()
    assert "/" not in bench.REGISTER_COPY
    assert ".param stop=3.2e-06" in text.splitlines()
