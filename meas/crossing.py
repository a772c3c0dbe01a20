"""Tuning figures of the whole filter with a constant reference current"""

import argparse
import sys

from meas import tune
from meas.blockrun import simulate
from meas.corners import ROOT
from meas.errors import guarded
from meas.post import tuning_curve

DECK = ROOT / "benches" / "blocks" / "tune_const_iref.sp"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="+")
    args = parser.parse_args(argv)
    return guarded(run_corners, args.corners)


def run_corners(corners):
    for corner in corners:
        folder, _ = simulate(DECK, corner)
        curve = tuning_curve(folder)
        result = tune.figures(curve)
        print(f"{corner}: f0 {curve[0] / 1e6:.3f} to {curve[-1] / 1e6:.3f} MHz, "
              f"err_3mhz_pct = {result['err_3mhz_pct']:.3f}, "
              f"err_10mhz_pct = {result['err_10mhz_pct']:.3f}, "
              f"step_max_pct = {result['step_max_pct']:.3f}", flush=True)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
