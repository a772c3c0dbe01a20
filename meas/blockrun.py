"""Run a block bench at named corners, outside sign-off"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

from meas.corners import ROOT, header, spiceinit
from meas.errors import MeasError, guarded

FIGURE = re.compile(r"^[A-Za-z_][\w.]*\s*=\s*[-+0-9.eE]+(\s|$)")


def prepare(deck, corner, seed=None, cell=None):
    """Copy a block deck into its run folder with the corner header and absolute includes.

    With a cell, the deck's Gm cell (argo_gm) is replaced by that cell: its include and the
    model of every instance of it.
    """
    deck = Path(deck)
    if not deck.is_file():
        raise MeasError(f"{deck}: no such deck")
    label = corner if seed is None else f"{corner}_seed{seed}"
    if cell:
        if not (ROOT / "ip" / f"{cell}.spice").is_file():
            raise MeasError(f"ip/{cell}.spice: no such cell")
        label = f"{cell}_{label}"
    folder = ROOT / "build" / "blocks" / deck.stem / label
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "corner.spice").write_text(header(corner, seed))
    lines = []
    for line in deck.read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and fields[1] != "corner.spice" \
                and not fields[1].startswith("/"):
            if cell and fields[1] == "ip/argo_gm.spice":
                fields[1] = f"ip/{cell}.spice"
            line = f".include {ROOT / fields[1]}"
        elif cell and fields and fields[0][0] in "Xx" and fields[-1] == "argo_gm":
            line = " ".join(fields[:-1] + [cell])
        lines.append(line)
    (folder / deck.name).write_text("\n".join(lines) + "\n")
    return folder


def simulate(deck, corner, seed=None, cell=None):
    """Run one block deck at one corner and return its folder and log text."""
    folder = prepare(deck, corner, seed, cell)
    print(f"running {Path(deck).name} at {corner}" + ("" if seed is None else f" seed {seed}")
          + (f" with {cell}" if cell else ""), flush=True)
    result = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or "\nError" in log or log.startswith("Error"):
        raise MeasError(f"{folder / 'run.log'}: ngspice failed")
    return folder, log


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--cell", help="Gm cell in place of argo_gm, such as argo_gm1")
    args = parser.parse_args(argv)
    return guarded(run_corners, args.deck, args.corners, args.cell)


def run_corners(deck, corners, cell=None):
    for corner in corners:
        _, log = simulate(deck, corner, cell=cell)
        for line in log.splitlines():
            if FIGURE.match(line):
                print(f"{corner}: {line.strip()}", flush=True)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
