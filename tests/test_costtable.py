"""Cost table of ngspice runs"""

import pytest

import costtable

RUN = """Transient iterations = {iterations}
Transient timepoints = {total}
Accepted timepoints = {points}
Rejected timepoints = {rejected}
Total analysis time (seconds) = {cpu}
"""


def write(folder, bench, where, name, *runs):
    path = folder / "spec" / bench / where
    path.mkdir(parents=True, exist_ok=True)
    text = "".join(RUN.format(iterations=i, total=p + r, points=p, rejected=r, cpu=c) for i, p, r, c in runs)
    (path / name).write_text("Circuit: dumsd2\n" + text)


def test_two_transients_of_one_deck_in_order(tmp_path):
    write(tmp_path, "psrr", "typical_sample_1", "run.log", (1000, 300, 20, 12.5), (2000, 500, 40, 30.0))
    rows = costtable.collect(tmp_path)
    print(rows)
    assert [(run, cost["cpu_s"], cost["points"]) for _, _, run, cost in rows] == [("run", 12.5, 300), ("run 2", 30.0, 500)]


def test_command_and_post_logs_are_left_out(tmp_path):
    write(tmp_path, "density", "typical_dc_input_0.4", "density.log", (10, 5, 1, 2.0))
    write(tmp_path, "density", "typical_dc_input_0.4", "command.log", (99, 99, 9, 99.0))
    rows = costtable.collect(tmp_path)
    assert [(bench, run) for bench, _, run, _ in rows] == [("density", "density")]


def test_a_log_that_lost_a_statistic_fails(tmp_path):
    text = RUN.format(iterations=10, total=6, points=5, rejected=1, cpu=2.0).replace("Rejected timepoints = 1\n", "")
    with pytest.raises(ValueError, match="not every statistic"):
        costtable.run_costs(text)


def test_an_empty_folder_fails(tmp_path):
    with pytest.raises(SystemExit, match="no transient statistics"):
        costtable.collect(tmp_path)
