"""Real-number loop model tests (Icarus)"""

import numpy as np
import pytest

import model
from bitstream import ideal_loop
from sndr import coherent_frequency, sndr_db

FS = 64e3
VREF = 0.5


def reference_loop(inputs, gain1_db, gain2_db, parasitic1, parasitic2, offset_mv, v1=0.0, v2=0.0):
    """The loop equations of the model in numpy, without noise, in volts."""
    def coefficients(gain_db, switched, parasitic):
        gain = 10 ** (gain_db / 20)
        denominator = 1 + (1 + switched + parasitic) / gain
        return (1 + (1 + parasitic) / gain) / denominator, 1 / denominator

    leak1, error1 = coefficients(gain1_db, 0.25, parasitic1)
    leak2, error2 = coefficients(gain2_db, 0.75, parasitic2)
    bits = []
    for x in inputs:
        y = VREF if v2 - offset_mv * 1e-3 >= 0 else -VREF
        bits.append(1 if y > 0 else -1)
        v1, v2 = leak1 * v1 + error1 * 0.25 * (x - y), leak2 * v2 + error2 * (0.5 * v1 - 0.25 * y)
    return np.array(bits)


def test_ideal_sqnr(tmp_path):
    frequency = coherent_frequency(200.0, 65536)
    bits = model.run(tmp_path, 65536, amplitude=0.5, frequency=frequency)
    figure = sndr_db(bits, frequency)
    print(f"ideal model, {frequency:.3f} Hz at -6 dBFS over 65,536 cycles: SQNR {figure:.2f} dB")
    assert 69 < figure < 72
    assert (tmp_path / "bits.txt").read_text().count("\n") == 65536


@pytest.mark.parametrize("level", [0.4, -0.4])
def test_dc_density(tmp_path, level):
    bits = model.run(tmp_path, 4096, dc=level)
    print(f"dc {level:+.1f} of full scale: density {bits.mean():+.5f}")
    assert bits.mean() == pytest.approx(level, abs=0.002)
    expected, _, _ = ideal_loop(np.full(4096, level))
    assert np.array_equal(bits, expected)


def test_start_state_reproduced(tmp_path):
    settings = dict(dc=0.3, seed=7, ktc_uv=300.0, gain1_db=45.0, gain2_db=45.0, v1_start=0.12, v2_start=-0.07)
    first = model.run(tmp_path / "first", 256, **settings)
    again = model.run(tmp_path / "again", 256, **settings)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, model.run(tmp_path / "seed", 256, **{**settings, "seed": 8}))
    assert not np.array_equal(first, model.run(tmp_path / "start", 256, **{**settings, "v1_start": -0.12}))

    # an ideal run from the same state follows the ideal loop, whose levels are in full scale
    ideal = model.run(tmp_path / "ideal", 256, dc=0.3, v1_start=0.12, v2_start=-0.07)
    expected, _, _ = ideal_loop(np.full(256, 0.3), v1=0.12 / VREF, v2=-0.07 / VREF)
    assert np.array_equal(ideal, expected)


def test_leakage_gain_error_and_offset_follow_the_equations(tmp_path):
    settings = dict(gain1_db=30.0, gain2_db=20.0, parasitic1=0.3, parasitic2=1.2, offset_mv=6.0)
    bits = model.run(tmp_path, 512, dc=0.37, **settings)
    expected = reference_loop(np.full(512, 0.37 * VREF), **settings)
    assert np.array_equal(bits, expected)
    swapped = reference_loop(np.full(512, 0.37 * VREF), **{**settings, "offset_mv": -6.0})
    assert not np.array_equal(bits, swapped)


def test_low_gain_degrades_sndr(tmp_path):
    frequency = coherent_frequency(200.0, 16384)
    figures = {}
    for gain_db in (60.0, 10.0):
        bits = model.run(tmp_path / f"gain{gain_db:g}", 16384, amplitude=0.5, frequency=frequency,
                         gain1_db=gain_db, gain2_db=gain_db, parasitic1=0.25, parasitic2=1.3)
        figures[gain_db] = sndr_db(bits, frequency)
        print(f"OTA gain {gain_db:g} dB: SNDR {figures[gain_db]:.2f} dB")
    assert figures[60.0] > 66
    assert figures[10.0] < 56


def test_density_difference(tmp_path):
    density, difference = model.density_difference(tmp_path, 0.41, 0.4, 0.05, -0.02)
    assert density == pytest.approx(0.4, abs=0.02)
    assert difference == pytest.approx(abs(density - 0.41))
    _, other = model.density_difference(tmp_path, 0.39, 0.4, 0.05, -0.02)
    assert other == pytest.approx(abs(density - 0.39))
    with pytest.raises(model.ModelError, match="between -1 and \\+1"):
        model.density_difference(tmp_path, float("nan"), 0.4, 0.0, 0.0)


def test_missing_iverilog(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(model.ModelError, match="iverilog"):
        model.run(tmp_path, 16)


def test_garbled_runs_refused(tmp_path):
    with pytest.raises(model.ModelError, match="at least 1"):
        model.run(tmp_path, 0)
    with pytest.raises(model.ModelError, match="gain1_db is nan"):
        model.run(tmp_path, 16, gain1_db=float("nan"))

    (tmp_path / "short.txt").write_text("0\n1\n")
    with pytest.raises(model.ModelError, match="holds 2 bits, 3 were run"):
        model.read_bits(tmp_path / "short.txt", 3)
    (tmp_path / "garbled.txt").write_text("0\n1\nx\n")
    with pytest.raises(model.ModelError, match="line 3 reads 'x'"):
        model.read_bits(tmp_path / "garbled.txt", 3)
    with pytest.raises(model.ModelError, match="no bit file"):
        model.read_bits(tmp_path / "none.txt", 3)


def test_compile_error_reported(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module dumsd2_model_run; wire x = ; endmodule\n")
    monkeypatch.setattr(model, "SOURCES", [broken])
    with pytest.raises(model.ModelError, match="iverilog failed"):
        model.run(tmp_path, 16)


def test_ktc_sample():
    import modelbench

    assert modelbench.ktc_sample(1e-12, 27.0) * 1e6 == pytest.approx(128.75, abs=0.05)
    assert modelbench.ktc_sample(4e-12, 27.0) == pytest.approx(modelbench.ktc_sample(1e-12, 27.0) / 2)
    assert modelbench.ktc_sample(1e-12, 70.0) / 8 * 1e6 == pytest.approx(17.2, abs=0.05)
    for capacitance, temp_c in ((0.0, 27.0), (float("nan"), 27.0), (1e-12, float("nan"))):
        with pytest.raises(ValueError, match="kT/C"):
            modelbench.ktc_sample(capacitance, temp_c)


def test_block_figures_parsed_by_name():
    import modelbench

    log = "gain_ota1_phi1_db = 12\ngain_ota1_phi2_db = 49.22\n  gain_ota2_phi2_db = 50.2 \n"
    assert modelbench.figure(log, "gain_ota1_phi2_db", "the ota bench") == pytest.approx(49.22)
    assert modelbench.figure(log, "gain_ota2_phi2_db", "the ota bench") == pytest.approx(50.2)
    with pytest.raises(SystemExit, match="printed no 'offset_mv = ...' line"):
        modelbench.figure(log, "offset_mv", "the comparator deck")
    with pytest.raises(SystemExit, match="not a number"):
        modelbench.figure("offset_mv = abc\n", "offset_mv", "the comparator deck")
    with pytest.raises(SystemExit, match="nan"):
        modelbench.figure("offset_mv = nan\n", "offset_mv", "the comparator deck")
    assert modelbench.spice_value("10f") == pytest.approx(1e-14)
    assert modelbench.spice_value("0.4p") == pytest.approx(4e-13)
    with pytest.raises(SystemExit, match="SPICE value"):
        modelbench.spice_value("10 fF")


def test_ota_bench_failures():
    import modelbench

    gains = "gain_ota1_phi1_db = 3\ngain_ota1_phi2_db = -9.2\ngain_ota2_phi2_db = 9.7\ndc_gain_db = -9.2\n"
    assert modelbench.ota_run_gains(gains, 0) == {"ota1_gain_db": -9.2, "ota2_gain_db": 9.7}

    # a loop without a unity crossing fails only the margins, after every gain was printed
    no_crossing = gains + "ValueError: |T| does not fall through 1 between 10 and 1e+08 Hz\n"
    assert modelbench.ota_run_gains(no_crossing, 1)["ota2_gain_db"] == pytest.approx(9.7)
    with pytest.raises(SystemExit, match="the ota bench failed"):
        modelbench.ota_run_gains("gain_ota1_phi2_db = 49\nbenchrun: ngspice failed in settle\n", 1)
    with pytest.raises(SystemExit, match="the ota bench failed"):
        modelbench.ota_run_gains(gains + "benchrun: ngspice failed in ac_phi2\n", 1)
    with pytest.raises(SystemExit, match="printed no 'gain_ota2_phi2_db = ...' line"):
        modelbench.ota_run_gains("gain_ota1_phi2_db = 49\ndc_gain_db = 49\n", 0)


def test_bench_deck_takes_the_corner(tmp_path, monkeypatch):
    import modelbench

    (tmp_path / "benches").mkdir()
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice/level.sp").write_text(".subckt level a b\n.ends level\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ota inp inn outp outn cmfb ibias vdd vss\n.ends ota\n")
    deck = tmp_path / "benches/deck.sp"
    deck.write_text("\n".join([
        "deck title", ".include ../spice/level.sp", ".include ../spice/ota.sp", ".lib models.lib tt",
        ".param vdd=1.0 vrefp=0.8 vrefn=0.3", ".param tclk=15.625u vdd=2", "+ vrefn=0.1 keep={vdd/2}",
        "vsup vdd 0 {vdd}", ".end"]))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    lines = modelbench.bench_deck(deck, "title").splitlines()
    assert lines[:4] == ["* title", f'.include "{tmp_path / "header.spice"}"', f'.include "{netlist}"',
                         f'.include "{tmp_path / "spice/level.sp"}"']
    assert lines[4:] == [".param tclk=15.625u", ".param keep={vdd/2}", "vsup vdd 0 {vdd}", ".end"]

    deck.write_text("deck title\n.include ../spice/missing.sp\n.end\n")
    with pytest.raises(SystemExit, match="missing.sp, which is not in the tree"):
        modelbench.bench_deck(deck, "title")
