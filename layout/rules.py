# LU.b and wide-metal spacing check

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import KitError, layer_map, rule_values  # noqa: E402

try:
    import klayout.db as db
except ImportError:
    db = None

# (layer, rule, space, wider than, run above), keys of the kit's rule table
SPACING = [
    ("Metal1", "M1.e", "M1_e", "M1_e_w", "M1_e_cr"),
    ("Metal1", "M1.f", "M1_f", "M1_f_w", "M1_f_cr"),
] + [
    (f"Metal{n}", f"M{n}.e", "Mn_e", "Mn_e_w", "Mn_e_cr") for n in range(2, 6)
] + [
    (f"Metal{n}", f"M{n}.f", "Mn_f", "Mn_f_w", "Mn_f_cr") for n in range(2, 6)
] + [
    ("TopMetal2", "TM2.bR", "TM2_bR", "TM2_bR_w", "TM2_bR_cr"),
]


def um(value):
    return int(round(value * 1000))


def load(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise KitError(f"cannot read {path}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise KitError(f"{path} has {len(tops)} top cells, expected one")
    if layout.dbu != 0.001:
        raise KitError(f"{path}: database unit {layout.dbu}, expected 0.001")
    return layout, tops[0]


def region(layout, top, layers, name):
    number, datatype = layers[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    found = db.Region(top.begin_shapes_rec(index))
    found.merge()
    return found


def disc(radius, sides=64):
    """Polygon inscribed in a circle, so the grown ties never reach past the true distance."""
    points = [db.Point(um(radius * math.cos(2 * math.pi * k / sides)),
                       um(radius * math.sin(2 * math.pi * k / sides))) for k in range(sides)]
    return db.Polygon(points)


def check_latchup(layout, top, layers, rules):
    reach = float(rules["LU_b"])
    activ = region(layout, top, layers, "Activ.drawing")
    psd = region(layout, top, layers, "pSD.drawing")
    nwell = region(layout, top, layers, "NWell.drawing")
    nplus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    print(f"LU.b: {nplus.count()} N+ active areas outside n-wells, {ties.count()} substrate ties, "
          f"reach {reach:g} um", flush=True)
    if nplus.is_empty():
        return 0
    if ties.is_empty():
        print("LU.b: FAIL, no substrate tie at all", flush=True)
        return nplus.count()
    far = nplus - ties.minkowski_sum(disc(reach))
    tie_edges = list(ties.edges().each())
    worst = 0.0
    for polygon in nplus.each():
        for point in polygon.each_point_hull():
            worst = max(worst, min(edge_distance(edge, point) for edge in tie_edges))
    print(f"LU.b: farthest N+ corner {worst / 1000:.2f} um from a tie", flush=True)
    if far.is_empty():
        print("LU.b: pass", flush=True)
        return 0
    for polygon in list(far.each())[:10]:
        box = polygon.bbox()
        print(f"LU.b: FAIL, N+ beyond {reach:g} um of a tie at "
              f"({box.left / 1000:.2f}, {box.bottom / 1000:.2f}; {box.right / 1000:.2f}, {box.top / 1000:.2f})",
              flush=True)
    print(f"LU.b: FAIL, {far.count()} pieces, {far.area() / 1e6:.2f} um2 in all", flush=True)
    return far.count()


def edge_distance(edge, point):
    """Distance (dbu) from a point to an edge segment."""
    x1, y1, x2, y2 = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    dx, dy = x2 - x1, y2 - y1
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((point.x - x1) * dx + (point.y - y1) * dy) / length))
    return math.hypot(point.x - (x1 + t * dx), point.y - (y1 + t * dy))


def check_spacing(layout, top, layers, rules):
    failures = 0
    for metal, rule, space_key, width_key, run_key in SPACING:
        space = float(rules[space_key])
        width = float(rules[width_key])
        run = float(rules[run_key])
        shapes = region(layout, top, layers, f"{metal}.drawing")
        half = um(width / 2)
        wide = shapes.sized(-half).sized(half) & shapes
        if wide.is_empty():
            print(f"{rule}: no {metal} wider than {width:g} um", flush=True)
            continue
        # look past the rule for the closest neighbour
        pairs = shapes.separation_check(wide, um(space * 3), False, db.Region.Euclidian, None,
                                        um(run) + 1, None)
        closest = min((pair.distance() for pair in pairs.each()), default=None)
        text = "none within 3 times the rule" if closest is None else f"closest {closest / 1000:.3f} um"
        print(f"{rule}: {wide.count()} {metal} pieces wider than {width:g} um, space {space:g} um over runs "
              f"above {run:g} um, {text}", flush=True)
        bad = [pair for pair in pairs.each() if pair.distance() < um(space)]
        for pair in bad[:10]:
            box = pair.bbox()
            print(f"{rule}: FAIL, {pair.distance() / 1000:.3f} um at ({box.left / 1000:.2f}, "
                  f"{box.bottom / 1000:.2f}; {box.right / 1000:.2f}, {box.top / 1000:.2f})", flush=True)
        failures += len(bad)
    return failures


def main(arguments):
    if len(arguments) != 1:
        raise KitError("usage: rules.py LAYOUT.gds")
    if db is None:
        raise KitError("the klayout Python module is missing (use $PYTHON_EXE)")
    layers = layer_map()
    rules = rule_values()
    layout, top = load(arguments[0])
    print(f"checking {arguments[0]}, top cell {top.name}", flush=True)
    failures = check_latchup(layout, top, layers, rules) + check_spacing(layout, top, layers, rules)
    if failures:
        print(f"rules: FAIL, {failures} violations", flush=True)
        return 1
    print("rules: pass", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except KitError as error:
        print(f"rules: {error}", file=sys.stderr)
        sys.exit(2)
