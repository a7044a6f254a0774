"""OTA noise and common-mode gain of the model bench"""

import math

import pytest

import benchdeck
import benchrun
import commonmode
import modelbench

ESTIMATE = {"outputs": (0.501, 0.499), "cs1": 1e-12, "unity": 2.5e6, "unity_bounded": False, "ktc": 16e-6 ** 2,
            "baseband": 20e-6 ** 2, "folded": 15e-6 ** 2,
            "shares": {"input_pair": 60.0, "pmos_loads": 40.0}, "total": math.sqrt(16e-6 ** 2 + 25e-6 ** 2)}


@pytest.fixture
def corner(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_ota_noise_leaves_ktc_out(corner, monkeypatch):
    monkeypatch.setattr(benchdeck, "noise_estimate_run", lambda folder, bounded_unity=False: dict(ESTIMATE))
    sample, inband = modelbench.ota_noise(corner)
    print(f"modelnoise: 25 uV in band gives {sample * 1e6:.2f} uV a sample")

    # 20 and 15 uV add to 25 uV in band, and 25 uV times sqrt(64) is 200 uV a sample
    assert inband == pytest.approx(25e-6 ** 2, rel=1e-12)
    assert sample == pytest.approx(200e-6, rel=1e-12)


def test_ota_noise_of_an_ota_without_gain_says_so(corner, monkeypatch, capsys):
    monkeypatch.setattr(benchdeck, "noise_estimate_run",
                        lambda folder, bounded_unity=False: {**ESTIMATE, "unity": 10.0, "unity_bounded": bounded_unity})
    sample, _ = modelbench.ota_noise(corner)
    assert sample == pytest.approx(200e-6, rel=1e-12)
    assert "below 1 from 10 Hz" in capsys.readouterr().out


def test_ota_noise_refuses_a_garbled_estimate(corner, monkeypatch):
    monkeypatch.setattr(benchdeck, "noise_estimate_run", lambda folder, bounded_unity=False: {**ESTIMATE, "folded": float("nan")})
    with pytest.raises(ValueError):
        modelbench.ota_noise(corner)
    monkeypatch.setattr(benchdeck, "noise_estimate_run", lambda folder, bounded_unity=False: {**ESTIMATE, "baseband": -1e-12})
    with pytest.raises(ValueError):
        modelbench.ota_noise(corner)


def test_noise_bench_prints_its_figures(corner, monkeypatch, capsys):
    monkeypatch.setattr(benchdeck, "noise_estimate_run", lambda folder, bounded_unity=False: dict(ESTIMATE))
    benchrun.run_noise(corner)
    printed = capsys.readouterr().out.splitlines()
    assert "ktc_uv = 16" in printed
    assert "ota_baseband_uv = 20" in printed
    assert "ota_white_folded_uv = 15" in printed
    assert "inband_uv = 29.6816" in printed
    assert "share_input_pair_pct = 60" in printed and "cs1_pf = 1" in printed


def test_commonmode_gain_takes_the_lowest(corner, monkeypatch):
    gains = {"0.30": 44.0, "0.32": 47.0, "0.55": 49.0, "0.78": 46.0, "0.80": 38.5}
    records = {level: {"summing_v": 1.1 - float(level), "gain_db": gain, "offset_fs": 0.001}
               for level, gain in gains.items()}
    monkeypatch.setattr(modelbench, "bench_deck", lambda path, title: "deck")
    monkeypatch.setattr(benchdeck, "simulate", lambda folder, name, text: "")
    monkeypatch.setattr(commonmode, "record_figures", lambda folder: (records, []))
    assert modelbench.commonmode_gain(corner) == ("0.80", 38.5)

    monkeypatch.setattr(commonmode, "record_figures", lambda folder: ({"0.55": records["0.55"]}, ["0.30"]))
    with pytest.raises(SystemExit, match="no gain at 0.30 V"):
        modelbench.commonmode_gain(corner)

    # a level whose integrator gave no gain stops the run, since its worst gain is unknown
    dead = {**records, "0.32": {"summing_v": 0.76, "summing_rise_v": 0.02}}
    monkeypatch.setattr(commonmode, "record_figures", lambda folder: (dead, []))
    with pytest.raises(SystemExit, match="no gain at 0.32 V"):
        modelbench.commonmode_gain(corner)


def test_model_bench_refuses_an_unknown_mode(corner, monkeypatch):
    monkeypatch.setattr("sys.argv", ["modelbench.py", "noise"])
    with pytest.raises(SystemExit, match="usage"):
        modelbench.main()
