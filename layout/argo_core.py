# Hand layout of argo_core

import os
import sys
from pathlib import Path

import pya

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
from caps import draw_caps  # noqa: E402
from dac import draw_dac  # noqa: E402
from draw import Canvas, snap, via  # noqa: E402
from gm import draw_gm, draw_gm1, draw_leak  # noqa: E402
from kit import KitError, read_subcircuits  # noqa: E402

ROOT = HERE.parent
OUT = Path(os.environ.get("ARGO_GDS_DIR", ROOT / "build/gds"))

# wiring (um)
WIRE = 0.3
PITCH = 0.8
RAIL = 4.0
TOP_PITCH = 2.5     # A and B above the array, apart against their coupling
ROW_GAP = 7.0        # DAC top to the upper row, holding the VSS rail and the array's lower pins
SIDE_GAP = 4.4       # Gm cell to the array, holding the lanes of the cell's signal pins
LEAK_GAP = 4.2       # DAC to the leak, holding the leak's signal lanes
EDGE_LANE = 4.0      # first lane inside a block's outer edge, clear of the DAC's VSS strap
PAD = 0.38           # via landing, over the least Metal4 area

# Floorplan. The upper row holds gm1 (mirrored, so its signal pins face the array), the
# capacitor array and gm2; the DAC and the leak sit under it. Each entry is the instance, its
# block, the row, and whether it is mirrored about its vertical axis.
PLACEMENT = [
    ("Xgm1", "gm1", "upper", True),
    ("caps", "caps", "upper", False),
    ("Xgm2", "gm", "upper", False),
    ("Xdac", "dac", "lower", False),
    ("Xleak", "leak", "lower", False),
]

# Tracks, Metal4. 'top' tracks run above the upper row, 'band' tracks over the DAC's top edge,
# nearest first. C comes first, so that the array's C drop ends above every drop that rises from
# the DAC's lower edge.
TOP_TRACKS = ["A", "B"]
BAND_TRACKS = ["C", "IBT1", "IBF1", "IBT2", "IBF2", "IBL", "VCM", "PDB"]

# How each block pin reaches its track (the VCM lane runs between the A and B lanes as a shield): 'lane' runs Metal3 from the pin to a Metal5 lane at the
# given offset outside the block's edge (negative: inside), 'up' rises at the pin itself.
JOINS = {
    "Xgm1": {"INP": ("lane", 0.6), "ION": ("lane", 0.6), "INN": ("lane", 1.4), "IOP": ("lane", 2.2),
             "IBT": ("lane", 3.6), "IBF": ("lane", -EDGE_LANE), "PDB": ("lane", -EDGE_LANE - PITCH)},
    "Xgm2": {"ION": ("lane", 0.6), "INN": ("lane", 1.4), "INP": ("lane", 2.2), "IOP": ("lane", 3.0),
             "IBT": ("lane", 3.8), "IBF": ("lane", -EDGE_LANE), "PDB": ("lane", -EDGE_LANE - PITCH)},
    "Xleak": {"INP": ("lane", 0.6), "PDB": ("lane", 1.4), "INN": ("lane", 0.6), "OUT": ("lane", 0.6),
              "IB": ("lane", 1.4)},
    "Xdac": {"IBT1": ("up", 0), "IBF1": ("up", 0), "IBT2": ("up", 0), "IBF2": ("up", 0),
             "IBL": ("up", 0), "PDB": ("up", 0)},
    "caps": {"A": ("up", 0), "B": ("up", 0), "C": ("up", 0)},
}

# core ports labelled on a block's own pin
PIN_PORTS = {"Xdac": ["IREF", "R0", "R1", "R2", "R3", "R0B", "R1B", "R2B", "R3B", "L0", "L1", "L2",
                      "L0B", "L1B", "L2B", "PDB", "IBR", "IBB"],
             "caps": ["VIN"]}


class Placed:
    """A block instance in the core: its drawing, transformation and nets."""

    def __init__(self, name, drawn, trans, nets):
        self.name = name
        self.drawn = drawn
        self.trans = trans
        self.nets = nets
        box = drawn.cell.dbbox().transformed(trans)
        self.left, self.bottom, self.right, self.top = box.left, box.bottom, box.right, box.top

    def pin(self, port):
        if port not in self.drawn.pins:
            raise KitError(f"{self.drawn.cell.name} has no pin {port}")
        metal, x, y = self.drawn.pins[port]
        point = self.trans * pya.DPoint(x, y)
        return metal, snap(point.x), snap(point.y)

    def outward(self, x):
        """+1 if a pin at x sits on the block's right edge, -1 on its left."""
        return 1 if abs(x - self.right) < abs(x - self.left) else -1


def box(canvas, cell, layer, x1, y1, x2, y2):
    canvas.box(cell, layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def rise(canvas, cell, metal, x, y, top=5):
    """Via stack from a pin's metal up to Metal<top> at one point, with pads of the least area."""
    level = int(metal[-1])
    for step in range(level, top):
        via(canvas, cell, step, x, y)
        if step > level:
            box(canvas, cell, f"Metal{step}", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    if top > level:
        box(canvas, cell, f"Metal{top}", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def place_blocks(canvas, top, blocks, core):
    """Place the rows from the table and return the placed instances by name."""
    upper = [entry for entry in PLACEMENT if entry[2] == "upper"]
    lower = [entry for entry in PLACEMENT if entry[2] == "lower"]

    def transform(drawn, mirror, x, y):
        box = drawn.cell.dbbox()
        if mirror:
            return pya.DTrans(2, True, pya.DVector(x + box.right, y - box.bottom))
        return pya.DTrans(0, False, pya.DVector(x - box.left, y - box.bottom))

    placed = {}

    def nets_of(name, drawn):
        if name == "caps":
            return {port: port for port in drawn.pins}
        if name not in core.devices:
            raise KitError(f"argo_core has no {name}")
        ports = read_subcircuits(ROOT / f"ip/{drawn.cell.name}.spice")[drawn.cell.name].ports
        return dict(zip(ports, core.devices[name].nodes))

    # lower row from the left edge
    x = 0.0
    for name, kind, _, mirror in lower:
        drawn = blocks[kind]
        placed[name] = Placed(name, drawn, transform(drawn, mirror, x, 0.0), nets_of(name, drawn))
        x = placed[name].right + LEAK_GAP
    row_top = max(block.top for block in placed.values())

    # upper row
    y = snap(row_top + ROW_GAP)
    x = 0.0
    for name, kind, _, mirror in upper:
        drawn = blocks[kind]
        placed[name] = Placed(name, drawn, transform(drawn, mirror, x, y), nets_of(name, drawn))
        x = placed[name].right + SIDE_GAP

    for block in placed.values():
        trans = block.trans
        canvas.place(top, block.drawn.cell, trans.disp.x, trans.disp.y, trans.rot, trans.is_mirror())
    return placed, row_top


def route(canvas, top, placed, row_top):
    """Join every block pin to its net's track, draw the tracks and return their extents."""
    upper_top = max(block.top for name, block in placed.items() if name in ("Xgm1", "Xgm2", "caps"))
    track_y = {net: snap(upper_top + 1.0 + k * TOP_PITCH) for k, net in enumerate(TOP_TRACKS)}
    track_y.update({net: snap(row_top - 1.3 - k * PITCH) for k, net in enumerate(BAND_TRACKS)})
    reach = {}

    for name, joins in JOINS.items():
        block = placed[name]
        for port, (kind, offset) in joins.items():
            net = block.nets[port]
            if net not in track_y:
                raise KitError(f"{name}.{port} is on {net}, which has no track")
            metal, x, y = block.pin(port)
            rise(canvas, top, metal, x, y, 4)
            if kind == "lane":
                side = block.outward(x)
                edge = block.right if side > 0 else block.left
                lane = snap(edge + side * offset)
                box(canvas, top, "Metal4", x, y - WIRE / 2, lane, y + WIRE / 2)
                x = lane
            rise(canvas, top, "Metal4", x, y)
            box(canvas, top, "Metal5", x - WIRE / 2, y, x + WIRE / 2, track_y[net])
            via(canvas, top, 4, x, track_y[net])
            low, high = reach.get(net, (x, x))
            reach[net] = (min(low, x), max(high, x))

    for net, (low, high) in reach.items():
        y = track_y[net]
        box(canvas, top, "Metal4", low - 0.3, y - WIRE / 2, high + 0.3, y + WIRE / 2)
    return track_y, reach


def rails(canvas, top, placed, track_y, row_top):
    """VSS rail between the rows, VDD rail above the top tracks, with every block's supply pins."""
    left = min(block.left for block in placed.values())
    right = max(block.right for block in placed.values())
    vss_y = snap(row_top + 0.4)
    vdd_y = snap(max(track_y[net] for net in TOP_TRACKS) + 0.8)
    box(canvas, top, "Metal4", left, vss_y, right, vss_y + RAIL)
    box(canvas, top, "Metal4", left, vdd_y, right, vdd_y + RAIL)

    # Gm cells: Metal3 from the pins into the rails
    for name in ("Xgm1", "Xgm2"):
        block = placed[name]
        for net, rail_y in (("VSS", vss_y), ("VDD", vdd_y)):
            metal, x, y = block.pin(net)
            box(canvas, top, metal, x - 1.0, y, x + 1.0, rail_y + RAIL / 2)
            via(canvas, top, 3, x, rail_y + RAIL / 2, 4, 5)

    # array: its VSS pad joins the rail on Metal4
    metal, x, y = placed["caps"].pin("VSS")
    box(canvas, top, "Metal4", x - 0.5, y, x + 0.5, vss_y + RAIL / 2)

    # DAC and leak: Metal5 straps to the rails. The DAC's VDD strap steps out of its side rail
    # into the gap beside the leak, clear of gm2's lanes, and the leak's VSS strap runs beside
    # its VDD strap.
    for name, net, shift, width in (("Xdac", "VSS", 0.0, 3.0), ("Xdac", "VDD", 2.1, 1.2),
                                    ("Xleak", "VDD", 0.0, 3.0), ("Xleak", "VSS", 4.0, 3.0)):
        metal, x, y = placed[name].pin(net)
        for level in range(int(metal[-1]), 4):
            via(canvas, top, level, x, y, 4, 4)
        if shift:
            box(canvas, top, "Metal4", x - 0.95, y - 0.95, x + shift + 0.95, y + 0.95)
            x += shift
        via(canvas, top, 4, x, y, 2 if width < 2 else 4, 4)
        rail_y = vss_y if net == "VSS" else vdd_y
        box(canvas, top, "Metal5", x - width / 2, y - 0.95, x + width / 2, rail_y + RAIL / 2)
        via(canvas, top, 4, x, rail_y + RAIL / 2, 2 if width < 2 else 3, 5)
    return vss_y, vdd_y


def label_ports(canvas, top, core, placed, track_y, reach, vss_y, vdd_y):
    labelled = set()
    for net in core.ports:
        if net in reach:
            low, _ = reach[net]
            canvas.label(top, "Metal4", net, low, track_y[net])
            labelled.add(net)
    for name, ports in PIN_PORTS.items():
        block = placed[name]
        for port in ports:
            net = block.nets[port]
            if net in labelled:
                continue
            metal, x, y = block.pin(port)
            canvas.label(top, metal, net, x, y)
            labelled.add(net)
    # supply pins at the rails' middle, which halves the longest run to a block
    middle = snap((min(block.left for block in placed.values()) + max(block.right for block in placed.values())) / 2)
    canvas.label(top, "Metal4", "VSS", middle, vss_y + RAIL / 2)
    canvas.label(top, "Metal4", "VDD", middle, vdd_y + RAIL / 2)
    labelled |= {"VSS", "VDD"}
    missing = set(core.ports) - labelled
    if missing:
        raise KitError(f"argo_core: ports without a label: {' '.join(sorted(missing))}")


def well_records(placed, ports):
    """Each n-well's net as the flat extraction names it, with a point inside it."""
    records = []
    for name, block in placed.items():
        for body, x, y in block.drawn.wells:
            net = block.nets.get(body)
            if net is None:
                net = f"{name}_{body}".lower()
            elif net not in ports:
                net = net.lower()
            point = block.trans * pya.DPoint(x, y)
            records.append((net, point.x, point.y))
    return records


def main():
    canvas = Canvas()
    OUT.mkdir(parents=True, exist_ok=True)
    core = read_subcircuits(ROOT / "ip/argo_core.spice")["argo_core"]

    # draw the blocks; the signed-off ones also go out alone
    blocks = {"gm1": draw_gm1(canvas), "gm": draw_gm(canvas), "leak": draw_leak(canvas), "dac": draw_dac(canvas),
              "caps": draw_caps(canvas)}
    for kind in ("gm1", "gm", "leak", "dac"):
        cell = blocks[kind].cell
        extent = cell.dbbox()
        print(f"{cell.name}: {extent.width():.1f} x {extent.height():.1f} um", flush=True)
        canvas.save(cell, OUT / f"{cell.name}.gds")

    # place, route and label the core
    top = canvas.layout.create_cell("argo_core")
    placed, row_top = place_blocks(canvas, top, blocks, core)
    track_y, reach = route(canvas, top, placed, row_top)
    vss_y, vdd_y = rails(canvas, top, placed, track_y, row_top)
    label_ports(canvas, top, core, placed, track_y, reach, vss_y, vdd_y)
    extent = top.dbbox()
    print(f"argo_core: {extent.width():.1f} x {extent.height():.1f} um, {extent.area():.0f} um^2", flush=True)
    canvas.save(top, OUT / "argo_core.gds")

    # record each n-well's net beside the GDS for the well netlist
    records = well_records(placed, set(core.ports))
    path = OUT / "argo_core.wells"
    path.write_text("".join(f"{net} {x:.3f} {y:.3f}\n" for net, x, y in records))
    print(f"wrote {path} ({len(records)} wells)", flush=True)


if __name__ == "__main__":
    try:
        main()
    except KitError as error:
        print(f"argo_core layout: {error}", file=sys.stderr)
        sys.exit(1)
