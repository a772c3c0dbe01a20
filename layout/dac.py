# Argo DAC layout

import os
import statistics
import sys
from pathlib import Path

import pya

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import draw  # noqa: E402
from draw import snap  # noqa: E402
from kit import KitError, read_subcircuits  # noqa: E402

ROOT = HERE.parent
OUT = Path(os.environ.get("ARGO_GDS_DIR", ROOT / "build/gds"))

# wiring (um)
LEVEL = 0.42
TRACK = 0.2
END = 0.15
STRAP_WIDTH = 0.29
PAD = 0.29
DROP = 0.16
STRAP_PITCH = 0.6
PORT_PITCH = 1.0
GAP = 0.45
RING = 1.0
MARGIN = 1.0
RAIL = 2.0
EDGE = 1.2
M1_SPACE = 0.18
NWELL = 0.7
MIN_TRACK = 0.45
RAIL_TRACK = 0.38
M2_SPACE = 0.21

# fingers drawn for each finger of these devices
FOLD = {"XSWN": 4, "XSWP": 2, "XLBC": 3, "XLB": 2, "XLB1": 2, "XLB2": 2, "XLB3": 2,
        "XLS1": 2, "XLS11": 2, "XLS12": 2, "XLS13": 2, "XLS2": 2, "XLS21": 2, "XLS22": 2, "XLS23": 2,
        "XLS1C": 1, "XLS2C": 2}


class Level:
    """One track of a channel, shared by nets whose spans never meet."""

    def __init__(self, nets):
        self.nets = nets
        self.y = None


class Channel:
    """Tracks from the top, each shared only by nets that never meet."""

    def __init__(self, *levels):
        self.levels = [Level(text.split()) for text in levels]
        self.y = None


class Row:
    def __init__(self, text):
        self.text = text
        self.items = []


class Region:
    def __init__(self, name, kind, *items):
        self.name = name
        self.pmos = kind == "pmos"
        self.rail = "VDD" if self.pmos else "VSS"
        self.channels = list(items[0::2])
        self.rows = list(items[1::2])
        if len(self.channels) != len(self.rows) + 1 or not all(
                isinstance(c, Channel) for c in self.channels) or not all(isinstance(r, Row) for r in self.rows):
            raise KitError(f"region {name}: rows must alternate with channels, starting and ending with one")


def mirror(text):
    """The row turned end for end, each part with its source on the other side."""
    return " ".join(token[:-1] if token.endswith("~") else token + "~" for token in reversed(text.split()))


# The outer mirror rows are turned end for end about the array centre and the middle row is
# symmetric, so every leg keeps its centroid at the centre.
OUTER = "D XIBR:4 XR3:5 XIBB:2 XR2:2 XREF:7 XR1:2 XR2:1 XIBB:1 XR3:4 XIBR:3 D"
HALF = "D XIBB:1 XR3:2 XIBR:3 XR2:1 XR3:2 XREF:3 XR2:1 XIBB:1 XR0:1 XPBIAS:1"
MIDDLE = f"{HALF} XR1:1 {mirror(HALF)}"

# Placement table, bottom to top. A token is DEVICE[:FINGERS][~]; '~' puts the source on the right.
# D is a dummy of one finger, shaped like the nearest part of its row, and +N leaves N um before
# the next part. A channel lists its tracks from the top. Nets that share a track must keep apart,
# and a net that leaves the channel through a strap is best given a track of its own.
REGIONS = [
    Region(
        "pmos", "pmos",
        Channel("VDD", "range0 range2 lsb0 lsb2 pgate", "range1 range3 lsb1 IREF fold_out",
                "cascode base_gate", "PDI fold_in", "pcascode"),
        Row("+16 XS0P +3.3 XS1P~ +4.3 XS2P +3.3 XS3P~ +4.3 XL0P +3.3 XL1P~ +4.3 XL2P "
            "XSWP XCLAMP~ XPDIP XOFFPG~ XOFFBASE XPDIODE "
            "D XFOLDIN:4 XFOLDOUT:8 XFOLDIN:4 D XFOLDINC:4 XFOLDOUTC:8 XFOLDINC:4"),
        Channel("R0B R2B L0B L2B pgate", "R1B R3B L1B PDI", "PDB pcascode"),
    ),
    Region(
        "switches", "nmos",
        Channel("VSS", "cascode iblp_low1", "range0 ref_gate iblp_low2", "range1 lsb0 IREF iblp_low3",
                "range2 lsb1 PDI", "range3 lsb2 iblp_mid"),
        Row("XS0N~ XS0D~ +3 XS1D XS1N +3 XS2N~ XS2D~ +3 XS3D XS3N +3 XL0N~ XL0D~ +3 XL1D XL1N "
            "+3 XL2N~ XL2D~ +3 XOFFCAS XSWN XPDIN~ XOFFREF XRCAS XTIBLP XTIBLP1 XTIBLP2 XTIBLP3 "
            "XIBLP~ XIBLP1~ XIBLP2~ XIBLP3~"),
        Channel("VSS", "ibr_mid", "r3_mid", "ibb_mid", "r2_mid", "ref_mid", "r1_mid",
                "R0 R2 L0 L2 PDI", "R0B R2B L0B L2B", "R1B R3B L1B PDB", "R1 R3 L1 ref_gate"),
        Row(OUTER),
        Channel("VSS", "ibb_mid", "r3_mid", "ibr_mid", "r2_mid", "ref_mid", "r1_mid", "r0_mid",
                "pbias_mid", "ref_gate"),
        Row(MIDDLE),
        Channel("ref_gate"),
    ),
    Region(
        "reference", "nmos",
        Channel("VSS", "ibb_mid", "r3_mid", "ibr_mid", "r2_mid", "r1_mid ref_mid"),
        Row(mirror(OUTER)),
        Channel("VSS", "r3_mid ref_mid ibb_mid", "r2_mid ibr_mid pbias_mid iblp_mid",
                "r1_mid ibb_shield ibf1_mid", "r0_mid ibf2_mid", "pgate pcascode", "ibr_shield",
                "ibf1_shield", "ref_gate ibf2_shield ibl_shield"),
        Row("XTR3 XR3C XTR2 XR2C XTR1 XR1C XTR0 XR0C XTREF XREFC XTIBR XIBRC XTSHR XTIBB XIBBC XTSHB "
            "XTPBIAS XPBIASC XTIBF1 XIBF1C XTIBF2 XIBF2C XIBLPC"),
        Channel("VSS", "ibf1_mid", "ibf2_mid", "range3 cascode", "range0", "range1", "range2", "PDI"),
        Row("D XIBF1_0 XIBF2_0~ XIBF1_1 XIBF2_1~ XIBF1_2 XIBF2_2~ XIBF1_3 D"),
        Channel("ref_gate"),
    ),
    Region(
        "base", "nmos",
        Channel("VSS", "t1s2_mid", "t2s2_mid", "t1b_mid", "t2b_mid", "base_mid", "t1s0_mid t2s0_mid",
                "t1s1_mid", "t2s1_mid"),
        Row("D XT1S1:1 XT2S1:1 XT1S2:2 XT2S2:2 XT1B:3 XT2B:2 XBASE:9 XT1S0 XT2S0 XBASE:9 XT2B:3 XT1B:3 "
            "XT2S2:1 XT1S2:2 XT2S1:1 XT1S1:1 D"),
        Channel("VSS", "lb_low1 ls0_low1 ls1_low1 ls1_low3 ls2_low1 ls2_low3 lb_low3", "lb_mid",
                "lb_low2", "ls0_mid", "ls0_low2 ls1_low2 ls2_mid ls2_low2", "ls0_low3 base_gate", "ls1_mid"),
        Row("D XLB:6 XLB1:6 XLS0 XLS01 XLS02 XLS03 XLS1 XLS11 XLS12 XLS13 XLS2 XLS21 XLS22 XLS23 "
            "XLB2:6 XLB3:6 D"),
        Channel("ibf1_shield IBT1 t1b_mid t1s1_mid ibr_shield ibb_shield t2s0_mid lb_mid ls1_mid IBT2 IBL",
                "IBF1 t1s0_mid t1s2_mid base_mid t2b_mid t2s1_mid ls0_mid ibf2_shield",
                "ibt1_shield IBR IBB ibt2_shield IBF2", "t2s2_mid ibl_shield base_gate", "ls2_mid"),
        Row("XSHF1 XSHT1 XT1BC XT1S0C XT1S1C XT1S2C XSHR XBASEC XSHB XT2BC XT2S0C XT2S1C XT2S2C XLBC XLS0C "
            "XLS1C XLS2C XSHT2 XSHF2 XSHL"),
        Channel("cascode", "lsb0", "lsb1", "lsb2", "PDB"),
    ),
]

TOP_PINS = ["IBT1", "IBT2", "IBF1", "IBF2", "IBL", "IBR", "IBB"]
BOTTOM_PINS = ["R0", "R1", "R2", "R3", "R0B", "R1B", "R2B", "R3B", "L0", "L1", "L2", "L0B", "L1B", "L2B",
               "PDB", "IREF"]

# third of the top edge under the Gm cell that takes each output
SIDES = {"IBT1": 0, "IBF1": 0, "IBT2": 2, "IBF2": 2, "IBL": 2}


class Part:
    """Some fingers of one device, or a dummy, in a row."""

    def __init__(self, device, fingers, flip=False, dummy=None):
        self.device = device
        self.fingers = fingers
        self.flip = flip
        self.dummy = dummy
        self.name = device.name if device else "dummy"
        self.space = 0.0

    def shape_like(self, other):
        self.model = other.model
        self.width = other.width
        self.length = other.length
        self.nodes = [self.dummy] * 4

    def size(self):
        device = self.device
        self.model = device.model
        self.nodes = device.nodes
        fold = FOLD.get(device.name, 1)
        self.width = snap(device.um("w") / device.ng / fold)
        self.length = device.um("l")

    @property
    def resistor(self):
        return self.model == "rhigh"

    def strip_nets(self):
        """Nets of the source and drain strips, left to right."""
        drain, gate, source = self.nodes[:3]
        nets = [source if k % 2 == 0 else drain for k in range(self.fingers + 1)]
        return nets[::-1] if self.flip else nets

    @property
    def gate(self):
        return self.nodes[1]


def parse_row(row, circuit, rail):
    parts = []
    space = 0.0
    for token in row.text.split():
        if token.startswith("+"):
            try:
                space = float(token[1:])
            except ValueError:
                raise KitError(f"argo_dac: {token} is no spacing in um") from None
            continue
        flip = token.endswith("~")
        token = token.rstrip("~")
        if token == "D":
            parts.append(Part(None, 1, dummy=rail))
            parts[-1].space, space = space, 0.0
            continue
        name, _, count = token.partition(":")
        if name not in circuit.devices:
            raise KitError(f"argo_dac: {name} is not in the netlist")
        device = circuit.devices[name]
        total = 1 if device.model == "rhigh" else device.ng * FOLD.get(name, 1)
        part = Part(device, int(count) if count else total, flip)
        part.size()
        part.space, space = space, 0.0
        parts.append(part)
    for k, part in enumerate(parts):
        if part.dummy:
            real = [p for p in parts if not p.dummy]
            if not real:
                raise KitError(f"argo_dac: a row of dummies only: {row.text}")
            nearest = min(real, key=lambda p: abs(parts.index(p) - k))
            part.shape_like(nearest)
    row.items = parts


def check_fingers(circuit, regions):
    drawn = {}
    for region in regions:
        for row in region.rows:
            for part in row.items:
                if not part.dummy:
                    drawn[part.name] = drawn.get(part.name, 0) + part.fingers
    for name, device in circuit.devices.items():
        wanted = 1 if device.model == "rhigh" else device.ng * FOLD.get(name, 1)
        if drawn.get(name, 0) != wanted:
            raise KitError(f"argo_dac: {name} drawn with {drawn.get(name, 0)} fingers for {wanted}")


# Rows

class Geometry:
    """Strip offsets and active size of one PCell variant, read once."""

    cache = {}

    @classmethod
    def of(cls, canvas, part):
        key = (part.model, part.width, part.length, part.fingers)
        if key not in cls.cache:
            if part.resistor:
                variant = resistor_variant(canvas, part)
                box = variant.bbox()
                cls.cache[key] = ([], (box.top - box.bottom) / 1000, (box.right - box.left) / 1000)
            else:
                variant = canvas.pcell("pmosHV" if part.model.endswith("pmos") else "nmosHV", {
                    "w": f"{part.width * part.fingers:.3f}u", "l": f"{part.length:.3f}u", "ng": part.fingers})
                strips = sorted((s[0] + s[2]) / 2 for s in canvas.shapes_of(variant, "Metal1"))
                active = max(canvas.shapes_of(variant, "Activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
                cls.cache[key] = (strips, active[2], active[3])
        return cls.cache[key]


def resistor_variant(canvas, part):
    device = part.device
    return canvas.pcell("rhigh", {"w": f"{device.um('w'):.3f}u", "l": f"{device.um('l'):.3f}u",
                                  "b": device.params.get("b", "0"), "ps": "0.18u"})


def lay_out_row(canvas, row):
    """x of every part from the row's left end, sharing a strip wherever nets and widths allow."""
    previous = None
    for part in row.items:
        strips, width, height = Geometry.of(canvas, part)
        part.abut = False
        if previous is None:
            x = part.space
        elif (not part.space and not part.resistor and not previous.resistor
              and previous.model == part.model and previous.width == part.width
              and previous.strip_nets()[-1] == part.strip_nets()[0]):
            part.abut = True
            x = previous.x + previous.strips[-1] - strips[0]
        else:
            gap = 1.0 if part.resistor or previous.resistor else GAP
            x = previous.x + previous.active_width + gap + part.space
        part.x, part.strips, part.active_width, part.height = x, strips, width, height
        previous = part
    row.width = previous.x + previous.active_width
    row.height = max(part.height for part in row.items) + 0.18 + 0.36

    # group the gates into runs that share one bar
    row.runs = []
    for part in row.items:
        if part.resistor:
            continue
        key = None if part.dummy else part.gate
        last = row.runs[-1] if row.runs else None
        if last and key is not None and last[0] == key and row.items.index(part) == row.items.index(last[1][-1]) + 1:
            last[1].append(part)
        else:
            row.runs.append((key, [part]))


def row_nets(row):
    """Nets that the row drops to the channel below and lifts to the channel above."""
    down = []
    for part in row.items:
        nets = list(part.nodes[:2]) if part.resistor else part.strip_nets()[1 if part.abut else 0:]
        down += nets
    up = [key for key, parts in row.runs if key is not None]
    return list(dict.fromkeys(down)), list(dict.fromkeys(up))


def check_channel(channel, rail, down, up):
    """Match the table's tracks with the nets of the rows on either side; return the channel's height."""
    named = [net for level in channel.levels for net in level.nets]
    if len(named) != len(set(named)):
        raise KitError(f"argo_dac: a net has two levels in one channel: {named}")
    missing = (set(down) | set(up)) - set(named)
    if missing:
        raise KitError(f"argo_dac: no level for {' '.join(sorted(missing))} in a channel")
    unused = set(named) - set(down) - set(up)
    if unused:
        raise KitError(f"argo_dac: level of {' '.join(sorted(unused))} has no terminal")
    if rail in named and channel.levels[0].nets != [rail]:
        raise KitError(f"argo_dac: the {rail} track must be the top one of its channel, alone")
    channel.by_net = {net: level for level in channel.levels for net in level.nets}
    return 0.8 + max(len(channel.levels) - 1, 0) * LEVEL


def draw_row(canvas, cell, row, x0, y0, below, above):
    """Place the row's PCells and gate bars; hand its drops and stubs to the channels."""
    for part in row.items:
        x = x0 + part.x
        if part.resistor:
            variant = resistor_variant(canvas, part)
            box = variant.bbox()
            tx, ty = x + box.top / 1000, y0 - box.left / 1000
            canvas.place(cell, variant, tx, ty, rotation=1)
            ends = [((pad[0] + pad[2]) / 2, pad[1], pad[3]) for pad in canvas.shapes_of(variant, "Metal1")]
            # the rotation takes the PCell's lower end to the right
            for (px, low, high), net in zip(sorted(ends, key=lambda e: e[1]), part.nodes[:2]):
                below.drops.append((net, snap(tx - (low + high) / 2), ty + px - 0.46))
            continue
        transistor = draw.Transistor(canvas, cell, part.model, part.width, part.length, part.fingers, x, y0)
        part.transistor = transistor
        nets = part.strip_nets()
        for k, (sx, bottom, top) in enumerate(transistor.diffusions):
            if k > 0 or not part.abut:
                below.drops.append((nets[k], sx, bottom))

    bar = y0 + max(part.height for part in row.items) + 0.18
    if row.items[0].model.endswith("pmos"):
        # one implant over the row, so no narrow gap between parts
        canvas.box(cell, "pSD", x0 - 0.18, y0 - 0.4, x0 + row.width + 0.18, bar - 0.18 + 0.4)
    for key, parts in row.runs:
        gates = [g for part in parts for g in part.transistor.gates]
        left, right = gates[0][0], gates[-1][1]
        for g in gates:
            if g[3] < bar:
                canvas.box(cell, "GatPoly", g[0], g[3], g[1], bar)
            xc = snap((g[0] + g[1]) / 2)
            canvas.box(cell, "Cont", xc - 0.08, bar + 0.1, xc + 0.08, bar + 0.26)
        canvas.box(cell, "GatPoly", left, bar, right, bar + 0.36)
        if key is None:
            # tie the dummy's gate to its outer strip
            part = parts[0]
            outer = part.transistor.diffusions[0 if part is row.items[0] else -1]
            left, right = min(left, outer[0] - 0.08), max(right, outer[0] + 0.08)
            canvas.box(cell, "Metal1", outer[0] - 0.08, outer[2], outer[0] + 0.08, bar + 0.1)
        canvas.box(cell, "Metal1", left, bar + 0.05, right, bar + 0.31)
        if key is not None:
            middle = (left + right) / 2
            centres = sorted((snap((g[0] + g[1]) / 2) for g in gates), key=lambda c: abs(c - middle))
            above.stubs.append((key, centres, bar + 0.31))


def m1_clash(first, second):
    """Two vertical Metal1 runs (net, x, low, high) of different nets closer than the rule."""
    net1, x1, low1, high1 = first
    net2, x2, low2, high2 = second
    return (net1 != net2 and abs(x1 - x2) < 2 * PAD / 2 + M1_SPACE + 0.01
            and low1 < high2 + M1_SPACE and low2 < high1 + M1_SPACE)


# Whole block

def draw_dac(canvas):
    circuit = read_subcircuits(ROOT / "ip/argo_dac.spice")["argo_dac"]
    cell = canvas.layout.create_cell("argo_dac")
    for region in REGIONS:
        for row in region.rows:
            parse_row(row, circuit, region.rail)
    check_fingers(circuit, REGIONS)
    for region in REGIONS:
        for row in region.rows:
            lay_out_row(canvas, row)
    inner = max(row.width for region in REGIONS for row in region.rows)
    left = RAIL / 2 - RING / 2
    right = snap(left + 2 * (RING + MARGIN) + inner)
    width = right + left

    # size the channels and stack the regions
    y = EDGE
    channels = []
    for index, region in enumerate(REGIONS):
        # neighbours of one kind share a tie bar
        region.shared = index > 0 and REGIONS[index - 1].pmos == region.pmos
        if region.shared:
            y -= 1.5 + RING
        region.box = [left, y, right, None]
        y += RING + 0.3
        for k, channel in enumerate(region.channels):
            down = row_nets(region.rows[k])[0] if k < len(region.rows) else []
            up = row_nets(region.rows[k - 1])[1] if k > 0 else []
            size = check_channel(channel, region.rail, down, up)
            channel.y, channel.region, channel.drops, channel.stubs = y, region, [], []
            for j, level in enumerate(reversed(channel.levels)):
                level.y = snap(y + 0.4 + j * LEVEL)
            channels.append(channel)
            y += size
            if k < len(region.rows):
                row = region.rows[k]
                row.y = snap(y + 0.35)
                row.x0 = snap(left + RING + MARGIN + (inner - row.width) / 2)
                y = row.y + row.height + 0.25
        region.box[3] = snap(y + 0.3 + RING)
        y = region.box[3] + 1.5
    height = snap(y - 1.5 + EDGE)

    for region in REGIONS:
        for k, row in enumerate(region.rows):
            draw_row(canvas, cell, row, row.x0, row.y, region.channels[k], region.channels[k + 1])
    pins = wire(canvas, cell, channels, left, right, width, height)
    wells = supplies(canvas, cell, left, right, width, height, pins)

    # move the lower-left corner of everything drawn to the origin
    box = cell.dbbox()
    cell.transform(pya.DTrans(-box.left, -box.bottom))
    pins = {net: (metal, snap(x - box.left), snap(y - box.bottom)) for net, (metal, x, y) in pins.items()}
    wells = [(net, snap(x - box.left), snap(y - box.bottom)) for net, x, y in wells]

    # check that each output sits under the Gm cell that takes it
    for net, third in SIDES.items():
        x = pins[net][1]
        if int(3 * x // box.width()) != third:
            raise KitError(f"argo_dac: {net} at x {x:.2f} is not in third {third + 1} of the top edge")
    return draw.Drawn(cell, pins, wells)


def wire(canvas, cell, channels, left, right, width, height):
    """Drops, stubs, tracks, straps and port pads."""
    runs = []

    # choose each gate stub clear of the drops from above
    for channel in channels:
        lines = [(net, x, channel.by_net[net].y - PAD / 2, top) for net, x, top in channel.drops]
        for net, centres, bar in channel.stubs:
            reach = channel.by_net[net].y + PAD / 2
            for x in centres:
                stub = (net, x, bar, reach)
                if not any(m1_clash(stub, line) for line in lines):
                    break
            else:
                raise KitError(f"argo_dac: no clear stub for {net} at y {bar:.2f}")
            lines.append(stub)
            channel.drops.append((net, x, None, bar))
        for first in range(len(lines)):
            for second in range(first + 1, len(lines)):
                if m1_clash(lines[first], lines[second]):
                    raise KitError(f"argo_dac: Metal1 of {lines[first][0]} and {lines[second][0]} meet "
                                   f"at x {lines[first][1]:.2f}")
        runs += [(channel, line) for line in lines]

    # draw drops and stubs with their vias
    for channel, (net, x, low, high) in runs:
        level = channel.by_net[net].y
        canvas.box(cell, "Metal1", x - DROP / 2, level, x + DROP / 2, high if high > level else low)
        canvas.box(cell, "Metal1", x - DROP / 2, min(level, low), x + DROP / 2, max(level, high))
        canvas.box(cell, "Metal1", x - PAD / 2, level - PAD / 2, x + PAD / 2, level + PAD / 2)
        canvas.box(cell, "Via1", x - draw.VIA / 2, level - draw.VIA / 2, x + draw.VIA / 2, level + draw.VIA / 2)

    # collect each net's reach in every channel
    spans = {}
    for channel in channels:
        for net, x, *_ in channel.drops:
            key = (id(channel), net)
            low, high = spans.get(key, (x, x))
            spans[key] = (min(low, x), max(high, x))
    found = {}
    for channel in channels:
        for net in channel.by_net:
            if net != channel.region.rail:
                found.setdefault(net, []).append(channel)

    # place one strap per net that leaves its channel or is a port
    ports = {net: "top" for net in TOP_PINS} | {net: "bottom" for net in BOTTOM_PINS}
    straps = []
    order = sorted(found, key=lambda net: (net not in ports, -len(found[net])))
    placed = {}
    for net in order:
        homes = found[net]
        if len(homes) < 2 and net not in ports:
            continue
        levels = [channel.by_net[net].y for channel in homes]
        low, high = min(levels), max(levels)
        if ports.get(net) == "top":
            high = height - 0.5
        elif ports.get(net) == "bottom":
            low = 0.5
        xs = [x for channel in homes for n, x, *_ in channel.drops if n == net]
        shared = [channel for channel in homes if len(channel.by_net[net].nets) > 1]
        base = statistics.median(xs)
        candidates = [x for channel in shared for n, x, *_ in channel.drops if n == net]
        candidates += [snap(base + sign * step * 0.1) for step in range(int(width * 10)) for sign in (1, -1)]
        for x in candidates:
            if not RAIL + 0.5 <= x <= width - RAIL - 0.5:
                continue
            if any(abs(x - other) < (PORT_PITCH if net in ports and name in ports and ports[net] == ports[name]
                                     else STRAP_PITCH) and low < top + 0.6 and bottom < high + 0.6
                   for name, other, bottom, top in straps):
                continue
            if any(track_clash(channel, net, x, spans) for channel in shared):
                continue
            break
        else:
            raise KitError(f"argo_dac: no room for the strap of {net}")
        straps.append((net, x, low, high))
        placed[net] = x
        for channel in homes:
            key = (id(channel), net)
            a, b = spans[key]
            spans[key] = (min(a, x), max(b, x))

    # draw tracks and straps
    for channel in channels:
        for net, level in channel.by_net.items():
            if net == channel.region.rail:
                continue
            a, b = spans[(id(channel), net)]
            if b - a < MIN_TRACK:
                a, b = (a + b - MIN_TRACK) / 2, (a + b + MIN_TRACK) / 2
            canvas.box(cell, "Metal2", a - END, level.y - TRACK / 2, b + END, level.y + TRACK / 2)
            if net in placed:
                x = placed[net]
                canvas.box(cell, "Via2", x - draw.VIA / 2, level.y - draw.VIA / 2, x + draw.VIA / 2,
                           level.y + draw.VIA / 2)
    pins = {}
    for net, x, low, high in straps:
        half = STRAP_WIDTH / 2
        canvas.box(cell, "Metal3", x - half, low - half, x + half, high + half)
        if net in ports:
            y = high if ports[net] == "top" else low
            canvas.box(cell, "Metal3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
            canvas.label(cell, "Metal3", net, x, y, half=0.3)
            pins[net] = ("Metal3", x, y)
    missing = set(ports) - set(pins)
    if missing:
        raise KitError(f"argo_dac: ports without a pad: {' '.join(sorted(missing))}")
    return pins


def track_clash(channel, net, x, spans):
    level = channel.by_net[net]
    a, b = spans[(id(channel), net)]
    a, b = min(a, x), max(b, x)
    for other in level.nets:
        if other == net:
            continue
        c, d = spans[(id(channel), other)]
        if a < d + 2 * END + MIN_TRACK + M2_SPACE and c < b + 2 * END + MIN_TRACK + M2_SPACE:
            return True
    return False


def supplies(canvas, cell, left, right, width, height, pins):
    """Tie rings, rail tracks, rails, wells and thick oxide."""
    wells = []
    for region in REGIONS:
        x0, y0, x1, y1 = region.box
        pmos = region.pmos
        if not region.shared:
            draw.tap(canvas, cell, x0, y0, x1 - x0, RING, pmos)
        draw.tap(canvas, cell, x0, y1 - RING, x1 - x0, RING, pmos)
        # keep the side bars clear of the others' contacts
        draw.tap(canvas, cell, x0, y0 + RING + 0.4, RING, y1 - y0 - 2 * RING - 0.8, pmos)
        draw.tap(canvas, cell, x1 - RING, y0 + RING + 0.4, RING, y1 - y0 - 2 * RING - 0.8, pmos)
        for x in (x0, x1 - RING):
            for y in (y0, y1 - RING):
                canvas.box(cell, "Metal1", x + 0.08, y + 0.08, x + RING - 0.08, y + RING - 0.08)
                canvas.box(cell, "Metal1", x + 0.08, min(y + 0.08, y0 + RING + 0.3), x + RING - 0.08,
                           max(y + RING - 0.08, y1 - RING - 0.3))
        if pmos:
            canvas.box(cell, "NWell", x0 - NWELL, y0 - NWELL, x1 + NWELL, y1 + NWELL)
            wells.append((region.rail, x0 + RING / 2, y0 + RING / 2))

        # join the rail's tracks to the ring and to the side rail
        side = x1 - RING / 2 if pmos else x0 + RING / 2
        joints = []
        for channel in region.channels:
            level = channel.by_net.get(region.rail)
            if level is None:
                continue
            # Widen the rail track upwards only, where no other track lies, and keep it under
            # 0.39 um so that Mn.e does not apply.
            canvas.box(cell, "Metal2", x0 + RING / 2 - 0.35, level.y - TRACK / 2, x1 - RING / 2 + 0.35,
                       level.y - TRACK / 2 + RAIL_TRACK)
            for x in (x0 + RING / 2, x1 - RING / 2):
                draw.via(canvas, cell, 1, x, level.y, columns=2)
            draw.via(canvas, cell, 2, side, level.y, columns=4)
            joints.append(level.y)

        # drop the ring onto its rail between the joints
        x = side
        count = max(2, int((y1 - y0 - 2 * RING) // 6))
        for k in range(count):
            y = y0 + RING + 1.0 + k * (y1 - y0 - 2 * RING - 2.0) / max(count - 1, 1)
            if any(abs(y - joint) < 1.0 for joint in joints):
                continue
            draw.via(canvas, cell, 1, x, y, columns=2, rows=2)
            draw.via(canvas, cell, 2, x, y, columns=2, rows=2)

    # run the rails on Metal3 along both sides
    bottom = REGIONS[0].box[1]
    top = REGIONS[-1].box[3]
    canvas.box(cell, "Metal3", 0.0, bottom, RAIL, top)
    canvas.box(cell, "Metal3", width - RAIL, bottom, width, top)
    for net, x in (("VSS", RAIL / 2), ("VDD", width - RAIL / 2)):
        y = (bottom + top) / 2
        canvas.label(cell, "Metal3", net, x, y, half=0.3)
        pins[net] = ("Metal3", x, y)
    canvas.box(cell, "ThickGateOx", left - 0.4, bottom - 0.4, right + 0.4, top + 0.4)
    return wells


def main():
    canvas = draw.Canvas()
    OUT.mkdir(parents=True, exist_ok=True)
    drawn = draw_dac(canvas)
    box = drawn.cell.bbox()
    print(f"argo_dac: {box.width() / 1000:.1f} x {box.height() / 1000:.1f} um, "
          f"{box.width() * box.height() / 1e6:.0f} um^2", flush=True)
    canvas.save(drawn.cell, OUT / "argo_dac.gds")


if __name__ == "__main__":
    try:
        main()
    except KitError as error:
        print(f"argo_dac layout: {error}", file=sys.stderr)
        sys.exit(1)
