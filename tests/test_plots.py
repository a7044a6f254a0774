"""Datasheet plot tests"""

import pathlib

import numpy as np
import pytest

import plots
from plots import PlotError

CASES = pathlib.Path(__file__).resolve().parent / "cases"
TABLE = CASES / "plots_dcsweep.csv"
RON_LOG = CASES / "ron_slow_cold_run.txt"


def test_dcsweep_curves_sorted_without_overload():
    curves, note = plots.read_dcsweep(TABLE)
    assert list(curves) == ["typical", "slow_cold"]
    assert np.array_equal(curves["typical"]["input"], [-0.4, 0.0, 0.4])
    assert np.array_equal(curves["typical"]["density"], [-0.396, 0.001, 0.402])
    assert np.array_equal(curves["typical"]["error"], [0.004, 0.001, 0.002])
    assert np.array_equal(curves["slow_cold"]["input"], [-0.8, 0.8])
    assert plots.source_of(note) == "schematic with the extracted first integrator"


def test_dcsweep_missing_file_fails(tmp_path):
    with pytest.raises(PlotError, match="does not exist; run make dcsweep"):
        plots.read_dcsweep(tmp_path / "dcsweep.csv")


@pytest.mark.parametrize("old, new, message", [
    ("typical,0.4,0.402", "typical,0.4,0.4x2", "density reads '0.4x2'"),
    ("typical,0.4,0.402", "typical,nan,0.402", "input_fs is nan"),
    ("slow_cold,-0.8,-0.79,0.01,0.01,2400", "slow_cold,-0.8,-0.79,0.01", "fields, not 6"),
    ("slow_cold,-0.8,-0.79", "slow_cold,-0.8,-1.79", "within full scale"),
    ("corner,input_fs,density", "corner,level,density", "has the columns"),
    ("slow_cold,0.8", ",0.8", "names no corner"),
])
def test_dcsweep_garbled_table_fails(tmp_path, old, new, message):
    text = TABLE.read_text()
    assert old in text
    path = tmp_path / "dcsweep.csv"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(PlotError, match=message):
        plots.read_dcsweep(path)


def test_dcsweep_with_only_overload_fails(tmp_path):
    lines = TABLE.read_text().splitlines()
    path = tmp_path / "dcsweep.csv"
    path.write_text("\n".join(line for line in lines if line.startswith(("#", "corner")) or "overload" in line))
    with pytest.raises(PlotError, match="only overload rows"):
        plots.read_dcsweep(path)


def test_table_comment_must_name_its_source():
    assert plots.source_of("DC sweep (model, ideal blocks); 256 cycles") == "model, ideal blocks"
    with pytest.raises(PlotError, match="does not say whether"):
        plots.source_of("DC sweep (made-up numbers); 256 cycles")


def test_ron_points_by_input():
    inputs, ron, gate = plots.read_ron(RON_LOG.read_text())
    assert np.allclose(inputs, [0.29122, 0.541328, 0.791489])
    assert np.allclose(ron, [3896.87, 5313.18, 7489.49])
    assert np.allclose(gate - inputs, [0.77903, 0.760692, 0.742361])


def test_ron_points_in_any_order_are_sorted():
    lines = RON_LOG.read_text().splitlines()
    reordered = [line for line in lines if not line.startswith("input ")]
    reordered += reversed([line for line in lines if line.startswith("input ")])
    inputs, ron, _ = plots.read_ron("\n".join(reordered))
    assert np.all(np.diff(inputs) > 0) and ron[0] == pytest.approx(3896.87)


def test_ron_missing_lines_fail():
    text = "\n".join(line for line in RON_LOG.read_text().splitlines() if not line.startswith("input 0.5")
                     and not line.startswith("input 0.7"))
    with pytest.raises(PlotError, match="1 on-resistance lines"):
        plots.read_ron(text)


@pytest.mark.parametrize("old, new", [("on-resistance 5313.18 Ohm", "on-resistance 5313.18 kOhm"),
                                      ("on-resistance 5313.18 Ohm", "on-resistance nan Ohm"),
                                      ("gate 1.30202 V", "gate 1.30.202 V")])
def test_ron_garbled_line_fails(old, new):
    with pytest.raises(PlotError, match="garbled|nan|not a number"):
        plots.read_ron(RON_LOG.read_text().replace(old, new))


def test_worse_phase_in_both_orders():
    margins = {"ota1_phi1": 75.5, "ota1_phi2": 77.6, "ota2_phi1": 76.4, "ota2_phi2": 72.9}
    assert plots.worse_phases(margins) == {"ota1": ("phi1", 75.5), "ota2": ("phi2", 72.9)}
    swapped = {"ota1_phi1": 77.6, "ota1_phi2": 75.5, "ota2_phi1": 72.9, "ota2_phi2": 76.4}
    assert plots.worse_phases(dict(reversed(swapped.items()))) == {"ota1": ("phi2", 75.5), "ota2": ("phi1", 72.9)}


def test_worse_phase_needs_both_networks():
    with pytest.raises(PlotError, match=r"ota2 has loop gains in \['phi1'\]"):
        plots.worse_phases({"ota1_phi1": 75.5, "ota1_phi2": 77.6, "ota2_phi1": 76.4})
    with pytest.raises(PlotError, match="not named OTA_PHASE"):
        plots.worse_phases({"cm1_phi1": 80.0})
    with pytest.raises(ValueError, match="is nan"):
        plots.worse_phases({"ota1_phi1": float("nan"), "ota1_phi2": 77.6})


def two_pole_loop(path, second):
    """Write a loop_*.txt of T = 1000/((1 + jf/1 kHz)(1 + jf/f2)) from 10 Hz to 100 MHz."""
    frequency = np.logspace(1, 8, 141)
    gain = 1000 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / second))
    np.savetxt(path, np.column_stack([frequency, gain.real, gain.imag]))


def two_pole_margin(second):
    """Phase margin of the same loop, solved on a fine grid."""
    frequency = np.logspace(5, 8, 300001)
    magnitude = 1000 / np.abs((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / second))
    crossing = frequency[np.argmin(np.abs(magnitude - 1))]
    return 180 - np.degrees(np.arctan(crossing / 1e3) + np.arctan(crossing / second))


@pytest.mark.parametrize("second, expected", [(1e7, 84.4), (2e6, 65.6)])
def test_loop_margin_of_two_poles(tmp_path, second, expected):
    path = tmp_path / "loop_ota1_phi1.txt"
    two_pole_loop(path, second)
    frequency, gain = plots.read_loop(path)
    assert two_pole_margin(second) == pytest.approx(expected, abs=0.2)
    assert plots.loop_margin(frequency, gain) == pytest.approx(two_pole_margin(second), abs=0.3)


def test_loop_file_with_two_columns_fails(tmp_path):
    path = tmp_path / "loop_ota1_phi1.txt"
    np.savetxt(path, np.column_stack([np.logspace(1, 8, 10), np.ones(10)]))
    with pytest.raises(PlotError, match="not a table of frequency, real and imaginary"):
        plots.read_loop(path)
    path.write_text("1e3 1.0 0.5\n1e4 garbled 0.2\n")
    with pytest.raises(PlotError, match="garbled"):
        plots.read_loop(path)


def test_spectrum_of_half_scale_sine_is_minus_6_dbfs():
    samples = 4096
    tone = 0.5 * np.sin(2 * np.pi * 101 * np.arange(samples) / samples)
    level = plots.spectrum_dbfs(tone)
    assert int(np.argmax(level)) == 101
    assert level[101] == pytest.approx(20 * np.log10(0.5), abs=0.01)
    assert level[101 + 10] < -200


def test_spectrum_refuses_a_short_record():
    with pytest.raises(ValueError, match="at least 16 samples"):
        plots.spectrum_dbfs(np.ones(8))
