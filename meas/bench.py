"""Shared steps of the command benches"""

import os
import sys
from pathlib import Path

from meas import acfit, tune
from meas.errors import MeasError, guarded
from meas.spicedata import read_ac
from meas.post import tuning_curve
from meas.spicerun import run, signoff_env

ROOT = Path(__file__).resolve().parents[1]


def deck_body(name):
    """Return a bench deck without its title line, with its includes made absolute."""
    return deck_text(ROOT / "benches" / name)


def deck_text(path):
    """Return a deck file without its title line and .end, with its includes made absolute."""
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: no such deck")
    body = []
    for line in path.read_text().splitlines()[1:]:
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and not fields[1].startswith("/"):
            line = f".include {ROOT / fields[1]}"
        if line.strip().lower() == ".end":
            continue
        body.append(line)
    return "\n".join(body)


class Bench:
    """A command bench: one run folder, the sign-off header and the cell netlist."""

    def __init__(self):
        self.folder, self.header, self.netlist = signoff_env()

    def simulate(self, name, deck, params=None):
        return run(self.folder, name, deck_body(deck), self.header, self.netlist, params)

    def tuning_curve(self):
        """Run the AC of every code and return f0 per code."""
        self.simulate("search", "tune.sp")
        return tuning_curve(self.folder)

    def nearest(self, target, known=None):
        """Return the code whose f0 lies nearest `target`, and that f0, from a few AC runs."""
        known = {} if known is None else known
        code, _ = tune.search_code(self.centre, target, known=known)
        return code, known[code]

    def centre(self, code):
        """Run the AC at one code and return its f0."""
        self.simulate(f"ac_{code}", "q.sp", {"code": code})
        freq, response = read_ac(self.folder / "q.dat")
        return acfit.peak(freq, response)[0]


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main(body):
    """Run a bench body, turning a measurement error into a non-zero exit."""
    sys.exit(guarded(body))


def environment_code():
    text = os.environ.get("SIGNOFF_CODE")
    if text is None:
        raise MeasError("SIGNOFF_CODE is unset")
    return int(float(text))
