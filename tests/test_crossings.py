import pytest

from crossings.report import ReportError, gather, read_runs

LOG = """\
gm ss_cold_rc_low: trim_code=12, ib_ua=10.25, g_us=5.0012
gm ff_hot_rc_low: the command of bench gm exited with 1: error: no trim code of [0, 1] has a peak inside its sweep
ac_code tt_rc_high code=15.0: the command of bench ac_code exited with 1: error: gain does not fall 3 dB below \
the peak at the high end of the sweep; see build/codes/tt_rc_high_code_15.0/command.log
ac_code tt_rc_low code=15.0: trim_code=15, fc_mhz=2.3249
ac_code tt_rc_low code=0.0: trim_code=0, fc_mhz=1.0523
row fc, met on the schematic: 1.9655 MHz (at least 1.9, at most 2.1) at tt_rc_low
Not a sign-off. Schematic of bif_gm; runs in build/crossings/benches/spec
"""


@pytest.fixture
def log(tmp_path):
    path = tmp_path / "benches.log"
    path.write_text(LOG)
    return path


def test_read_runs_keeps_figures_and_failures(log, tmp_path):
    runs = read_runs(log, ["gm"], root=tmp_path)
    assert runs[("gm", "ss_cold_rc_low", None)] == ({"trim_code": 12, "ib_ua": 10.25, "g_us": 5.0012}, None)
    assert runs[("gm", "ff_hot_rc_low", None)].figures == {}
    assert runs[("gm", "ff_hot_rc_low", None)].error.startswith("the command of bench gm exited with 1")
    assert len(runs) == 2

    codes = read_runs(log, ["ac_code"], root=tmp_path)
    assert codes[("ac_code", "tt_rc_low", 0)].figures["fc_mhz"] == 1.0523
    assert codes[("ac_code", "tt_rc_low", 15)].figures["fc_mhz"] == 2.3249


def test_read_runs_keeps_what_a_failed_run_printed(log, tmp_path):
    folder = tmp_path / "build" / "codes" / "tt_rc_high_code_15.0"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("trim_code = 15\nfc_mhz = 2.7303\nerror: gain does not fall\n")
    run = read_runs(log, ["ac_code"], root=tmp_path)[("ac_code", "tt_rc_high", 15)]
    assert run.figures == {"trim_code": 15, "fc_mhz": 2.7303}
    assert "high end of the sweep" in run.error


def test_gather_lists_failed_and_missing_runs(log):
    corners = ["ss_cold_rc_low", "ff_hot_rc_low"]
    results, failures = gather(read_runs(log, ["gm"]), read_runs(log, ["ac_code"]), corners)
    assert results[("gm", "ss_cold_rc_low", None)].figures["ib_ua"] == 10.25
    assert any(line.startswith("gm at ff_hot_rc_low: the command") for line in failures)
    assert "dac at ss_cold_rc_low: signoff printed no result for this run" in failures
    assert "ac_code at ss_cold_rc_low, code 7: signoff printed no result for this run" in failures
    # 2 corners x (5 benches + 3 codes) runs, of which one gm run gave figures
    assert len(failures) == 15


def test_read_runs_refuses_a_garbled_figure_or_a_missing_log(tmp_path, log):
    garbled = tmp_path / "garbled.log"
    garbled.write_text("gm tt_rc_low: trim_code=7, ib_ua=1O.2\n")
    with pytest.raises(ReportError, match="unparsed"):
        read_runs(garbled, ["gm"])
    with pytest.raises(ReportError, match="missing"):
        read_runs(tmp_path / "none.log", ["gm"])
