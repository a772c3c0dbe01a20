"""Wiring capacitance on named nets of an extracted netlist"""

import argparse
import math
import re
import sys
from pathlib import Path

from meas.errors import MeasError, guarded

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)[fF]?")


def spice_number(text):
    found = NUMBER.fullmatch(text.strip().lower())
    if not found:
        raise ValueError(text)
    value = float(found.group(1)) * SCALE[found.group(2)]
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def read_capacitors(path):
    """(first net, second net, farads) of every C element of a SPICE netlist."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasError(f"{path}: {error.strerror or error}") from None
    found = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or not fields[0][0] in "cC":
            continue
        if len(fields) < 4:
            raise MeasError(f"{path}:{number}: cannot read '{line.strip()}'")
        try:
            value = spice_number(fields[3])
        except ValueError:
            raise MeasError(f"{path}:{number}: cannot read the value in '{line.strip()}'") from None
        found.append((fields[1], fields[2], value))
    if not found:
        raise MeasError(f"{path}: no capacitors")
    return found


def net_totals(capacitors, nets):
    """Total capacitance on each net and its share to each other net."""
    totals = {net: {} for net in nets}
    for first, second, value in capacitors:
        for net, other in ((first, second), (second, first)):
            if net in totals:
                totals[net][other] = totals[net].get(other, 0.0) + value
    return totals


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+")
    args = parser.parse_args(argv)
    return guarded(report, args.netlist, args.nets)


def report(netlist, nets):
    totals = net_totals(read_capacitors(netlist), nets)
    for net in nets:
        shares = totals[net]
        if not shares:
            raise MeasError(f"{netlist}: no capacitance on {net}")
        largest = sorted(shares.items(), key=lambda item: -item[1])[:4]
        parts = ", ".join(f"{other} {value * 1e15:.1f}" for other, value in largest)
        print(f"{net}: {sum(shares.values()) * 1e15:.1f} fF ({parts})", flush=True)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
