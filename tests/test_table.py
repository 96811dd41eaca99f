import pytest

import make_cases
from meas import MeasureError
from meas.table import complex_column, read_table

NAMES = ["frequency", "real(out_i)", "imag(out_i)", "real(out_q)", "imag(out_q)"]


# GOOD TABLES

def test_reads_columns_in_file_order(cases):
    table = read_table(cases / "short.txt", required=NAMES[1:])
    assert list(table) == NAMES
    assert all(column.shape == (12,) for column in table.values())
    assert table["frequency"][0] == 1.0e6
    assert table["frequency"][-1] == pytest.approx(1.055e6, rel=1e-12)


def test_complex_column_matches_the_generator(cases):
    table = read_table(cases / "short.txt")
    out_i, out_q = make_cases.leapfrog(table["frequency"], make_cases.SIGNAL_INPUT)
    assert complex_column(table, "real(out_i)", "imag(out_i)") == pytest.approx(out_i, rel=1e-8)
    assert complex_column(table, "real(out_q)", "imag(out_q)") == pytest.approx(out_q, rel=1e-8)


def test_trailing_blank_lines_are_accepted(cases, tmp_path):
    path = tmp_path / "blank.txt"
    path.write_text((cases / "short.txt").read_text() + "\n\n")
    assert read_table(path)["frequency"].size == 12


def test_reads_what_ngspice_writes(tmp_path):
    path = tmp_path / "ngspice.txt"
    path.write_text(" frequency       vr              vi              real(v(in))    \n"
                    " 1.00000000e+06  7.16956800e-01 -4.50477243e-01  1.00000000e+00 \n"
                    " 1.25000000e+06  6.18486458e-01 -4.85758128e-01  1.00000000e+00 \n")
    table = read_table(path, required=["vr", "vi"])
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
        read_table(cases / name)


def test_missing_column_fails(cases):
    with pytest.raises(MeasureError, match=r"missing column imag\(out_q\)"):
        read_table(cases / "short_missing_column.txt", required=NAMES)


def test_blank_line_inside_fails(cases, tmp_path):
    lines = (cases / "short.txt").read_text().splitlines()
    path = tmp_path / "split.txt"
    path.write_text("\n".join(lines[:5] + [""] + lines[5:]) + "\n")
    with pytest.raises(MeasureError, match="fields"):
        read_table(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n")
    with pytest.raises(MeasureError, match="empty"):
        read_table(path)


def test_scale_only_fails(tmp_path):
    path = tmp_path / "scale.txt"
    path.write_text(" time\n 0.0e+00\n 1.0e-09\n")
    with pytest.raises(MeasureError, match="at least one vector"):
        read_table(path)


def test_complex_column_needs_both_parts(cases):
    table = read_table(cases / "short.txt")
    with pytest.raises(MeasureError, match="missing column"):
        complex_column(table, "real(out_i)", "imag(out_x)")
    with pytest.raises(MeasureError, match="same column"):
        complex_column(table, "real(out_i)", "real(out_i)")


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
