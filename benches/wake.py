"""Wake bench: tone at f0, 20 us power-down, wake"""

from meas import settle
from meas.bench import Bench, environment_code, main, report
from meas.spicedata import read_tran

WAKE = 25e-6
ENTRY = 5e-6


def body():
    bench = Bench()
    code = environment_code()
    f0 = bench.centre(code)
    print(f"code {code}, f0 {f0 / 1e6:.4f} MHz", flush=True)

    bench.simulate("wake", "wake_tran.sp", {"code": code, "ftone": f"{f0:.6g}"})
    time, (bp, vmid) = read_tran(bench.folder / "wake.dat", 2)
    end = time[-1]
    bp_final = settle.mean(time, bp, end - 2e-6, end)
    vmid_final = settle.mean(time, vmid, end - 2e-6, end)
    vmid_awake = settle.mean(time, vmid, ENTRY - 1e-6, ENTRY)
    entry = time < WAKE
    report("f0_mhz", f0 / 1e6)
    report("t_wake_us", 1e6 * settle.settle_time(time, bp, WAKE, bp_final, 5e-3))
    report("vmid_entry_mv", 1e3 * settle.peak_excursion(time[entry], vmid[entry], ENTRY, vmid_awake))
    report("vmid_wake_mv", 1e3 * settle.peak_excursion(time, vmid, WAKE, vmid_final))


main(body)
