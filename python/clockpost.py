"""Clock edges and power-up of the modulator"""

import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import benchdeck  # noqa: E402
import bitstream  # noqa: E402
import clocking  # noqa: E402
import rawfile  # noqa: E402
import settling  # noqa: E402
from benchdeck import CLOCK_PERIOD, ROOT, setting  # noqa: E402

MEASURED_CYCLES = 8
CLOCK_START = CLOCK_PERIOD
LEAVE_FRACTION = 0.1
TURN_ON_SETTLE = 20e-9


class ClockError(ValueError):
    """A record whose edges cannot be measured."""


# edges

def _record(time, wave):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise ClockError("time must be a 1-D record of at least 2 points")
    if wave.shape != time.shape:
        raise ClockError(f"wave has shape {wave.shape} and time {time.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise ClockError("time or wave holds nan or inf")
    if np.any(np.diff(time) <= 0):
        raise ClockError("time must rise")
    return time, wave


def crossings(time, wave, level, rising):
    """Instants at which a wave passes a level upwards (rising) or downwards, interpolated linearly."""
    time, wave = _record(time, wave)
    above = wave >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = wave[index], wave[index + 1]
    return time[index] + (level - before) * (time[index + 1] - time[index]) / (after - before)


def edges(time, wave, level, rising, start, stop):
    """Crossings of a level inside [start, stop]."""
    found = crossings(time, wave, level, rising)
    return found[(found >= start) & (found <= stop)]


def nearest(instants, candidates, what="edge"):
    """For each instant, the candidate closest to it in time."""
    instants = np.asarray(instants, dtype=float)
    candidates = np.asarray(candidates, dtype=float)
    if candidates.size == 0:
        raise ClockError(f"no {what} to pair with")
    index = np.abs(candidates[None, :] - instants[:, None]).argmin(axis=1)
    return candidates[index]


def departures(time, wave, level, instants, rising):
    """For each edge instant, the last crossing of a level before it, where the line leaves its rail."""
    found = crossings(time, wave, level, rising)
    result = []
    for instant in np.asarray(instants, dtype=float):
        earlier = found[found <= instant]
        if earlier.size == 0:
            raise ClockError(f"the line never leaves its rail before its edge at {instant:.9g} s")
        result.append(earlier[-1])
    return np.array(result)


# figures of the phases

def break_before_make(time, phase, complement, level, start, stop):
    """Gaps in s from the complement falling to the phase rising (on) and from the phase falling
    to the complement rising (off), one for each edge of the phase in the window."""
    rises = edges(time, phase, level, True, start, stop)
    falls = edges(time, phase, level, False, start, stop)
    if rises.size == 0 or falls.size == 0:
        raise ClockError(f"the phase has {rises.size} rising and {falls.size} falling edges in the window")
    on = rises - nearest(rises, crossings(time, complement, level, False), "falling complement")
    off = nearest(falls, crossings(time, complement, level, True), "rising complement") - falls
    return on, off


def bottom_plate(time, delayed, lines, level, start, stop):
    """For each fall of the delayed phase, how long after the later of the lines it falls, in s."""
    falls = edges(time, delayed, level, False, start, stop)
    if falls.size == 0:
        raise ClockError("the delayed phase does not fall in the window")
    if not lines:
        raise ClockError("no summing-plate line to compare with")
    latest = np.max([nearest(falls, crossings(time, line, level, False), "falling line") for line in lines], axis=0)
    return falls - latest


def non_overlap(time, ending, starting, level, handovers, reach):
    """For each hand-over instant, the first rise of the starting lines less the last fall of the
    ending lines, both within reach of the instant, in s."""
    gaps = []
    for instant in handovers:
        low, high = instant - reach, instant + reach
        falls = []
        for name, wave in ending.items():
            found = edges(time, wave, level, False, low, high)
            if found.size:
                falls.append(found[-1])
                continue
            inside = (time >= low) & (time <= high)
            if np.any(np.asarray(wave)[inside] >= level):
                raise ClockError(f"{name} stays on across the hand-over at {instant:.9g} s")
        rises = [found[0] for found in (edges(time, wave, level, True, low, high) for wave in starting.values()) if found.size]
        if not falls or not rises:
            raise ClockError(f"no line falls or none rises at the hand-over at {instant:.9g} s")
        gaps.append(min(rises) - max(falls))
    return np.array(gaps)


def overdrive(time, gate, source, complement, vdd, start, stop):
    """Gate less source at the end of each on-phase, as the complement leaves its low rail, in V."""
    time, gate = _record(time, gate)
    _, source = _record(time, source)
    rises = edges(time, complement, vdd / 2, True, start, stop)
    if rises.size == 0:
        raise ClockError("the complement does not rise in the window")
    instants = departures(time, complement, LEAVE_FRACTION * vdd, rises, True)
    return np.interp(instants, time, gate - source)


def charge_loss(time, top, bottom, phase, complement, vdd, start, stop, settle=TURN_ON_SETTLE):
    """Percent of the floating capacitor's voltage lost across each turn-on: from the moment the
    phase or its complement first leaves its rail to settle after the phase passes VDD/2."""
    time, top = _record(time, top)
    _, bottom = _record(time, bottom)
    rises = edges(time, phase, vdd / 2, True, start, stop)
    if rises.size == 0:
        raise ClockError("the phase does not rise in the window")
    phase_leaves = departures(time, phase, LEAVE_FRACTION * vdd, rises, True)
    complement_falls = nearest(rises, crossings(time, complement, vdd / 2, False), "falling complement")
    complement_leaves = departures(time, complement, (1 - LEAVE_FRACTION) * vdd, complement_falls, False)
    held = top - bottom
    before = np.interp(np.minimum(phase_leaves, complement_leaves), time, held)
    after = np.interp(rises + settle, time, held)
    if np.any(before <= 0):
        raise ClockError("the floating capacitor holds no charge before turn-on")
    return 100 * (before - after) / before


# clock bench

def _switch(kind, prefix, source):
    return {"kind": kind, "gate": prefix + "gate", "top": prefix + "top", "bottom": prefix + "bot", "source": source,
            "phase": "xmod.ph1d", "complement": "xmod.ph1d_b"}


# The first integrator is simulated from its extraction, whose inner nets are flat (xsip_gate).
SWITCHES = [
    _switch("input", "xmod.xint1.xsip_", "xmod.inp"),
    _switch("input", "xmod.xint1.xsin_", "xmod.inn"),
    _switch("sampling", "xmod.xint2.xsip.", "xmod.v1p"),
    _switch("sampling", "xmod.xint2.xsin.", "xmod.v1n"),
    _switch("cmfb", "xmod.xint1.xcm_xs1p_", "xmod.v1p"),
    _switch("cmfb", "xmod.xint1.xcm_xs1n_", "xmod.v1n"),
    _switch("cmfb", "xmod.xint2.xcm.xs1p.", "xmod.v2p"),
    _switch("cmfb", "xmod.xint2.xcm.xs1n.", "xmod.v2n"),
]
DRIVERS = [
    {"kind": kind, "gate": f"xmod.{kind}", "source": f"xmod.{level}", "top": f"xmod.xlines.{driver}.top",
     "bottom": f"xmod.xlines.{driver}.bot", "phase": f"xmod.{phase}", "complement": f"xmod.{phase}_b"}
    for kind, level, driver, phase in [
        ("gcm1", "vcm", "xdcm1", "ph1"), ("gcm2", "vcm", "xdcm2", "ph2"), ("gcmo", "vcmo", "xdcmo", "ph2d"),
        ("gb1", "vbref", "xdb1", "ph1"), ("gb2", "vbref", "xdb2", "ph2")]
]
PHASES = ["ph1", "ph1d", "ph2", "ph2d"]
PHASE1_LINES = ["xmod.ph1", "xmod.ph1d", "xmod.gcm1", "xmod.gb1", *(switch["gate"] for switch in SWITCHES)]
PHASE2_LINES = ["xmod.ph2", "xmod.ph2d", "xmod.gcm2", "xmod.gb2", "xmod.gcmo", "xmod.dp", "xmod.dn"]


def vectors(path):
    """Vectors of a raw file by node name, v(xmod.ph1) as xmod.ph1."""
    return benchdeck.vectors(path, prefix="")


def pick(waves, name):
    if name not in waves:
        raise ClockError(f"the record holds no vector {name}")
    return waves[name]


def window(time, first_edge, cycles=MEASURED_CYCLES, period=CLOCK_PERIOD):
    """(start, stop) of the last whole clock cycles of a record whose clock first rises at first_edge."""
    whole = int(np.floor((time[-1] - first_edge) / period + 1e-6))
    if whole < cycles:
        raise ClockError(f"the record holds {whole} whole cycles, fewer than the {cycles} measured")
    stop = first_edge + whole * period
    return stop - cycles * period, stop


def clock_figures(waves, vdd, first_edge=CLOCK_START):
    """Every figure of the clock bench, by name."""
    time = pick(waves, "time")
    start, stop = window(time, first_edge)
    level = vdd / 2
    figures = {}

    # break before make
    for phase in PHASES:
        on, off = break_before_make(time, pick(waves, f"xmod.{phase}"), pick(waves, f"xmod.{phase}_b"), level, start, stop)
        figures[f"bbm_on_{phase}_ns"] = on.min() * 1e9
        figures[f"bbm_off_{phase}_ns"] = off.min() * 1e9
    figures["bbm_min_ns"] = min(value for name, value in figures.items() if name.startswith("bbm_"))

    # bottom-plate margins
    for name, delayed, lines in (("bottom_plate_ns", "xmod.ph1d", ["xmod.gcm1", "xmod.gb1"]),
                                 ("bottom_plate_ph2_ns", "xmod.ph2d", ["xmod.gcm2", "xmod.gb2"])):
        gaps = bottom_plate(time, pick(waves, delayed), [pick(waves, line) for line in lines], level, start, stop)
        figures[name] = gaps.min() * 1e9

    # non-overlap at both hand-overs
    phase1 = {name: pick(waves, name) for name in PHASE1_LINES}
    phase2 = {name: pick(waves, name) for name in PHASE2_LINES}
    cycles = np.arange(MEASURED_CYCLES)
    reach = CLOCK_PERIOD / 4
    to_phase2 = non_overlap(time, phase1, phase2, level, start + (cycles + 0.5) * CLOCK_PERIOD, reach)
    to_phase1 = non_overlap(time, phase2, phase1, level, start + cycles * CLOCK_PERIOD, reach)
    figures["non_overlap_ns"] = min(to_phase2.min(), to_phase1.min()) * 1e9

    # overdrive and charge kept through turn-on
    least, losses = {}, []
    for probe in SWITCHES + DRIVERS:
        values = overdrive(time, pick(waves, probe["gate"]), pick(waves, probe["source"]),
                           pick(waves, probe["complement"]), vdd, start, stop)
        least[probe["kind"]] = min(least.get(probe["kind"], np.inf), values.min())
        losses.append(charge_loss(time, pick(waves, probe["top"]), pick(waves, probe["bottom"]),
                                  pick(waves, probe["phase"]), pick(waves, probe["complement"]), vdd, start, stop).max())
    for kind, value in least.items():
        figures[f"overdrive_{kind}_v"] = value
    figures["overdrive_min_vdd"] = min(least.values()) / vdd
    figures["charge_loss_pct"] = max(losses)
    return figures


RECORDS = ("clock_high", "clock_low")
GREATEST_WORST = ("charge_loss_pct",)


def worst_figures(records):
    """The worst of each figure over several records: the greatest for a loss, else the least."""
    if not records:
        raise ClockError("no records to combine")
    names = list(records[0])
    if any(list(record) != names for record in records):
        raise ClockError("the records do not hold the same figures")
    pick_worst = {name: max if name in GREATEST_WORST else min for name in names}
    return {name: pick_worst[name](record[name] for record in records) for name in names}


def post_clock(folder):
    vdd = float(setting("VDD"))
    print(f"clockpost: clock edges at {setting('CORNER')}, VDD = {vdd:g} V, last {MEASURED_CYCLES} cycles", flush=True)
    records = []
    try:
        for name in RECORDS:
            records.append(clock_figures(vectors(folder / f"{name}.raw"), vdd))
            print(f"clockpost: {name}: overdrive {records[-1]['overdrive_min_vdd']:.3f} of VDD, "
                  f"break before make {records[-1]['bbm_min_ns']:.2f} ns", flush=True)
        figures = worst_figures(records)
    except (ClockError, rawfile.RawFileError) as error:
        raise SystemExit(f"clockpost: {error}") from None
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# power-up

DOUBLER_NODES = ("boost", "cross")
# a boost line must lift the charging device's gate a threshold above VDD at slow_cold
BOOST_HIGH = 1.5
DEFINED_BAND = 0.1
POINTS_PER_HALF = 16
REFERENCE_CYCLES = 8
DENSITY_CYCLES = 16
MODULATOR_NETS = ["vinp", "vinn", "vrefp", "vrefn", "clk", "dout", "vdd", "0"]
BIAS_CURRENT = "@n.xmod.xbias.xo1.nsg13_lv_pmos[ids]"


def subcircuit_nodes(text, name):
    """Ports and inner nodes of one subcircuit of a SPICE text, ground and supplies left out.

    A node that only joins the channels of MOS devices (the middle of a series stack) floats
    while its stack is off, so it is left out.
    """
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s+(.*?)$(.*?)^\.ends", text)
    if match is None:
        raise ClockError(f"no subcircuit {name}")
    ports = match[1].lower().split()
    nodes, kept = list(ports), set(ports)
    for line in match[2].lower().split("\n"):
        words = re.sub(r"\s\$.*", "", line).split()
        if not words or not words[0].startswith("x"):
            continue
        named = [word for word in words[1:] if "=" not in word]
        terminals, model = named[:-1], named[-1]
        nodes += terminals
        if "mos" in model:
            kept.add(terminals[1])
        elif model != "cparasitic":
            kept.update(terminals)
    found = [node for node in dict.fromkeys(nodes) if node in kept and node not in ("0", "vss", "vdd", "gnd")]
    if not found:
        raise ClockError(f"subcircuit {name} has no nodes")
    return ports, found


def instance_nets(text, cell):
    """The nets that the one instance of a cell in a SPICE text connects to its ports, in order."""
    text = re.sub(r"\n\+", " ", text)
    found = re.findall(rf"(?im)^(x\S+)\s+(.*)\s+{re.escape(cell)}\s*(?:\$.*)?$", text)
    if len(found) != 1:
        raise ClockError(f"{len(found)} instances of {cell}, not one")
    return found[0][0].lower(), found[0][1].lower().split()


def generator_probes(generator_text, modulator_text, bench_nets):
    """Saved names of every node of the clock generator, by their name inside it. A net that is a
    port of the modulator takes the testbench's name, given in the order of those ports."""
    ports, nodes = subcircuit_nodes(generator_text, "clockgen")
    instance, nets = instance_nets(modulator_text, "clockgen")
    if len(nets) != len(ports):
        raise ClockError(f"{instance} connects {len(nets)} nets to the {len(ports)} ports of clockgen")
    top, _ = subcircuit_nodes(modulator_text, "modulator")
    if len(top) != len(bench_nets):
        raise ClockError(f"the testbench connects {len(bench_nets)} nets to the {len(top)} ports of the modulator")
    outside = {port: f"xmod.{net}" for port, net in zip(ports, nets)}
    outside |= {port: dict(zip(top, bench_nets)).get(net, outside[port]) for port, net in zip(ports, nets)}
    probes = {node: outside.get(node, f"xmod.{instance}.{node}") for node in nodes}
    return {node: probe for node, probe in probes.items() if probe not in ("0", "vdd", "gnd")}


def defined(levels, boosted=False, band=DEFINED_BAND):
    """Whether each level (in units of VDD) lies within band of a rail, or for a boost line at
    BOOST_HIGH and above."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size == 0:
        raise ClockError("levels must be a non-empty record")
    near = (np.abs(levels) <= band) | (np.abs(levels - 1) <= band)
    if boosted:
        near |= levels >= BOOST_HIGH
    return near & np.isfinite(levels)


def defined_supply(time, wave, supply, cycles, boosted=False, points=POINTS_PER_HALF):
    """Supply at the first instant from which a node sits at a logic level at every later
    instant, or nan for a node that is still between levels in the last cycles. The instants are
    spread over each half-cycle, so the figure resolves the supply within a half-cycle of a fast
    ramp."""
    if int(points) != points or points < 1:
        raise ClockError(f"points a half-cycle must be a whole number from 1, not {points}")
    points = int(points)
    instants = ((np.arange(2 * cycles * points) + 0.5) / points) * CLOCK_PERIOD / 2
    rails = bitstream.sample(time, supply, instants)
    values = bitstream.sample(time, wave, instants)
    levels = np.full(instants.shape, np.nan)
    powered = rails > 1e-3
    levels[powered] = values[powered] / rails[powered]
    near = defined(levels, boosted)
    failed = np.nonzero(~near)[0]
    if failed.size and failed[-1] >= near.size - REFERENCE_CYCLES * 2 * points:
        return float("nan")
    return float(rails[failed[-1] + 1 if failed.size else 0])


def powerup_figures(waves, generator, cycles, ramp, level, vdd):
    """Every figure of one power-up run, by name, and the node defined last of all nodes and of
    the logic nodes, the doubler nodes left out."""
    time = pick(waves, "time")
    supply = pick(waves, "vdd")
    supplies = {}
    for node, probe in generator.items():
        supplies[node] = defined_supply(time, pick(waves, probe), supply, cycles, node.startswith(DOUBLER_NODES))
    figures = {}
    latest = {}
    logic = {node: value for node, value in supplies.items() if not node.startswith(DOUBLER_NODES)}
    for name, group in (("vdd_defined_v", supplies), ("vdd_defined_logic_v", logic)):
        if not group:
            raise ClockError("the clock generator has no node of that kind")
        never = [node for node, value in group.items() if np.isnan(value)]
        latest[name] = never[0] if never else max(group, key=group.get)
        figures[name] = group[latest[name]]

    # settling after the ramp, sampled in the middle of each phase 1
    first = int(np.ceil(ramp / CLOCK_PERIOD))
    instants = clocking.phase1_middles(cycles - first, CLOCK_PERIOD, first=first)
    current = np.abs(bitstream.sample(time, pick(waves, f"i({BIAS_CURRENT})"), instants))
    settled = {"bias": settling.settled_from(instants, current, 0.05 * current[-1])}
    for name, positive, negative in (("cm1", "xmod.v1p", "xmod.v1n"), ("cm2", "xmod.v2p", "xmod.v2n")):
        common = bitstream.sample(time, (pick(waves, positive) + pick(waves, negative)) / 2, instants)
        settled[name] = settling.settled_from(instants, common, 0.02)
    for name, instant in settled.items():
        figures[f"{name}_settled_us"] = (instant - ramp) * 1e6
    figures["settled_us"] = (settling.slowest(settled)[1] - ramp) * 1e6

    # density of the last cycles
    bits = bitstream.sample_bits(time, pick(waves, "xmod.d"), clocking.bit_instants(cycles, CLOCK_PERIOD), vdd / 2)
    density = bitstream.density(bits[-DENSITY_CYCLES:])
    figures["density"] = density
    figures["density_difference"] = abs(density - level)
    return figures, latest


def powerup_deck(header, netlist, probes, vdd, vrefp, vrefn, ramp, level, stop):
    """The power-up deck: clock running from t = 0 with its high level on the ramping supply."""
    half = level * (vrefp - vrefn) / 2
    width = CLOCK_PERIOD / 2 - 5e-9
    saved = " ".join(["vdd", "xmod.d", "xmod.v1p", "xmod.v1n", "xmod.v2p", "xmod.v2n", BIAS_CURRENT, *probes])
    lines = [
        "* dumsd2 power-up testbench",
        f'.include "{header}"', f'.include "{netlist}"', *(f'.include "{ROOT / level_file}"' for level_file in benchdeck.LEVELS),
        f"vsup vdds 0 pwl(0 0 {ramp:.6g} {vdd})", "rsup vdds vdd 1",
        f"vrp vrps 0 {vrefp}", "rrp vrps vrefp 1k", f"vrn vrns 0 {vrefn}", "rrn vrns vrefn 1k",
        "* clock high level on the supply, so it ramps with it",
        f"vunit unit 0 pulse(0 1 0 5n 5n {width:.6g} {CLOCK_PERIOD:.6g})",
        "bclk clks 0 v = v(vdds) * v(unit)", "rclk clks clk 50",
        f"vip vips 0 {0.55 + half:.6g}", "rip vips vinp 10k", f"vin vins 0 {0.55 - half:.6g}", "rin vins vinn 10k",
        f"xmod {' '.join(MODULATOR_NETS)} modulator", "cout dout 0 10f",
        ".control", "set num_threads=1",
        *(f"save {' '.join(saved.split()[first:first + 40])}" for first in range(0, len(saved.split()), 40)),
        f"tran 0.2u {stop:.6g} 0 0.2u uic", "set filetype=binary", "write powerup.raw", "rusage all",
        ".endc", ".end", "",
    ]
    return "\n".join(lines)


def run_powerup(folder):
    vdd, vrefp, vrefn = (float(setting(name)) for name in ("VDD", "VREFP", "VREFN"))
    ramp = float(setting("RAMP_US")) * 1e-6
    level = float(setting("DC_INPUT"))
    after = float(setting("CYCLES"))
    if after != int(after) or after < 2 * REFERENCE_CYCLES:
        raise SystemExit(f"clockpost: {after:g} cycles after the ramp, not a whole number of at least {2 * REFERENCE_CYCLES}")
    after = int(after)
    cycles = int(np.ceil(ramp / CLOCK_PERIOD - 1e-9)) + after
    print(f"powerup: {ramp * 1e6:g} us ramp to {vdd:g} V, then {after} cycles at {level:+.2f} of full scale, "
          f"at {setting('CORNER')}", flush=True)
    try:
        generator = generator_probes((ROOT / "spice/clockgen.sp").read_text(), (ROOT / "spice/modulator.sp").read_text(),
                                     MODULATOR_NETS)
    except ClockError as error:
        raise SystemExit(f"clockpost: {error}") from None
    print(f"powerup: {len(generator)} nodes of the clock generator", flush=True)
    deck = powerup_deck(setting("HEADER"), setting("NETLIST"), generator.values(), vdd, vrefp, vrefn, ramp, level,
                        cycles * CLOCK_PERIOD)
    benchdeck.simulate(folder, "powerup", deck)
    try:
        figures, latest = powerup_figures(vectors(folder / "powerup.raw"), generator, cycles, ramp, level, vdd)
    except (ClockError, ValueError) as error:
        raise SystemExit(f"clockpost: {error}") from None
    for name, node in latest.items():
        state = "never defined" if np.isnan(figures[name]) else "defined last"
        print(f"powerup: {node} is {state} ({name})", flush=True)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    posts = {"clock": post_clock, "powerup": run_powerup}
    if len(sys.argv) != 2 or sys.argv[1] not in posts:
        raise SystemExit(f"usage: clockpost.py {'|'.join(posts)}")
    posts[sys.argv[1]](pathlib.Path(setting("DIR")))


if __name__ == "__main__":
    main()
