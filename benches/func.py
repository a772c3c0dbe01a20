"""Function bench: code 16 tone from power-down through wake-up"""

import math

from meas.bench import Bench, main, report
from meas.errors import MeasError
from meas.spicedata import read_tran
from meas.thd import tone

CODE = 16


def body():
    bench = Bench()
    f0 = bench.centre(CODE)
    print(f"code {CODE}, f0 {f0 / 1e6:.4f} MHz", flush=True)

    bench.simulate("func", "func_tran.sp", {"code": CODE, "ftone": f"{f0:.6g}"})
    time, (bp, vin) = read_tran(bench.folder / "func.dat", 2)
    output = abs(tone(time, bp, f0, 20))
    source = abs(tone(time, vin, f0, 20))
    if source <= 0 or output <= 0:
        raise MeasError("no tone at the input or output")
    report("f0_mhz", f0 / 1e6)
    report("gain_db", 20 * math.log10(output / source))


main(body)
