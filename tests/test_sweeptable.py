"""Sweep page tests"""

import pathlib
import shutil

import pytest

import plots
import sweeptable
from sweeptable import SweepError

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def sweep_output(folder):
    """A signoff output folder made of the test cases."""
    (folder / "spec").mkdir(parents=True)
    shutil.copy(CASES / "sweeptable_table.md", folder / "spec" / "table.md")
    shutil.copy(CASES / "sweeptable_values.csv", folder / "spec" / "values.csv")
    shutil.copy(CASES / "sweeptable_report.json", folder / "report.json")
    return folder


def test_table_rows_keep_escaped_bars():
    rows = sweeptable.read_table((CASES / "sweeptable_table.md").read_text(), "table.md")
    assert len(rows) == 6
    assert rows[0]["Worst"] == "0.03125"
    assert rows[0]["Status"] == "missed"
    assert rows[2]["Row"] == "bitstream density over 256 cycles | printed"
    assert rows[4]["Worst"] == ""


@pytest.mark.parametrize("old, new, message", [
    ("| Row | Limit |", "| Name | Limit |", "header"),
    ("| met |", "| met | extra |", "not a row of 8 cells"),
    ("| missed |", "missed", "not a row"),
])
def test_garbled_table_fails(old, new, message):
    text = (CASES / "sweeptable_table.md").read_text()
    assert old in text
    with pytest.raises(SweepError, match=message):
        sweeptable.read_table(text.replace(old, new, 1), "table.md")


def test_empty_table_fails():
    header = (CASES / "sweeptable_table.md").read_text().splitlines()[:2]
    with pytest.raises(SweepError, match="no rows"):
        sweeptable.read_table("\n".join(header), "table.md")


@pytest.mark.parametrize("old, new, message", [
    ("row,where,value", "row,place,value", "header"),
    ("0.0046875,of full scale", "0.004x,of full scale", "not a number"),
    ("0.0046875,of full scale", "nan,of full scale", "is nan"),
    ("0.0046875,of full scale,configured", "0.0046875,of full scale", "4 fields"),
])
def test_garbled_values_fail(old, new, message):
    text = (CASES / "sweeptable_values.csv").read_text()
    assert old in text
    with pytest.raises(SweepError, match=message):
        sweeptable.read_values(text.replace(old, new, 1), "values.csv")


def test_report_lists_every_item_that_did_not_pass():
    verdict, missed = sweeptable.read_report((CASES / "sweeptable_report.json").read_text(), "report.json")
    assert verdict == "FAIL"
    assert [(check, name, status) for check, name, status, _ in missed] == [
        ("spec", "density_error_corners", "fail"), ("spec", "overload_recovery", "error")]


@pytest.mark.parametrize("text", ["{", '{"checks": {}}', '{"verdict": "", "checks": {}}', '{"verdict": "PASS", "checks": {"spec": {}}}'])
def test_garbled_report_fails(text):
    with pytest.raises(SweepError):
        sweeptable.read_report(text, "report.json")


def test_page_names_the_commit_and_every_miss(tmp_path):
    data = sweeptable.load(sweep_output(tmp_path / "out"))
    text = sweeptable.page("dcsweep", data, "abc1234", "sweeps/dcsweep.toml")
    assert text.startswith("DC sweep\n========\n")
    assert "commit abc1234" in text
    assert "Its verdict was FAIL." in text
    assert "spec density_error_corners (fail): 0.03125" in text
    assert "spec overload_recovery (error): 1 of 1 runs gave no value" in text
    assert "     - not measured" in text
    assert "No run left CPU figures in its logs." in text


def test_page_of_a_clean_run(tmp_path):
    out = sweep_output(tmp_path / "out")
    (out / "report.json").write_text('{"verdict": "PASS", "checks": {"spec": {"items": [{"name": "a", "status": "pass"}]}}}')
    text = sweeptable.page("powerup", sweeptable.load(out), "abc1234", "sweeps/powerup.toml")
    assert "Every row was met and every run finished." in text


@pytest.mark.parametrize("name", ["report.json", "spec/table.md", "spec/values.csv"])
def test_missing_output_fails(tmp_path, name):
    out = sweep_output(tmp_path / "out")
    (out / name).unlink()
    with pytest.raises(SweepError, match="missing"):
        sweeptable.load(out)


def test_run_costs_from_the_logs(tmp_path):
    out = sweep_output(tmp_path / "out")
    folder = out / "spec" / "density" / "typical_dc_input_0.8"
    folder.mkdir(parents=True)
    statistics = "Accepted timepoints = 100\nRejected timepoints = 10\nTransient iterations = 400\nTotal analysis time (seconds) = {}\n"
    (folder / "density.log").write_text(statistics.format(120.0))
    (folder / "model.log").write_text(statistics.format(30.0))
    data = sweeptable.load(out)
    assert sweeptable.cpu_of(data["costs"], "typical dc_input=0.8") == "150"
    assert sweeptable.cpu_of(data["costs"], "typical dc_input=-0.8") == "not recorded"


def test_dcsweep_table_reads_back_in_the_plots(tmp_path):
    data = sweeptable.load(sweep_output(tmp_path / "out"))
    rows, left_out = sweeptable.dcsweep_table(data["values"], data["costs"])
    assert [(row["corner"], row["input_fs"]) for row in rows] == [("typical", "-0.8"), ("typical", "0.8"), ("slow_cold", "0.8")]
    assert rows[2]["density"] == "0.83125"
    assert rows[2]["error_fs"] == "0.03125"
    assert left_out == ["the overload run"]

    # the datasheet plot reads the table as it is written
    path = tmp_path / "dcsweep.csv"
    sweeptable.write_dcsweep(path, rows, left_out, "abc1234")
    curves, note = plots.read_dcsweep(path)
    assert list(curves) == ["typical", "slow_cold"]
    assert list(curves["typical"]["density"]) == [-0.8046875, 0.8015625]
    assert plots.source_of(note) == "schematic with the extracted first integrator and bootswitch"


def test_dcsweep_table_with_the_overload_run(tmp_path):
    data = sweeptable.load(sweep_output(tmp_path / "out"))
    values = data["values"] + [
        {"row": "overload_recovery", "where": "typical", "value": 0.004, "unit": "", "netlist": "configured"},
        {"row": "overload_density", "where": "typical", "value": -0.004, "unit": "", "netlist": "configured"}]
    rows, left_out = sweeptable.dcsweep_table(values, {})
    assert rows[-1] == {"corner": "typical", "input_fs": "overload", "density": "-0.004", "error_fs": "0.004",
                        "v1_start_v": "", "cpu_s": "not recorded"}
    assert left_out == []


def test_dcsweep_table_leaves_out_a_point_without_its_density(tmp_path):
    data = sweeptable.load(sweep_output(tmp_path / "out"))
    values = [value for value in data["values"] if not (value["row"] == "bit_density_corners")]
    rows, left_out = sweeptable.dcsweep_table(values, {})
    assert len(rows) == 2
    assert left_out == ["slow_cold dc_input=0.8", "the overload run"]


def test_dcsweep_table_without_points_fails():
    with pytest.raises(SweepError, match="no density point"):
        sweeptable.dcsweep_table([], {})


def test_main_writes_the_pages(tmp_path):
    out = sweep_output(tmp_path / "out")
    doc = tmp_path / "doc"
    doc.mkdir()
    sweeptable.main(["dcsweep", str(out), "--commit", "abc1234", "--doc", str(doc)])
    assert "commit abc1234" in (doc / "dcsweep.rst").read_text()
    assert (doc / "dcsweep.csv").read_text().startswith("# Whole-modulator DC sweep of make dcsweep at commit abc1234")


def test_main_fails_on_a_missing_run(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        sweeptable.main(["seeds", str(tmp_path / "none"), "--commit", "abc1234", "--doc", str(tmp_path)])
