# N-well junctions of the drawn core

import argparse
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

# Well records: the layout script writes one line per drawn n-well beside the GDS,
#   NET X Y
# with NET the flat extracted net name (xgm1_inp_up, VDD) and X Y a point inside that well, in um
# in the top cell's coordinates. Blank lines and lines that start with # are skipped.

NWELL = (31, 0)

# The kit has no plain n-well to substrate diode for ngspice. The nearest is the outer junction of
# the isolation box, subcircuit ddnwpsub in the diode library (libs.tech/ngspice/models/diodes.lib,
# section isolbox), whose capacitance diodes at xd = 0 give these zero-bias figures.
CJ_AREA = 70.13e-18              # doutcaparea_mod cj, F/um2 (mj 0.3874, vj 0.3357)
CJ_SIDEWALL = 471.3008e-18       # doutcaparea_mod cjsw, F/um (mjsw 0.2843, php 0.6372)
CJ_CORNER = 389.8354e-18 * 14.4  # doutcapcorner_mod cjsw times its fixed pj of 14.4 um, F per well

# Each junction is a plain capacitor at its zero-bias value, because the sign-off's match of an
# extracted netlist takes only kit devices, resistors and capacitors (an instance of ddnwpsub is
# refused). It overstates the junction at its working reverse bias, by about 1.6 times at 2 V.


class WellError(Exception):
    pass


def read_records(path):
    """(net, x, y, line number) for each record line."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise WellError(f"{path}: {error.strerror or error}") from None
    records = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 3:
            raise WellError(f"{path}:{number}: expected NET X Y, got '{text}'")
        try:
            x, y = float(fields[1]), float(fields[2])
        except ValueError:
            raise WellError(f"{path}:{number}: X and Y must be numbers in um, got '{text}'") from None
        if x != x or y != y or abs(x) == float("inf") or abs(y) == float("inf"):
            raise WellError(f"{path}:{number}: X and Y must be finite, got '{text}'")
        records.append((fields[0], x, y, number))
    if not records:
        raise WellError(f"{path}: no well records")
    return records


def read_wells(path, cell_name):
    """Merged n-well polygons of the flattened cell, in database units, and the unit in um."""
    if not Path(path).is_file():
        raise WellError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise WellError(f"{path}: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise WellError(f"{path}: no cell {cell_name}")
    layer = layout.find_layer(*NWELL)
    if layer is None:
        return [], layout.dbu
    region = db.Region(cell.begin_shapes_rec(layer))
    region.merge()
    return list(region.each()), layout.dbu


def read_nets(path, cell_name):
    """Nets of the extracted subcircuit, keyed by lower case, and the text of the netlist."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WellError(f"{path}: {error.strerror or error}") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    nets = {}
    inside = False
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == cell_name:
            inside = True
            nodes = [field for field in fields[2:] if "=" not in field]
        elif keyword == ".ends" and inside:
            break
        elif not inside or keyword.startswith("."):
            continue
        elif keyword[0] in "crdl":
            nodes = fields[1:3]
        elif keyword[0] == "m":
            nodes = fields[1:5]
        elif keyword[0] == "x":
            nodes = [field for field in fields[1:] if "=" not in field][:-1]
        else:
            raise WellError(f"{path}: unexpected element '{fields[0]}'")
        for node in nodes:
            nets.setdefault(node.lower(), node)
    if not inside:
        raise WellError(f"{path}: no subcircuit {cell_name}")
    return nets, text


def junctions(records, wells, dbu, nets, records_path):
    """One entry per well: net, area in um2, perimeter in um, zero-bias C in F."""
    found = {index: [] for index in range(len(wells))}
    for net, x, y, number in records:
        point = db.Point(round(x / dbu), round(y / dbu))
        inside = [index for index, polygon in enumerate(wells) if polygon.inside(point)]
        if not inside:
            raise WellError(f"{records_path}:{number}: {net} at ({x:g}, {y:g}) lies in no n-well")
        found[inside[0]].append((net, number))

    result = []
    for index, polygon in enumerate(wells):
        box = polygon.bbox()
        where = f"the n-well at ({box.left * dbu:g}, {box.bottom * dbu:g}) to ({box.right * dbu:g}, " \
                f"{box.top * dbu:g}) um"
        if not found[index]:
            raise WellError(f"{where} has no record in {records_path}")
        names = {net.lower() for net, _ in found[index]}
        if len(names) > 1:
            lines = ", ".join(f"{net} (line {number})" for net, number in found[index])
            raise WellError(f"{where} has records of different nets: {lines}")
        name = found[index][0][0]
        if name.lower() not in nets:
            raise WellError(f"{records_path}:{found[index][0][1]}: net {name} is not in Magic's netlist")
        area = polygon.area() * dbu * dbu
        perimeter = polygon.perimeter() * dbu
        capacitance = CJ_AREA * area + CJ_SIDEWALL * perimeter + CJ_CORNER
        result.append((nets[name.lower()], area, perimeter, capacitance))
    return result


def elements(wells, substrate):
    return [f"Cwell{index} {net} {substrate} {capacitance * 1e15:.6g}f"
            for index, (net, area, perimeter, capacitance) in enumerate(wells)]


def netlist(text, cell_name, lines, sources):
    """Magic's netlist with the well elements before the end of the cell."""
    body = text.splitlines()
    end = next((k for k in range(len(body) - 1, -1, -1)
                if body[k].split()[:1] and body[k].split()[0].lower() == ".ends"), None)
    if end is None:
        raise WellError(f"no .ends of {cell_name} in Magic's netlist")
    note = ["* n-well to substrate junctions at zero bias, from the kit's ddnwpsub figures (diodes.lib,",
            "* isolbox). They overstate each junction at its working reverse bias."]
    header = [f"* {cell_name} with n-well junctions, generated by layout/wells.py; do not edit",
              f"* from {sources}"]
    return "\n".join(header + body[:end] + note + lines + body[end:]) + "\n"


def table(wells):
    rows = [f"{'net':<16} {'area um2':>9} {'perim um':>9} {'C0 fF':>7}"]
    for net, area, perimeter, capacitance in wells:
        rows.append(f"{net:<16} {area:9.2f} {perimeter:9.2f} {capacitance * 1e15:7.2f}")
    rows.append("")
    rows.append(f"{'net':<16} {'wells':>5} {'area um2':>9} {'perim um':>9} {'C0 fF':>7}")
    totals = {}
    for net, area, perimeter, capacitance in wells:
        count, a, p, c = totals.get(net, (0, 0.0, 0.0, 0.0))
        totals[net] = (count + 1, a + area, p + perimeter, c + capacitance)
    for net, (count, area, perimeter, capacitance) in sorted(totals.items(), key=lambda item: item[0].lower()):
        rows.append(f"{net:<16} {count:5d} {area:9.2f} {perimeter:9.2f} {capacitance * 1e15:7.2f}")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Add n-well junctions to Magic's netlist of a drawn cell")
    parser.add_argument("--cell", default="argo_core")
    parser.add_argument("--gds", default="build/gds/argo_core.gds")
    parser.add_argument("--records", help="well records (default: the GDS's name with .wells)")
    parser.add_argument("--netlist", default="build/extracted/argo_core.spice", help="Magic's netlist")
    parser.add_argument("--out", default="build/wells/argo_core.spice")
    parser.add_argument("--substrate", default="VSS")
    args = parser.parse_args(argv)
    records_path = args.records or str(Path(args.gds).with_suffix(".wells"))

    try:
        # read the three inputs
        records = read_records(records_path)
        polygons, dbu = read_wells(args.gds, args.cell)
        print(f"wells: {len(polygons)} merged n-wells in {args.gds}, {len(records)} records", flush=True)
        nets, text = read_nets(args.netlist, args.cell)
        if args.substrate.lower() not in nets:
            raise WellError(f"{args.netlist}: no substrate net {args.substrate}")

        # match wells to nets and write the netlist
        wells = junctions(records, polygons, dbu, nets, records_path)
        lines = elements(wells, nets[args.substrate.lower()])
        sources = f"{args.netlist}, {args.gds} and {records_path}"
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(netlist(text, args.cell, lines, sources))
    except WellError as error:
        print(f"wells: {error}", file=sys.stderr)
        return 1
    print(table(wells))
    print(f"wells: total {sum(c for *_, c in wells) * 1e15:.1f} fF at zero bias, wrote {out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
