# Argo core layout

import math
import os
import sys
from pathlib import Path

import pya

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
from kit import CAP_UNITS, KitError, layer_map, read_subcircuits, unit_side  # noqa: E402

ROOT = HERE.parent
OUT = Path(os.environ.get("ARGO_GDS_DIR", ROOT / "build/gds"))
GRID = 0.005

# wiring (um)
TRACK_W = 0.29
TRACK_PITCH = 0.52
STUB_W = 0.2
GM_TRACK_PITCH = 0.8
GM_STRAP_PITCH = 0.8
VIA = 0.19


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

    def place(self, cell, child, x, y, rotation=0):
        trans = pya.Trans(rotation, False, pya.Point(dbu(x), dbu(y)))
        cell.insert(pya.CellInstArray(child.cell_index(), trans))


# Vias and pads

# via layer, then the half width and half height of the metal below and above it
VIAS = {
    1: ("Via1", (0.105, 0.145), (0.3, 0.145)),
    2: ("Via2", (0.3, 0.145), (0.1, 0.375)),
    3: ("Via3", (0.145, 0.3), (0.145, 0.3)),
    4: ("Via4", (0.145, 0.3), (0.145, 0.3)),
}


def via(canvas, cell, level, x, y):
    """A via from Metal<level> to the metal above it, with both enclosures."""
    x, y = snap(x), snap(y)
    half = VIA / 2
    name, below, above = VIAS[level]
    canvas.box(cell, f"{name}.drawing", x - half, y - half, x + half, y + half)
    canvas.box(cell, f"Metal{level}.drawing", x - below[0], y - below[1], x + below[0], y + below[1])
    canvas.box(cell, f"Metal{level + 1}.drawing", x - above[0], y - above[1], x + above[0], y + above[1])


def via1(canvas, cell, x, y):
    via(canvas, cell, 1, x, y)


def via2(canvas, cell, x, y):
    via(canvas, cell, 2, x, y)


def via3(canvas, cell, x, y):
    via(canvas, cell, 3, x, y)


def via4(canvas, cell, x, y):
    via(canvas, cell, 4, x, y)


class Dummy:
    """A shorted dummy transistor beside matched legs."""

    def __init__(self, like, fingers=1, rail="VSS"):
        self.name = f"dummy_{like.name}"
        self.model = like.model
        self.nodes = [rail, rail, rail, rail]
        self.width = like.um("w") / like.ng * fingers
        self.length = like.um("l")
        self.fingers = fingers


class Part:
    """Some fingers of one transistor, drawn as one PCell."""

    def __init__(self, device, fingers=None, fold=1):
        self.device = device
        self.name = device.name
        self.model = device.model
        self.nodes = device.nodes
        total = device.ng * fold
        self.fingers = fingers or total
        self.fold = fold
        self.width = device.um("w") / total * self.fingers
        self.length = device.um("l")


class Resistor:
    """An rhigh resistor laid along the row."""

    def __init__(self, device):
        self.device = device
        self.name = device.name
        self.nodes = device.nodes


def draw_resistor(canvas, cell, item, x0, y0):
    device = item.device
    length = device.um("l")
    variant = canvas.pcell("rhigh", {"w": f"{device.um('w'):.3f}u", "l": f"{length:.3f}u",
                                     "b": device.params.get("b", "0"), "ps": "0.18u"})
    box = canvas.layout.cell(variant.cell_index()).bbox()
    # turn the body along the row
    tx = x0 + box.top / 1000
    ty = y0 - box.left / 1000
    canvas.place(cell, variant, tx, ty, rotation=1)
    ends = []
    for pad in sorted(canvas.shapes_of(variant, "Metal1.drawing"), key=lambda b: b[1]):
        px, py = (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2
        ends.append((tx - py, ty + px))
    first, second = item.nodes[0], item.nodes[1]
    terminals = []
    for (x, y), net in zip(sorted(ends), (first, second)):
        via1(canvas, cell, x, y)
        via2(canvas, cell, x, y)
        terminals.append(Terminal(net, x, y))
    right = x0 + (box.top - box.bottom) / 1000
    return terminals, right


class Tap:
    def __init__(self, net):
        self.name = f"tap_{net}"
        self.net = net


class Terminal:
    def __init__(self, net, x, y):
        self.net = net
        self.x = snap(x)
        self.y = snap(y)


def mos_variant(canvas, part):
    pmos = part.model.endswith("pmos")
    finger = snap(part.width / part.fingers)
    return canvas.pcell("pmosHV" if pmos else "nmosHV", {
        "w": f"{finger * part.fingers:.3f}u", "l": f"{part.length:.3f}u", "ng": part.fingers})


def item_width(canvas, item):
    if isinstance(item, Tap):
        return 1.0
    return max(b[2] for b in canvas.shapes_of(mos_variant(canvas, item), "Activ.drawing"))


def draw_mos(canvas, cell, part, x0, y0):
    """Draw a transistor part with its gate bar and S/D bars; return terminals and right edge."""
    variant = mos_variant(canvas, part)
    canvas.place(cell, variant, x0, y0)
    strips = sorted(canvas.shapes_of(variant, "Metal1.drawing"))
    gates = sorted(canvas.shapes_of(variant, "GatPoly.drawing"))
    active = max(canvas.shapes_of(variant, "Activ.drawing"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    top = active[3]
    centres = [snap(x0 + (s[0] + s[2]) / 2) for s in strips]
    drain, gate, source, _ = part.nodes

    # join the gates above the fingers
    canvas.box(cell, "GatPoly.drawing", x0 + gates[0][0], y0 + top + 0.18, x0 + gates[-1][2], y0 + top + 0.54)
    for g in gates:
        xc = snap(x0 + (g[0] + g[2]) / 2)
        canvas.box(cell, "Cont.drawing", xc - 0.08, y0 + top + 0.28, xc + 0.08, y0 + top + 0.44)
    canvas.box(cell, "Metal1.drawing", x0 + gates[0][0], y0 + top + 0.23, x0 + gates[-1][2], y0 + top + 0.49)

    # join sources and drains below
    ys = y0 - 1.025
    yd = y0 - 0.505
    for i, xc in enumerate(centres):
        y = ys if i % 2 == 0 else yd
        canvas.box(cell, "Metal1.drawing", xc - 0.08, y0 + 0.1, xc + 0.08, y)
        via1(canvas, cell, xc, y)
    for parity, y in ((0, ys), (1, yd)):
        xs = centres[parity::2]
        canvas.box(cell, "Metal2.drawing", min(xs) - 0.3, y - 0.145, max(xs) + 0.3, y + 0.145)

    # start the stubs
    xg = snap(x0 + (gates[0][0] + gates[0][2]) / 2)
    yg = y0 + top + 0.36
    via1(canvas, cell, xg, yg)
    via2(canvas, cell, xg, yg)
    via2(canvas, cell, centres[0], ys)
    via2(canvas, cell, centres[1], yd)
    terminals = [Terminal(gate, xg, yg), Terminal(source, centres[0], ys), Terminal(drain, centres[1], yd)]
    right = x0 + active[2]
    return terminals, right, top


def draw_tap(canvas, cell, net, x0, y0, pmos):
    """Substrate or well tie, 1 um square."""
    variant = canvas.pcell("ntap1" if pmos else "ptap1", {"w": "1u", "l": "1u"})
    canvas.place(cell, variant, x0, y0)
    xc, yc = x0 + 0.5, y0 + 0.5
    via1(canvas, cell, xc, yc)
    via2(canvas, cell, xc, yc)
    return Terminal(net, xc, yc)


class Row:
    """Transistors of one kind side by side over a wiring channel of hand-ordered tracks."""

    def __init__(self, items, tracks, pmos=False, gap=1.0):
        self.items = items
        self.tracks = tracks
        self.pmos = pmos
        self.gap = gap


class Block:
    """Rows of transistors, each over its channel, with corridor straps for nets that leave a channel."""

    def __init__(self, canvas, name, ports, rows, straps, strap_pitch=0.6, track_pitch=TRACK_PITCH,
                 strap_metal="Metal3"):
        self.canvas = canvas
        self.strap_metal = strap_metal
        self.cell = canvas.layout.create_cell(name)
        self.name = name
        self.ports = ports
        self.rows = rows
        self.straps = straps
        self.strap_pitch = strap_pitch
        self.track_pitch = track_pitch
        self.strap_x = {}
        self.strap_span = {}
        self.track_y = {}
        self.span = {}
        self.wells = []

    def check(self, circuit):
        """Every device drawn once, each transistor with all its fingers."""
        drawn = {}
        folds = {}
        for row in self.rows:
            for item in row.items:
                if isinstance(item, Part):
                    drawn[item.name] = drawn.get(item.name, 0) + item.fingers / item.fold
                    folds.setdefault(item.name, set()).add(item.fold)
                elif isinstance(item, Resistor):
                    drawn[item.name] = drawn.get(item.name, 0) + 1
        for name, device in circuit.devices.items():
            if len(folds.get(name, ())) > 1:
                raise KitError(f"{self.name}: {name} drawn with unequal fingers")
            wanted = device.ng if device.model.startswith("sg13_hv") else 1
            if round(drawn.get(name, 0), 6) != wanted:
                raise KitError(f"{self.name}: {name} ({device.model}) drawn {drawn.get(name, 0):g} times "
                               f"for {wanted}")
        extra = set(drawn) - set(circuit.devices)
        if extra:
            raise KitError(f"{self.name}: {' '.join(sorted(extra))} not in the netlist")

    def close_well(self, cell, well, y0):
        left, bottom, right, top = well["left"], y0 - 0.7, well["edge"] + 0.62, y0 + well["height"] + 0.75
        self.canvas.box(cell, "NWell.drawing", left, bottom, right, top)
        if cell == self.cell:
            self.wells.append((well["body"], (left + right) / 2, (bottom + top) / 2))

    def place_items(self, cell, row, items, x, y0):
        """Place a run of parts left to right from x; return terminals, end, height and item ends."""
        canvas = self.canvas
        start = x
        terminals = []
        ends = []
        top = 0.0
        last_tap = None
        oxide_right = x
        well = None
        for item in items:
            # tie the substrate at least every 30 um
            if not row.pmos and not isinstance(item, (Tap, Resistor)) and (
                    last_tap is None or x + item_width(canvas, item) > last_tap + 30.0):
                terminals.append(draw_tap(canvas, cell, "VSS", x, y0, False))
                x += 1.0 + row.gap
                last_tap = x
            if isinstance(item, Resistor):
                found, edge = draw_resistor(canvas, cell, item, x + 1.0, y0)
                terminals += found
                x = edge + 1.0 + row.gap
                ends.append(x)
                continue
            if isinstance(item, Tap):
                terminals.append(draw_tap(canvas, cell, item.net, x, y0, False))
                x += 1.0 + row.gap
                last_tap = x
                oxide_right = x
                ends.append(x)
                continue
            if row.pmos:
                # share a well per body net, tied so no P+ lies 20 um from a tie
                body = item.nodes[3]
                if well is None or well["body"] != body:
                    if well is not None:
                        self.close_well(cell, well, y0)
                        x = well["edge"] + 0.62 + 2.0 + 0.7
                    well = {"body": body, "left": x - 0.7, "edge": x, "height": 1.0}
                    terminals.append(draw_tap(canvas, cell, body, x, y0, True))
                    last_tap = x + 1.0
                    x += 2.0
                elif x + item_width(canvas, item) > last_tap + 18.0:
                    terminals.append(draw_tap(canvas, cell, body, x, y0, True))
                    last_tap = x + 1.0
                    x += 2.0
            found, edge, height = draw_mos(canvas, cell, item, x, y0)
            terminals += found
            top = max(top, height)
            if well is not None:
                well["edge"] = edge
                well["height"] = max(well["height"], height)
            x = edge + row.gap
            oxide_right = x
            ends.append(x)
        if well is not None:
            self.close_well(cell, well, y0)
            x = well["edge"] + 0.62 + 1.0
            oxide_right = x
        if not row.pmos and items and not isinstance(items[-1], (Tap, Resistor)):
            terminals.append(draw_tap(canvas, cell, "VSS", x, y0, False))
            x += 1.0 + row.gap
            oxide_right = x
        if any(isinstance(item, (Part, Dummy)) for item in items):
            # cover the transistors with thick oxide
            canvas.box(cell, "ThickGateOx.drawing", start - 0.6, y0 - 0.75, oxide_right, y0 + top + 0.9)
        return terminals, x, top, ends

    def measure(self, row, items):
        scratch = self.canvas.layout.create_cell("scratch")
        found = self.place_items(scratch, row, items, 0.0, 0.0)
        self.canvas.layout.delete_cell(scratch.cell_index())
        return found[1], found[3]

    def draw(self):
        canvas, cell = self.canvas, self.cell
        if self.straps is None:
            self.straps = list(self.ports) + [
                net for net in dict.fromkeys(name for row in self.rows for name in row.tracks if name)
                if net not in self.ports and sum(net in row.tracks for row in self.rows) > 1]

        # split each row around the strap corridor
        halves = []
        for row in self.rows:
            total, ends = self.measure(row, row.items)
            split = next((k + 1 for k, end in enumerate(ends) if end >= total / 2), len(row.items))
            if isinstance(row.items[split - 1], Resistor):
                split -= 1
            left, right_items = row.items[:split], row.items[split:]
            halves.append((left, right_items, self.measure(row, left)[0] if left else 0.0))
        corridor = max(width for _, _, width in halves) + 0.5
        corridor_width = 1.0 + len(self.straps) * self.strap_pitch
        for k, net in enumerate(self.straps):
            self.strap_x[net] = corridor + 0.5 + k * self.strap_pitch

        y = 0.0
        for number, row in enumerate(self.rows):
            channel_top = y
            for k, net in enumerate(row.tracks):
                if net is not None:
                    self.track_y[(number, net)] = channel_top - k * self.track_pitch
            y0 = channel_top + 2.0
            left, right_items, width = halves[number]
            terminals, _, top, _ = self.place_items(cell, row, left, corridor - width, y0)
            found, x, height, _ = self.place_items(cell, row, right_items, corridor + corridor_width + 0.5, y0)
            terminals += found
            top = max(top, height)
            for terminal in terminals:
                key = (number, terminal.net)
                if key not in self.track_y:
                    raise KitError(f"{self.name} row {number}: no track for {terminal.net}")
                ty = self.track_y[key]
                canvas.box(cell, "Metal3.drawing", terminal.x - STUB_W / 2, ty,
                           terminal.x + STUB_W / 2, terminal.y)
                via2(canvas, cell, terminal.x, ty)
                low, high = self.span.get(key, (terminal.x, terminal.x))
                self.span[key] = (min(low, terminal.x), max(high, terminal.x))
            if number + 1 < len(self.rows):
                y = y0 + top + 1.5 + len(self.rows[number + 1].tracks) * self.track_pitch

        # draw tracks and corridor straps
        for (number, net), ty in self.track_y.items():
            low, high = self.span.get((number, net), (None, None))
            if net in self.strap_x:
                xs = self.strap_x[net]
                via2(canvas, cell, xs, ty)
                if self.strap_metal == "Metal4":
                    via3(canvas, cell, xs, ty)
                low = xs if low is None else min(low, xs)
                high = xs if high is None else max(high, xs)
            if low is None:
                raise KitError(f"{self.name} row {number}: track {net} is unused")
            canvas.box(cell, "Metal2.drawing", low - 0.145, ty - TRACK_W / 2, high + 0.145, ty + TRACK_W / 2)
        for net, xs in self.strap_x.items():
            ys = [ty for (number, name), ty in self.track_y.items() if name == net]
            if not ys:
                raise KitError(f"{self.name}: strap {net} meets no track")
            canvas.box(cell, f"{self.strap_metal}.drawing", xs - 0.1, min(ys) - 0.3, xs + 0.1, max(ys) + 0.3)
            self.strap_span[net] = (min(ys), max(ys))
        for net in self.ports:
            if net not in self.strap_x:
                raise KitError(f"{self.name}: port {net} has no strap")
            ys = [ty for (number, name), ty in self.track_y.items() if name == net]
            canvas.label(cell, "Metal3", net, self.strap_x[net], min(ys))
        return self.cell


# Netlists

def devices_of(cell_name):
    path = ROOT / "ip" / f"{cell_name}.spice"
    return read_subcircuits(path)[cell_name]


MAX_FINGER = 10.0


def fold_of(device):
    """Fingers over 10 um tall are split; LVS adds parallel fingers back up."""
    return max(1, math.ceil(device.um("w") / device.ng / MAX_FINGER - 1e-9))


def parts(device, count=1):
    """The device in `count` parts of near-equal finger counts."""
    fold = fold_of(device)
    total = device.ng * fold
    count = min(count, total)
    sizes = [total // count + (1 if k < total % count else 0) for k in range(count)]
    return [Part(device, size, fold) for size in sizes]


def weave(devices):
    """One-finger parts of matched devices, interleaved in alternating order."""
    left = {device.name: device.ng * fold_of(device) for device in devices}
    order = []
    forward = True
    while any(left.values()):
        sequence = devices if forward else list(reversed(devices))
        for device in sequence:
            if left[device.name]:
                order.append(Part(device, 1, fold_of(device)))
                left[device.name] -= 1
        forward = not forward
    return order


def dac_block(canvas):
    circuit = devices_of("argo_dac")
    d = circuit.devices

    def p(name):
        return parts(d[name])

    # cut the reference and its big copies in parts
    ref, ibr, ibb = parts(d["XREF"], 4), parts(d["XIBR"], 4), parts(d["XIBB"], 4)
    r3 = parts(d["XR3"], 4)
    r2 = parts(d["XR2"], 2)
    dummy_long = Dummy(d["XIBF1"], 1)
    dummy4 = Dummy(d["XREF"], 2)
    dummy2 = Dummy(d["XBASE"], 2)
    dummy1 = Dummy(d["XREFC"], 2)
    rows = [
        # place the long fixed legs
        Row([dummy_long] + p("XIBF2") + p("XIBF1") + p("XIBLP") + p("XIBLP1") + p("XIBLP2") + p("XIBLP3")
            + [dummy_long],
            ["VSS", "ref_gate", "ibf2_mid", "ibf1_mid", "iblp_mid", "iblp_low1", "iblp_low2", "iblp_low3"]),
        # place XREF amid its copies
        Row([dummy4] + r3[:1] + ibb[:1] + ref[:1] + ibr[:1] + r3[1:2] + [dummy4],
            ["VSS", "ref_gate", "r3_mid", "ibb_mid", "ref_mid", "ibr_mid"]),
        Row([dummy4] + r2[:1] + ibr[1:2] + ref[1:2] + ibb[1:2] + r2[1:] + [dummy4],
            ["VSS", "ref_gate", "r2_mid", "ibr_mid", "ref_mid", "ibb_mid"]),
        Row([dummy4] + r3[2:3] + ibb[2:3] + ref[2:3] + ibr[2:3] + r3[3:] + [dummy4],
            ["VSS", "ref_gate", "r3_mid", "ibb_mid", "ref_mid", "ibr_mid"]),
        Row([dummy4] + p("XR0") + p("XR1") + ibr[3:] + ref[3:] + ibb[3:] + p("XPBIAS") + [dummy4],
            ["VSS", "ref_gate", "r0_mid", "r1_mid", "ibr_mid", "ref_mid", "ibb_mid", "pbias_mid"]),
        # place the reference cascodes
        Row([dummy1] + p("XIBF2C") + p("XIBF1C") + p("XIBLPC") + p("XR0C") + p("XR1C") + p("XREFC")
            + p("XR2C") + p("XPBIASC") + [dummy1],
            ["VSS", "cascode", "ref_gate", "ref_mid", "ibf1_shield", "ibf1_mid", "ibf2_shield", "ibf2_mid",
             "ibl_shield", "iblp_mid", "pgate", "range0", "r0_mid", "range1", "r1_mid", "range2", "r2_mid",
             "pcascode", "pbias_mid"]),
        Row([dummy1] + p("XIBRC") + parts(d["XR3C"], 2) + p("XIBBC") + [dummy1],
            ["VSS", "cascode", "ibr_shield", "ibr_mid", "pgate", "range3", "r3_mid", "ibb_shield", "ibb_mid"]),
        # place XBASE between the IBT1 and IBT2 legs
        Row([dummy2] + p("XT1S0") + p("XT1S1") + p("XT1S2") + p("XT1B") + p("XBASE") + p("XT2B")
            + p("XT2S2") + p("XT2S1") + p("XT2S0") + [dummy2],
            ["VSS", "base_gate", "base_mid", "t1b_mid", "t1s0_mid", "t1s1_mid", "t1s2_mid",
             "t2b_mid", "t2s0_mid", "t2s1_mid", "t2s2_mid"]),
        Row([dummy2] + p("XLB") + p("XLB1") + p("XLS0") + p("XLS01") + p("XLS1") + p("XLS11") + p("XLS2")
            + p("XLS21") + p("XLB2") + p("XLB3") + p("XLS02") + p("XLS03") + p("XLS12") + p("XLS13")
            + p("XLS22") + p("XLS23") + [dummy2],
            ["VSS", "base_gate", "lb_mid", "lb_low1", "lb_low2", "lb_low3", "ls0_mid", "ls0_low1", "ls0_low2",
             "ls0_low3", "ls1_mid", "ls1_low1", "ls1_low2", "ls1_low3", "ls2_mid", "ls2_low1", "ls2_low2",
             "ls2_low3"]),
        # place the base cascodes
        Row([dummy1] + p("XT1S0C") + p("XT1S1C") + p("XT1S2C") + p("XT1BC") + p("XBASEC") + p("XT2BC")
            + p("XT2S2C") + p("XT2S1C") + p("XT2S0C") + [dummy1],
            ["VSS", "cascode", "base_gate", "base_mid", "ibt1_shield", "t1b_mid", "lsb0", "t1s0_mid", "lsb1",
             "t1s1_mid", "lsb2", "t1s2_mid", "ibt2_shield", "t2b_mid", "t2s0_mid", "t2s1_mid", "t2s2_mid"]),
        Row(p("XLBC") + p("XLS0C") + p("XLS1C") + p("XLS2C"),
            ["VSS", "cascode", "ibl_shield", "lb_mid", "lsb0", "ls0_mid", "lsb1", "ls1_mid", "lsb2", "ls2_mid"]),
        # place shields and switches
        Row(p("XSHT1") + p("XSHT2") + p("XSHR") + p("XSHB") + p("XSHF1") + p("XSHF2") + p("XSHL"),
            ["VSS", "PDB", "IBT1", "ibt1_shield", "IBT2", "ibt2_shield", "IBR", "ibr_shield", "IBB",
             "ibb_shield", "IBF1", "ibf1_shield", "IBF2", "ibf2_shield", "IBL", "ibl_shield"]),
        Row(p("XS0N") + p("XS0D") + p("XS1N") + p("XS1D") + p("XS2N") + p("XS2D") + p("XS3N") + p("XS3D")
            + p("XL0N") + p("XL0D") + p("XL1N") + p("XL1D") + p("XL2N") + p("XL2D"),
            ["VSS", "cascode", "R0", "R0B", "range0", "R1", "R1B", "range1", "R2", "R2B", "range2",
             "R3", "R3B", "range3", "L0", "L0B", "lsb0", "L1", "L1B", "lsb1", "L2", "L2B", "lsb2"]),
        Row(p("XSWN") + p("XPDIN") + p("XOFFREF") + p("XOFFCAS") + [Tap("VSS"), Resistor(d["XRCAS"])],
            ["VSS", "IREF", "PDB", "cascode", "PDI", "ref_gate"]),
        # tie the reference legs
        Row(p("XTREF") + p("XTIBR") + p("XTIBB") + p("XTIBF1") + p("XTIBF2") + p("XTIBLP") + p("XTIBLP1")
            + p("XTIBLP2") + p("XTIBLP3") + p("XTPBIAS") + p("XTR0") + p("XTR1") + p("XTR2") + p("XTR3")
            + p("XTSHR") + p("XTSHB"),
            ["ref_mid", "ibr_mid", "ibb_mid", "ibf1_mid", "ibf2_mid", "iblp_mid", "iblp_low1", "iblp_low2",
             "VSS", "PDI", "iblp_low3", "pbias_mid", "r0_mid", "r1_mid", "r2_mid", "r3_mid", "ibr_shield",
             "ibb_shield"]),
        # place the PMOS
        Row(p("XS0P") + p("XS1P") + p("XS2P") + p("XS3P") + p("XL0P") + p("XL1P") + p("XL2P") + p("XSWP")
            + p("XCLAMP") + p("XPDIP") + p("XOFFPG") + p("XOFFBASE"),
            ["VDD", "cascode", "R0B", "range0", "R1B", "range1", "R2B", "range2", "R3B", "range3",
             "L0B", "lsb0", "L1B", "lsb1", "L2B", "lsb2", "IREF", "PDI", "PDB", "pgate", "base_gate"], pmos=True),
        Row(p("XFOLDIN") + p("XFOLDINC") + p("XFOLDOUT") + p("XFOLDOUTC") + p("XPDIODE"),
            ["VDD", "pgate", "fold_in", "pcascode", "fold_out", "base_gate"], pmos=True),
    ]
    block = Block(canvas, "argo_dac", circuit.ports, rows, None, strap_pitch=0.5)
    block.check(circuit)
    return block


def switch_row(circuit, gate, model, skip=()):
    """Power-down switches on one gate line, with the rail and gate tracks between the two halves.

    The netlist lists the switches of matched nodes in pairs, so every other switch goes to the
    first half and the rest to the second, which keeps the two sides of a pair apart.
    """
    switches = [device for device in circuit.devices.values()
                if device.model == model and device.nodes[1] == gate and device.name not in skip]
    rail = "VDD" if model.endswith("pmos") else "VSS"
    nodes = [device.nodes[0] for device in switches if device.nodes[0] not in (rail, gate)]
    tracks = nodes[0::2] + [rail, gate] + nodes[1::2]
    items = [part for device in switches for part in parts(device)]
    return Row(items, list(dict.fromkeys(tracks)), pmos=model.endswith("pmos"))


def switch_on(circuit, drain, gate):
    """The power-down switch that pulls one node."""
    found = [device for device in circuit.devices.values()
             if device.nodes[0] == drain and device.nodes[1] == gate]
    if len(found) != 1:
        raise KitError(f"{len(found)} switches on {drain} with gate {gate}")
    return found[0]


def gm_block(canvas):
    circuit = devices_of("argo_gm")
    d = circuit.devices

    def p(name, count=1):
        return parts(d[name], count)

    def w(*names):
        return weave([d[name] for name in names])

    moved = set()

    def off(*drains, gate="power_down"):
        switches = [switch_on(circuit, drain, gate) for drain in drains]
        moved.update(device.name for device in switches)
        return [part for device in switches for part in parts(device)]

    # Most power-down switches sit at the ends of the row that already has their node's track, which
    # keeps the inner nodes out of a row of their own. An empty slot (None) in a channel widens the gap
    # beside the level-shifted nodes, the ones whose capacitance raises Q most.
    rows = [
        # place the start-up kicks at the edge, away from the level-shifted nodes
        Row(p("XM51") + p("XM52") + p("XM53") + p("XM54"),
            ["IBT", "casc_p", "power_down", "VSS", "PDB", "bias_n", "casc_n"]),
        # weave mirrors with their output copies
        Row(off("bottom_a", "bottom_a_c", "ion_n") + w("XM29", "XM33", "XM23", "XM25")
            + off("iop_n", "bottom_b_c", "bottom_b"),
            ["bottom_a", "bottom_a_c", "ion_n", "VSS", "power_down", "iop_n", "bottom_b_c", "bottom_b"]),
        Row(w("XM30", "XM34", "XM24", "XM26") + off("casc_n"),
            ["bottom_a", "bottom_a_c", "ION", "ion_n", "casc_n", "VSS", "power_down", "iop_n", "IOP",
             "bottom_b_c", "bottom_b"]),
        # weave the column sinks around their diode
        Row(off("inp_dn") + w("XM11", "XM14", "XM8") + off("bias_n", "inn_dn"),
            ["inp_dn", None, "VSS", "power_down", "bias_n", None, "inn_dn"]),
        # place the pairs between the columns
        Row(off("inp_up", "col_p", "src_a") + p("XM9") + w("XM15", "XM17") + p("XM12") + p("XM37")
            + p("XM36") + p("XM40") + off("src_b", "col_n", "inn_up"),
            ["inp_up", "col_p", None, "top_a", "src_a", "VSS", "VDD", "bias_n", "casc_p", "casc_n",
             "power_down", "PDB", "src_b", "top_b", None, "col_n", "inn_up"]),
        # place the PMOS, followers and columns next to the pairs
        Row(p("XM5") + p("XM10") + p("XM16") + p("XM18") + p("XM13") + p("XM6"),
            ["INP", "inp_up", "col_p", "inp_dn", None, "src_b", "bottom_b", "VSS", "bottom_a", "src_a", None,
             "inn_dn", "col_n", "inn_up", "INN"], pmos=True),
        Row(p("XM3") + p("XM1") + p("XM7") + p("XM4") + p("XM35") + p("XM2"),
            ["inp_up", "IBT", "VDD", "IBF", "VSS", "bias_n", "casc_n", "inn_up"], pmos=True),
        Row(off("top_a_c", "iop_p", gate="PDB") + w("XM27", "XM31", "XM19", "XM21")
            + off("ion_p", "top_b_c", gate="PDB"),
            ["top_a", "top_a_c", "iop_p", "VDD", "PDB", "ion_p", "top_b_c", "top_b"], pmos=True),
        Row(off("top_a", gate="PDB") + p("XM20") + p("XM28") + p("XM32") + p("XM22") + p("XM38")
            + off("top_b", gate="PDB"),
            ["top_a", "top_a_c", "IOP", "iop_p", "VDD", "PDB", "casc_p", "ion_p", "ION", "top_b_c", "top_b"],
            pmos=True),
        switch_row(circuit, "PDB", "sg13_hv_pmos", skip=moved),
    ]
    # Keep the track pitch wide and the straps on Metal4, because wiring capacitance on the cell's inner
    # nodes raises Q. A supply shield between tracks raised it further.
    block = Block(canvas, "argo_gm", circuit.ports, rows, None, strap_pitch=GM_STRAP_PITCH,
                  track_pitch=GM_TRACK_PITCH, strap_metal="Metal4")
    block.check(circuit)
    return block


def leak_block(canvas):
    circuit = devices_of("argo_leak")
    d = circuit.devices
    rows = [
        Row(weave([d["XM5"], d["XM6"]]), ["VSS", "mirror", "OUT"]),
        Row(parts(d["XM1"]) + parts(d["XM2"]) + parts(d["XM3"]) + parts(d["XM4"]) + parts(d["XM7"])
            + parts(d["XM8"]),
            ["VDD", "IB", "PDB", "tail", "INP", "INN", "mirror", "OUT"], pmos=True),
    ]
    block = Block(canvas, "argo_leak", circuit.ports, rows, None, strap_pitch=1.2, track_pitch=0.8)
    block.check(circuit)
    return block


# Capacitor array

def cap_units(circuit):
    """Unit count, side and nodes of every capacitor, from its unit devices in the netlist."""
    units = {}
    for name, count in CAP_UNITS.items():
        parts = [f"{name}_{k}" for k in range(count)] if count > 1 else [name]
        missing = [part for part in parts if part not in circuit.devices]
        if missing:
            raise KitError(f"argo_core has no {' '.join(missing)}")
        sides = {unit_side(circuit.devices[part], 1) for part in parts}
        nodes = {tuple(circuit.devices[part].nodes) for part in parts}
        if len(sides) != 1 or len(nodes) != 1:
            raise KitError(f"the units of {name} differ in size or nodes")
        units[name] = (count, sides.pop(), list(nodes.pop()))
    return units


CAP_PATTERN = [
    [None, "XCff", None, None],
    ["XC2", "XC3", "XC2", "XC1"],
    ["XC3", "XC1", "XC1", "XC3"],
    ["XC1", "XC2", "XC3", "XC2"],
]


def cap_array(canvas, units):
    cell = canvas.layout.create_cell("argo_caps")
    side = max(u[1] for u in units.values())
    pitch = side + 1.2 + 3.0
    top_nets = ["A", "B", "C"]
    bottom_nets = ["VIN", "VSS", "B"]
    placed = []
    rows = len(CAP_PATTERN)
    for r, pattern in enumerate(CAP_PATTERN):
        for c, name in enumerate(pattern):
            if name is None:
                continue
            count, unit, nodes = units[name]
            variant = canvas.pcell("cmim", {"w": f"{unit:.3f}u", "l": f"{unit:.3f}u"})
            x0 = c * pitch
            y0 = (rows - 1 - r) * pitch
            canvas.place(cell, variant, x0, y0)
            placed.append((name, nodes, x0, y0, unit))

    # join top plates on TopMetal2 lanes
    lane = {net: i for i, net in enumerate(top_nets)}
    width = 2.0
    columns = len(CAP_PATTERN[0])
    bottom_y = -4.0
    top_y = max(y0 + unit for name, nodes, x0, y0, unit in placed)
    plate_y = max(y0 + unit for name, nodes, x0, y0, unit in placed if nodes[1] != "B")
    for c in range(columns):
        for net, i in lane.items():
            x = c * pitch + 1.0 + i * 4.0
            canvas.box(cell, "TopMetal2.drawing", x, bottom_y - 12.0 + i * 4.0 - 1.0, x + width, top_y)
    for name, nodes, x0, y0, unit in placed:
        top, bottom = nodes
        x = x0 + 1.0 + lane[top] * 4.0 + 1.0
        for k in range(3):
            yv = snap(y0 + 2.0 + k * (unit - 4.0) / 2)
            canvas.box(cell, "TopVia2.drawing", x - 0.45, yv - 0.45, x + 0.45, yv + 0.45)
    # collect the lanes on TopMetal1 bars
    for net, i in lane.items():
        y = bottom_y - 12.0 + i * 4.0
        canvas.box(cell, "TopMetal1.drawing", -1.0, y - 1.0, columns * pitch, y + 1.0)
        for c in range(columns):
            x = c * pitch + 1.0 + i * 4.0 + 1.0
            canvas.box(cell, "TopVia2.drawing", x - 0.45, y - 0.45, x + 0.45, y + 0.45)

    # join bottom plates on Metal4
    for c in range(columns):
        for i, net in enumerate(bottom_nets[:2]):
            x = c * pitch + side - 3.0 + i * 1.5
            canvas.box(cell, "Metal4.drawing", x, bottom_y - 1.0 - i * 1.5 - 0.3, x + 0.6, plate_y)
    for name, nodes, x0, y0, unit in placed:
        top, bottom = nodes
        if bottom == "B":
            continue
        i = bottom_nets.index(bottom)
        x = x0 + side - 3.0 + i * 1.5 + 0.3
        for k in range(4):
            via4(canvas, cell, x, y0 + 1.0 + k * (unit - 2.0) / 3)
    # bring every net out on Metal3
    # The upper bar reaches further right, so no strap crosses a bar.
    straps = {}
    right = columns * pitch
    for i, net in enumerate(bottom_nets[:2]):
        y = bottom_y - 1.0 - i * 1.5
        x = right + 2.0 - i * 1.0
        canvas.box(cell, "Metal3.drawing", -1.0, y - 0.3, x + 0.1, y + 0.3)
        for c in range(columns):
            via3(canvas, cell, c * pitch + side - 3.0 + i * 1.5 + 0.3, y)
        straps[net] = (x, y)
    for net, i in lane.items():
        y = bottom_y - 12.0 + i * 4.0
        x = right + 4.0 + i * 1.5
        canvas.box(cell, "TopMetal1.drawing", right - 1.0, y - 1.0, x + 1.0, y + 1.0)
        canvas.box(cell, "TopVia1.drawing", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        canvas.box(cell, "Metal5.drawing", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
        via4(canvas, cell, x, y)
        via3(canvas, cell, x, y)
        straps[net] = (x, y)

    # run Cff's bottom plate down a gap
    for name, nodes, x0, y0, unit in placed:
        if nodes[1] != "B":
            continue
        x = x0 + unit + 0.6 + 3.0
        canvas.box(cell, "Metal5.drawing", x0 + unit, y0 + 1.0, x + 0.4, y0 + 3.0)
        via4(canvas, cell, x, y0 + 2.0)
        canvas.box(cell, "Metal4.drawing", x - 0.3, bottom_y - 16.0, x + 0.3, y0 + 2.0)
        via3(canvas, cell, x, bottom_y - 16.0)
        straps["B_bottom"] = (x, bottom_y - 16.0)
    return cell, placed, straps


def main():
    canvas = Canvas()
    OUT.mkdir(parents=True, exist_ok=True)

    # draw the capacitor array
    core = read_subcircuits(ROOT / "ip/argo_core.spice")["argo_core"]
    caps, placed, cap_straps = cap_array(canvas, cap_units(core))
    print(f"capacitor array: {len(placed)} units", flush=True)

    # draw the blocks
    dac_drawn = dac_block(canvas)
    dac = dac_drawn.draw()
    print(f"argo_dac: {dac.bbox().width() / 1000:.1f} x {dac.bbox().height() / 1000:.1f} um", flush=True)
    save(canvas, dac, OUT / "argo_dac.gds")

    gm_drawn = gm_block(canvas)
    gm = gm_drawn.draw()
    print(f"argo_gm: {gm.bbox().width() / 1000:.1f} x {gm.bbox().height() / 1000:.1f} um", flush=True)
    save(canvas, gm, OUT / "argo_gm.gds")
    leak_drawn = leak_block(canvas)
    leak = leak_drawn.draw()
    print(f"argo_leak: {leak.bbox().width() / 1000:.1f} x {leak.bbox().height() / 1000:.1f} um", flush=True)
    save(canvas, leak, OUT / "argo_leak.gds")

    top = canvas.layout.create_cell("argo_core")
    wells = assemble(canvas, top, core, dac_drawn, gm_drawn, leak_drawn, caps, cap_straps)
    save(canvas, top, OUT / "argo_core.gds")

    # record each n-well's net beside the GDS for the well netlist
    path = OUT / "argo_core.wells"
    path.write_text("".join(f"{net} {x:.3f} {y:.3f}\n" for net, x, y in wells))
    print(f"wrote {path} ({len(wells)} wells)", flush=True)


# Core floorplan: the DAC and the capacitor array below, gm1, gm2 and the leak above, one bus channel between
CAPS = {"A": "A", "B": "B", "C": "C", "VIN": "VIN", "VSS": "VSS", "B_bottom": "B"}
# Signal buses are kept apart by supply and bias buses.
BUSES = ["A", "VSS", "B", "VDD", "C", "PDB", "VCM", "IBT1", "IBF1", "IBT2", "IBF2", "IBL", "VIN"]
BUS_PITCH = 0.8


def assemble(canvas, top, core, dac, gm, leak, caps, cap_straps):
    dac_cell = dac.cell
    box = caps.bbox()
    caps_left, caps_bottom = box.left / 1000, box.bottom / 1000
    caps_right, caps_top = box.right / 1000, box.top / 1000
    dac_width = dac_cell.bbox().right / 1000
    channel_low = max(dac_cell.bbox().top / 1000, caps_top - caps_bottom) + 3.0
    channel_high = channel_low + BUS_PITCH * len(BUSES) + 2.0
    bus_y = {net: channel_high - 1.0 - k * BUS_PITCH for k, net in enumerate(BUSES)}

    # line up the upper row above the channel
    row = []
    x = 0.0
    upper_blocks = ((gm, "Xgm1"), (gm, "Xgm2"), (leak, "Xleak"))
    for block, instance in upper_blocks:
        if instance not in core.devices:
            raise KitError(f"argo_core has no {instance}")
        nets = dict(zip(block.ports, core.devices[instance].nodes))
        box = block.cell.bbox()
        origin_x = x - box.left / 1000
        origin_y = channel_high + 3.0 - box.bottom / 1000
        row.append((block, nets, origin_x, origin_y))
        x = origin_x + box.right / 1000 + 6.0

    def upper(shift):
        return [(shift + origin_x + block.strap_x[port], bus_y[net], origin_y + block.strap_span[port][0])
                for block, nets, origin_x, origin_y in row for port, net in nets.items()]

    # turn the capacitor array so its straps face the channel, top just under it
    def cap_point(shift, name):
        x, y = cap_straps[name]
        return shift + dac_width + 6.0 + caps_right - x, channel_low - 3.0 + caps_bottom - y

    # slide the upper row clear of the DAC's and the array's straps
    # A lower strap and an upper one may share x where one ends on its bus before the other starts.
    if "Xdac" not in core.devices:
        raise KitError("argo_core has no Xdac")
    dac_nets = dict(zip(dac.ports, core.devices["Xdac"].nodes))

    def lower(shift):
        return ([(shift + dac.strap_x[port], dac.strap_span[port][1], bus_y.get(net, channel_low - 1.0))
                 for port, net in dac_nets.items()]
                + [(*cap_point(shift, name), bus_y[net]) for name, net in CAPS.items()])

    def clear(first, second):
        x1, low1, high1 = first
        x2, low2, high2 = second
        return abs(x1 - x2) > 0.8 or min(low1, high1) > max(low2, high2) + 1.0 or \
            min(low2, high2) > max(low1, high1) + 1.0

    dac_x = 0.0
    upper_x = next(step / 10 for step in range(0, 4000)
                   if all(clear(strap, other) for strap in lower(dac_x) for other in upper(step / 10)))
    placed = [(block, nets, upper_x + origin_x, origin_y) for block, nets, origin_x, origin_y in row]
    for block, nets, origin_x, origin_y in placed:
        canvas.place(top, block.cell, origin_x, origin_y)
    canvas.place(top, dac_cell, dac_x, 0.0)
    canvas.place(top, caps, dac_x + dac_width + 6.0 + caps_right, channel_low - 3.0 + caps_bottom, rotation=2)

    # extend straps onto their buses
    reach = {}
    labelled = set()
    ports = set(core.ports)

    def drop(net, x, y_from, y_to, label=True):
        canvas.box(top, "Metal3.drawing", x - 0.1, min(y_from, y_to) - 0.3, x + 0.1, max(y_from, y_to) + 0.3)
        if net in bus_y:
            via3(canvas, top, x, bus_y[net])
            low, high = reach.get(net, (x, x))
            reach[net] = (min(low, x), max(high, x))
        if label and net in ports and net not in labelled:
            canvas.label(top, "Metal3", net, x, y_to)
            labelled.add(net)

    for block, nets, origin_x, origin_y in placed:
        for port, net in nets.items():
            low, high = block.strap_span[port]
            drop(net, origin_x + block.strap_x[port], origin_y + low, bus_y[net])
    for name, net in CAPS.items():
        x, y = cap_point(dac_x, name)
        drop(net, x, y, bus_y[net])
    edge = dac_cell.bbox().bottom / 1000
    for port, net in dac_nets.items():
        low, high = dac.strap_span[port]
        x = dac_x + dac.strap_x[port]
        if net in bus_y or net not in ports or net in labelled:
            drop(net, x, high, bus_y.get(net, channel_low - 1.0))
            continue
        # take a port of the DAC alone down to the cell's bottom edge on Metal5, over the DAC
        drop(net, x, high, channel_low - 1.0, label=False)
        via3(canvas, top, x, channel_low - 1.0)
        via4(canvas, top, x, channel_low - 1.0)
        canvas.box(top, "Metal5.drawing", x - 0.1, edge, x + 0.1, channel_low - 1.0)
        canvas.label(top, "Metal5", net, x, edge + 0.3)
        labelled.add(net)

    # draw the buses
    for net, (low, high) in reach.items():
        y = bus_y[net]
        canvas.box(top, "Metal4.drawing", low - 0.3, y - 0.145, high + 0.3, y + 0.145)
    missing = ports - labelled
    if missing:
        raise KitError(f"argo_core: ports without a label: {' '.join(sorted(missing))}")

    # name each well's body net as the flat extraction does
    wells = []
    blocks = [(block, instance, nets, origin_x, origin_y)
              for (block, nets, origin_x, origin_y), (_, instance) in zip(placed, upper_blocks)]
    blocks.append((dac, "Xdac", dac_nets, dac_x, 0.0))
    for block, instance, nets, origin_x, origin_y in blocks:
        for body, x, y in block.wells:
            net = nets.get(body)
            if net is None:
                net = f"{instance}_{body}".lower()
            elif net not in ports:
                net = net.lower()
            wells.append((net, origin_x + x, origin_y + y))
    return wells


def save(canvas, cell, path):
    options = pya.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    canvas.layout.write(str(path), options)
    print(f"wrote {path}", flush=True)


try:
    main()
except KitError as error:
    print(f"argo_core layout: {error}", file=sys.stderr)
    sys.exit(1)
