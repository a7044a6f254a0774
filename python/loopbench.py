"""Loop gains of both integrators' OTAs and CMFBs"""

import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import benchdeck  # noqa: E402
import loopgain  # noqa: E402

PERIOD = benchdeck.CLOCK_PERIOD
SETTLE_CYCLES = 16
# Sample the settled nodes 0.3 us before each phase ends, after the switches have settled.
PHASE_ENDS = {"phi1": (SETTLE_CYCLES + 0.5) * PERIOD - 0.3e-6, "phi2": (SETTLE_CYCLES + 1) * PERIOD - 0.3e-6}
STOP = (SETTLE_CYCLES + 1) * PERIOD
# The 1 GH hold inductors resonate with the node capacitances below a few kHz, so margins are read above.
LOOP_SWEEP_START = 100e3

# Nodes that only leakage sets at DC, held through 1 GH in the ac steps.
ALWAYS_HELD = ["xn1", "xp1", "cmfb1", "xn2", "xp2", "cmfb2", "xbias.nb", "d", "d_b"]
PHASE_HELD = {
    "phi1": ["gcm1", "gb1", "xint1.xsip.gate", "xint1.xsin.gate", "xint1.xcm.xs1p.gate", "xint1.xcm.xs1n.gate",
             "xint2.xsip.gate", "xint2.xsin.gate", "xint2.xcm.xs1p.gate", "xint2.xcm.xs1n.gate"],
    "phi2": ["gcm2", "gb2", "gcmo"],
}
CLOCK_LEVEL = {"phi1": 1, "phi2": 0}
COMMON_MODE = {"cmfb1": ("v1p", "v1n"), "cmfb2": ("v2p", "v2n")}
SWEEP = "dec 20 10 100meg"

NETWORK = """
* supply, references and clock
vsup vsupply 0 {supply}
rsup vsupply vdd 1
vrp vrps 0 {vrefp}
rrp vrps vrefp 1k
vrn vrns 0 {vrefn}
rrn vrns vrefn 1k
xcdd vdd 0 cap_cmim w=81.6u l=81.6u
xcrp vrefp 0 cap_cmim w=81.6u l=81.6u
xcrn vrefn 0 cap_cmim w=81.6u l=81.6u
vclk clks 0 {clock}
rclk clks clk 50

* zero input through 10 kOhm a side
vip vips 0 0.55
rip vips inp 10k
vin vins 0 0.55
rin vins inn 10k

* blocks of the loop, both integrators open at their OTA inputs and CMFB outputs
xbias vdd 0 ibias1 ibias2 vbref vrefp vrefn vcm vcmo bias
xclk clk ph1 ph1_b ph1d ph1d_b ph2 ph2_b ph2d ph2d_b boost1 boost2 d d_b dp dp_b dn dn_b vdd 0 clockgen
xlines vcm vcmo vbref ph1 ph1_b ph2 ph2_b ph2d ph2d_b boost1 boost2 gcm1 gcm2 gcmo gb1 gb2 vdd 0 gatelines
xint1 inp inn v1p v1n vrefp vrefn vcm vcmo vbref ibias1 ph1d ph1d_b boost1
+ dp dp_b dn dn_b gcm1 gcm2 gcmo gb1 gb2 vdd 0 gn1 gp1 xn1 xp1 cmo1 cmfb1 integrator1_open
xint2 v1p v1n v2p v2n vrefp vrefn vcm vcmo vbref ibias2 ph1d ph1d_b boost1
+ dp dp_b dn dn_b gcm1 gcm2 gcmo gb1 gb2 vdd 0 gn2 gp2 xn2 xp2 cmo2 cmfb2 integrator2_open
xcmp v2p v2n ph1 cmpp cmpn vdd 0 comparator
xlat cmpn cmpp d d_b vdd 0 srlatch

* wire loads as in the modulator
xwd d 0 cparasitic c=10f
xwdb d_b 0 cparasitic c=10f
xwcmpp cmpp 0 cparasitic c=3f
xwcmpn cmpn 0 cparasitic c=3f
xwv2p v2p 0 cparasitic c=10f
xwv2n v2n 0 cparasitic c=10f
xwv1p v1p 0 cparasitic c=20f
xwv1n v1n 0 cparasitic c=20f

* loop breaks, zero outside the ac steps
vin1 gn1 xn1 dc 0 ac 0
vip1 gp1 xp1 dc 0 ac 0
iin1 0 gn1 dc 0 ac 0
iip1 0 gp1 dc 0 ac 0
vic1 cmo1 cmfb1 dc 0 ac 0
iic1 0 cmo1 dc 0 ac 0
vin2 gn2 xn2 dc 0 ac 0
vip2 gp2 xp2 dc 0 ac 0
iin2 0 gn2 dc 0 ac 0
iip2 0 gp2 dc 0 ac 0
vic2 cmo2 cmfb2 dc 0 ac 0
iic2 0 cmo2 dc 0 ac 0

* hold of one node: open in the transient, 1 GH to its settled value in the ac steps
.subckt hold node value=0 r=1e12
lhold node k 1G
rhold k s {{r}}
vhold s 0 {{value}}
.ends hold

* hold of a CMFB output that also servos the integrator's output common mode at DC
.subckt cmhold node outp outn value=0 target=0 r=1e12
lhold node k 1G
rhold k s {{r}}
bhold s 0 v={{value}} + ((v(outp)+v(outn))/2 - {{target}})
.ends cmhold
"""


def open_level(name, loads=""):
    """The integrator's schematic with its OTA inputs and CMFB output brought out as ports."""
    text = (benchdeck.ROOT / "spice" / f"{name}.sp").read_text()
    body = re.search(rf"(?ms)^\.subckt {name}\b(.*?)^\.ends {name}\b", text)
    if body is None:
        raise SystemExit(f"loopbench: no subcircuit {name} in spice/{name}.sp")
    ports, _, rest = body[1].partition("\n\n")
    amplifier = re.search(r"(?m)^xota xn xp outp outn cmfb ibias vdd vss (ota1?)$", rest)
    if amplifier is None:
        raise SystemExit(f"loopbench: spice/{name}.sp has no 'xota xn xp outp outn cmfb ibias vdd vss ota' line to open")
    rest = rest.replace(amplifier[0], f"xota gn gp outp outn cmo ibias vdd vss {amplifier[1]}")
    return f".subckt {name}_open{ports}\n+ gn gp xn xp cmo cmfb\n\n{rest}\n{loads}\n.ends {name}_open\n"


def hold_lines(values, held, common=None):
    """One hold instance a node; nodes outside `held` stay open.

    A held CMFB output gets a servo on its integrator's output common mode when `common` gives
    the settled values. The output common mode is open loop at DC once the cmfb node is held, so
    a fixed hold within a millivolt of its settled value still drives it to a rail at slow_cold.
    """
    lines = []
    for index, (node, value) in enumerate(values.items()):
        resistance = 1 if node in held else 1e12
        servo = COMMON_MODE.get(node)
        if common is not None and servo is not None:
            first, second = servo
            lines.append(f"xhold{index} {node} {first} {second} cmhold value={value:.9g} "
                         f"target={common[node]:.9g} r={resistance:g}")
        else:
            lines.append(f"xhold{index} {node} hold value={value:.9g} r={resistance:g}")
    return lines


def network(vdd, vrefp, vrefn, supply, clock, holds):
    levels = open_level("integrator1", benchdeck.FIRST_INTEGRATOR_LOADS) + open_level("integrator2")
    text = NETWORK.format(supply=supply, vrefp=vrefp, vrefn=vrefn, clock=clock)
    return levels + text + "\n".join(holds)


def settle_control(saved, name, options):
    return [f"save {saved}", f"option {options}", f"tran 0.2u {STOP:.6g} 0 0.2u uic", "set filetype=binary", f"write {name}.raw {saved}", "rusage all"]


def settle_run(folder, body, saved):
    """The settling transient; run once more with a 1 TOhm shunt on every node if ngspice stops.

    With OTA1's tail gate on vdd (the planted tail fault), the run stopped 2.1 us after the first
    clock edge at typical ('Timestep too small' at node vdd); with a 1 TOhm shunt, which carries
    1 pA at 1 V, six orders below OTA1's 1.5 uA tail current, the same deck ran to its end. A run
    that does not stop is never rerun, so its figures are those of the plain deck.
    Returns the name of the run whose raw file holds the waves.
    """
    title = "dumsd2 loop-gain settling run"
    try:
        benchdeck.simulate(folder, "settle", benchdeck.deck(title, body, settle_control(saved, "settle", "abstol=1e-13")))
        return "settle"
    except SystemExit as stop:
        if "Timestep too small" not in str(stop):
            raise
        print(f"loopbench: {stop}")
        print("loopbench: settling run again with rshunt = 1e12 (1 TOhm from every node to ground)")
    benchdeck.simulate(folder, "settle_rshunt", benchdeck.deck(title, body, settle_control(saved, "settle_rshunt", "abstol=1e-13 rshunt=1e12")))
    return "settle_rshunt"


def settle(folder, vdd, vrefp, vrefn):
    """Clocked transient of the whole loop; the held nodes at the end of each phase."""
    nodes = ALWAYS_HELD + PHASE_HELD["phi1"] + PHASE_HELD["phi2"]
    clock = f"pulse(0 {vdd} {PERIOD:.6g} 5n 5n {PERIOD / 2 - 5e-9:.6g} {PERIOD:.6g})"
    body = network(vdd, vrefp, vrefn, f"pwl(0 0 10u {vdd})", clock, hold_lines({node: 0.0 for node in nodes}, ()))
    saved = " ".join(nodes + ["v1p", "v1n", "v2p", "v2n", "vcmo", "vdd"])
    # abstol 0.1 pA: with the default 1 pA, a loop whose OTA tails are cut off stopped at the first
    # clock edge ('Timestep too small' at node vdd); on the landed circuit at typical it changes the
    # accepted points by under 0.1 % (7,406 against 7,412).
    name = settle_run(folder, body, saved)
    waves = benchdeck.vectors(folder / f"{name}.raw", prefix="")
    if waves["time"][-1] < STOP * 0.999:
        raise SystemExit(f"loopbench: the settling run stopped at {waves['time'][-1]:.4g} s")
    sampled, commons = {}, {}
    for phase, instant in PHASE_ENDS.items():
        sampled[phase] = {node: float(np.interp(instant, waves["time"], waves[node])) for node in nodes}
        commons[phase] = {}
        for name, (first, second) in COMMON_MODE.items():
            common = (np.interp(instant, waves["time"], waves[first]) + np.interp(instant, waves["time"], waves[second])) / 2
            commons[phase][name] = float(common)
            print(f"cm{name[-1]}_tran_{phase} = {common:.6g}")
    vcmo = float(np.interp(PHASE_ENDS["phi2"], waves["time"], waves["vcmo"]))
    print(f"vcmo_tran = {vcmo:.6g}")
    errors = []
    for index, (first, second) in enumerate((("v1p", "v1n"), ("v2p", "v2n")), start=1):
        common = (np.interp(PHASE_ENDS["phi2"], waves["time"], waves[first]) + np.interp(PHASE_ENDS["phi2"], waves["time"], waves[second])) / 2
        errors.append(common - vcmo)
        print(f"cm{index}_error_mv = {errors[-1] * 1e3:.6g}")
    print(f"cm_error_mv = {max(abs(error) for error in errors) * 1e3:.6g}")
    supply = float(np.interp(PHASE_ENDS["phi2"], waves["time"], waves["vdd"]))
    return sampled, commons, supply


def injection(loop, kind):
    """Control lines of one injection: the loop's sources set, swept, and cleared."""
    if loop.startswith("ota"):
        index = loop[-1]
        pair = (f"vin{index}", f"vip{index}") if kind == "voltage" else (f"iin{index}", f"iip{index}")
        return ([f"alter {pair[0]} ac=0.5", f"alter {pair[1]} ac=-0.5", f"ac {SWEEP}",
                 f"alter {pair[0]} ac=0", f"alter {pair[1]} ac=0"])
    index = loop[-1]
    source = f"vic{index}" if kind == "voltage" else f"iic{index}"
    return [f"alter {source} ac=1", f"ac {SWEEP}", f"alter {source} ac=0"]


def loop_lines(loop, phase):
    """Voltage and current injection of one loop; T = (tv ti - 1)/(tv + ti + 2)."""
    index = loop[-1]
    if loop.startswith("ota"):
        voltage = f"-(v(xn{index})-v(xp{index}))/(v(gn{index})-v(gp{index}))"
        current = f"i(vin{index})-i(vip{index})"
        gain = f"(v(v{index}p)-v(v{index}n))/(v(gn{index})-v(gp{index}))"
    else:
        voltage = f"-v(cmfb{index})/v(cmo{index})"
        current = f"i(vic{index})"
        gain = "0"
    return [
        *injection(loop, "voltage"), f"let tv = {voltage}", f"let gain = {gain}", "set vplot = $curplot",
        *injection(loop, "current"), f"let id = {current}", "let ti = id/(1-id)",
        "let t = ({$vplot}.tv*ti-1)/({$vplot}.tv+ti+2)", f"wrdata loop_{loop}_{phase}.txt t",
        *([f"wrdata gain_{loop}_{phase}.txt {{$vplot}}.gain"] if loop.startswith("ota") else []),
    ]


def loop_gains(folder, loops, vdd, vrefp, vrefn):
    """Settle, then each loop in each phase network with the settled nodes held."""
    sampled, commons, supply = settle(folder, vdd, vrefp, vrefn)
    for phase, values in sampled.items():
        held = set(ALWAYS_HELD) | set(PHASE_HELD[phase])
        body = network(vdd, vrefp, vrefn, f"{supply:.6g}", f"dc {CLOCK_LEVEL[phase] * vdd:.6g}", hold_lines(values, held, commons[phase]))
        control = ["option rshunt=1e12 gmin=1e-11", "op",
                   "print (v(v1p)+v(v1n))/2 (v(v2p)+v(v2n))/2 v(cmfb1) v(cmfb2)"]
        for loop in loops:
            control += loop_lines(loop, phase)
        log = benchdeck.simulate(folder, f"ac_{phase}", benchdeck.deck(f"dumsd2 loop gains, {phase} network", body, control))
        for line in log.splitlines():
            if line.startswith(("(v(v1p)+v(v1n))/2 =", "(v(v2p)+v(v2n))/2 =")):
                name = "cm1" if "v1p" in line else "cm2"
                print(f"{name}_ac_{phase} = {float(line.split('=')[1]):.6g}")


def read_table(path):
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 3 or table.shape[0] < 2:
        raise SystemExit(f"loopbench: {path.name} is not a table of frequency, real and imaginary")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def run_ota(folder):
    """Differential gain and loop margins of both OTAs in both phase networks."""
    loops = ("ota1", "ota2")
    loop_gains(folder, loops, *(float(benchdeck.setting(name)) for name in ("VDD", "VREFP", "VREFN")))
    gains = {}
    for path in sorted(folder.glob("gain_ota*_phi*.txt")):
        name = path.stem.removeprefix("gain_")
        gains[name] = loopgain.dc_gain_db(*read_table(path))
        print(f"gain_{name}_db = {gains[name]:.6g}")
    if len(gains) != 4:
        raise SystemExit(f"loopbench: {len(gains)} of the 4 gain sweeps were written")
    name, worst = loopgain.worst(gains)
    print(f"loopbench: the lowest gain is {name}")
    print(f"dc_gain_db = {worst:.6g}")
    post_loops(folder)


def run_cmfb(folder):
    """Common-mode loop margins of both CMFBs in both phase networks."""
    loop_gains(folder, ("cm1", "cm2"), *(float(benchdeck.setting(name)) for name in ("VDD", "VREFP", "VREFN")))
    post_loops(folder)


def post_loops(folder):
    """Phase margin of every loop-gain sweep that the deck wrote, and the worst of them."""
    files = sorted(folder.glob("loop_*.txt"))
    if not files:
        raise SystemExit(f"loopbench: no loop_*.txt in {folder}; the deck wrote no loop gain")
    margins = {}
    for path in files:
        table = np.loadtxt(path, ndmin=2)
        if table.shape[1] != 3:
            raise SystemExit(f"loopbench: {path.name} holds {table.shape[1]} columns, not frequency, real and imaginary")
        name = path.stem.removeprefix("loop_")
        kept = table[table[:, 0] >= LOOP_SWEEP_START]
        margins[name] = loopgain.phase_margin(kept[:, 0], kept[:, 1] + 1j * kept[:, 2])
        print(f"margin_{name}_deg = {margins[name]:.6g}")
    name, worst = loopgain.worst(margins)
    print(f"loopbench: the worst loop is {name}")
    print(f"phase_margin_deg = {worst:.6g}")


def main():
    benches = {"ota": run_ota, "cmfb": run_cmfb}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        raise SystemExit("usage: loopbench.py ota|cmfb")
    benches[sys.argv[1]](pathlib.Path(benchdeck.setting("DIR")))


if __name__ == "__main__":
    main()
