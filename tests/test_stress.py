"""Device stress scan tests"""

import pathlib

import numpy as np
import pytest

from stress import flatten, save_nodes, worst_stress

NETLIST = """
* two-level test netlist
.subckt inv in out vdd vss
xn out in vss vss sg13_lv_nmos w=1u l=0.13u $ pull-down
xp out in vdd vdd sg13_lv_pmos
+ w=2u l=0.13u
.ends inv

.subckt cell a b clk vdd vss
xi1 clk n1 vdd vss inv
xsw a n1 b vss sg13_lv_nmos w = { 2 * 0.5u } l='0.13u'
+ ng=1
xc n1 vss cap_cmim w=1u l=1u
.ends cell
"""
TOP = "xtop a b clk vdd 0 cell"


def waves(**nodes):
    """Return waveforms over three time points with quiet defaults for the test netlist."""
    quiet = {"a": [0.5] * 3, "b": [0.5] * 3, "clk": [0.0, 1.0, 0.0],
             "vdd": [1.0] * 3, "xtop.n1": [1.0, 0.0, 1.0]}
    quiet.update(nodes)
    return {f"v({name})": np.array(values, dtype=float) for name, values in quiet.items()}


def test_flatten_names():
    devices = flatten(NETLIST, TOP)
    table = {device.path: device for device in devices}
    assert sorted(table) == ["xtop.xi1.xn", "xtop.xi1.xp", "xtop.xsw"]
    assert table["xtop.xi1.xn"].polarity == "nmos"
    assert table["xtop.xi1.xp"].polarity == "pmos"
    switch = table["xtop.xsw"]
    assert (switch.drain, switch.gate, switch.source, switch.bulk) == ("a", "xtop.n1", "b", "0")
    assert save_nodes(devices) == ["a", "b", "clk", "vdd", "xtop.n1"]


def test_quiet_circuit():
    worst = worst_stress(flatten(NETLIST, TOP), waves())
    assert worst.voltage == pytest.approx(1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_overstress_found_in_either_order(order):
    devices = flatten(NETLIST, TOP)[::order]

    # drain 1.4 V above source on the switch
    worst = worst_stress(devices, waves(a=[1.6, 0.5, 0.5], b=[0.2, 0.5, 0.5]))
    assert (worst.kind, worst.path) == ("ds", "xtop.xsw")
    assert worst.voltage == pytest.approx(1.4)

    # gate 1.5 V above the source of the pull-down
    worst = worst_stress(devices, waves(clk=[0.0, 1.5, 0.0], **{"xtop.n1": [1.0, 0.3, 1.0]}))
    assert (worst.kind, worst.path) == ("gs", "xtop.xi1.xn")
    assert worst.voltage == pytest.approx(1.5)


def test_gate_bulk_counts_only_when_off():
    netlist = """
.subckt pair g1 g2 d vb vbp vdd
xoff d g1 d vb sg13_lv_nmos w=1u l=0.13u
xpon d g2 vdd vbp sg13_lv_pmos w=1u l=0.13u
.ends
"""
    devices = flatten(netlist, "x1 g1 g2 d vb vbp vdd pair")
    base = {"g1": [0.0], "g2": [0.0], "d": [0.0], "vb": [0.0], "vbp": [1.0], "vdd": [1.0]}

    # NMOS off (Vgs = 0) with its bulk 1.4 V below the gate counts
    worst = worst_stress(devices, {**base, "vb": [-1.4]})
    assert (worst.kind, worst.path, worst.voltage) == ("gb", "x1.xoff", pytest.approx(1.4))

    # NMOS on (Vgs = 1.2 V) with the same gate-bulk voltage does not
    worst = worst_stress(devices, {**base, "g1": [1.2], "vb": [-0.2]})
    assert worst.kind != "gb" and worst.voltage == pytest.approx(1.2)

    # PMOS off (Vgs = +0.2 V) with its bulk 1.4 V above the gate counts
    worst = worst_stress(devices, {**base, "g2": [1.2], "d": [1.0], "vbp": [2.6]})
    assert (worst.kind, worst.path, worst.voltage) == ("gb", "x1.xpon", pytest.approx(1.4))

    # PMOS on (Vgs = -1 V) with its bulk 1.4 V above the gate does not
    worst = worst_stress(devices, {**base, "vbp": [1.4]})
    assert worst.kind != "gb" and worst.voltage == pytest.approx(1.0)


def test_missing_node_fails():
    nodes = waves()
    del nodes["v(xtop.n1)"]
    with pytest.raises(KeyError, match="xtop.n1"):
        worst_stress(flatten(NETLIST, TOP), nodes)


def test_garbled_netlist_fails():
    with pytest.raises(ValueError, match="not defined"):
        flatten(NETLIST, "xtop a b clk vdd 0 nocell")
    with pytest.raises(ValueError, match="has 4 nodes, but 'cell' has 5 ports"):
        flatten(NETLIST, "xtop a b clk vdd cell")
    with pytest.raises(ValueError, match="has no .ends"):
        flatten(".subckt open a b\nxn a b a a sg13_lv_nmos\n", "x1 p q open")
    with pytest.raises(ValueError, match="no top-level"):
        flatten(NETLIST, "* nothing here")


def test_uneven_waveforms_fail():
    nodes = waves()
    nodes["v(a)"] = nodes["v(a)"][:2]
    with pytest.raises(ValueError, match="one non-zero length"):
        worst_stress(flatten(NETLIST, TOP), nodes)


def test_nested_subcircuit_refused():
    netlist = ".subckt outer a\n.subckt inner b\n.ends inner\n.ends outer\n"
    with pytest.raises(ValueError, match="nested"):
        flatten(netlist, "x1 n outer")


@pytest.mark.parametrize("order", [1, -1], ids=["pull_down_first", "pull_up_first"])
def test_repeated_subcircuit_keeps_first(order):
    pull_down = ".subckt leg a g vss\nxn a g vss vss sg13_lv_nmos w=1u l=0.13u\n.ends leg\n"
    pull_up = (".subckt leg a g vdd\nxp a g vdd vdd sg13_lv_pmos w=2u l=0.13u\n"
               "xq a g vdd vdd sg13_lv_pmos w=2u l=0.13u\n.ends\n")
    first, second = [pull_down, pull_up][::order]

    # ngspice keeps the first definition and warns about the second
    with pytest.warns(UserWarning, match="'leg' is defined again"):
        devices = flatten(first + second, "x1 out in rail leg")
    expected = [("x1.xn", "nmos")] if order == 1 else [("x1.xp", "pmos"), ("x1.xq", "pmos")]
    assert [(device.path, device.polarity) for device in devices] == expected
    assert all(device.source == "rail" for device in devices)


def test_repeated_subcircuit_body_is_not_parsed():
    # a later definition is skipped whole, even an instance line that would not parse
    netlist = NETLIST + ".subckt inv in out vdd vss\nxbroken\n.ends inv\n"
    with pytest.warns(UserWarning, match="'inv' is defined again"):
        devices = flatten(netlist, TOP)
    assert sorted(device.path for device in devices) == ["xtop.xi1.xn", "xtop.xi1.xp", "xtop.xsw"]


def test_modulator_with_repeated_cells():
    spice = pathlib.Path(__file__).resolve().parent.parent / "spice"
    cells = [(spice / f"{name}.sp").read_text() for name in
             ("bootswitch", "gatedrive", "clockgen", "ota", "ota1", "cmfb", "bias", "comparator", "srlatch")]
    levels = [(spice / f"{name}.sp").read_text() for name in ("gatelines", "integrator1", "integrator2", "modulator")]
    top = "xmod vinp vinn vrefp vrefn clk dout vdd 0 modulator"
    once = flatten("\n".join(cells + levels), top)

    # repeat two cells after the others, as a cell file that includes them would
    with pytest.warns(UserWarning):
        twice = flatten("\n".join(cells + cells[:2] + levels), top)
    print(f"{len(twice)} MOS devices in the modulator")
    assert [device.path for device in twice] == [device.path for device in once]
    assert {"xmod.xbo1", "xmod.xcmp.xtail", "xmod.xint1.xota.xinp", "xmod.xlines.xdcm1.xpass"} <= {device.path for device in twice}
