"""Report parsers of the decimator's flow bench"""

import pathlib

import pytest

import flowbench

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_route_log_gives_the_last_count_before_completion():
    assert flowbench.route_violations(case("flow_route.txt")) == (0, 0)


def test_route_log_count_left_over_is_not_the_first_or_largest():
    text = case("flow_route.txt").replace("Number of violations = 0.", "Number of violations = 3.")
    text = text.replace("[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\nDesign",
                        "[INFO ANT-0002] Found 2 net violations.\n[INFO ANT-0001] Found 2 pin violations.\nDesign")
    assert flowbench.route_violations(text) == (3, 2)


def test_route_log_after_an_antenna_reroute_reads_the_second_run():
    text = case("flow_route.txt")
    rerun = text.replace("Number of violations = 0.", "Number of violations = 4.")
    assert flowbench.route_violations(rerun + text) == (0, 0)
    assert flowbench.route_violations(text + rerun) == (4, 0)


def test_timing_report_known_answer():
    assert flowbench.corner_slacks(case("flow_sta_slow.rpt"), "slow") == (73.1118, 0.4011)
    assert flowbench.corner_slacks(case("flow_sta_fast.rpt"), "fast") == (77.1385, 0.1671)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_unequal_corners_in_both_orders(order):
    reports = {"slow": case("flow_sta_slow.rpt"), "fast": case("flow_sta_fast.rpt")}
    setup, hold = flowbench.worst_slacks({corner: reports[corner] for corner in order})
    assert setup == ("slow", 73.1118)
    assert hold == ("fast", 0.1671)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_negative_slack_is_a_figure_and_the_worst(order):
    reports = {"slow": case("flow_sta_slow.rpt").replace("worst slack min 0.4011", "worst slack min -0.0250"),
               "fast": case("flow_sta_fast.rpt").replace("worst slack max 77.1385", "worst slack max -1.5000")}
    setup, hold = flowbench.worst_slacks({corner: reports[corner] for corner in order})
    assert setup == ("fast", -1.5)
    assert hold == ("slow", -0.025)


def test_missing_report_fails(tmp_path):
    with pytest.raises(ValueError, match="no report"):
        flowbench.read(tmp_path / "sta_slow.rpt")


def test_route_log_cut_before_completion_fails():
    text = case("flow_route.txt").split("[INFO DRT-0198]")[0]
    with pytest.raises(ValueError, match="completed"):
        flowbench.route_violations(text)


def test_route_log_without_antenna_check_fails():
    text = case("flow_route.txt").replace("[INFO ANT-0002]", "[INFO ANT-0000]")
    with pytest.raises(ValueError, match="antenna"):
        flowbench.route_violations(text)


@pytest.mark.parametrize("before, after, message", [
    ("worst slack min 0.1671", "worst slack min INF", "no path was timed"),
    ("worst slack max 77.1385", "worst slack max 77.13.85", "77.13.85"),
    ("worst slack min 0.1671\n", "", "hold slack"),
    ("corner fast", "corner slow", "not of the fast corner"),
    ("checks begin\n", "", "checks section"),
    ("checks end", "Warning: There are 147 unclocked register/latch pins.\nchecks end", "unclocked"),
    ("Startpoint: bit_in", "Warning: net clk not found\nStartpoint: bit_in", "not found"),
    ("worst slack max 77.1385", "worst slack max 77.1385\nworst slack max 77.1385", "twice"),
])
def test_garbled_timing_report_fails(before, after, message):
    text = case("flow_sta_fast.rpt")
    assert before in text
    with pytest.raises(ValueError, match=message):
        flowbench.corner_slacks(text.replace(before, after), "fast")


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        flowbench.main()
