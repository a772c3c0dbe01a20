# Drawing helpers for the kit's PCells and vias

import pya

from kit import KitError, layer_map

GRID = 0.005

# via size and pitch, from the kit's Vn.a and Vn.b1 (arrays of three or more)
VIA = 0.19
VIA_PITCH = 0.48
VIA_ENCLOSURE = 0.05
CONTACT = 0.16


def snap(value):
    return round(value / GRID) * GRID


def dbu(value):
    return int(round(snap(value) * 1000))


class Canvas:
    """One layout with the kit's layers and the PCell library."""

    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.names = layer_map()
        self.index = {}
        self.library = pya.Library.library_by_name("SG13_dev")
        if self.library is None:
            raise KitError("the SG13_dev PCell library is not loaded (KLAYOUT_PATH)")
        self.variants = {}

    def layer(self, name):
        if "." not in name:
            name += ".drawing"
        if name not in self.index:
            if name not in self.names:
                raise KitError(f"layer {name} is not in the kit's layer map")
            number, datatype = self.names[name]
            self.index[name] = self.layout.layer(number, datatype)
        return self.index[name]

    def box(self, cell, name, x1, y1, x2, y2):
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        cell.shapes(self.layer(name)).insert(pya.Box(dbu(left), dbu(bottom), dbu(right), dbu(top)))

    def label(self, cell, metal, text, x, y, half=0.1):
        """A port: pin shape and text on the metal, in the cell itself."""
        self.box(cell, f"{metal}.pin", x - half, y - half, x + half, y + half)
        cell.shapes(self.layer(f"{metal}.text")).insert(pya.Text(text, pya.Trans(pya.Point(dbu(x), dbu(y)))))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise KitError(f"PCell {name} {params} failed")
            self.variants[key] = cell
        return self.variants[key]

    def shapes_of(self, cell, name):
        found = []
        for shape in cell.each_shape(self.layer(name)):
            box = shape.bbox()
            found.append((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000))
        return found

    def place(self, cell, child, x, y, rotation=0, mirror=False):
        trans = pya.Trans(rotation, mirror, pya.Point(dbu(x), dbu(y)))
        cell.insert(pya.CellInstArray(child.cell_index(), trans))

    def save(self, cell, path):
        options = pya.SaveLayoutOptions()
        options.add_cell(cell.cell_index())
        self.layout.write(str(path), options)
        print(f"wrote {path}", flush=True)


# Vias

def via(canvas, cell, level, x, y, columns=1, rows=1):
    """An array of vias from Metal<level> to the metal above, centred on x, y, with both plates."""
    name = {1: "Via1", 2: "Via2", 3: "Via3", 4: "Via4"}[level]
    pitch = VIA_PITCH if max(columns, rows) >= 3 else VIA + 0.22
    width = VIA + (columns - 1) * pitch
    height = VIA + (rows - 1) * pitch
    x0, y0 = snap(x - width / 2), snap(y - height / 2)
    for i in range(columns):
        for j in range(rows):
            vx, vy = x0 + i * pitch, y0 + j * pitch
            canvas.box(cell, name, vx, vy, vx + VIA, vy + VIA)
    below = f"Metal{level}"
    above = f"Metal{level + 1}"
    for metal in (below, above):
        canvas.box(cell, metal, x0 - VIA_ENCLOSURE, y0 - VIA_ENCLOSURE,
                   x0 + width + VIA_ENCLOSURE, y0 + height + VIA_ENCLOSURE)


def stack(canvas, cell, x, y, low, high, columns=1, rows=1):
    """Vias from Metal<low> up to Metal<high> at one place."""
    for level in range(low, high):
        via(canvas, cell, level, x, y, columns, rows)


def via_count(span):
    """How many vias fit along a plate of this length."""
    return max(1, int((span - VIA - 2 * VIA_ENCLOSURE) // VIA_PITCH) + 1)


# Transistors

class Transistor:
    """A placed nmosHV or pmosHV PCell and where its terminals are.

    `diffusions` are the source and drain strips left to right as (x, bottom, top); strip 0 is
    the device's source, then drain and source alternate. `gates` are the poly fingers as
    (left, right, bottom, top).
    """

    def __init__(self, canvas, cell, model, finger_width, length, fingers, x, y):
        self.canvas = canvas
        self.cell = cell
        self.pmos = model.endswith("pmos")
        variant = canvas.pcell("pmosHV" if self.pmos else "nmosHV", {
            "w": f"{snap(finger_width) * fingers:.3f}u", "l": f"{length:.3f}u", "ng": fingers})
        canvas.place(cell, variant, x, y)
        self.x, self.y = x, y
        self.fingers = fingers
        strips = sorted(canvas.shapes_of(variant, "Metal1"))
        self.diffusions = [(snap(x + (s[0] + s[2]) / 2), y + s[1], y + s[3]) for s in strips]
        self.gates = [(x + g[0], x + g[2], y + g[1], y + g[3])
                      for g in sorted(canvas.shapes_of(variant, "GatPoly"))]
        active = max(canvas.shapes_of(variant, "Activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        self.active = (x + active[0], y + active[1], x + active[2], y + active[3])
        box = variant.bbox()
        self.extent = (x + box.left / 1000, y + box.bottom / 1000, x + box.right / 1000, y + box.top / 1000)

    @property
    def sources(self):
        return self.diffusions[0::2]

    @property
    def drains(self):
        return self.diffusions[1::2]

    def gate_bar(self, above=True, metal=True):
        """Join every finger's poly in a bar above (or below) the active, with contacts and Metal1.

        Returns the bar's Metal1 box (left, bottom, right, top).
        """
        canvas, cell = self.canvas, self.cell
        left, right = self.gates[0][0], self.gates[-1][1]
        if above:
            bottom = self.active[3] + 0.18
        else:
            bottom = self.active[1] - 0.18 - 0.36
        top = bottom + 0.36
        canvas.box(cell, "GatPoly", left, bottom, right, top)
        if not metal:
            return None
        for g in self.gates:
            xc = snap((g[0] + g[1]) / 2)
            canvas.box(cell, "Cont", xc - CONTACT / 2, bottom + 0.1, xc + CONTACT / 2, bottom + 0.26)
        canvas.box(cell, "Metal1", left, bottom + 0.05, right, top - 0.05)
        return (left, bottom + 0.05, right, top - 0.05)


def tap(canvas, cell, x, y, width, height, pmos):
    """A substrate (ptap1) or well (ntap1) tie with its lower-left corner at x, y; returns its Metal1 box."""
    variant = canvas.pcell("ntap1" if pmos else "ptap1", {"w": f"{snap(width):.3f}u", "l": f"{snap(height):.3f}u"})
    canvas.place(cell, variant, x, y)
    return (x + 0.08, y + 0.08, x + width - 0.08, y + height - 0.08)


class Drawn:
    """A drawn block: its cell, its ports and its n-wells.

    `pins` maps each port to (metal, x, y), the centre of its labelled pad. `wells` lists
    (net, x, y), a point inside each n-well with the schematic net that its ties sit on.
    """

    def __init__(self, cell, pins=None, wells=None):
        self.cell = cell
        self.pins = pins or {}
        self.wells = wells or []
