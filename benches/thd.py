"""THD bench: code nearest 10 MHz, tone at its f0"""

from meas.bench import Bench, main, report
from meas.spicerun import parameter
from meas.spicedata import read_tran
from meas.thd import thd_pct


def body():
    bench = Bench()
    amplitude = parameter("vpk")
    code, f0 = bench.nearest(10e6)
    print(f"code {code}, f0 {f0 / 1e6:.4f} MHz, {amplitude * 1e3:.0f} mV peak", flush=True)

    bench.simulate("thd", "thd_tran.sp", {"code": code, "ftone": f"{f0:.6g}", "vpk": amplitude})
    time, (bp,) = read_tran(bench.folder / "thd.dat")
    report("code", code)
    report("f0_mhz", f0 / 1e6)
    report("thd_pct", thd_pct(time, bp, f0, 20))


main(body)
