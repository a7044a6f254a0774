"""Open integrators and holds of the loop benches"""

import pytest

import loopbench


@pytest.fixture
def integrator(tmp_path, monkeypatch):
    spice = tmp_path / "spice"
    spice.mkdir()
    monkeypatch.setattr(loopbench.benchdeck, "ROOT", tmp_path)
    return spice


def test_open_level_brings_out_the_loop_nodes(integrator):
    (integrator / "integ.sp").write_text(
        "* test integrator\n.subckt integ inp inn outp outn ibias vdd vss\n\n"
        "xci xp outp cap_cmim w=10u l=10u\n"
        "xota xn xp outp outn cmfb ibias vdd vss ota\n"
        "xcm outp outn cmfb vdd vss cmfb\n.ends integ\n")
    text = loopbench.open_level("integ", "xw outp vss cparasitic c=1f")
    print(text)
    assert text.startswith(".subckt integ_open inp inn outp outn ibias vdd vss\n+ gn gp xn xp cmo cmfb")
    assert "xota gn gp outp outn cmo ibias vdd vss ota" in text
    assert "xcm outp outn cmfb vdd vss cmfb" in text
    assert "xw outp vss cparasitic c=1f" in text
    assert text.rstrip().endswith(".ends integ_open")


def test_open_level_without_the_amplifier_line_fails(integrator):
    (integrator / "integ.sp").write_text(".subckt integ a b\n\nxota a b c ota\n.ends integ\n")
    with pytest.raises(SystemExit, match="no 'xota xn xp"):
        loopbench.open_level("integ")


def test_open_level_of_a_missing_subcircuit_fails(integrator):
    (integrator / "integ.sp").write_text("* nothing here\n")
    with pytest.raises(SystemExit, match="no subcircuit integ"):
        loopbench.open_level("integ")


def test_holds_close_only_the_named_nodes():
    lines = loopbench.hold_lines({"xn1": 0.55, "gcm1": 1.5, "gcm2": 0.25}, {"xn1", "gcm1"})
    print("\n".join(lines))
    assert lines == ["xhold0 xn1 hold value=0.55 r=1", "xhold1 gcm1 hold value=1.5 r=1",
                     "xhold2 gcm2 hold value=0.25 r=1e+12"]


def test_cmfb_holds_servo_their_own_integrator():
    lines = loopbench.hold_lines({"cmfb1": 0.31, "cmfb2": 0.29, "xn1": 0.55}, {"cmfb1", "cmfb2", "xn1"},
                                 {"cmfb1": 0.50, "cmfb2": 0.49})
    print("\n".join(lines))
    assert lines[0] == "xhold0 cmfb1 v1p v1n cmhold value=0.31 target=0.5 r=1"
    assert lines[1] == "xhold1 cmfb2 v2p v2n cmhold value=0.29 target=0.49 r=1"
    assert lines[2] == "xhold2 xn1 hold value=0.55 r=1"


def fake_ngspice(monkeypatch, outcomes):
    """benchdeck.simulate replaced by a list of outcomes: None runs, a string stops with it."""
    runs = []

    def simulate(folder, name, text):
        runs.append((name, text))
        outcome = outcomes[len(runs) - 1]
        if outcome is not None:
            raise SystemExit(f"benchdeck: ngspice failed in {name}: {outcome}")
        return ""

    monkeypatch.setattr(loopbench.benchdeck, "simulate", simulate)
    monkeypatch.setattr(loopbench.benchdeck, "deck", lambda title, body, control: "\n".join(control))
    return runs


def test_settle_run_that_ends_is_not_rerun(tmp_path, monkeypatch):
    runs = fake_ngspice(monkeypatch, [None])
    assert loopbench.settle_run(tmp_path, "body", "v1p") == "settle"
    assert [name for name, _ in runs] == ["settle"]
    assert "rshunt" not in runs[0][1]


def test_settle_run_stopped_by_the_timestep_is_run_once_with_a_shunt(tmp_path, monkeypatch):
    runs = fake_ngspice(monkeypatch, ["doAnalyses: TRAN:  Timestep too small; time = 1.7e-05", None])
    assert loopbench.settle_run(tmp_path, "body", "v1p") == "settle_rshunt"
    assert [name for name, _ in runs] == ["settle", "settle_rshunt"]
    assert "option abstol=1e-13 rshunt=1e12" in runs[1][1]
    assert "write settle_rshunt.raw v1p" in runs[1][1]


def test_settle_run_that_stops_twice_fails(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, ["Timestep too small", "Timestep too small"])
    with pytest.raises(SystemExit, match="settle_rshunt"):
        loopbench.settle_run(tmp_path, "body", "v1p")


def test_settle_run_with_another_error_is_not_rerun(tmp_path, monkeypatch):
    runs = fake_ngspice(monkeypatch, ["Error: no such model"])
    with pytest.raises(SystemExit, match="no such model"):
        loopbench.settle_run(tmp_path, "body", "v1p")
    assert len(runs) == 1
