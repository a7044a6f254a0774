"""Input common-mode figure tests"""

import numpy as np
import pytest

import benchdeck
import benchpost
import commonmode
from commonmode import CommonModeError, RecordError, charge_offset_fs, dc_gain_db, figures, phase2_samples, worst_gain

PERIOD = commonmode.CLOCK_PERIOD
CYCLES = commonmode.SETTLE_CYCLES + commonmode.MEASURE_CYCLES


def toggled_output(cycles, drift, start=0.01):
    """Differential output of an integrator whose references toggle each cycle, plus a drift a cycle."""
    index = np.arange(cycles)
    return start + 0.125 * (index % 2) + drift * index


def record(gain=316.2, drift=2.5e-3, level=0.6, offset=1e-3, phase1_value=0.3):
    """Waves of the deck with a known gain, drift and level: phase 2 settles, phase 1 holds phase1_value."""
    output = toggled_output(CYCLES + 1, drift)
    time, v1, xp, xn = [], [], [], []
    for cycle in range(CYCLES):
        for start, stop, value in ((0, 0.5, phase1_value), (0.5, 1.0, output[cycle])):
            for fraction in (start + 0.01, stop - 0.001):
                time.append((cycle + fraction) * PERIOD)
                v1.append(value)
                difference = offset - value / gain
                xp.append(level + difference / 2)
                xn.append(level - difference / 2)
    v1 = np.array(v1)
    return {"time": np.array(time), "v1p": 0.5 + v1 / 2, "v1n": 0.5 - v1 / 2,
            "xint1.xp": np.array(xp), "xint1.xn": np.array(xn)}


def test_gain_of_known_virtual_ground_error():
    output = toggled_output(9, 2.5e-3)
    for gain_db in (40.0, 49.2, 60.0):
        summing = 2e-3 - output / 10 ** (gain_db / 20)
        found = dc_gain_db(output, summing)
        print(f"commonmode: gain {gain_db} dB read as {found:.4f} dB")
        assert found == pytest.approx(gain_db, abs=0.01)


def test_gain_refuses_wrong_sign_and_flat_output():
    output = toggled_output(9, 0.0)
    with pytest.raises(CommonModeError, match="slope"):
        dc_gain_db(output, output / 300)
    with pytest.raises(CommonModeError, match="spreads"):
        dc_gain_db(np.full(9, 0.1) + np.arange(9) * 1e-3, np.zeros(9))


def test_gain_refuses_short_or_garbled_samples():
    output = toggled_output(9, 0.0)
    with pytest.raises(CommonModeError):
        dc_gain_db(output[:2], -output[:2] / 300)
    with pytest.raises(CommonModeError):
        dc_gain_db(output, -output[:8] / 300)
    garbled = -output / 300
    garbled[4] = np.nan
    with pytest.raises(CommonModeError, match="nan"):
        dc_gain_db(output, garbled)


@pytest.mark.parametrize("offset_volts", [4e-3, -4e-3])
def test_charge_offset_less_the_input(offset_volts):
    # one cycle adds a quarter of input plus offset, 10 mV of input being 0.02 of full scale
    drift = 0.25 * (10e-3 + offset_volts)
    found = charge_offset_fs(toggled_output(9, drift), 8)
    print(f"commonmode: offset {offset_volts * 1e3:+.0f} mV read as {found:.5f} of full scale")
    assert found == pytest.approx(0.008, abs=1e-6)


def test_charge_offset_refuses_dead_integrator_and_odd_cycles():
    with pytest.raises(CommonModeError, match="reference step"):
        charge_offset_fs(np.linspace(0, 0.02, 9), 8)
    with pytest.raises(CommonModeError, match="even"):
        charge_offset_fs(toggled_output(8, 0.0), 7)
    with pytest.raises(CommonModeError, match="even"):
        charge_offset_fs(toggled_output(8, 0.0), 8)


def test_record_figures_read_at_phase2_ends():
    found, reasons = figures(record())
    print(f"commonmode: synthetic record gives {found}")
    assert reasons == []
    assert found["summing_v"] == pytest.approx(0.6, abs=1e-9)
    assert found["summing_rise_v"] == pytest.approx(0.0, abs=1e-9)
    assert found["gain_db"] == pytest.approx(20 * np.log10(316.2), abs=0.01)
    assert found["offset_fs"] == pytest.approx(0.0, abs=1e-9)

    # phase-1 values that differ would show if the wrong half of the cycle were read
    output, _, _ = phase2_samples(record(phase1_value=-0.3))
    assert output[0] == pytest.approx(toggled_output(CYCLES + 1, 2.5e-3)[commonmode.SETTLE_CYCLES - 1])


def test_summing_level_read_at_the_last_sample():
    waves = record()
    waves["xint1.xp"] = waves["xint1.xp"] + 0.01 * waves["time"] / PERIOD
    waves["xint1.xn"] = waves["xint1.xn"] + 0.01 * waves["time"] / PERIOD
    found, _ = figures(waves)

    # the level climbs 10 mV a cycle, so the last sample sits near 0.6 + 0.2 V
    last = (CYCLES * PERIOD - commonmode.SAMPLE_MARGIN) / PERIOD
    assert found["summing_v"] == pytest.approx(0.6 + 0.01 * last, abs=1e-6)
    assert found["summing_rise_v"] == pytest.approx(0.01 * commonmode.MEASURE_CYCLES, abs=1e-6)


def test_record_missing_vector_or_short_fails():
    waves = record()
    del waves["xint1.xn"]
    with pytest.raises(RecordError, match="xint1.xn"):
        figures(waves)
    waves = record()
    short = waves["time"] < (CYCLES - 1) * PERIOD
    with pytest.raises(RecordError, match="outside"):
        figures({name: values[short] for name, values in waves.items()})


def test_dead_integrator_gives_level_but_no_gain_or_offset():
    waves = record()
    stuck = 0.5 + 0.02 * np.sin(waves["time"] / PERIOD)
    waves["v1p"], waves["v1n"] = stuck, np.full_like(stuck, 0.5)
    found, reasons = figures(waves)
    print(f"commonmode: stuck integrator gives {found} and {reasons}")
    assert set(found) == {"summing_v", "summing_rise_v"}
    assert len(reasons) == 2 and reasons[0].startswith("gain_db") and reasons[1].startswith("offset_fs")


def test_worst_gain_in_either_order():
    assert worst_gain({"0.30": 45.0, "0.80": 38.0}) == ("0.80", 38.0)
    assert worst_gain({"0.80": 38.0, "0.30": 45.0}) == ("0.80", 38.0)
    assert worst_gain({"0.30": 38.0, "0.80": 45.0}) == ("0.30", 38.0)
    with pytest.raises(CommonModeError):
        worst_gain({})
    with pytest.raises(CommonModeError, match="nan"):
        worst_gain({"0.30": float("nan"), "0.80": 45.0})


def test_figure_tags():
    assert [commonmode.figure_tag(level) for level in commonmode.LEVELS] == [
        "cm300", "cm320", "cm550", "cm780", "cm800"]


def test_post_prints_every_level(tmp_path, monkeypatch, capsys):
    for level in commonmode.LEVELS:
        (tmp_path / commonmode.record_name(level)).write_text("raw")
    monkeypatch.setattr(benchdeck, "vectors", lambda path, prefix="": record())
    benchpost.post_commonmode(tmp_path)
    printed = capsys.readouterr().out
    assert printed.count("_gain_db = ") == 5
    assert "cm800_offset_fs = " in printed and "cm300_summing_v = 0.6" in printed


def test_post_leaves_out_refused_figures(tmp_path, monkeypatch, capsys):
    for level in commonmode.LEVELS:
        (tmp_path / commonmode.record_name(level)).write_text("raw")
    dead = record()
    dead["v1p"] = np.full_like(dead["time"], 0.5)
    dead["v1n"] = np.full_like(dead["time"], 0.5)
    monkeypatch.setattr(benchdeck, "vectors", lambda path, prefix="": dead if "0.30" in path.name else record())
    benchpost.post_commonmode(tmp_path)
    captured = capsys.readouterr()
    assert "cm300_summing_v = " in captured.out and "cm300_gain_db" not in captured.out
    assert "cm300_offset_fs" not in captured.out and captured.out.count("_gain_db = ") == 4
    assert "input common mode 0.30 V, no gain_db" in captured.err


def test_post_fails_on_missing_or_garbled_record(tmp_path, capsys):
    (tmp_path / commonmode.record_name("0.55")).write_text("not a raw file\n")
    with pytest.raises(SystemExit, match="0.30, 0.32, 0.55, 0.78, 0.80"):
        benchpost.post_commonmode(tmp_path)
    assert "_gain_db" not in capsys.readouterr().out
