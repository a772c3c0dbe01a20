# Capacitor array of argo_core

import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
from draw import Canvas, Drawn, snap, via  # noqa: E402
from kit import KitError, read_subcircuits  # noqa: E402

ROOT = HERE.parent
OUT = Path(os.environ.get("ARGO_GDS_DIR", ROOT / "build/gds"))

# Units, top row first. 1, 2, 3 and f are units of XC1, XC2, XC3 and XCff. d is a dummy with
# both plates on VSS, and A, B and C are ties, units with both plates on that net. Every unit on
# the outer ring is a dummy or a tie, whose top plate drops to its bottom plate through TopVia1 on
# the outer margin. Inside, top plates are joined only by TopMetal1 bridges between neighbours, so
# each island of one top-plate net must touch a ring tie of that net or hold a tile (a), a plain
# Metal5 and TopMetal1 plate pair joined by TopVia1 in the place of a unit.
PATTERN = [
    "dddBdddd",
    "dd22223d",
    "d3f11a3d",
    "d321113d",
    "d321113d",
    "d3211f3C",
    "d322222d",
    "dCdddddd",
]
GROUPS = {"1": "XC1", "2": "XC2", "3": "XC3", "f": "XCff"}
TIES = {"d": "VSS", "A": "A", "B": "B", "C": "C"}
TILES = {"a": "A"}
DUMMY = "VSS"
FEEDFORWARD = "XCff"

# Metal5 plate space, the kit's Mn.f for plates over 10 um wide
PLATE_SPACE = 0.6
# Metal4 track of each net under a column: offset from the plate's left edge and width
TRACKS = {"VSS": (1.2, 1.0), "VIN": (3.2, 1.0), "A": (6.0, 0.4), "B": (8.6, 0.4), "C": (11.2, 0.4)}
# Metal3 bar that joins a net's tracks: its row (None for the row of the net's tile) and its
# height over that row's plate edge
BARS = {"VSS": (0, 3.0), "VIN": (3, 6.0), "A": (None, 9.0), "C": (0, 9.0)}
# VSS tracks never run under a plate on A. Plates above one take VSS from the top ring dummies.
SHIELDED = "A"
# unit and edge where each port leaves the array
PINS = {"A": (5, 7, "top"), "B": (3, 7, "top"), "C": (1, 0, "bottom"), "VIN": (3, 0, "bottom"),
        "VSS": (0, 0, "bottom")}
PIN_REACH = 2.0
BRIDGE = 4.0

TOP_VIA = 0.42
TOP_VIA_SPACE = 0.42
TOP_VIA_METAL5 = 0.1
TOP_VIA_TOP = 0.42


# Netlist

def read_units(path=ROOT / "ip/argo_core.spice"):
    """Count, side and (top, bottom) nets of every capacitor group, from its cap_cmim units."""
    core = read_subcircuits(path).get("argo_core")
    if core is None:
        raise KitError(f"{path} has no argo_core")
    groups = {}
    for name, device in core.devices.items():
        if device.model != "cap_cmim":
            continue
        group = name.rsplit("_", 1)[0]
        side = (snap(device.um("w")), snap(device.um("l")))
        nodes = tuple(device.nodes)
        if len(nodes) != 2:
            raise KitError(f"{name} has {len(nodes)} nodes")
        count, sides, nets = groups.get(group, (0, set(), set()))
        groups[group] = (count + 1, sides | {side}, nets | {nodes})
    units = {}
    for group, (count, sides, nets) in groups.items():
        if len(sides) != 1 or len(nets) != 1:
            raise KitError(f"the units of {group} differ in size or nodes")
        units[group] = (count, sides.pop(), nets.pop())
    if len({side for count, side, nets in units.values()}) != 1:
        raise KitError("the capacitors use more than one unit size")
    if set(units) != set(GROUPS.values()):
        raise KitError(f"argo_core has capacitors {sorted(units)}, the array draws {sorted(GROUPS.values())}")
    return units


# Pattern

class Unit:
    def __init__(self, letter, units):
        self.group = None
        self.tile = letter in TILES
        if letter in GROUPS:
            self.group = GROUPS[letter]
            self.top, self.bottom = units[self.group][2]
        elif letter in TIES:
            self.top = self.bottom = TIES[letter]
        elif self.tile:
            self.top = self.bottom = TILES[letter]
        else:
            raise KitError(f"unknown letter {letter} in the pattern")


def read_pattern(units):
    """Grid of units, bottom row first, checked against the netlist."""
    columns = len(PATTERN[0])
    if any(len(row) != columns for row in PATTERN):
        raise KitError("the pattern rows differ in length")
    grid = [[Unit(letter, units) for letter in row] for row in reversed(PATTERN)]
    rows = len(grid)
    for group, (count, side, nets) in units.items():
        drawn = sum(unit.group == group for line in grid for unit in line)
        if drawn != count:
            raise KitError(f"the pattern draws {drawn} units of {group}, the netlist has {count}")
    for row in range(rows):
        for column in range(columns):
            unit = grid[row][column]
            if on_ring(column, row, columns, rows) and (unit.group or unit.tile):
                raise KitError(f"ring unit {column}, {row} must be a dummy or a tie")
    return grid


def on_ring(column, row, columns, rows):
    return column in (0, columns - 1) or row in (0, rows - 1)


def check_islands(grid):
    """Every island of one top-plate net must touch a ring tie or hold a tile."""
    rows, columns = len(grid), len(grid[0])
    seen = set()
    for start_row in range(rows):
        for start_column in range(columns):
            if (start_column, start_row) in seen:
                continue
            net = grid[start_row][start_column].top
            island = {(start_column, start_row)}
            todo = [(start_column, start_row)]
            while todo:
                column, row = todo.pop()
                for step_column, step_row in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                    near = (column + step_column, row + step_row)
                    if 0 <= near[0] < columns and 0 <= near[1] < rows and near not in island \
                            and grid[near[1]][near[0]].top == net:
                        island.add(near)
                        todo.append(near)
            seen |= island
            if not any(on_ring(column, row, columns, rows) or grid[row][column].tile for column, row in island):
                raise KitError(f"an island of {net} top plates at {start_column}, {start_row} has no tie")


def centroids(grid):
    """Offset of each group's centroid from the array's centre, in unit pitches."""
    centre = (len(grid[0]) - 1) / 2, (len(grid) - 1) / 2
    places = {}
    for row, line in enumerate(grid):
        for column, unit in enumerate(line):
            if unit.group:
                places.setdefault(unit.group, []).append((column, row))
    return {group: (sum(p[0] for p in found) / len(found) - centre[0],
                    sum(p[1] for p in found) / len(found) - centre[1])
            for group, found in places.items()}


# Drawing

def top_vias(canvas, cell, left, bottom, right, top):
    """A TopVia1 array centred in a box."""
    pitch = TOP_VIA + TOP_VIA_SPACE
    columns = max(1, int((right - left - TOP_VIA) // pitch) + 1)
    rows = max(1, int((top - bottom - TOP_VIA) // pitch) + 1)
    x0 = snap((left + right - TOP_VIA - (columns - 1) * pitch) / 2)
    y0 = snap((bottom + top - TOP_VIA - (rows - 1) * pitch) / 2)
    for i in range(columns):
        for j in range(rows):
            x, y = x0 + i * pitch, y0 + j * pitch
            canvas.box(cell, "TopVia1", x, y, x + TOP_VIA, y + TOP_VIA)


def plate_drops(canvas, cell, drops):
    """A Via4 column from each plate down to its net's track, given as (x, bottom, top)."""
    for x, bottom, top in drops:
        rows = max(3, int((top - bottom - 0.4) // 0.48))
        via(canvas, cell, 4, x, (bottom + top) / 2, 1, rows)


def draw_caps(canvas):
    units = read_units()
    grid = read_pattern(units)
    check_islands(grid)
    rows, columns = len(grid), len(grid[0])

    side = {units[name][1] for name in units}.pop()
    variant = canvas.pcell("cmim", {"w": f"{side[0]:.3f}u", "l": f"{side[1]:.3f}u"})
    metal5 = canvas.shapes_of(variant, "Metal5")[0]
    top_metal = canvas.shapes_of(variant, "TopMetal1")[0]
    margin = -metal5[0]
    plate = (metal5[2] - metal5[0], metal5[3] - metal5[1])
    pitch = (snap(plate[0] + PLATE_SPACE), snap(plate[1] + PLATE_SPACE))
    cell = canvas.layout.create_cell("argo_caps")

    def corner(column, row):
        return column * pitch[0], row * pitch[1]

    def top_plate(column, row):
        x, y = corner(column, row)
        return (x + margin + top_metal[0], y + margin + top_metal[1],
                x + margin + top_metal[2], y + margin + top_metal[3])

    def track_x(net, column):
        return snap(corner(column, 0)[0] + TRACKS[net][0])

    # place the units and tiles
    for row in range(rows):
        for column in range(columns):
            x, y = corner(column, row)
            if not grid[row][column].tile:
                canvas.place(cell, variant, x + margin, y + margin)
                continue
            canvas.box(cell, "Metal5", x, y, x + plate[0], y + plate[1])
            left, bottom, right, top = top_plate(column, row)
            canvas.box(cell, "TopMetal1", left, bottom, right, top)
            inset = TOP_VIA_TOP + 1.0
            top_vias(canvas, cell, left + inset, bottom + inset, right - inset, top - inset)

    # bridge neighbouring top plates of one net
    for row in range(rows):
        for column in range(columns):
            net = grid[row][column].top
            here = top_plate(column, row)
            if column + 1 < columns and grid[row][column + 1].top == net:
                there = top_plate(column + 1, row)
                middle = (here[1] + here[3]) / 2
                canvas.box(cell, "TopMetal1", here[2], middle - BRIDGE / 2, there[0], middle + BRIDGE / 2)
            if row + 1 < rows and grid[row + 1][column].top == net:
                there = top_plate(column, row + 1)
                middle = (here[0] + here[2]) / 2
                canvas.box(cell, "TopMetal1", middle - BRIDGE / 2, here[3], middle + BRIDGE / 2, there[1])

    # tie each ring unit's top plate to its bottom plate on the outer margin
    # The TopVia1 row sits on the Metal5 margin just outside the MIM, so the tab reaches only
    # 0.3 um past the plate and the ring keeps the array's pitch.
    reach = margin - TOP_VIA_METAL5
    for row in range(rows):
        for column in range(columns):
            if not on_ring(column, row, columns, rows):
                continue
            x, y = corner(column, row)
            mim = (x + margin, y + margin, x + margin + side[0], y + margin + side[1])
            plate_top = top_plate(column, row)
            if row in (0, rows - 1):
                outward = -1 if row == 0 else 1
                edge = mim[1] if row == 0 else mim[3]
                start, end = mim[0] + 1.0, mim[2] - 1.0
                plate_edge = plate_top[1] if row == 0 else plate_top[3]
            else:
                outward = -1 if column == 0 else 1
                edge = mim[0] if column == 0 else mim[2]
                start, end = mim[1] + 1.0, mim[3] - 1.0
                plate_edge = plate_top[0] if column == 0 else plate_top[2]
            near = edge + outward * (reach - TOP_VIA)
            far = edge + outward * reach
            tab = (plate_edge, far + outward * TOP_VIA_TOP)
            vias = (min(near, far), max(near, far))
            if row in (0, rows - 1):
                canvas.box(cell, "TopMetal1", start, tab[0], end, tab[1])
                top_vias(canvas, cell, start + TOP_VIA_TOP, vias[0], end - TOP_VIA_TOP, vias[1])
            else:
                canvas.box(cell, "TopMetal1", tab[0], start, tab[1], end)
                top_vias(canvas, cell, vias[0], start + TOP_VIA_TOP, vias[1], end - TOP_VIA_TOP)

    # find the rows each net's track spans in each column
    found = {}
    for row in range(rows):
        for column in range(columns):
            net = grid[row][column].bottom
            if net not in TRACKS:
                raise KitError(f"no Metal4 track for net {net}")
            found.setdefault((net, column), []).append(row)
    nets = {net for net, column in found}
    if set(PINS) != nets:
        raise KitError(f"the ports are {sorted(PINS)}, the bottom-plate nets {sorted(nets)}")
    bars = {}
    for net in nets:
        bar_columns = sorted(column for name, column in found if name == net)
        if len(bar_columns) < 2:
            continue
        if net not in BARS:
            raise KitError(f"net {net} has tracks in several columns and no bar to join them")
        row, height = BARS[net]
        if row is None:
            tiles = [r for r in range(rows) for c in range(columns) if grid[r][c].tile and grid[r][c].bottom == net]
            if not tiles:
                raise KitError(f"net {net} has no tile to join its tracks at")
            row = tiles[0]
        bars[net] = (bar_columns, row, corner(0, row)[1] + height)
    spans = {}
    for (net, column), net_rows in found.items():
        low, high = min(net_rows), max(net_rows)
        if net in bars:
            low, high = min(low, bars[net][1]), max(high, bars[net][1])
        if net != DUMMY:
            spans[(net, column)] = [(low, high)]
            continue
        avoid = [r for r in range(rows) if grid[r][column].bottom == SHIELDED]
        down = [r for r in net_rows if not any(a < r for a in avoid)]
        up = [r for r in net_rows if r not in down and not any(a > r for a in avoid)]
        if len(down) + len(up) != len(net_rows):
            raise KitError(f"a VSS plate in column {column} is closed in by {SHIELDED} plates")
        if up and grid[rows - 1][column].bottom != DUMMY:
            raise KitError(f"VSS plates above {SHIELDED} in column {column} have no ring dummy to reach")
        spans[(net, column)] = ([(0, max(down))] if down else []) + ([(min(up), rows - 1)] if up else [])

    # run the Metal4 tracks, out to the edge for a port
    top_edge = rows * pitch[1] - PLATE_SPACE
    pins = {}
    for (net, column), segments in spans.items():
        x = track_x(net, column)
        half = TRACKS[net][1] / 2
        pin_column, pin_row, pin_side = PINS[net]
        for index, (low, high) in enumerate(segments):
            bottom = corner(column, low)[1] + 1.0
            top = corner(column, high)[1] + plate[1] - 1.0
            if column == pin_column and pin_side == "top" and index == len(segments) - 1:
                top = top_edge + PIN_REACH
                pins[net] = (x, top - 0.5)
            elif column == pin_column and pin_side == "bottom" and index == 0:
                bottom = -PIN_REACH
                pins[net] = (x, bottom + 0.5)
            elif column == pin_column and pin_side in ("left", "right") and low <= pin_row <= high:
                y = corner(column, pin_row)[1] + plate[1] / 2
                outward = 1 if pin_side == "right" else -1
                end = (columns * pitch[0] - PLATE_SPACE + PIN_REACH) if outward > 0 else -PIN_REACH
                for (name, other), other_segments in spans.items():
                    if other == column and name != net and (track_x(name, other) - x) * outward > 0 \
                            and any(a <= pin_row <= b for a, b in other_segments):
                        raise KitError(f"the {net} port would cross the {name} track in column {column}")
                canvas.box(cell, "Metal4", x, y - half, end, y + half)
                pins[net] = (end - outward * 0.5, y)
            canvas.box(cell, "Metal4", x - half, bottom, x + half, top)
    if set(pins) != set(PINS):
        raise KitError(f"no track in the port column of {sorted(set(PINS) - set(pins))}")

    # drop every bottom plate to its track
    drops = {"plain": [], "feedforward": []}
    for row in range(rows):
        for column in range(columns):
            unit = grid[row][column]
            y = corner(column, row)[1]
            kind = "feedforward" if unit.group == FEEDFORWARD else "plain"
            drops[kind].append((track_x(unit.bottom, column), y + 1.0, y + plate[1] - 1.0))
    plate_drops(canvas, cell, drops["plain"])

    # join Cff's bottom plates to A
    plate_drops(canvas, cell, drops["feedforward"])

    # join each net's tracks with a Metal3 bar
    for net, (bar_columns, row, y) in bars.items():
        xs = [track_x(net, column) for column in bar_columns]
        canvas.box(cell, "Metal3", xs[0] - 0.3, y - 0.3, xs[-1] + 0.3, y + 0.3)
        for x in xs:
            via(canvas, cell, 3, x, y)

    # label the ports on pads at the ends of their tracks
    for net, (x, y) in pins.items():
        canvas.box(cell, "Metal4", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        canvas.label(cell, "Metal4", net, x, y)
    pins = {net: ("Metal4", x, y) for net, (x, y) in pins.items()}

    for group, (dx, dy) in sorted(centroids(grid).items()):
        print(f"{group}: centroid {dx * pitch[0]:+.2f}, {dy * pitch[1]:+.2f} um from the centre", flush=True)
    box = cell.bbox()
    print(f"argo_caps: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um, "
          f"{columns} x {rows} units at {pitch[0]:.2f} x {pitch[1]:.2f} um", flush=True)
    for net, (metal, x, y) in pins.items():
        print(f"port {net}: {metal} at {x:.2f}, {y:.2f}", flush=True)
    return Drawn(cell, pins, [])


def main():
    canvas = Canvas()
    drawn = draw_caps(canvas)
    OUT.mkdir(parents=True, exist_ok=True)
    canvas.save(drawn.cell, OUT / "argo_caps.gds")


if __name__ == "__main__":
    try:
        main()
    except KitError as error:
        print(f"argo_caps layout: {error}", file=sys.stderr)
        sys.exit(1)
