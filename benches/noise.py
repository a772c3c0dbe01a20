"""Noise bench: .noise on the codes nearest 3 and 10 MHz"""

from meas.bench import Bench, main, report
from meas.errors import MeasError
from meas.noise import integrate_rms
from meas.spicedata import read_table


def body():
    bench = Bench()
    known = {}
    for target, label in ((3e6, "3mhz"), (10e6, "10mhz")):
        code, f0 = bench.nearest(target, known)
        print(f"{label}: code {code}, f0 {f0 / 1e6:.4f} MHz", flush=True)
        bench.simulate(f"noise_{label}", "noise_ac.sp", {"code": code})
        # keep each code's spectrum under its own name for the datasheet
        written = bench.folder / "noise.dat"
        if not written.is_file():
            raise MeasError(f"{written}: the noise run wrote no spectrum")
        spectrum = bench.folder / f"noise_{label}.dat"
        written.replace(spectrum)
        table = read_table(spectrum, 2)
        report(f"code_{label}", code)
        report(f"vn_{label}_uv", 1e6 * integrate_rms(table[:, 0], table[:, 1], 1e6, 20e6))


main(body)
