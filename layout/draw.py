# Drawing helpers for SG13G2 layouts

import klayout.db as db

GRID = 0.005

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# wire width and landing pad of each metal, cut size of each via
WIRE = {"Metal1": 0.3, "Metal2": 0.3, "Metal3": 0.3, "Metal4": 0.3, "Metal5": 0.3, "TopMetal1": 1.64}
PAD = {"Metal1": 0.3, "Metal2": 0.3, "Metal3": 0.3, "Metal4": 0.3, "Metal5": 0.3}
CUT = {"Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42}
PITCH = 0.6


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def snap_point(x, y):
    return db.DPoint(snap(x), snap(y))


class Device:
    """A placed PCell with its terminals in the parent's coordinates."""

    def __init__(self, name, instance, strips, gates, box):
        self.name = name
        self.instance = instance
        self.strips = strips
        self.gates = gates
        self.box = box


class Drawing:
    def __init__(self, name, layout=None):
        if layout is None:
            layout = db.Layout()
            layout.technology_name = "sg13g2"
            layout.dbu = 0.001
        self.layout = layout
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}

    # plain shapes
    def box(self, layer, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.index[layer]).insert(box)
        return box

    def square(self, layer, x, y, size):
        return self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def hwire(self, layer, y, x1, x2, width=None):
        half = (width or WIRE[layer]) / 2
        return self.box(layer, min(x1, x2) - half, y - half, max(x1, x2) + half, y + half)

    def vwire(self, layer, x, y1, y2, width=None):
        half = (width or WIRE[layer]) / 2
        return self.box(layer, x - half, min(y1, y2) - half, x + half, max(y1, y2) + half)

    def label(self, layer, x, y, text):
        number = LAYERS[layer][0]
        self.top.shapes(self.layout.layer(number, 25)).insert(db.DText(text, snap(x), snap(y)))

    # vias
    def via(self, cut, x, y, pad=None):
        lower = METALS[CUTS.index(cut)]
        upper = METALS[CUTS.index(cut) + 1]
        self.square(cut, x, y, CUT[cut])
        if cut == "TopVia1":
            self.square(lower, x, y, 0.62)
            self.square(upper, x, y, 1.64)
        else:
            self.square(lower, x, y, pad or PAD[lower])
            self.square(upper, x, y, pad or PAD[upper])

    def stack(self, x, y, low, high):
        """Vias from low to high metal. A stack of two or more cuts gets 0.4 um pads for the minimum metal area."""
        first, last = METALS.index(low), METALS.index(high)
        for level in range(first, last):
            self.via(CUTS[level], x, y, 0.4 if last - first > 1 else None)

    # kit cells
    def pcell(self, name, params, x, y, rotation=0):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"the kit has no PCell {name}; set KLAYOUT_PATH to the kit's klayout folder")
        trans = db.DCplxTrans(1, rotation, False, snap(x), snap(y))
        instance = self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell, instance, trans

    def mos(self, kind, w, l, ng, x, y, name=""):
        """Place sg13_lv_nmos or sg13_lv_pmos with its active's lower left at (x, y)."""
        params = {"w": w, "l": l, "ng": str(ng)}
        cell, instance, trans = self.pcell(kind, params, x, y)
        metal = self.index["Metal1"]
        poly = self.index["GatPoly"]
        active = self.layout.layer(1, 0)
        strips = sorted({(box.left, box.bottom, box.right, box.top) for box in
                         (trans * shape.dbbox() for shape in cell.shapes(metal).each())})
        gates = sorted({(box.left, box.bottom, box.right, box.top) for box in
                        (trans * shape.dbbox() for shape in cell.shapes(poly).each())})
        box = db.DBox()
        for shape in cell.shapes(active).each():
            box += trans * shape.dbbox()
        return Device(name, instance, [db.DBox(*strip) for strip in strips], [db.DBox(*gate) for gate in gates], box)

    def tap(self, kind, x, y, size="1u"):
        """Place ptap1 or ntap1; returns the Metal1 centre."""
        self.pcell(kind, {"w": size, "l": size}, x, y)
        return db.DPoint(snap(x + 0.5), snap(y + 0.5))

    def cmim(self, w, l, x, y):
        """Place cap_cmim with its MIM's lower left at (x, y)."""
        self.pcell("cmim", {"w": w, "l": l}, x, y)

    # gate contacts
    def gate_contact(self, device, y):
        """Join every finger's poly with a bar whose centre is at y, under or over the active, and contact it.

        Returns the centre of the contact's Metal1 pad."""
        left = min(gate.left for gate in device.gates)
        right = max(gate.right for gate in device.gates)
        below = y < device.box.bottom
        for gate in device.gates:
            end = gate.bottom if below else gate.top
            self.box("GatPoly", gate.left, end, gate.right, y)
        self.box("GatPoly", left, y - 0.15, right, y + 0.15)
        middle = snap((device.gates[0].left + device.gates[0].right) / 2)
        self.square("GatPoly", middle, y, 0.3)
        self.square("Cont", middle, y, 0.16)
        self.square("Metal1", middle, y, 0.3)
        return db.DPoint(middle, y)

    # terminals up to Metal2
    def strip_up(self, device, index, y):
        """Run a source or drain strip up to y and land Via1 there. Returns the via's centre."""
        strip = device.strips[index]
        x = snap((strip.left + strip.right) / 2)
        self.box("Metal1", strip.left, strip.bottom, strip.right, y)
        self.via("Via1", x, y)
        return db.DPoint(x, y)

    def place(self, other, x, y, mirror=False):
        """Place another drawing's cell; returns the transformation of its coordinates."""
        trans = db.DCplxTrans(1, 0, mirror, snap(x), snap(y))
        self.top.insert(db.DCellInstArray(other.top.cell_index(), trans))
        return trans

    def row(self, entries, x, pad_y, gate_y, pins, gap=0.7):
        """Place MOS and taps left to right from x on y = 0, and record each terminal.

        A MOS entry is (name, kind, w, l, left strip, right strip, gate); a tap is (kind, net) or
        (kind, net, y) for one raised off the row.
        Terminals go to pins as (net, point, "up") for strips and taps, (net, point, "down") for gates.
        Returns the x after the last entry."""
        for entry in entries:
            if len(entry) < 4:
                kind, net, *raised = entry
                tie = self.tap(kind, x, raised[0] if raised else 0)
                self.via("Via1", tie.x, tie.y)
                pins.append((net, tie, "up"))
                x += 1.0 + gap
                continue
            name, kind, w, l, left, right, gate = entry
            device = self.mos(kind, w, l, 1, x, 0, name)
            pins.append((left, self.strip_up(device, 0, pad_y), "up"))
            pins.append((right, self.strip_up(device, len(device.strips) - 1, pad_y), "up"))
            contact = self.gate_contact(device, gate_y)
            self.via("Via1", contact.x, contact.y)
            pins.append((gate, contact, "down"))
            x = device.box.right + gap
        return x

    def cap_down(self, size, x, y, channel, top_net, bottom_net, bottom_x=1.0, top_x=None):
        """Place a cap_cmim over a channel and drop both plates to their tracks on Metal4."""
        self.cmim(f"{size}u", f"{size}u", x, y)
        plate = snap(x + bottom_x)
        self.box("Metal5", plate - 0.2, y - 0.6, plate + 0.2, y - 1.2)
        self.stack(plate, y - 1.0, "Metal4", "Metal5")
        channel.drop(bottom_net, snap_point(plate, y - 1.0), "Metal4")
        lid = snap(x + (top_x if top_x is not None else size - 2.0))
        self.box("TopMetal1", lid - 0.82, y + 1.0, lid + 0.82, y - 1.6)
        self.via("TopVia1", lid, y - 1.6)
        self.stack(lid, y - 1.6, "Metal4", "Metal5")
        channel.drop(top_net, snap_point(lid, y - 1.6), "Metal4")

    def save(self, path):
        self.layout.write(str(path))


class Channel:
    """Horizontal Metal3 tracks, one a net, in a named order from the first track's y."""

    def __init__(self, drawing, nets, y, step=PITCH):
        self.drawing = drawing
        self.y = {net: snap(y + step * index) for index, net in enumerate(nets)}
        self.span = {net: [] for net in nets}
        self.stubs = []

    def claim(self, layer, x, y1, y2):
        """Reserve a vertical wire that crosses the channel; stubs that would touch it raise."""
        low, high = min(y1, y2), max(y1, y2)
        for other, left, bottom, top in self.stubs:
            if other == layer and abs(left - x) < 0.505 and bottom < high + 0.51 and low < top + 0.51:
                raise ValueError(f"a {layer} stub at x = {x} meets another at x = {left}")
        self.stubs.append((layer, x, low, high))

    def drop(self, net, point, layer="Metal2"):
        """A vertical stub from point (a via pad on layer) to the net's track, with the cut onto the track."""
        y = self.y[net]
        self.claim(layer, point.x, point.y, y)
        self.drawing.vwire(layer, point.x, point.y, y)
        if layer == "Metal2":
            self.drawing.via("Via2", point.x, y)
        elif layer == "Metal4":
            self.drawing.via("Via3", point.x, y)
        else:
            raise ValueError(f"no stub on {layer}")
        self.span[net].append(point.x)

    def reach(self, net, x):
        self.span[net].append(x)

    def draw(self):
        for net, xs in self.span.items():
            if xs:
                middle = (min(xs) + max(xs)) / 2
                self.drawing.hwire("Metal3", self.y[net], min(min(xs), middle - 0.3), max(max(xs), middle + 0.3))
