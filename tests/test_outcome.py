import pytest

from ricsel import outcome

LOG = """prbs tt: pattern_errors=0, imod_ma=3.3134, dcd_ps=-23.02
row function, met on the schematic: 0 bits (at most 0) at tt
row modulation_current, met on the schematic: 3.31344 mA (at least 2.97, at most 3.63) at tt
row duty_cycle_distortion, missed on the schematic: -23.0199 ps (at least -10, at most 10) at tt
row power_measured, measured on the schematic: 35.2 mW at tt
Not a sign-off.
"""
LOCKED = {"function", "modulation_current"}


def test_rows_in_order():
    judged = outcome.rows(LOG)
    assert [name for name, _, _ in judged] == ["function", "modulation_current", "duty_cycle_distortion", "power_measured"]
    assert [met for _, met, _ in judged] == [True, True, False, True]


def test_own_row_missed_is_no_error():
    lines, failed = outcome.summary(outcome.rows(LOG), LOCKED, {"duty_cycle_distortion"})
    assert not failed
    assert any("project's own, open on the pending list: duty_cycle_distortion" in line for line in lines)


def test_own_row_missed_off_the_pending_list_is_named():
    lines, failed = outcome.summary(outcome.rows(LOG), LOCKED, set())
    assert not failed
    assert any("NOT on the pending list: duty_cycle_distortion" in line for line in lines)


def test_specification_row_missed_is_an_error():
    log = LOG.replace("row modulation_current, met", "row modulation_current, missed")
    lines, failed = outcome.summary(outcome.rows(log), LOCKED, {"duty_cycle_distortion"})
    assert failed
    assert lines[-1].startswith("FAILED")


@pytest.mark.parametrize("log", ["", "prbs tt: nothing\nNot a sign-off.\n",
                                 "row function, not measured: the post script failed\n", "row function met\n"])
def test_a_bench_that_did_not_run_fails(log):
    with pytest.raises(outcome.OutcomeError):
        outcome.rows(log)


def test_pending_rows_of_one_configuration(tmp_path):
    path = tmp_path / "pending"
    path.write_text("ricsel:spec:edge  text\nricsel_driver:spec:other  text\ncrossing_modulation  text\n\n")
    assert outcome.pending_rows(path, "ricsel") == {"edge"}


def test_command_exit(tmp_path, capsys):
    (tmp_path / "log").write_text(LOG)
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "function"\n[[spec]]\nname = "modulation_current"\n')
    (tmp_path / "pending").write_text("ricsel:spec:duty_cycle_distortion  open\n")
    common = ["--limits", str(tmp_path / "limits.toml"), "--pending", str(tmp_path / "pending")]
    assert outcome.main([str(tmp_path / "log"), *common]) == 0
    assert "3 of 4 row results met" in capsys.readouterr().out
    assert outcome.main([str(tmp_path / "missing"), *common]) == 1
