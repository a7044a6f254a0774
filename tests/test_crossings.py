"""Crossing run reader tests"""

import pathlib
import shutil
import tomllib

import pytest

import crossings
from crossings import CrossingError

CASES = pathlib.Path(__file__).resolve().parent / "cases"
RON_LOG = CASES / "ron_slow_cold_run.txt"
VALUES = CASES / "crossings_values.csv"
FAILED_LOG = CASES / "crossings_failed_command.txt"
MAX_ROW = {"name": "switch_ron", "max": 20.0, "unit": "kOhm"}
MIN_ROW = {"name": "ota_gain", "min": 40.0, "unit": "dB"}


def test_printed_figure_known_answer():
    text = RON_LOG.read_text()
    assert crossings.printed_figure(text, "ron_max_kohm", "run.log") == 7.48949
    assert crossings.printed_figure(text, "ron_min_kohm", "run.log") == 3.89687

    # a measure's value stands before its interval or instant
    assert crossings.printed_figure(text, "v_supply", "run.log") == pytest.approx(0.8999999)
    assert crossings.printed_figure(text, "g_peak1", "run.log") == pytest.approx(1.071421)


def test_printed_figure_takes_the_last_line():
    text = RON_LOG.read_text() + "ron_max_kohm = 9.5\n"
    assert crossings.printed_figure(text, "ron_max_kohm", "run.log") == 9.5


def test_missing_figure_fails():
    with pytest.raises(CrossingError, match="run.log: no 'phase_margin_deg = ...' line"):
        crossings.printed_figure(RON_LOG.read_text(), "phase_margin_deg", "run.log")
    with pytest.raises(CrossingError, match="no 'ron_max_kohm"):
        crossings.printed_figure("", "ron_max_kohm", "run.log")


@pytest.mark.parametrize("garbled", ["ron_max_kohm = 7.48.949", "ron_max_kohm = nan", "ron_max_kohm =",
                                     "ron_max_kohm = 7.48949 kOhm", "ron_max_kohm = inf"])
def test_garbled_figure_fails(garbled):
    text = RON_LOG.read_text().replace("ron_max_kohm = 7.48949", garbled)
    with pytest.raises(CrossingError, match="garbled figure line"):
        crossings.printed_figure(text, "ron_max_kohm", "run.log")


def test_values_table_known_answer():
    table = crossings.read_values(VALUES.read_text(), "values.csv")
    assert [row["row"] for row in table] == ["comparator_offset", "comparator_offset", "switch_ron"]
    assert table[1]["value"] == pytest.approx(13.485281374238571)
    assert table[0]["where"] == "slow_mos_fast_passives, 3sigma of 2 samples"
    assert table[2]["netlist"] == "schematic"


@pytest.mark.parametrize("old, new, message", [
    ("row,where,value,unit,netlist", "row,where,value,unit", "header is"),
    (",5.14708,", ",5.14x708,", "line 4: value '5.14x708' is not a number"),
    (",5.14708,", ",nan,", "line 4: value is nan"),
    (",5.14708,kOhm,schematic", ",5.14708,kOhm", "line 4: 4 fields, not 5"),
])
def test_garbled_values_table_fails(old, new, message):
    text = VALUES.read_text()
    assert old in text
    with pytest.raises(CrossingError, match=message):
        crossings.read_values(text.replace(old, new), "values.csv")
    with pytest.raises(CrossingError, match="header is missing"):
        crossings.read_values("", "values.csv")


@pytest.mark.parametrize("values", [[3.0, 13.5], [13.5, 3.0]])
def test_judge_max_row_in_both_orders(values):
    assert crossings.judge(values, MAX_ROW) == ("met", 13.5)
    assert crossings.judge([value * 2 for value in values], MAX_ROW) == ("missed", 27.0)


@pytest.mark.parametrize("values", [[49.0, 41.0], [41.0, 49.0]])
def test_judge_min_row_in_both_orders(values):
    assert crossings.judge(values, MIN_ROW) == ("met", 41.0)
    assert crossings.judge([value - 2 for value in values], MIN_ROW) == ("missed", 39.0)


def test_judge_at_the_bound_and_with_nothing():
    assert crossings.judge([20.0], MAX_ROW) == ("met", 20.0)
    assert crossings.judge([40.0], MIN_ROW) == ("met", 40.0)
    with pytest.raises(CrossingError, match="no value"):
        crossings.judge([], MAX_ROW)


def test_failure_names_the_error_not_the_warning():
    reason = crossings.failure(FAILED_LOG.read_text())
    assert reason.startswith("doAnalyses: TRAN:  Timestep too small")
    assert crossings.failure("running\nloopbench: the settling run stopped at 1e-4 s\n") == \
        "loopbench: the settling run stopped at 1e-4 s"
    assert crossings.failure("") == "no output"
    assert crossings.reason_for(["", "Warning: True gmin stepping failed\n"]) == "Warning: True gmin stepping failed"
    assert crossings.reason_for(["", ""]) == "no log was written"


def test_limit_rows_of_the_specification():
    rows = crossings.limit_rows(tomllib.loads((crossings.ROOT / crossings.LIMITS).read_text()))
    for bench in crossings.BENCHES:
        assert rows[bench], f"no row judges the {bench} bench"
    assert [(row["name"], row["figure_name"], row["max"]) for row in rows["ron"]] == \
        [("switch_ron", "ron_max_kohm", 20)]
    assert {row["figure_name"] for row in rows["ota"]} == {"dc_gain_db", "phase_margin_deg"}
    with pytest.raises(CrossingError, match="no BENCH.FIGURE and bound"):
        crossings.limit_rows({"spec": [{"name": "loose", "figure": "ron.ron_max_kohm"}]})


def test_commands_of_the_crossings():
    fast = crossings.command("comparator", ("fast_hot_0v9", "fast_hot", "vdd=0.9"))
    assert fast == ["signoff", "sim", "sweeps/crossings.toml", "comparator", "--corner", "fast_hot",
                    "--at", "vdd=0.9", "--samples", "2", "--out", "build/crossings/fast_hot_0v9/comparator",
                    "-j", "1"]
    slow = crossings.command("ron", ("slow_cold", "slow_cold", ""))
    assert "--at" not in slow and "--samples" not in slow


def make_run(root, log, values=True):
    """A run folder of the ron bench at slow_cold as signoff leaves it."""
    folder = root / crossings.OUT / "slow_cold" / "ron" / "spec" / "ron" / "slow_cold"
    folder.mkdir(parents=True)
    shutil.copy(log, folder / "run.log")
    if values:
        (folder.parent.parent / "values.csv").write_text(
            "row,where,value,unit,netlist\nswitch_ron,slow_cold,7.48949,kOhm,schematic\n")


def test_collect_a_finished_run(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    make_run(tmp_path, RON_LOG)
    [result] = crossings.collect("ron", ("slow_cold", "slow_cold", ""), [{**MAX_ROW, "figure_name": "ron_max_kohm"}])
    assert result["printed"] == [7.48949] and result["value"] == 7.48949
    assert result["status"] == "met on the schematic" and result["limit"] == "at most 20 kOhm"
    assert result["command"] == ("signoff sim sweeps/crossings.toml ron --corner slow_cold "
                                 "--out build/crossings/slow_cold/ron")


def test_collect_a_run_that_did_not_finish(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    make_run(tmp_path, FAILED_LOG, values=False)
    [result] = crossings.collect("ron", ("slow_cold", "slow_cold", ""), [{**MAX_ROW, "figure_name": "ron_max_kohm"}])
    assert result["status"] == "did not finish" and result["value"] is None
    assert "Timestep too small" in result["error"] and "values.csv is missing" in result["error"]


def test_collect_a_run_that_never_started(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    [result] = crossings.collect("ron", ("slow_cold", "slow_cold", ""), [{**MAX_ROW, "figure_name": "ron_max_kohm"}])
    assert result["status"] == "did not finish"
    assert result["error"].startswith("no log was written (no run folder")


def test_failure_of_a_traceback_is_its_exception():
    reason = crossings.failure((CASES / "crossings_traceback_command.txt").read_text())
    assert reason.startswith("ValueError: |T| does not fall through 1 between 100000")


def test_collect_reads_the_post_script_log(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    folder = tmp_path / crossings.OUT / "slow_cold" / "startup" / "spec" / "startup" / "slow_cold"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("No. of Data Rows : 2400\nbinary raw file \"startup.raw\"\n")
    (folder / "post.log").write_text("bias_final_ua = 0.188\ntime_us = 25.1563\n")
    (folder.parent.parent / "values.csv").write_text(
        "row,where,value,unit,netlist\nstartup,slow_cold,25.1563,us,schematic\n")
    row = {"name": "startup", "figure_name": "time_us", "max": 200.0, "unit": "us"}
    [result] = crossings.collect("startup", ("slow_cold", "slow_cold", ""), [row])
    assert result["printed"] == [25.1563] and result["status"] == "met on the schematic"


def test_collect_keeps_what_a_stopped_run_printed(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    folder = tmp_path / crossings.OUT / "slow_cold" / "ota" / "spec" / "ota" / "slow_cold"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "crossings_traceback_command.txt", folder / "command.log")
    rows = [{"name": "ota_gain", "figure_name": "dc_gain_db", "min": 40.0},
            {"name": "ota_phase_margin", "figure_name": "phase_margin_deg", "min": 60.0}]
    [result] = crossings.collect("ota", ("slow_cold", "slow_cold", ""), rows)
    assert result["status"] == "did not finish" and result["row"] == "ota_gain, ota_phase_margin"
    assert result["printed"] == ["dc_gain_db = 23.22 (missed against at least 40)"]
    assert result["error"].startswith("ValueError: |T| does not fall through 1")
