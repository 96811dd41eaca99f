import subprocess

import pytest

import make_cases
from meas import MeasureError
from meas.bench import ROOT
from meas.model import MISMATCH_SWEEP, SWEEP
from meas.table import complex_column, read_table, sweep_rows, tran_stop

NAMES = ["frequency", "real(out_i)", "imag(out_i)", "real(out_q)", "imag(out_q)"]
ROWS = 12  # of short.txt


# GOOD TABLES

def test_reads_columns_in_file_order(cases):
    table = read_table(cases / "short.txt", required=NAMES[1:], rows=ROWS)
    assert list(table) == NAMES
    assert all(column.shape == (12,) for column in table.values())
    assert table["frequency"][0] == 1.0e6
    assert table["frequency"][-1] == pytest.approx(1.055e6, rel=1e-12)


def test_complex_column_matches_the_generator(cases):
    table = read_table(cases / "short.txt", rows=ROWS)
    out_i, out_q = make_cases.leapfrog(table["frequency"], make_cases.SIGNAL_INPUT)
    assert complex_column(table, "real(out_i)", "imag(out_i)") == pytest.approx(out_i, rel=1e-8)
    assert complex_column(table, "real(out_q)", "imag(out_q)") == pytest.approx(out_q, rel=1e-8)


def test_trailing_blank_lines_are_accepted(cases, tmp_path):
    path = tmp_path / "blank.txt"
    path.write_text((cases / "short.txt").read_text() + "\n\n")
    assert read_table(path, rows=ROWS)["frequency"].size == 12


def test_reads_what_ngspice_writes(tmp_path):
    path = tmp_path / "ngspice.txt"
    path.write_text(" frequency       vr              vi              real(v(in))    \n"
                    " 1.00000000e+06  7.16956800e-01 -4.50477243e-01  1.00000000e+00 \n"
                    " 1.25000000e+06  6.18486458e-01 -4.85758128e-01  1.00000000e+00 \n")
    table = read_table(path, required=["vr", "vi"], rows=2)
    assert complex_column(table, "vr", "vi")[1] == pytest.approx(0.618486458 - 0.485758128j)


# BAD TABLES

@pytest.mark.parametrize("name, message", [
    ("short_truncated.txt", "fields"),
    ("short_garbled.txt", "not a number"),
    ("short_nan.txt", "NaN"),
    ("short_repeated.txt", "repeated column out_q"),
    ("short_no_header.txt", "header holds a number"),
    ("short_appended.txt", "not strictly increasing"),
    ("short_header_only.txt", "no data rows"),
    ("absent.txt", "cannot read"),
])
def test_damaged_table_fails(cases, name, message):
    with pytest.raises(MeasureError, match=message):
        read_table(cases / name, rows=ROWS)


def test_missing_column_fails(cases):
    with pytest.raises(MeasureError, match=r"missing column imag\(out_q\)"):
        read_table(cases / "short_missing_column.txt", required=NAMES, rows=ROWS)


def test_blank_line_inside_fails(cases, tmp_path):
    lines = (cases / "short.txt").read_text().splitlines()
    path = tmp_path / "split.txt"
    path.write_text("\n".join(lines[:5] + [""] + lines[5:]) + "\n")
    with pytest.raises(MeasureError, match="fields"):
        read_table(path, rows=ROWS)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n")
    with pytest.raises(MeasureError, match="empty"):
        read_table(path, rows=ROWS)


def test_scale_only_fails(tmp_path):
    path = tmp_path / "scale.txt"
    path.write_text(" time\n 0.0e+00\n 1.0e-09\n")
    with pytest.raises(MeasureError, match="at least one vector"):
        read_table(path, stop=1e-9)


def test_complex_column_needs_both_parts(cases):
    table = read_table(cases / "short.txt", rows=ROWS)
    with pytest.raises(MeasureError, match="missing column"):
        complex_column(table, "real(out_i)", "imag(out_x)")
    with pytest.raises(MeasureError, match="same column"):
        complex_column(table, "real(out_i)", "real(out_i)")


# HOW A TABLE ENDS

@pytest.mark.parametrize("name, rows, passes", [
    ("short.txt", ROWS, True),
    ("short.txt", ROWS - 1, False),
    ("short.txt", ROWS + 1, False),
    ("short_cut.txt", ROWS, False),   # cut between two lines, the last row missing
])
def test_row_count(cases, name, rows, passes):
    if passes:
        assert read_table(cases / name, rows=rows)["frequency"].size == rows
    else:
        with pytest.raises(MeasureError, match="data rows"):
            read_table(cases / name, rows=rows)


@pytest.mark.parametrize("name, stop, passes", [
    ("tran_signal.txt", make_cases.RUN_STOP, True),
    ("tran_signal.txt", make_cases.RUN_STOP + make_cases.STEP_RANGE[0], False),
    ("tran_signal_cut.txt", make_cases.RUN_STOP, False),   # cut between two lines, the last step missing
])
def test_stop_time(cases, name, stop, passes):
    if passes:
        assert read_table(cases / name, stop=stop)["time"][-1] == pytest.approx(stop, rel=1e-12)
    else:
        with pytest.raises(MeasureError, match="ends at"):
            read_table(cases / name, stop=stop)


@pytest.mark.parametrize("ends", [{}, {"rows": ROWS, "stop": 1e-6}, {"rows": 0}, {"rows": 12.0}, {"stop": 0.0}])
def test_a_call_must_say_how_the_table_ends(cases, ends):
    with pytest.raises(MeasureError, match="row count|stop time"):
        read_table(cases / "short.txt", **ends)


# ANALYSIS LINES

@pytest.mark.parametrize("deck, kind, rows", [
    ("ac", "ac", 701), ("trim", "ac", 401), ("nodes", "ac", 3), ("cmfb", "ac", 181),
    ("noise", "ac", 3), ("noise", "noise", 3),
])
def test_rows_of_the_bench_decks(deck, kind, rows):
    assert sweep_rows((ROOT / "benches" / f"{deck}.sp").read_text(), kind) == rows


def test_rows_of_the_sweeps_that_the_model_code_writes():
    assert (sweep_rows(SWEEP), sweep_rows(MISMATCH_SWEEP)) == (701, 101)


def test_stop_of_the_bench_decks():
    assert tran_stop((ROOT / "benches" / "im3.sp").read_text()) == pytest.approx(50e-6, rel=1e-12)
    # the tran deck's line takes its stop from a parameter, which the bench reads instead
    with pytest.raises(MeasureError):
        tran_stop((ROOT / "benches" / "tran.sp").read_text())


@pytest.mark.parametrize("text", [
    "* no analysis\n.end",
    "ac lin 3 1meg 2meg\nac lin 4 1meg 2meg",   # two sweeps, so a table gives no count
    "ac dec 10 1 9.995",                         # one point past the stop is taken or not as reltol is set
    "ac lin {points} 1meg 2meg",
    "dc vin 0 1 0.1 vdd 1 2 0.5",
])
def test_a_line_without_one_count_fails(text):
    with pytest.raises(MeasureError):
        sweep_rows(text)


# The simulator's own row counts, one run of a small RC network for each line
@pytest.mark.parametrize("line", [
    "ac dec 20 1 1g", "ac dec 7 3 1meg", "ac dec 10 1 10.05", "ac oct 3 1k 8k", "ac lin 3 1.5meg 2.5meg",
    "noise v(out) vin dec 10 1k 1meg", "dc vin -0.3 0.3 0.005", "dc vin 0 0.8999 0.3", "tran 7n 1.23u",
])
def test_counts_match_ngspice(tmp_path, line):
    kind = line.split()[0]
    vector = "onoise_spectrum" if kind == "noise" else "y"
    deck = "\n".join(["rc", "vin in 0 dc 0 ac 1", "rin in out 1k", "cout out 0 1n", ".control", "set num_threads=1",
                      "set wr_vecnames", "set wr_singlescale", line, "setplot noise1" if kind == "noise" else "",
                      "let y = mag(v(out))" if kind != "noise" else "", f"wrdata table.txt {vector}", ".endc", ".end"])
    (tmp_path / "rc.sp").write_text(deck + "\n")
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    ends = {"stop": tran_stop(deck)} if kind == "tran" else {"rows": sweep_rows(deck, kind)}
    read_table(tmp_path / "table.txt", **ends)


# GENERATED CASES

def test_committed_cases_match_their_generator(cases, tmp_path):
    make_cases.write_all(tmp_path)
    written = sorted(path.name for path in tmp_path.glob("*.txt"))
    assert written == sorted(path.name for path in cases.glob("*.txt"))
    for name in written:
        fresh = (tmp_path / name).read_text().split()
        committed = (cases / name).read_text().split()
        assert len(fresh) == len(committed), name
        for new, old in zip(fresh, committed):
            if new != old:
                # Last-digit differences between numerical libraries are allowed
                assert float(new) == pytest.approx(float(old), rel=1e-6, abs=1e-12), name
