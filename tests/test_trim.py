import shutil

import numpy as np
import pytest

from meas import MeasureError
from meas.bench import trim_sweeps
from meas.response import peak, pick_code

# A 16-code trim sweep at ss, 1.98 V, -40 C, res and cap high, whose flat tops stopped the trim (see the note
# in its folder)
RUN = "flat_top_trim"
ROWS = 401  # the trim deck's ac lin 401 1meg 3meg


@pytest.fixture
def sweeps(cases):
    return trim_sweeps(cases / RUN, ROWS)


def highest_sample(sweep):
    freq, magnitude = sweep
    return freq[np.argmax(magnitude)]


def test_flat_top_run_is_the_failing_case(sweeps):
    freq, magnitude = sweeps[9]
    level = 20 * np.log10(magnitude)
    middle = (freq >= 1.7e6) & (freq <= 2.1e6)
    assert highest_sample(sweeps[9]) == 1.97e6
    assert np.ptp(level[middle]) < 0.07
    assert np.interp(1.5e6, freq, level) - level.max() == pytest.approx(-1.5, abs=0.05)
    assert np.interp(2.5e6, freq, level) - level.max() == pytest.approx(-4.9, abs=0.05)


@pytest.mark.parametrize("order", [1, -1])
def test_flat_top_run_picks_code_9(sweeps, order):
    pick = pick_code(dict(list(sweeps.items())[::order]))
    assert (pick.code, pick.at_end) == (9, False)
    assert pick.f_peak == pytest.approx(1.9687e6, abs=1e3)


def test_flat_top_run_peaks_are_the_highest_points(sweeps):
    for code, sweep in sweeps.items():
        assert abs(peak(*sweep)[0] - highest_sample(sweep)) <= 5e3, code

    # code 0 is the one whose top first stopped the trim
    assert peak(*sweeps[0])[0] == pytest.approx(1.1162e6, abs=1e3)


def test_flat_top_run_with_a_missing_code_fails(cases, tmp_path):
    for path in (cases / RUN).glob("trim_*.txt"):
        if path.name != "trim_9.txt":
            shutil.copy(path, tmp_path)
    with pytest.raises(MeasureError, match="trim_9.txt"):
        trim_sweeps(tmp_path, ROWS)


def test_flat_top_run_with_a_garbled_line_fails(cases, tmp_path):
    for path in (cases / RUN).glob("trim_*.txt"):
        shutil.copy(path, tmp_path)
    lines = (tmp_path / "trim_9.txt").read_text().splitlines()
    lines[195] = lines[195].replace("e", "#", 1)
    (tmp_path / "trim_9.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        trim_sweeps(tmp_path, ROWS)


def test_flat_top_run_cut_between_two_lines_fails(cases, tmp_path):
    for path in (cases / RUN).glob("trim_*.txt"):
        shutil.copy(path, tmp_path)
    lines = (tmp_path / "trim_9.txt").read_text().splitlines()
    (tmp_path / "trim_9.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasureError, match="trim_9.txt: 400 data rows"):
        trim_sweeps(tmp_path, ROWS)
