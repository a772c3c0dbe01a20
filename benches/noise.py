"""Noise bench: .noise on the codes nearest 3 and 10 MHz"""

from meas.bench import Bench, main, report
from meas.noise import integrate_rms
from meas.spicedata import read_table


def body():
    bench = Bench()
    known = {}
    for target, label in ((3e6, "3mhz"), (10e6, "10mhz")):
        code, f0 = bench.nearest(target, known)
        print(f"{label}: code {code}, f0 {f0 / 1e6:.4f} MHz", flush=True)
        bench.simulate(f"noise_{label}", "noise_ac.sp", {"code": code})
        table = read_table(bench.folder / "noise.dat", 2)
        report(f"code_{label}", code)
        report(f"vn_{label}_uv", 1e6 * integrate_rms(table[:, 0], table[:, 1], 1e6, 20e6))


main(body)
