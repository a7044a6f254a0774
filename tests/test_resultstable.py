"""Results table from signoff reports"""

import json

import pytest

import resultstable


def report(tmp_path, name, items):
    path = tmp_path / name / "report.json"
    path.parent.mkdir()
    path.write_text(json.dumps({"name": name, "checks": {"spec": {"items": items}}}))
    return path


def test_rows_keep_limit_figure_and_corner(tmp_path):
    path = report(tmp_path, "dumsd2", [
        {"name": "power", "status": "pass", "text": "6.7054 uW (at most 30) at typical"},
        {"name": "ota_gain", "status": "pass", "text": "47.8 dB (at least 40) at slow_cold; 3 values from 47.8 to 49.5"},
        {"name": "corners", "status": "pass", "text": "typical, slow_cold, fast_hot"}])
    text = resultstable.table([path])
    print(text)
    lines = text.splitlines()
    assert len(lines) == 4
    assert "| power | <= 30 | 6.705 uW | typical | pass, extracted integrator1 and bootswitch |" in lines[2]
    assert "| ota_gain | >= 40 | 47.8 dB | slow_cold | pass, schematic |" in lines[3]


def test_unmeasured_row_says_so(tmp_path):
    path = report(tmp_path, "dumsd2", [{"name": "psrr", "status": "fail", "text": "not measured: 1 of 24 runs gave no value"}])
    assert "| none |  | fail: not measured: 1 of 24 runs gave no value |" in resultstable.table([path])


def test_report_without_spec_check_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"name": "x", "checks": {}}))
    with pytest.raises(ValueError, match="no spec check"):
        resultstable.table([path])
