# Hand layout of argo_gm1, argo_gm and argo_leak

import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
from draw import Canvas, Drawn, Transistor, snap, tap, via  # noqa: E402
from kit import KitError, read_subcircuits  # noqa: E402

ROOT = HERE.parent
OUT = Path(os.environ.get("ARGO_GDS_DIR", ROOT / "build/gds"))

# tracks (um)
PITCH = 0.8          # wide against sidewall coupling
TRACK = 0.29
FIRST = 0.35         # lowest track over a row, from its active bottom
HEAD = 0.36          # gate contact centre beyond the active
COLUMN = 0.3
COLUMN_PITCH = 1.8
BAR_GAP = 0.45       # supply bar under a row, on a tie where the row below allows one

# devices and wells (um)
GAP = 0.3            # active gap between fingers that share nothing
GROUP_GAP = 0.7      # pSD.b between groups
TAP_GAP = 0.45       # ntap active to P+ active
WELL_OVER = 0.62     # NWell around any active, thick-oxide rules
WELL_GAP = 1.9       # NW.b1, and NBL.d from a tap's buried layer
WELL_ROW_GAP = 3.2   # active to active across a well boundary
ROW_GAP = 1.0
CLEAR = 0.5          # track to track between rows

# rails and rings (um)
RING = 1.0
RAIL = 1.2
SIDE = 4.76          # row origin to the cell's side edge
VDD_STRAP = (-2.3, -1.1)
VSS_STRAP = (-3.75, -2.55)
RING_X = -4.14
PIN = 0.6


class Row:
    """Fingers in groups, the tracks over them and the tracks on the gate side.

    A row named P... holds PMOS, N... NMOS. A group is a string of tokens, optionally led by
    'net:' for a PMOS group in its own n-well; 'tap' places the well's tie and 'd' a dummy
    sized like its neighbour.
    """

    def __init__(self, name, groups, inside, gates, pitch=PITCH):
        self.name = name
        self.pitch = pitch
        self.groups = groups
        self.inside = inside.split()
        self.gates = gates.split()
        self.wells = any(":" in group.split()[0] for group in groups)
        self.rail = "VDD" if name.startswith("P") else "VSS"
        self.bar = not self.wells
        self.bar_height = 1.0 if name.startswith("P") else 0.6
        self.tie = False


class Finger:
    def __init__(self, name, pmos, width, length, gate, source, drain):
        self.name = name
        self.pmos = pmos
        self.width = width
        self.length = length
        self.gate = gate
        self.nets = (source, drain)
        self.left, self.right = source, drain


class Block:
    def __init__(self, canvas, name, netlist):
        self.canvas = canvas
        self.name = name
        self.circuit = read_subcircuits(ROOT / "ip" / netlist)[name]
        self.cell = canvas.layout.create_cell(name)
        self.drawn = {}
        self.tracks = []       # [net, y, xs, row]
        self.bars = []
        self.wells = []
        self.width = 0.0

    def box(self, layer, x1, y1, x2, y2):
        self.canvas.box(self.cell, layer, x1, y1, x2, y2)

    # fingers of one group, turned to share diffusions
    def fingers(self, row, tokens, well, pmos):
        rail = "VDD" if pmos else "VSS"
        fingers = []
        for token in tokens:
            if token in ("d", "tap"):
                fingers.append(token)
                continue
            device = self.circuit.devices.get(token)
            if device is None:
                raise KitError(f"{self.name} row {row.name}: {token} is not in the netlist")
            drain, gate, source, body = device.nodes
            if device.model.endswith("pmos") != pmos:
                raise KitError(f"{self.name} row {row.name}: {token} is of the other type")
            if body != (well or rail):
                raise KitError(f"{self.name} row {row.name}: {token} has its body on {body}")
            width = snap(device.um("w") / device.ng)
            fingers.append(Finger(token, pmos, width, device.um("l"), gate, source, drain))
            self.drawn[token] = self.drawn.get(token, 0) + 1

        # dummies like their neighbours
        for k, finger in enumerate(fingers):
            if finger == "d":
                like = next(f for f in fingers[k + 1:] + fingers[:k][::-1] if isinstance(f, Finger))
                fingers[k] = Finger("d", pmos, like.width, like.length, rail, rail, rail)

        # share a strip with the finger before, or else with the one after
        for k, finger in enumerate(fingers):
            if not isinstance(finger, Finger):
                continue
            before = fingers[k - 1] if k else None
            after = fingers[k + 1] if k + 1 < len(fingers) else None
            if shares(before, finger) and before.right in finger.nets:
                if finger.left != before.right:
                    finger.left, finger.right = finger.right, finger.left
            elif shares(finger, after):
                common = [net for net in finger.nets if net in after.nets]
                if common and finger.right != common[0]:
                    finger.left, finger.right = finger.right, finger.left
        return fingers

    def measure(self, row):
        """Width of a row, drawn once in a scratch cell."""
        cell, drawn, wells, width = self.cell, dict(self.drawn), list(self.wells), self.width
        self.cell = self.canvas.layout.create_cell("scratch")
        self.width = 0.0
        self.place(row, 0.0)
        found = self.width
        self.canvas.layout.delete_cell(self.cell.cell_index())
        self.cell, self.drawn, self.wells, self.width = cell, drawn, wells, width
        return found

    def place(self, row, y0, x0=0.0):
        """Draw a row from x0 with its active bottom at y0; return its terminals."""
        canvas = self.canvas
        pmos = row.name.startswith("P")
        terminals = []
        x = x0
        for number, group in enumerate(row.groups):
            tokens = group.split()
            well = tokens[0][:-1] if tokens[0].endswith(":") else None
            if well:
                tokens = tokens[1:]
            fingers = self.fingers(row, tokens, well, pmos)
            height = max(f.width for f in fingers if isinstance(f, Finger))
            if number:
                x += 2 * WELL_OVER + WELL_GAP if row.wells else GROUP_GAP
            start = x
            previous = None
            for k, finger in enumerate(fingers):
                if finger == "tap":
                    x += TAP_GAP if previous else 0.0
                    box = tap(canvas, self.cell, x, y0, 1.0, height, True)
                    terminals.append(("tap", well, (box[0] + box[2]) / 2, box[1], box[3], box))
                    x += 1.0
                    previous = finger
                    continue
                shared = shares(previous, finger) and previous.right == finger.left
                if isinstance(previous, Finger) or previous == "tap":
                    x += -0.3 if shared else (GAP if previous != "tap" else TAP_GAP)
                device = Transistor(canvas, self.cell, "pmos" if pmos else "nmos",
                                    finger.width, finger.length, 1, x, y0)
                self.finger(row, finger, device, shared, k == 0, terminals)
                x = device.active[2]
                previous = finger
            if well:
                self.box("NWell", start - WELL_OVER, y0 - WELL_OVER, x + WELL_OVER, y0 + height + WELL_OVER)
                self.wells.append((well, snap((start + x) / 2), snap(y0 + height / 2)))
        self.width = max(self.width, x)
        return terminals

    def finger(self, row, finger, device, shared, first, terminals):
        (left_x, bottom, top), (right_x, _, _) = device.diffusions
        for net, x, first in ((finger.left, left_x, True), (finger.right, right_x, False)):
            if not (first and shared):
                terminals.append(("strip", net, x, bottom, top, None))
        gate = device.gates[0]
        gate_x = snap((gate[0] + gate[1]) / 2)
        pad_y = top + HEAD
        self.box("GatPoly", gate[0], top, gate[1], pad_y + 0.15)
        self.box("Cont", gate_x - 0.08, pad_y - 0.08, gate_x + 0.08, pad_y + 0.08)
        self.box("Metal1", gate_x - 0.105, pad_y - 0.225, gate_x + 0.105, pad_y + 0.225)
        if finger.name == "d":
            # tie the dummy's gate to its outer strip
            outer = left_x if first and not shared else right_x
            self.box("Metal1", min(outer, gate_x) - 0.08, pad_y - 0.145, max(outer, gate_x) + 0.08, pad_y + 0.145)
            self.box("Metal1", outer - 0.08, top, outer + 0.08, pad_y)
            return
        terminals.append(("gate", finger.gate, gate_x, pad_y, pad_y, None))

    def height(self, row):
        widths = []
        for group in row.groups:
            for token in group.split():
                if token in self.circuit.devices:
                    device = self.circuit.devices[token]
                    widths.append(snap(device.um("w") / device.ng))
        if not widths:
            raise KitError(f"{self.name} row {row.name} is empty")
        return max(widths)

    def connect(self, row, y0, height, terminals):
        """Join every terminal of a row to a track of its net."""
        ys = {}
        for k, net in enumerate(row.inside):
            ys.setdefault(net, []).append((y0 + FIRST + k * row.pitch, "inside"))
        for k, net in enumerate(row.gates):
            ys.setdefault(net, []).append((y0 + height + HEAD + k * row.pitch, "gate"))
        tracks = {(net, y): [net, y, [], row.name] for net, entries in ys.items() for y, _ in entries}

        bar = y0 - BAR_GAP - row.bar_height / 2
        if row.bar:
            self.bars.append((bar, row))
        for kind, net, x, low, high, box in terminals:
            if row.bar and kind == "strip" and net == row.rail:
                self.box("Metal1", x - 0.08, bar, x + 0.08, low)
                continue
            choices = [y for y, where in ys.get(net, []) if reachable(kind, where, y, low, high)]
            if not choices:
                raise KitError(f"{self.name} row {row.name}: no track for {net} at x={x:.2f}")
            y = min(choices, key=lambda c: distance(c, low, high))
            tracks[(net, y)][2].append(x)
            if kind != "tap":
                half = 0.08 if kind == "strip" else 0.105
                self.box("Metal1", x - half, min(y, low), x + half, max(y, high))
            via(self.canvas, self.cell, 1, x, y)

        # bridge close vias on one track, which would leave a Metal1 notch
        for track in tracks.values():
            xs = sorted(track[2])
            for a, b in zip(xs, xs[1:]):
                if b - a < 0.6:
                    self.box("Metal1", a, track[1] - 0.145, b, track[1] + 0.145)
        self.tracks += list(tracks.values())

    def check(self):
        for name, device in self.circuit.devices.items():
            wanted = device.ng
            if self.drawn.get(name, 0) != wanted:
                raise KitError(f"{self.name}: {name} has {self.drawn.get(name, 0)} fingers drawn for {wanted}")


def shares(first, second):
    return isinstance(first, Finger) and isinstance(second, Finger) and first.width == second.width


def reachable(kind, where, y, low, high):
    """Gates reach the tracks above the row, strips any track from their foot up, taps their own."""
    if kind == "gate":
        return where == "gate" and y >= low
    if kind == "tap":
        return low + 0.2 <= y <= high - 0.2
    return y >= low + 0.2


def distance(y, low, high):
    return 0.0 if low + 0.2 <= y <= high - 0.2 else min(abs(y - low), abs(y - high))


def extent(row, height):
    """How far a row's supply bar and gate tracks reach below and above its active."""
    gates = len(row.gates) * row.pitch + HEAD if row.gates else 0.6
    return (BAR_GAP + row.bar_height if row.bar else 0.0), height + gates


def ring(block, x1, y1, x2, y2, pmos):
    """Four tie bars, the sides joined to the others on Metal1; returns the bottom and top bars' Metal1."""
    bottom = tap(block.canvas, block.cell, x1, y1, x2 - x1, RING, pmos)
    top = tap(block.canvas, block.cell, x1, y2 - RING, x2 - x1, RING, pmos)
    for x in (x1, x2 - RING):
        tap(block.canvas, block.cell, x, y1 + RING + 0.4, RING, y2 - y1 - 2 * RING - 0.8, pmos)
        block.box("Metal1", x + 0.08, y1 + 0.3, x + RING - 0.08, y2 - 0.3)
    if pmos:
        for box in ((x1, y1, x2, y1 + RING), (x1, y2 - RING, x2, y2),
                    (x1, y1, x1 + RING, y2), (x2 - RING, y1, x2, y2)):
            block.box("NWell", box[0] - WELL_OVER, box[1] - WELL_OVER, box[2] + WELL_OVER, box[3] + WELL_OVER)
    return bottom, top


def rail(block, bar, y1, y2, width):
    """A supply rail on Metal2 and Metal3 over a tie bar, with via arrays along it."""
    canvas, cell = block.canvas, block.cell
    for metal in ("Metal2", "Metal3"):
        block.box(metal, -SIDE, y1, width + SIDE, y2)
    length = bar[2] - bar[0] - 1.0
    count = int(length // 0.48) - 1
    via(canvas, cell, 1, (bar[0] + bar[2]) / 2, (bar[1] + bar[3]) / 2, count, 1)
    via(canvas, cell, 2, (bar[0] + bar[2]) / 2, (y1 + y2) / 2, count, 2)


def draw_block(canvas, name, netlist, nmos, pmos):
    """Stack the NMOS rows in a ptap ring and the PMOS rows in an ntap ring, then join the nets."""
    block = Block(canvas, name, netlist)

    # rows from the bottom up; a well boundary between rows takes the larger gap
    placed = []
    top = 1.9
    widths = {row.name: block.measure(row) for row in nmos + pmos}
    middle = max(widths.values()) / 2
    for row in nmos + pmos:
        height = block.height(row)
        below, above = extent(row, height)
        if not placed:
            y0 = top + below
        else:
            last, last_y, last_height, last_above = placed[-1]
            gap = WELL_ROW_GAP if row.wells or last.wells else ROW_GAP
            y0 = max(last_y + last_height + gap, last_y + last_above + CLEAR + below)
        row.tie = row in nmos or bool(placed) and placed[-1][0] in pmos and not placed[-1][0].wells
        if row is pmos[0]:
            nmos_top = top + 0.4
            pmos_bottom = nmos_top + RING + 1.34
            y0 = max(y0, pmos_bottom + RING + 2 * WELL_OVER + WELL_GAP, pmos_bottom + RING + CLEAR + below)
        terminals = block.place(row, y0, snap(middle - widths[row.name] / 2))
        block.connect(row, y0, height, terminals)
        placed.append((row, y0, height, above))
        top = y0 + above
    block.check()
    width = snap(block.width)
    pmos_top = top + 0.6

    # rings and rails
    x1, x2 = RING_X, width - RING_X
    vss_bar, _ = ring(block, x1, 0.5, x2, nmos_top + RING, False)
    _, vdd_bar = ring(block, x1, pmos_bottom, x2, pmos_top + RING, True)
    vdd_y = pmos_top + RING / 2
    rail(block, vss_bar, 1.0 - RAIL / 2, 1.0 + RAIL / 2, width)
    rail(block, vdd_bar, vdd_y - RAIL / 2, vdd_y + RAIL / 2, width)

    # Metal1 supply bars under the rows, joined to the rings at both ends
    for y, row in block.bars:
        half = row.bar_height / 2
        block.box("Metal1", x1 + 0.5, y - half, x2 - 0.5, y + half)
        if row.tie:
            tap(canvas, block.cell, x1 + RING + 0.4, y - half, x2 - x1 - 2 * RING - 0.8, 2 * half, row.rail == "VDD")

    # one VDD well over each run of PMOS rows without wells of their own, merged with the ring
    block.wells.append(("VDD", snap(width / 2), snap(vdd_y)))
    runs = []
    for row, y0, height, _ in placed:
        if row not in pmos or row.wells:
            runs.append(None)
            continue
        low = y0 - (BAR_GAP + row.bar_height if row.tie else 0.0) - WELL_OVER
        if runs and runs[-1]:
            runs[-1][1] = y0 + height + WELL_OVER
        else:
            runs.append([low, y0 + height + WELL_OVER])
    for run in filter(None, runs):
        high = pmos_top + RING + WELL_OVER if run is runs[-1] else run[1]
        block.box("NWell", x1 - WELL_OVER, run[0], x2 + WELL_OVER, high)
    block.box("ThickGateOx", -SIDE, 0.0, width + SIDE, pmos_top + RING + WELL_OVER)

    # a strap from each rail to the tracks of its net in the other region, VDD left and VSS right
    for net, (a, b), rail_y in (("VDD", VDD_STRAP, vdd_y), ("VSS", (width - VSS_STRAP[1], width - VSS_STRAP[0]), 1.0)):
        mine = [track for track in block.tracks if track[0] == net]
        if not mine:
            continue
        ys = [track[1] for track in mine] + [rail_y]
        block.box("Metal3", a, min(ys) - 0.3, b, max(ys) + 0.3)
        for track in mine:
            track[2].append(a - 0.3 if net == "VDD" else b + 0.3)
            via(canvas, block.cell, 2, (a + b) / 2, track[1], 2, 1)


    # a Metal3 column for every net on two or more tracks
    taken = {}
    columns = [snap(0.3 + k * COLUMN_PITCH) for k in range(int(width / COLUMN_PITCH))]
    nets = sorted({track[0] for track in block.tracks} - {"VDD", "VSS"})
    for net in nets:
        mine = [track for track in block.tracks if track[0] == net]
        if len(mine) < 2:
            continue
        xs = sorted(x for track in mine for x in track[2])
        target = xs[len(xs) // 2]
        low = min(track[1] for track in mine) - 0.3
        high = max(track[1] for track in mine) + 0.3
        free = [c for c in columns if all(high < a or low > b for a, b in taken.get(c, []))]
        if not free:
            raise KitError(f"{name}: no free column for {net}")

        # the column that lengthens the tracks least
        def stretch(c):
            return sum(max(0.0, min(t[2]) - c, c - max(t[2])) for t in mine if t[2]), abs(c - target)
        x = min(free, key=stretch)
        taken.setdefault(x, []).append((low, high))
        block.box("Metal3", x - COLUMN / 2, low + 0.155, x + COLUMN / 2, high - 0.155)
        for track in mine:
            track[2].append(x)
            via(canvas, block.cell, 2, x, track[1])

    # pins on Metal3 at the nearer side, from one of the net's tracks
    pins = {}
    for net in block.circuit.ports:
        if net in ("VDD", "VSS"):
            continue
        mine = [track for track in block.tracks if track[0] == net]
        if not mine:
            raise KitError(f"{name}: no track for the pin {net}")
        reach = [(min(t[2]) + SIDE, -1, t) for t in mine] + [(width + SIDE - max(t[2]), 1, t) for t in mine]
        _, side, track = min(reach, key=lambda r: r[0])
        edge = -SIDE if side < 0 else width + SIDE
        x = edge - side * PIN / 2
        track[2].append(x)
        via(canvas, block.cell, 2, x, track[1])
        block.box("Metal3", x - PIN / 2, track[1] - TRACK / 2, x + PIN / 2, track[1] + TRACK / 2)
        canvas.label(block.cell, "Metal3", net, x, track[1])
        pins[net] = ("Metal3", snap(x), snap(track[1]))
    for net, y in (("VSS", 1.0), ("VDD", vdd_y)):
        canvas.label(block.cell, "Metal3", net, width / 2, y)
        pins[net] = ("Metal3", snap(width / 2), snap(y))

    # the tracks themselves
    for net, y, xs, _ in block.tracks:
        if not xs:
            continue
        a, b = min(xs) - 0.25, max(xs) + 0.25
        if b - a < 0.7:
            a, b = (a + b) / 2 - 0.35, (a + b) / 2 + 0.35
        block.box("Metal2", a, y - TRACK / 2, b, y + TRACK / 2)
    return Drawn(block.cell, pins, block.wells)


# argo_gm1 and argo_gm, bottom row first. Both cells share the rows and take their sizes from
# their own netlists.

GM_NMOS = [
    Row("N5", ["XM36 XM54 XM53 XM40 XM51 XM52", "XM37 XM37 XM37"],
        inside="", gates="PDB IBT casc_p casc_n bias_n power_down"),
    Row("N3", ["d XM11 XM11 XM14 XM14 XM8 XM8 XM11 XM11 XM14 XM14 XM8 XM8 XM14 XM14 XM11 XM11 d",
               "XM47 XM59 XM60"],
        inside="inp_dn inn_dn", gates="bias_n power_down"),
    Row("N1", ["d XM29 XM33 XM23 XM25 XM29 XM33 XM23 XM25 XM33 XM29 XM23 XM25 XM33 XM29 d",
               "XM55 XM56 XM57 XM58"],
        inside="bottom_a_c bottom_b_c iop_n ion_n", gates="bottom_a bottom_b power_down"),
    Row("N2", ["d XM30 XM34 XM24 XM26 XM30 XM34 XM24 XM26 XM34 XM30 XM24 XM26 XM34 XM30 d",
               "XM48 XM49 XM50"],
        inside="bottom_a_c bottom_b_c iop_n ion_n bottom_a bottom_b IOP ION",
        gates="casc_n power_down", pitch=0.6),
    Row("N4", ["XM61 XM45 XM9", "d XM15 XM17 XM17 XM15 d", "XM12 XM46 XM62", "XM63 XM64"],
        inside="src_a src_b top_a top_b col_p col_n VDD", gates="inp_up inn_up power_down", pitch=0.6),
]

GM_PMOS = [
    Row("P1", ["inp_up: tap XM5", "inn_up: XM6 tap", "col_p: XM10 XM10 tap", "src_a: XM16 tap",
               "src_b: XM18 tap XM18", "src_a: tap XM16", "col_n: tap XM13 XM13"],
        inside="VSS src_a src_b col_p col_n inp_up inn_up bottom_a bottom_b",
        gates="inp_dn inn_dn INP INN"),
    Row("P2", ["top_a_c: tap XM20 XM20 XM20", "iop_p: XM28 XM28 tap XM28 XM28",
               "ion_p: XM32 XM32 tap XM32 XM32", "top_b_c: XM22 XM22 XM22 tap"],
        inside="top_a_c top_b_c iop_p ion_p top_a top_b IOP ION", gates="casc_p"),
    Row("P3", ["d XM27 XM31 XM19 XM21 XM27 XM31 XM19 XM21 XM31 XM27 XM19 XM21 XM31 XM27 d",
               "XM42 XM65 XM43 XM66", "XM67 XM68"],
        inside="top_a_c top_b_c iop_p ion_p", gates="top_a top_b PDB"),
    Row("P4", ["XM1 XM1 XM1 XM35 XM35 XM41", "XM3 XM3 XM4 XM4", "XM7 XM7 XM7 XM7 XM38",
               "XM2 XM39 XM44"],
        inside="IBF inp_up inn_up bias_n casc_n power_down",
        gates="IBT PDB VSS casc_p"),
]

# argo_leak
LEAK_NMOS = [
    Row("N1", ["d XM5 XM6 XM6 XM5 d"], inside="mirror OUT", gates="mirror"),
]

LEAK_PMOS = [
    Row("P1", ["tail: tap XM8 XM3 XM4"], inside="tail mirror OUT INP", gates="INP INN PDB"),
    Row("P2", ["XM1 XM7", "XM2 XM2 XM2 XM2 XM2"], inside="IB tail", gates="IB PDB"),
]


def draw_gm1(canvas):
    return draw_block(canvas, "argo_gm1", "argo_gm1.spice", GM_NMOS, GM_PMOS)


def draw_gm(canvas):
    return draw_block(canvas, "argo_gm", "argo_gm.spice", GM_NMOS, GM_PMOS)


def draw_leak(canvas):
    return draw_block(canvas, "argo_leak", "argo_leak.spice", LEAK_NMOS, LEAK_PMOS)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    canvas = Canvas()
    for draw in (draw_gm1, draw_gm, draw_leak):
        drawn = draw(canvas)
        box = drawn.cell.bbox()
        print(f"{drawn.cell.name}: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um, "
              f"{len(drawn.wells)} n-wells", flush=True)
        canvas.save(drawn.cell, OUT / f"{drawn.cell.name}.gds")


if __name__ == "__main__":
    try:
        main()
    except KitError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
