# First integrator layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw
from bootswitch import draw_bootswitch

UNIT = 12.85
GAP = 2.0
CHANNEL = 7.4
PITCH = UNIT + GAP
CAP_NETS = ["ap", "sp", "xp", "outp", "outn", "xn", "sn", "an"]
GROUPS = {"A": ("sp", "ap"), "B": ("sn", "an"), "C": ("xp", "outp"), "D": ("xn", "outn")}

# Each group is point-symmetric about the centre, and each N group mirrors its P group left to right,
# so that both sides see the same channel tracks.
PATTERN = [
    "CDCDCDCDCD",
    "CDCBABADCD",
    "DCDABABCDC",
    "DCDCDCDCDC",
]
ROWS = len(PATTERN) + 2

# name, kind, w, l, left strip, right strip, gate
SWITCHES = [
    ("ptap1", "vss"),
    ("xrpn", "nmos", "2u", "0.13u", "ap", "vrefn", "dn"),
    ("xrnn", "nmos", "2u", "0.13u", "an", "vrefn", "dp"),
    ("xs2p", "nmos", "1u", "0.13u", "vcm", "sp", "gcm1"),
    ("xs4p", "nmos", "1u", "0.13u", "sp", "xp", "gcm2"),
    ("xs4n", "nmos", "1u", "0.13u", "xn", "sn", "gcm2"),
    ("xs2n", "nmos", "1u", "0.13u", "sn", "vcm", "gcm1"),
    ("ptap1", "vss"),
    ("xcm_s2p", "nmos", "0.3u", "0.13u", "bp", "cmfb", "gb1"),
    ("xcm_s2n", "nmos", "0.3u", "0.13u", "cmfb", "bn", "gb1"),
    ("xcm_s4p", "nmos", "0.3u", "0.13u", "bp", "vbref", "gb2"),
    ("xcm_s4n", "nmos", "0.3u", "0.13u", "vbref", "bn", "gb2"),
    ("xcm_s3p", "nmos", "0.3u", "0.13u", "tp", "vcmo", "gcmo"),
    ("xcm_s3n", "nmos", "0.3u", "0.13u", "vcmo", "tn", "gcmo"),
    ("ptap1", "vss"),
]

# OTA, each multi-finger device split into parallel fingers
TAIL = [("xtail", "nmos", "1u", "4u", "tail", "vss", "ibias")] * 3 + \
    [("xbd", "nmos", "1u", "4u", "ibias", "vss", "ibias")] + \
    [("xtail", "nmos", "1u", "4u", "vss", "tail", "ibias")] * 3
PAIR_P = ("xinp", "nmos", "5u", "10u", "odp", "tail", "xn")
PAIR_N = ("xinn", "nmos", "5u", "10u", "odn", "tail", "xp")
PAIR = [PAIR_P, PAIR_N, ("ptap1", "vss"), PAIR_N, PAIR_P]
SINK_P = ("xcsp", "nmos", "4u", "2u", "outp", "omp", "cmfb")
SINK_N = ("xcsn", "nmos", "4u", "2u", "outn", "omn", "cmfb")
BOTTOM_P = ("xskp", "nmos", "1u", "10u", "omp", "vss", "cmfb")
BOTTOM_N = ("xskn", "nmos", "1u", "10u", "omn", "vss", "cmfb")
SINKS = [SINK_P, SINK_N, SINK_N, SINK_P, ("ptap1", "vss"), BOTTOM_P, BOTTOM_N, ("ptap1", "vss"), BOTTOM_N, BOTTOM_P,
         ("ptap1", "vss"), SINK_P, SINK_N, SINK_N, SINK_P]
LOAD = {"A": ("xldp", "pmos", "4u", "4u", "odp", "vdd", "odp"), "B": ("xsrp", "pmos", "4u", "4u", "outp", "vdd", "odp"),
        "C": ("xldn", "pmos", "4u", "4u", "odn", "vdd", "odn"), "D": ("xsrn", "pmos", "4u", "4u", "outn", "vdd", "odn")}
# Well ties sit in the well's middle height, inside the buried layer that the rules derive from a wide well.
WELL_TIE = ("ntap1", "vdd", 2.0)
LOADS = [WELL_TIE] + [LOAD[letter] for letter in "ABCD"] + [WELL_TIE] + [LOAD[letter] for letter in "DCBA"] + [WELL_TIE]
REFERENCE_P = [
    ("xrpp", "pmos", "2u", "0.13u", "ap", "vrefp", "dp_b"),
    ("xrnp", "pmos", "2u", "0.13u", "vrefp", "an", "dn_b"),
]

# Tracks run bottom first. The p and n nets of the summing group mirror about vcm, so every net
# sees the same kind of neighbour as its mate, and the supply keeps to the far edge. A supply-dependent
# switch charge is common mode only while both sides load it equally: 24 fF more on xp than on xn,
# and the supply beside xn alone, cost 20 dB of PSRR.
GLOBAL = ["boost1", "inp", "inn", "ph1d", "ph1d_b", "tail", "odp", "odn", "omp", "omn", "tp", "tn",
          "bp", "cmfb", "bn", "vss", "vcmo", "outp", "xp", "sp", "ap", "vrefp", "vcm", "vrefn", "an", "sn", "xn", "outn",
          "vbref", "ibias", "vdd"]
LOWER = ["xp", "ibias", "xn", "cmfb", "odp", "odn", "dn", "dp", "dp_b", "dn_b", "gcm1", "gcm2", "gb1", "gb2", "gcmo"]
SPINES = ["ibias", "odp", "odn", "cmfb"]
PAIR_SPINES = ["xp", "xn"]
SWITCH_PORTS = ["in", "out", "clk", "clk_b", "boost", "vdd", "vss"]
PORT_LABELS = {"global": ["inp", "inn", "outp", "outn", "vrefp", "vrefn", "vcm", "vcmo", "vbref", "ibias",
                          "ph1d", "ph1d_b", "boost1", "vdd", "vss"],
               "lower": ["dp", "dp_b", "dn", "dn_b", "gcm1", "gcm2", "gcmo", "gb1", "gb2"]}

ARRAY_X = 2.0
PAD_Y = 5.45
GATE_Y = -0.45


def unit_positions():
    """Columns of the array: (left edge, role) with dummy columns at both ends, and channel edges."""
    columns, channels = [], []
    x = 0.0
    columns.append((x, "dummy"))
    x += UNIT
    for pair in range(len(PATTERN[0]) // 2):
        channels.append(x)
        x += CHANNEL
        columns.append((x, 2 * pair))
        x += UNIT + GAP
        columns.append((x, 2 * pair + 1))
        x += UNIT
    channels.append(x)
    x += CHANNEL
    columns.append((x, "dummy"))
    return columns, channels


def clear_of_channels(x, x0, side):
    """Move x off the array's channels, whose tracks come down on Metal4, to the left (-1) or right (1)."""
    for edge in unit_positions()[1]:
        if x0 + edge - 0.6 < x < x0 + edge + CHANNEL + 0.6:
            return x0 + edge - 1.2 if side < 0 else x0 + edge + CHANNEL + 1.2
    return x


def draw_array(drawing, x0, y0, channel):
    """Draw the 40 units and their dummy ring from (x0, y0) and drop every plate net into channel."""
    columns, edges = unit_positions()
    tracks = {}
    for index, edge in enumerate(edges):
        for order, net in enumerate(CAP_NETS):
            tracks[index, net] = draw.snap(x0 + edge + 1.4 + 0.6 * order)
    lowest = {}

    # units
    for row in range(ROWS):
        y = y0 + row * PITCH
        for left, role in columns:
            x = x0 + left
            drawing.cmim(f"{UNIT}u", f"{UNIT}u", x, y)
            if role == "dummy" or row in (0, ROWS - 1):
                continue
            top_net, bottom_net = GROUPS[PATTERN[row - 1][role]]
            side = role % 2
            index = (role + 1) // 2
            top_y = y + (2.0 if side else 5.0)
            bottom_y = y + (8.0 if side else 11.0)
            edge = x + UNIT if side else x
            out = 1 if side else -1

            # top plate down through TopVia1 beside the plate
            via_x = draw.snap(edge + out * 1.51)
            drawing.box("TopMetal1", edge - out * 1.0, top_y - 0.82, via_x + out * 0.82, top_y + 0.82)
            drawing.via("TopVia1", via_x, top_y)
            track = tracks[index, top_net]
            drawing.hwire("Metal5", top_y, via_x, track, 0.4)
            drawing.stack(track, top_y, "Metal3", "Metal5")
            lowest.setdefault((index, top_net), []).append(top_y)

            # bottom plate by a Metal5 tab
            track = tracks[index, bottom_net]
            drawing.hwire("Metal5", bottom_y, edge, track, 0.4)
            drawing.stack(track, bottom_y, "Metal3", "Metal5")
            lowest.setdefault((index, bottom_net), []).append(bottom_y)

    # channel tracks down to the global channel
    bottom = y0 - 1.0
    for (index, net), ys in lowest.items():
        x = tracks[index, net]
        drawing.vwire("Metal3", x, max(ys), bottom)
        drawing.via("Via3", x, bottom)
        channel.drop(net, draw.snap_point(x, bottom), "Metal4")

    # dummy ring, both plates joined and tied to vss
    ring = [(left, row) for left, role in columns for row in (0, ROWS - 1)]
    ring += [(left, row) for left, role in columns if role == "dummy" for row in range(1, ROWS - 1)]
    ring = sorted(set(ring))
    for left, row in ring:
        x, y = x0 + left, y0 + row * PITCH
        for other_left, other_row in ring:
            if row in (0, ROWS - 1) and other_row == row and other_left > left and not any(l2 for l2, r2 in ring if r2 == row and left < l2 < other_left):
                middle = (x + UNIT + x0 + other_left) / 2
                drawing.box("Metal5", x + UNIT, y + UNIT / 2 - 0.5, x0 + other_left, y + UNIT / 2 + 0.5)
                drawing.box("TopMetal1", x + UNIT - 0.2, y + UNIT / 2 - 0.82, x0 + other_left + 0.2, y + UNIT / 2 + 0.82)
                drawing.via("TopVia1", middle, y + UNIT / 2)
            if other_left == left and other_row == row + 1:
                middle = y + UNIT + GAP / 2
                drawing.box("Metal5", x + UNIT / 2 - 0.5, y + UNIT, x + UNIT / 2 + 0.5, y + PITCH)
                drawing.box("TopMetal1", x + UNIT / 2 - 0.82, y + UNIT - 0.2, x + UNIT / 2 + 0.82, y + PITCH + 0.2)
                drawing.via("TopVia1", x + UNIT / 2, middle)
    tie = draw.snap(x0 + 3.0)
    drawing.box("Metal5", tie - 0.2, y0 - 0.6, tie + 0.2, y0 - 1.4)
    drawing.stack(tie, y0 - 1.2, "Metal4", "Metal5")
    channel.drop("vss", draw.snap_point(tie, y0 - 1.2), "Metal4")
    return x0 + columns[-1][0] + UNIT


def attach_switch(drawing, ports, x0, names, channel):
    """Bring the seven ports of a placed bootswitch out at its left and up into the channel."""
    for order, port in enumerate(SWITCH_PORTS):
        y, left, right = ports[port]
        column = draw.snap(x0 - 0.9 - 0.6 * order)
        drawing.hwire("Metal3", y, column, x0 + left)
        drawing.via("Via2", column, y)
        channel.drop(names[port], draw.snap_point(column, y))


def draw_integrator(drawing):
    switch = draw.Drawing("bootswitch", drawing.layout)
    ports = draw_bootswitch(switch)
    switch_width = switch.top.dbbox().right
    pins = []

    # input switches
    x = 5.5
    placed = []
    for names in ({"in": "inp", "out": "ap", "clk": "ph1d", "clk_b": "ph1d_b", "boost": "boost1"},
                  {"in": "inn", "out": "an", "clk": "ph1d", "clk_b": "ph1d_b", "boost": "boost1"}):
        drawing.place(switch, x, 0)
        placed.append((x, names))
        x += switch_width + 6.0

    # reference, summing-node and CMFB switches
    x = drawing.row(SWITCHES, x, PAD_Y, GATE_Y, pins)

    # OTA
    x = drawing.row(TAIL + [("ptap1", "vss")] + PAIR + [("ptap1", "vss")] + SINKS + [("ptap1", "vss")], x + 0.5, PAD_Y, GATE_Y, pins)
    well_left = x + 0.5
    x = drawing.row(LOADS + REFERENCE_P + [WELL_TIE], well_left + 1.5, PAD_Y, GATE_Y, pins)
    well_right = x - 0.7 + 1.5
    drawing.box("NWell", well_left, -0.31, well_right, 5.31)
    spine_x = well_right + 1.5

    # CMFB switches on the outputs
    x = well_right + 1.5 + 0.6 * len(SPINES) + 6.0
    for names in ({"in": "outp", "out": "tp", "clk": "ph1d", "clk_b": "ph1d_b", "boost": "boost1"},
                  {"in": "outn", "out": "tn", "clk": "ph1d", "clk_b": "ph1d_b", "boost": "boost1"}):
        drawing.place(switch, x, 0)
        placed.append((x, names))
        x += switch_width + 6.0
    right = x

    # channels
    top = switch.top.dbbox().top
    channel = draw.Channel(drawing, GLOBAL, top + 1.5)
    lower = draw.Channel(drawing, LOWER, GATE_Y - 0.9, -draw.PITCH)
    for x0, names in placed:
        attach_switch(drawing, ports, x0, {**{"vdd": "vdd", "vss": "vss"}, **names}, channel)
    for net, point, direction in pins:
        (channel if direction == "up" else lower).drop(net, point)
    gates = [point.x for net, point, direction in pins if net in PAIR_SPINES and direction == "down"]
    middle = (min(gates) + max(gates)) / 2
    spines = {net: spine_x + order * draw.PITCH for order, net in enumerate(SPINES)}
    spines |= {"xp": clear_of_channels(middle - 0.9, ARRAY_X, -1), "xn": clear_of_channels(middle + 0.9, ARRAY_X, 1)}
    for net, x in spines.items():
        x = draw.snap(x)
        channel.claim("Metal4", x, channel.y[net], lower.y[net])
        channel.reach(net, x)
        lower.reach(net, x)
        drawing.via("Via3", x, channel.y[net])
        drawing.via("Via3", x, lower.y[net])
        drawing.vwire("Metal4", x, channel.y[net], lower.y[net])

    # capacitor array and CMFB capacitors above the channel
    base = channel.y[GLOBAL[-1]] + 4.0
    array_right = draw_array(drawing, ARRAY_X, base, channel)
    x = array_right + 8.0
    for top_net, bottom_net in (("cmfb", "outp"), ("bp", "tp"), ("bn", "tn"), ("cmfb", "outn")):
        drawing.cap_down(14.1, x, base, channel, top_net, bottom_net)
        x += 14.1 + 6.0
    channel.draw()
    lower.draw()

    # port labels
    for net in PORT_LABELS["global"]:
        drawing.label("Metal3", min(channel.span[net]), channel.y[net], net)
    for net in PORT_LABELS["lower"]:
        drawing.label("Metal3", min(lower.span[net]), lower.y[net], net)
    return max(right, x)


if __name__ == "__main__":
    os.makedirs("build/layout", exist_ok=True)
    drawing = draw.Drawing("integrator1")
    draw_integrator(drawing)
    drawing.save("build/layout/integrator1.gds")
    box = drawing.top.dbbox()
    print(f"integrator1: {box.width():.2f} x {box.height():.2f} um, build/layout/integrator1.gds")
