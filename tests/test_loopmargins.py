"""Phase margins of the loop benches"""

import numpy as np
import pytest

import loopbench


def two_pole_loop(gain, first, second, freq):
    """T = A0 / ((1 + s/p1)(1 + s/p2)), whose closed loop is T/(1+T)."""
    s = 1j * freq
    return gain / ((1 + s / first) * (1 + s / second))


def write_loop(path, gain, first, second):
    freq = np.logspace(1, 9, 401)
    loop = two_pole_loop(gain, first, second, freq)
    np.savetxt(path, np.column_stack([freq, loop.real, loop.imag]))


def analytic_margin(gain, first, second):
    freq = np.logspace(1, 10, 200001)
    loop = two_pole_loop(gain, first, second, freq)
    index = np.argmin(abs(abs(loop) - 1))
    return 180 + np.degrees(np.angle(loop[index]))


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_of_two_loops_in_both_orders(tmp_path, capsys, order):
    write_loop(tmp_path / f"loop_{order[0]}.txt", 1000, 1e3, 1e6)
    write_loop(tmp_path / f"loop_{order[1]}.txt", 1000, 1e3, 3e6)
    loopbench.post_loops(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    worst = float(printed["phase_margin_deg"])
    assert worst == pytest.approx(analytic_margin(1000, 1e3, 1e6), abs=0.5)
    assert worst < float(printed[f"margin_{order[1]}_deg"]) - 10


def test_missing_loop_files_fail(tmp_path):
    with pytest.raises(SystemExit, match="no loop_"):
        loopbench.post_loops(tmp_path)


def test_garbled_loop_file_fails(tmp_path):
    np.savetxt(tmp_path / "loop_x.txt", np.ones((5, 2)))
    with pytest.raises(SystemExit, match="columns"):
        loopbench.post_loops(tmp_path)


def test_sweep_below_the_hold_resonances_is_left_out(tmp_path, capsys):
    freq = np.logspace(1, 9, 401)
    loop = two_pole_loop(1000, 1e3, 1e6, freq)
    loop[freq < 50e3] *= -1
    np.savetxt(tmp_path / "loop_held.txt", np.column_stack([freq, loop.real, loop.imag]))
    loopbench.post_loops(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["phase_margin_deg"]) == pytest.approx(analytic_margin(1000, 1e3, 1e6), abs=0.5)
