"""Coupling and net capacitance from an extracted netlist"""

import argparse
import re
import sys
from pathlib import Path

# Each inner net against its mirror image by name (a and b, p and n). The cross sum takes every
# capacitor between the two sets, not only those between twins.
TWINS = {
    "INP": "INN", "inp_up": "inn_up", "inp_dn": "inn_dn", "col_p": "col_n",
    "top_a": "top_b", "top_a_c": "top_b_c", "bottom_a": "bottom_b", "bottom_a_c": "bottom_b_c",
    "src_a": "src_b", "iop_p": "ion_p", "iop_n": "ion_n", "IOP": "ION",
}
SUPPLIES = {"VDD", "VSS"}
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)")


class NetlistError(Exception):
    pass


def value(text):
    try:
        return float(text)
    except ValueError:
        scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
        match = re.fullmatch(r"([-+0-9.eE]+)([fpnua])F?", text)
        if not match:
            raise NetlistError(f"unreadable capacitance {text}")
        return float(match.group(1)) * scale[match.group(2)]


def read(path):
    """Wiring capacitors of the netlist, keyed by net pair, in fF."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NetlistError(f"{path}: {error}") from None
    pairs = {}
    for line in lines:
        if not line.startswith("C"):
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise NetlistError(f"{path}: garbled capacitor line: {line}")
        first, second, size = match.groups()
        key = tuple(sorted((first, second)))
        pairs[key] = pairs.get(key, 0.0) + value(size) * 1e15
    if not pairs:
        raise NetlistError(f"{path}: no wiring capacitors")
    return pairs


def summarize(pairs, prefix=""):
    """Cross-half coupling per twin pair, cross total and each net's capacitance to the supplies."""
    one = {prefix + net for net in TWINS}
    two = {prefix + net for net in TWINS.values()}
    if not any(net in one or net in two for pair in pairs for net in pair):
        raise NetlistError(f"no Gm cell net with prefix '{prefix}'")
    twins = {}
    cross = 0.0
    for (first, second), size in pairs.items():
        if (first in one and second in two) or (first in two and second in one):
            cross += size
        for net, twin in TWINS.items():
            if {first, second} == {prefix + net, prefix + twin}:
                twins[net] = size
    supply = {}
    for net in list(TWINS) + list(TWINS.values()):
        supply[net] = sum(size for pair, size in pairs.items()
                          if prefix + net in pair and set(pair) & SUPPLIES)
    return twins, cross, supply


def net_totals(pairs, nets):
    """Each net's total capacitance in fF and its parts to other nets, largest first."""
    totals = {}
    for net in nets:
        parts = {}
        for pair, size in pairs.items():
            if net in pair:
                other = pair[1] if pair[0] == net else pair[0]
                parts[other] = parts.get(other, 0.0) + size
        if not parts:
            raise NetlistError(f"no capacitance on {net}")
        totals[net] = (sum(parts.values()), sorted(parts.items(), key=lambda item: -item[1]))
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--prefix", default="", help="instance prefix, such as xgm1_")
    parser.add_argument("--nets", nargs="+", help="print these nets' totals instead")
    args = parser.parse_args(argv)
    try:
        pairs = read(args.netlist)
        if args.nets:
            for net, (total, parts) in net_totals(pairs, args.nets).items():
                largest = ", ".join(f"{other} {size:.1f}" for other, size in parts[:4])
                print(f"{net}: {total:.1f} fF ({largest})")
            return 0
        twins, cross, supply = summarize(pairs, args.prefix)
    except NetlistError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 2
    for net, twin in TWINS.items():
        print(f"{net:>10} {twin:<10} {twins.get(net, 0.0):8.2f} fF   to supplies "
              f"{supply[net]:7.2f} / {supply[twin]:7.2f} fF")
    print(f"all cross-half coupling {cross:.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
