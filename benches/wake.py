"""Wake bench: tone at f0, 20 us power-down, wake"""

from meas import settle
from meas.bench import Bench, environment_code, main, report
from meas.post import lowest_node, settled_reference
from meas.spicedata import read_tran

ENTRY = 5e-6
WAKE = 25e-6


def body():
    bench = Bench()
    code = environment_code()
    f0 = bench.centre(code)
    print(f"code {code}, f0 {f0 / 1e6:.4f} MHz", flush=True)

    # run the frame cycle and the settled reference
    bench.simulate("wake", "wake_tran.sp", {"code": code, "ftone": f"{f0:.6g}"})
    time, (bp, vmid) = read_tran(bench.folder / "wake.dat", 2)
    time_ref, (bp_ref, vmid_ref) = read_tran(bench.folder / "wake_ref.dat", 2)
    bp_final = settled_reference(time_ref, bp_ref, "BP")
    vmid_final = settled_reference(time_ref, vmid_ref, "VMID")
    print(f"settled reference: BP {bp_final:.5f} V, VMID {vmid_final:.5f} V", flush=True)

    # compare entry with the awake VMID, wake with the settled one
    vmid_awake = settle.mean(time, vmid, ENTRY - 1e-6, ENTRY)
    entry = time < WAKE
    node, lowest = lowest_node(bench.folder / "wake_pd.raw")
    print(f"lowest node in power-down: {node}", flush=True)
    report("f0_mhz", f0 / 1e6)
    report("t_wake_us", 1e6 * settle.settle_time(time, bp, WAKE, bp_final, 5e-3))
    report("vmid_entry_mv", 1e3 * settle.peak_excursion(time[entry], vmid[entry], ENTRY, vmid_awake))
    report("vmid_pd_end_mv", 1e3 * (settle.mean(time, vmid, WAKE - 1e-6, WAKE) - vmid_final))
    report("vmid_wake_mv", 1e3 * settle.peak_excursion(time, vmid, WAKE, settle.mean(time, vmid, WAKE - 0.5e-6, WAKE)))
    report("bp_end_err_mv", 1e3 * (settle.mean(time, bp, time[-1] - 1e-6, time[-1]) - bp_final))
    report("v_low_mv", 1e3 * lowest)


main(body)
