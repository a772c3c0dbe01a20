"""THD and output noise of argo_buf alone, at named corners"""

import argparse
import sys

from meas.blockrun import simulate
from meas.errors import MeasError, guarded
from meas.noise import integrate_rms
from meas.spicedata import read_table, read_tran
from meas.thd import thd_pct

DECK = "benches/blocks/buf_large.sp"
TONE = 10e6
CYCLES = 10


def measure(folder):
    """THD (%) of OUT over the last ten periods and its noise (uV rms) from 1 to 20 MHz."""
    time, (out,) = read_tran(folder / "buf_tran.dat")
    noise = read_table(folder / "buf_noise.dat", 2)
    thd = thd_pct(time, out, TONE, CYCLES)
    vn = integrate_rms(noise[:, 0], noise[:, 1], 1e6, 20e6) * 1e6
    return thd, vn


def run(corners):
    for corner in corners:
        folder, _ = simulate(DECK, corner)
        thd, vn = measure(folder)
        print(f"{corner}: buf.thd_pct = {thd:.4g}", flush=True)
        print(f"{corner}: buf.noise_uv = {vn:.4g}", flush=True)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="+")
    args = parser.parse_args(argv)
    if not args.corners:
        raise SystemExit("no corner given")
    return guarded(run, args.corners)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
