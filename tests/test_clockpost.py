"""Clock edge and power-up measurement tests"""

import numpy as np
import pytest

import clockpost
from clockpost import (ClockError, break_before_make, bottom_plate, charge_loss, crossings, defined_supply,
                       generator_probes, non_overlap, overdrive, subcircuit_nodes)
from rawfile import RawFileError

VDD = 1.0
EDGE = 2e-9
PERIOD = clockpost.CLOCK_PERIOD
STEP = 0.1e-9


def line(time, pulses, low=0.0, high=VDD, edge=EDGE):
    """A line that passes VDD/2 at each (rise, fall) instant, with linear edges."""
    share = (VDD / 2 - low) / (high - low)
    points, levels = [time[0]], [low]
    for rise, fall in pulses:
        points += [rise - edge * share, rise + edge * (1 - share), fall - edge * (1 - share), fall + edge * share]
        levels += [low, high, high, low]
    points.append(time[-1])
    levels.append(low)
    return np.interp(time, points, levels)


def inverse(time, pulses, **options):
    return VDD - line(time, pulses, **options)


def fine_time(stop, start=0.0):
    return np.arange(start, stop, STEP)


def test_crossings_find_both_directions():
    time = fine_time(1e-6)
    wave = line(time, [(200e-9, 700e-9)])
    assert crossings(time, wave, VDD / 2, True) == pytest.approx([200e-9], abs=1e-12)
    assert crossings(time, wave, VDD / 2, False) == pytest.approx([700e-9], abs=1e-12)


def test_crossings_refuse_garbled_records():
    time = fine_time(1e-6)
    with pytest.raises(ClockError):
        crossings(time, line(time, [(2e-7, 7e-7)])[:-1], 0.5, True)
    with pytest.raises(ClockError):
        crossings(time[::-1], line(time, [(2e-7, 7e-7)]), 0.5, True)
    wave = line(time, [(2e-7, 7e-7)])
    wave[5] = np.nan
    with pytest.raises(ClockError):
        crossings(time, wave, 0.5, True)


def test_break_before_make_gives_both_gaps():
    time = fine_time(2e-6)
    phase = line(time, [(500e-9, 1500e-9)])
    complement = inverse(time, [(497e-9, 1505e-9)])
    on, off = break_before_make(time, phase, complement, VDD / 2, 0, 2e-6)
    assert on == pytest.approx([3e-9], abs=1e-12)
    assert off == pytest.approx([5e-9], abs=1e-12)


def test_break_before_make_turns_negative_on_a_late_complement():
    time = fine_time(2e-6)
    phase = line(time, [(500e-9, 1500e-9)])
    complement = inverse(time, [(504e-9, 1497e-9)])
    on, off = break_before_make(time, phase, complement, VDD / 2, 0, 2e-6)
    assert on == pytest.approx([-4e-9], abs=1e-12)
    assert off == pytest.approx([-3e-9], abs=1e-12)


@pytest.mark.parametrize("gaps", [(2e-9, 4e-9), (4e-9, 2e-9)])
def test_break_before_make_keeps_each_cycle(gaps):
    time = fine_time(4e-6)
    phase = line(time, [(500e-9, 1500e-9), (2500e-9, 3500e-9)])
    complement = inverse(time, [(500e-9 - gaps[0], 1501e-9), (2500e-9 - gaps[1], 3501e-9)])
    on, _ = break_before_make(time, phase, complement, VDD / 2, 0, 4e-6)
    assert on.min() == pytest.approx(2e-9, abs=1e-12)
    assert on == pytest.approx(gaps, abs=1e-12)


@pytest.mark.parametrize("falls", [(480e-9, 485e-9), (485e-9, 480e-9)])
def test_bottom_plate_takes_the_later_line(falls):
    time = fine_time(1e-6)
    delayed = line(time, [(100e-9, 500e-9)])
    lines = [line(time, [(100e-9, fall)], high=1.5) for fall in falls]
    assert bottom_plate(time, delayed, lines, VDD / 2, 0, 1e-6) == pytest.approx([15e-9], abs=1e-12)


def test_bottom_plate_is_negative_when_a_line_falls_late():
    time = fine_time(1e-6)
    delayed = line(time, [(100e-9, 500e-9)])
    lines = [line(time, [(100e-9, 490e-9)]), line(time, [(100e-9, 506e-9)])]
    assert bottom_plate(time, delayed, lines, VDD / 2, 0, 1e-6) == pytest.approx([-6e-9], abs=1e-12)


def test_non_overlap_from_last_fall_to_first_rise():
    time = fine_time(2e-6)
    ending = {"a": line(time, [(100e-9, 1000e-9)]), "b": line(time, [(100e-9, 1010e-9)], high=1.8)}
    starting = {"c": line(time, [(1030e-9, 1900e-9)]), "d": line(time, [(1025e-9, 1900e-9)]),
                "quiet": np.zeros(time.size)}
    gaps = non_overlap(time, ending, starting, VDD / 2, [1000e-9], 400e-9)
    assert gaps == pytest.approx([15e-9], abs=1e-12)

    # swapped roles: a line that rises before the other phase has ended
    starting["d"] = line(time, [(1005e-9, 1900e-9)])
    assert non_overlap(time, ending, starting, VDD / 2, [1000e-9], 400e-9) == pytest.approx([-5e-9], abs=1e-12)


def test_non_overlap_refuses_a_line_held_on():
    time = fine_time(2e-6)
    ending = {"a": line(time, [(100e-9, 1000e-9)]), "held": line(time, [(100e-9, 1900e-9)])}
    starting = {"c": line(time, [(1030e-9, 1900e-9)])}
    with pytest.raises(ClockError, match="held"):
        non_overlap(time, ending, starting, VDD / 2, [1000e-9], 400e-9)


def test_overdrive_sampled_as_the_complement_leaves_its_rail():
    time = fine_time(2e-6)
    complement = inverse(time, [(100e-9, 1000e-9)], edge=10e-9)
    gate = 1.6 - 0.1 * time / 1e-6
    source = np.full(time.size, 0.55)

    # the complement passes 10 % of VDD 4 ns before its mid-swing at 1000 ns
    expected = 1.6 - 0.1 * 0.996 - 0.55
    values = overdrive(time, gate, source, complement, VDD, 500e-9, 2e-6)
    assert values == pytest.approx([expected], abs=1e-6)

    # a source twice as far below halves nothing but moves the figure by the difference
    assert overdrive(time, gate, source - 0.55, complement, VDD, 500e-9, 2e-6) == pytest.approx([expected + 0.55], abs=1e-6)


@pytest.mark.parametrize("lost", [0.1, 0.2])
def test_charge_loss_in_percent(lost):
    time = fine_time(1e-6)
    phase = line(time, [(200e-9, 900e-9)])
    complement = inverse(time, [(198e-9, 902e-9)])
    bottom = np.where(time > 200e-9, 0.55, 0.0)
    top = bottom + np.where(time > 199e-9, 1.0 - lost, 1.0)
    assert charge_loss(time, top, bottom, phase, complement, VDD, 0, 1e-6) == pytest.approx([100 * lost], abs=1e-6)


def test_charge_loss_refuses_an_empty_capacitor():
    time = fine_time(1e-6)
    phase = line(time, [(200e-9, 900e-9)])
    complement = inverse(time, [(198e-9, 902e-9)])
    with pytest.raises(ClockError):
        charge_loss(time, np.zeros(time.size), np.zeros(time.size), phase, complement, VDD, 0, 1e-6)


# whole clock bench on synthetic phases

def clock_waves(cycles=10, late_gate=0.0):
    """Lines of an ideal generator: every gap below, in ns, is what the figures must return."""
    time = np.concatenate([fine_time(start + 200e-9, start) for start in np.arange(2 * cycles + 2) * PERIOD / 2 + PERIOD - 100e-9])
    time = np.union1d(time, np.linspace(0, (cycles + 1) * PERIOD, 20001))
    ns = 1e-9
    starts = PERIOD * (1 + np.arange(cycles))
    ends = starts + PERIOD / 2
    waves = {"time": time}

    def pulses(rise, fall, second=False):
        base = ends if second else starts
        after = starts + PERIOD if second else ends
        return list(zip(base + rise * ns, after + fall * ns))

    # phase 1 and 2 with their complements: on gaps 3 ns, off gaps 2 ns
    waves["xmod.ph1"] = line(time, pulses(20, 1))
    waves["xmod.ph1_b"] = inverse(time, pulses(17, 3))
    waves["xmod.ph1d"] = line(time, pulses(20, 30))
    waves["xmod.ph1d_b"] = inverse(time, pulses(17, 32))
    waves["xmod.ph2"] = line(time, pulses(60, 1, True))
    waves["xmod.ph2_b"] = inverse(time, pulses(57, 3, True))
    waves["xmod.ph2d"] = line(time, pulses(60, 12, True))
    waves["xmod.ph2d_b"] = inverse(time, pulses(57, 14, True))
    waves["xmod.dp"] = line(time, pulses(62, 13, True))
    waves["xmod.dn"] = np.zeros(time.size)

    # gate lines: gcm1 falls 16 ns before ph1d, gb1 18 ns before
    for name, level, phase, rise, fall, second in (("gcm1", 0.55, 1, 22, 14 + late_gate, False), ("gb1", 0.33, 1, 22, 12, False),
                                                   ("gcm2", 0.55, 2, 62, 6, True), ("gb2", 0.33, 2, 62, 5, True),
                                                   ("gcmo", 0.50, 2, 62, 16, True)):
        waves[f"xmod.{name}"] = line(time, pulses(rise, fall, second), high=level + 0.95 * VDD)
    waves["xmod.vcm"] = np.full(time.size, 0.55)
    waves["xmod.vcmo"] = np.full(time.size, 0.50)
    waves["xmod.vbref"] = np.full(time.size, 0.33)

    # bootswitches: gate 0.8 V above its input at the end of phase 1d, capacitor 1 V losing 5 %
    for switch in clockpost.SWITCHES + clockpost.DRIVERS:
        if switch in clockpost.SWITCHES:
            waves[switch["source"]] = np.full(time.size, 0.55)
            waves[switch["gate"]] = line(time, pulses(21, 34), high=0.55 + 0.8 * VDD)
        on = line(time, pulses(25, 34) if switch["phase"].startswith("xmod.ph1") else pulses(65, 14, True)) > VDD / 2
        waves[switch["bottom"]] = np.where(on, 0.55, 0.0)
        waves[switch["top"]] = waves[switch["bottom"]] + np.where(on, 0.95, 1.0)
    return waves


def test_clock_figures_of_a_known_generator():
    figures = clockpost.clock_figures(clock_waves(), VDD, first_edge=PERIOD)
    assert figures["bbm_on_ph1_ns"] == pytest.approx(3, abs=1e-3)
    assert figures["bbm_off_ph1_ns"] == pytest.approx(2, abs=1e-3)
    assert figures["bbm_min_ns"] == pytest.approx(2, abs=1e-3)
    assert figures["bottom_plate_ns"] == pytest.approx(16, abs=1e-3)
    assert figures["bottom_plate_ph2_ns"] == pytest.approx(6, abs=1e-3)

    # phase 1 ends with the bootstrapped gates at 34 ns, phase 2 starts at 60 ns; phase 2 ends
    # with gcmo at 16 ns and phase 1 starts at 20 ns
    assert figures["non_overlap_ns"] == pytest.approx(4, abs=1e-3)
    assert figures["overdrive_input_v"] == pytest.approx(0.8, abs=1e-3)
    assert figures["overdrive_gcm1_v"] == pytest.approx(0.95, abs=1e-3)
    assert figures["overdrive_min_vdd"] == pytest.approx(0.8, abs=1e-3)
    assert figures["charge_loss_pct"] == pytest.approx(5, abs=1e-3)


def test_clock_figures_follow_a_late_gate_line():
    figures = clockpost.clock_figures(clock_waves(late_gate=10), VDD, first_edge=PERIOD)
    assert figures["bottom_plate_ns"] == pytest.approx(6, abs=1e-3)


def test_clock_figures_refuse_a_missing_vector():
    waves = clock_waves()
    del waves["xmod.xint2.xsip.gate"]
    with pytest.raises(ClockError, match="xsip.gate"):
        clockpost.clock_figures(waves, VDD, first_edge=PERIOD)


def test_clock_figures_refuse_a_short_record():
    waves = clock_waves(cycles=6)
    with pytest.raises(ClockError, match="whole cycles"):
        clockpost.clock_figures(waves, VDD, first_edge=PERIOD)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_two_records_in_both_orders(order):
    records = [{"bbm_min_ns": 2.5, "overdrive_min_vdd": 0.81, "charge_loss_pct": 4.0},
               {"bbm_min_ns": 1.5, "overdrive_min_vdd": 0.86, "charge_loss_pct": 9.0}]
    worst = clockpost.worst_figures([records[index] for index in order])
    assert worst == {"bbm_min_ns": 1.5, "overdrive_min_vdd": 0.81, "charge_loss_pct": 9.0}


def test_worst_of_records_refuses_unlike_records():
    with pytest.raises(ClockError):
        clockpost.worst_figures([{"bbm_min_ns": 1.0}, {"non_overlap_ns": 12.0}])
    with pytest.raises(ClockError):
        clockpost.worst_figures([])


def test_garbled_raw_file_fails(tmp_path, monkeypatch):
    (tmp_path / "clock_high.raw").write_text("Title: clock\nDate: today\nPlotname: Transient Analysis\n")
    with pytest.raises(RawFileError):
        clockpost.vectors(tmp_path / "clock_high.raw")
    monkeypatch.setenv("SIGNOFF_VDD", "1.0")
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    with pytest.raises(SystemExit, match="clockpost"):
        clockpost.post_clock(tmp_path)


def test_missing_raw_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.0")
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    with pytest.raises(SystemExit, match="clockpost"):
        clockpost.post_clock(tmp_path)


# power-up

GENERATOR = """* test generator
.subckt clockgen clk ph1 boost1 vdd vss
xa mid clk vdd vdd sg13_lv_pmos w=1u l=1u $ logic unit
xb ph1 mid
+ vss vss sg13_lv_nmos w=1u l=1u
xc boost1 mid cap_cmim w=1u l=1u
xd mid vss cparasitic c=1f
xe ph1 clk stack vss sg13_lv_nmos w=1u l=1u $ series pair
xf stack mid vss vss sg13_lv_nmos w=1u l=1u $ series pair
.ends clockgen
"""
MODULATOR = """* test top
.subckt modulator clk vdd vss
xclk clk p1 b1 vdd vss clockgen
xload p1 vss cparasitic c=1f
.ends modulator
"""
BENCH_NETS = ["clks", "vdd", "0"]


def test_generator_nodes_and_probes():
    ports, nodes = subcircuit_nodes(GENERATOR, "clockgen")
    assert ports == ["clk", "ph1", "boost1", "vdd", "vss"]
    assert nodes == ["clk", "ph1", "boost1", "mid"]
    assert generator_probes(GENERATOR, MODULATOR, BENCH_NETS) == {
        "clk": "clks", "ph1": "xmod.p1", "boost1": "xmod.b1", "mid": "xmod.xclk.mid"}


def test_generator_probes_refuse_a_missing_cell():
    with pytest.raises(ClockError):
        generator_probes(GENERATOR.replace("clockgen", "other"), MODULATOR, BENCH_NETS)
    with pytest.raises(ClockError):
        generator_probes(GENERATOR, MODULATOR.replace("xclk", "* xclk"), BENCH_NETS)
    with pytest.raises(ClockError, match="ports of the modulator"):
        generator_probes(GENERATOR, MODULATOR, BENCH_NETS[:2])


def test_generator_probes_of_the_project_circuit():
    root = clockpost.ROOT
    probes = generator_probes((root / "spice/clockgen.sp").read_text(), (root / "spice/modulator.sp").read_text(),
                              clockpost.MODULATOR_NETS)
    assert probes["ph1d_b"] == "xmod.ph1d_b"
    assert probes["boost2"] == "xmod.boost2"
    assert probes["clk"] == "clk"
    assert all(probe.startswith("xmod.") for node, probe in probes.items() if node != "clk")
    assert "vdd" not in probes and "vss" not in probes


def half_cycle_record(cycles, levels, supply, per_cycle=40):
    """A node held at levels[k] (in units of VDD) through half-cycle k, on a given supply record."""
    time = np.linspace(0, cycles * PERIOD, per_cycle * cycles + 1)
    index = np.minimum((time / (PERIOD / 2)).astype(int), 2 * cycles - 1)
    return time, np.asarray(levels)[index] * supply


@pytest.mark.parametrize("late", [5, 9])
def test_defined_supply_at_a_known_half_cycle(late):
    cycles = 20
    time = np.linspace(0, cycles * PERIOD, 40 * cycles + 1)
    supply = np.minimum(time / (10 * PERIOD), 1.0)

    # a clock-like node, low in phase 1 and high in phase 2, wrong until half-cycle 'late'
    levels = np.tile([0.0, 1.0], cycles)
    levels[:late] = 0.5
    _, wave = half_cycle_record(cycles, levels, supply)
    expected = ((late + 0.5) * PERIOD / 2) / (10 * PERIOD)
    assert defined_supply(time, wave, supply, cycles, points=1) == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("weak, expected", [(1.4, 6.5), (1.55, 0.5)])
def test_defined_supply_needs_boost_lines_high(weak, expected):
    cycles = 20
    time = np.linspace(0, cycles * PERIOD, 40 * cycles + 1)
    supply = np.minimum(time / (10 * PERIOD), 1.0)

    # a boost line at VDD in phase 1 and 1.9 VDD in phase 2, weaker until half-cycle 6
    levels = np.tile([1.0, 1.9], cycles)
    levels[1:6:2] = weak
    _, wave = half_cycle_record(cycles, levels, supply)
    found = defined_supply(time, wave, supply, cycles, boosted=True, points=1)
    assert found == pytest.approx(expected * PERIOD / 2 / (10 * PERIOD), abs=1e-3)


@pytest.mark.parametrize("late", [0.3, 0.7])
def test_defined_supply_inside_a_half_cycle(late):
    cycles = 20
    time = np.linspace(0, cycles * PERIOD, 400 * cycles + 1)
    supply = np.minimum(time / (0.64 * PERIOD), 1.0)

    # a node that reaches its phase-1 level part of the way into the first half-cycle
    levels = np.where((time % PERIOD) < PERIOD / 2, 0.0, 1.0)
    levels[time < late * PERIOD / 2] = 0.5
    found = defined_supply(time, levels * supply, supply, cycles, points=16)
    expected = np.ceil(late * 16 - 0.5) + 0.5
    assert found == pytest.approx(expected / 16 * (PERIOD / 2) / (0.64 * PERIOD), abs=1e-3)
    assert found < 0.6


def test_defined_supply_refuses_a_fractional_grid():
    time = np.linspace(0, 20 * PERIOD, 801)
    with pytest.raises(ClockError, match="whole number"):
        defined_supply(time, np.ones(time.size), np.ones(time.size), 20, points=2.5)


def test_defined_supply_keeps_data_levels():
    cycles = 20
    time = np.linspace(0, cycles * PERIOD, 40 * cycles + 1)
    supply = np.ones(time.size)

    # a data line that is high or low in phase 2 by the bit, low in phase 1
    levels = np.zeros(2 * cycles)
    levels[1::4] = 1.0
    _, wave = half_cycle_record(cycles, levels, supply)
    assert defined_supply(time, wave, supply, cycles, points=1) == pytest.approx(1.0)


def test_powerup_figures_of_a_known_record():
    cycles, ramp = 24, 5 * PERIOD
    time = np.linspace(0, cycles * PERIOD, 400 * cycles + 1)
    supply = np.minimum(time / ramp, 1.0)

    # node low in phase 1, high in phase 2, wrong until half-cycle 4, whose first instant sits at 0.403 V
    levels = np.tile([0.0, 1.0], cycles)
    levels[:4] = 0.5
    _, node = half_cycle_record(cycles, levels, supply, per_cycle=400)

    # bias settles 3 cycles after the ramp, and the bits alternate
    current = np.where(time < ramp + 3 * PERIOD, 2e-6, 1e-6)
    bits = np.where((time // PERIOD) % 2 == 0, 1.0, 0.0)
    waves = {"time": time, "vdd": supply, "xmod.a": node, f"i({clockpost.BIAS_CURRENT})": current,
             "xmod.v1p": np.full(time.size, 0.5), "xmod.v1n": np.full(time.size, 0.5),
             "xmod.v2p": np.full(time.size, 0.5), "xmod.v2n": np.full(time.size, 0.5), "xmod.d": bits}
    figures, latest = clockpost.powerup_figures(waves, {"a": "xmod.a"}, cycles, ramp, 0.25, 1.0)
    assert latest == {"vdd_defined_v": "a", "vdd_defined_logic_v": "a"}
    assert figures["vdd_defined_v"] == pytest.approx((4 + 0.5 / 16) * PERIOD / 2 / ramp, abs=2e-3)
    assert figures["bias_settled_us"] == pytest.approx(3.25 * PERIOD * 1e6, abs=1e-3)
    assert figures["settled_us"] == pytest.approx(3.25 * PERIOD * 1e6, abs=1e-3)
    assert figures["density"] == 0
    assert figures["density_difference"] == pytest.approx(0.25)

    # a doubler node defined later counts for every node but not for the logic nodes
    boost = np.tile([1.0, 1.9], cycles)
    boost[:16] = 0.5
    _, waves["xmod.boost1"] = half_cycle_record(cycles, boost, supply, per_cycle=400)
    figures, latest = clockpost.powerup_figures(waves, {"a": "xmod.a", "boost1": "xmod.boost1"}, cycles, ramp,
                                                0.25, 1.0)
    assert latest == {"vdd_defined_v": "boost1", "vdd_defined_logic_v": "a"}
    assert figures["vdd_defined_v"] == pytest.approx(1.0)
    assert figures["vdd_defined_logic_v"] == pytest.approx((4 + 0.5 / 16) * PERIOD / 2 / ramp, abs=2e-3)

    # a missing vector fails
    del waves["xmod.v2n"]
    with pytest.raises(ClockError, match="v2n"):
        clockpost.powerup_figures(waves, {"a": "xmod.a"}, cycles, ramp, 0.25, 1.0)


def test_boost_line_that_stays_low_is_never_defined():
    cycles = 20
    time = np.linspace(0, cycles * PERIOD, 40 * cycles + 1)
    supply = np.ones(time.size)
    _, weak = half_cycle_record(cycles, np.tile([1.0, 1.45], cycles), supply)
    assert np.isnan(defined_supply(time, weak, supply, cycles, boosted=True, points=1))
    _, pumped = half_cycle_record(cycles, np.tile([1.0, 1.9], cycles), supply)
    assert defined_supply(time, pumped, supply, cycles, boosted=True, points=1) == pytest.approx(1.0)
    assert np.isnan(defined_supply(time, pumped, supply, cycles, boosted=False, points=1))


def test_node_between_rails_is_never_defined():
    cycles = 20
    time = np.linspace(0, cycles * PERIOD, 40 * cycles + 1)
    supply = np.ones(time.size)
    _, wave = half_cycle_record(cycles, np.tile([0.0, 0.5], cycles), supply)
    assert np.isnan(defined_supply(time, wave, supply, cycles, points=1))
