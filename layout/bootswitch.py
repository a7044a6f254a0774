# Bootstrapped switch layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw

# name, kind, w, l, left strip, right strip, gate
DEVICES = [
    ("xoff", "nmos", "0.15u", "0.13u", "vss", "mid", "clk_b"),
    ("xguard", "nmos", "0.6u", "0.13u", "mid", "gate", "vdd"),
    ("xmain", "nmos", "0.8u", "0.13u", "out", "in", "gate"),
    ("xtrack", "nmos", "0.4u", "0.13u", "in", "bot", "gate"),
    ("xreset", "nmos", "0.3u", "0.13u", "bot", "vss", "clk_b"),
    ("xstart", "nmos", "0.6u", "0.13u", "bot", "pg", "clk"),
    ("xfollow", "nmos", "0.3u", "0.13u", "pg", "bot", "gate"),
    ("xcharge", "nmos", "0.3u", "0.13u", "vdd", "top", "boost"),
]
LIFTED_WELL = [
    ("xpass", "pmos", "0.6u", "0.13u", "gate", "top", "pg"),
    ("xhold", "pmos", "0.15u", "1u", "top", "pg", "gate"),
]
SUPPLY_WELL = [
    ("xlift", "pmos", "0.3u", "0.13u", "pg", "vdd", "clk"),
]
UPPER = ["vss", "mid", "out", "vdd", "in", "bot", "pg", "top", "gate"]
LOWER = ["clk_b", "pg", "vdd", "boost", "clk", "gate"]
SPINES = ["pg", "vdd", "gate"]
PORTS = {"in": UPPER, "out": UPPER, "vdd": UPPER, "vss": UPPER, "clk": LOWER, "clk_b": LOWER, "boost": LOWER}

GAP = 0.7
WELL_GAP = 2.4
HEIGHT = 0.8
PAD_Y = HEIGHT + 0.45
GATE_Y = -0.45


def draw_bootswitch(drawing):
    """Draw the switch into drawing.top. Returns the Metal3 tracks of its ports as {net: (y, x1, x2)}."""
    pins = []

    # substrate tie and NMOS row
    x = drawing.row([("ptap1", "vss")] + DEVICES, 0, PAD_Y, GATE_Y, pins, GAP)

    # PMOS with the well on the lifted plate
    well_left = x - GAP + 0.4
    x = drawing.row(LIFTED_WELL + [("ntap1", "top")], well_left + 0.31, PAD_Y, GATE_Y, pins, GAP)
    drawing.box("NWell", well_left, -0.31, x - GAP + 0.24, 1.24)

    # PMOS with the well on vdd
    well_left = x - GAP + 0.24 + WELL_GAP
    x = drawing.row(SUPPLY_WELL + [("ntap1", "vdd")], well_left + 0.31, PAD_Y, GATE_Y, pins, GAP)
    row_end = x - GAP + 0.24
    drawing.box("NWell", well_left, -0.31, row_end, 1.24)

    # channels above and below the row
    upper = draw.Channel(drawing, UPPER, PAD_Y + 0.9)
    lower = draw.Channel(drawing, LOWER, GATE_Y - 0.9, -draw.PITCH)
    for net, point, direction in pins:
        (upper if direction == "up" else lower).drop(net, point)

    # floating capacitor over the upper channel
    drawing.cap_down(10, 3.0, upper.y[UPPER[-1]] + 3.0, upper, "top", "bot")

    # join the nets of both channels at the right
    for index, net in enumerate(SPINES):
        x = draw.snap(row_end + 0.8 + index * draw.PITCH)
        upper.reach(net, x)
        lower.reach(net, x)
        drawing.via("Via3", x, upper.y[net])
        drawing.via("Via3", x, lower.y[net])
        drawing.vwire("Metal4", x, upper.y[net], lower.y[net])
    upper.draw()
    lower.draw()

    # port labels
    ports = {}
    for net, channel in PORTS.items():
        track = upper if channel is UPPER else lower
        ports[net] = (track.y[net], min(track.span[net]), max(track.span[net]))
        drawing.label("Metal3", ports[net][1], ports[net][0], net)
    return ports


if __name__ == "__main__":
    os.makedirs("build/layout", exist_ok=True)
    drawing = draw.Drawing("bootswitch")
    draw_bootswitch(drawing)
    drawing.save("build/layout/bootswitch.gds")
    box = drawing.top.dbbox()
    print(f"bootswitch: {box.width():.2f} x {box.height():.2f} um, build/layout/bootswitch.gds")
