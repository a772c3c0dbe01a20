"""Figures from the plain benches' data files"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from meas import acfit, margin, settle, tune
from meas.errors import MeasError
from meas.spicedata import read_ac, read_raw, read_tran

CODES = 32


def folder():
    name = os.environ.get("SIGNOFF_DIR")
    if not name:
        raise MeasError("SIGNOFF_DIR is unset")
    return Path(name)


def supply():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasError("SIGNOFF_VDD is unset")
    return float(text)


def report(name, value):
    if not math.isfinite(value):
        raise MeasError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)


def tuning_curve(where):
    """f0 of every code from tune_N.dat files."""
    curve = []
    for code in range(CODES):
        freq, response = read_ac(where / f"tune_{code}.dat")
        curve.append(acfit.peak(freq, response)[0])
    return curve


def post_tune():
    curve = tuning_curve(folder())
    for code, f0 in enumerate(curve):
        print(f"code {code:2d}: f0 {f0 / 1e6:8.4f} MHz", flush=True)
    result = tune.figures(curve)
    for name in ("err_3mhz_pct", "err_10mhz_pct", "step_max_pct", "code_3mhz", "code_10mhz"):
        report(name, result[name])
    report("f0_min_mhz", min(curve) / 1e6)
    report("f0_max_mhz", max(curve) / 1e6)


def post_q():
    freq, response = read_ac(folder() / "q.dat")
    f0, quality, top = acfit.quality(freq, response)
    report("q", quality)
    report("f0_mhz", f0 / 1e6)
    report("gain_db", 20 * math.log10(top))


def supply_current(currents):
    """Total current drawn from the counted sources (ngspice gives source current as negative)."""
    return -sum(currents)


def post_power():
    time, currents = read_tran(folder() / "power.dat", 2)
    current = settle.mean(time, supply_current(currents), 2e-6, time[-1])
    report("i_ua", current * 1e6)
    report("p_mw", supply() * current * 1e3)


def lowest_node(path, start=None):
    """Name and lowest value of the circuit node voltages in a raw file, from `start` on.

    Voltages inside device models (names with '#') and the thermal nodes of the resistor models
    (names ending in .dt) are left out.
    """
    names, table = read_raw(path)
    if not names or names[0] != "time":
        raise MeasError(f"{path}: not a transient")
    rows = table[:, 0] >= start if start is not None else np.ones(table.shape[0], dtype=bool)
    if not np.any(rows):
        raise MeasError(f"{path}: no points after {start:.4g} s")
    nodes = [index for index, name in enumerate(names)
             if name.lower().startswith("v(") and "#" not in name and not name.lower().endswith(".dt)")]
    if not nodes:
        raise MeasError(f"{path}: no node voltages")
    lows = table[rows][:, nodes].min(axis=0)
    worst = int(np.argmin(lows))
    return names[nodes[worst]], float(lows[worst])


def post_pd():
    where = folder()
    time, (i_supply, i_reference, i_divider, v_reference) = read_tran(where / "pd.dat", 4)
    start = time[-1] - 5e-6
    report("i_pd_ua", 1e6 * settle.mean(time, -(i_supply + i_reference), start, time[-1]))
    report("i_div_ua", 1e6 * settle.mean(time, -i_divider, start, time[-1]))
    report("v_iref", settle.mean(time, v_reference, start, time[-1]))
    node, lowest = lowest_node(where / "pd_nodes.raw")
    print(f"lowest node in power-down: {node}", flush=True)
    report("v_low_mv", 1e3 * lowest)


def post_start():
    time, currents = read_tran(folder() / "start.dat", 2)
    current = supply_current(currents)
    final = settle.mean(time, current, time[-1] - 1e-6, time[-1])
    if final <= 0:
        raise MeasError("no supply current after power-down is released")
    report("i_final_ua", final * 1e6)
    report("t_start_us", 1e6 * settle.settle_time(time, current, 1e-6, final, 0.05 * final))


def falling_edge(time, value, level):
    """First time at which a rising-then-falling control voltage drops through `level`."""
    high = np.nonzero(value > level)[0]
    if high.size == 0:
        raise MeasError("control never rises above half supply")
    after = np.nonzero(value[high[0]:] < level)[0]
    if after.size == 0:
        raise MeasError("control never falls after rising")
    return float(time[high[0] + after[0]])


def settled_reference(time, value, name, drift=0.5e-3):
    """Mean of the last microsecond of a settled run; fails if it still drifts."""
    end = time[-1]
    last = settle.mean(time, value, end - 1e-6, end)
    before = settle.mean(time, value, end - 2e-6, end - 1e-6)
    if abs(last - before) > drift:
        raise MeasError(f"reference {name} still moves {1e3 * abs(last - before):.3g} mV per us")
    return last


def post_ramp():
    where = folder()
    time, (bp, vmid, pd) = read_tran(where / "ramp.dat", 3)
    time_ref, (bp_ref, vmid_ref) = read_tran(where / "ramp_ref.dat", 2)
    bp_final = settled_reference(time_ref, bp_ref, "BP")
    vmid_final = settled_reference(time_ref, vmid_ref, "VMID")
    release = falling_edge(time, pd, supply() / 2)
    report("t_release_us", release * 1e6)
    report("vmid_err_mv", 1e3 * abs(np.interp(release, time, vmid) - vmid_final))
    report("bp_end_err_mv", 1e3 * (settle.mean(time, bp, time[-1] - 1e-6, time[-1]) - bp_final))
    report("t_wake_us", 1e6 * settle.settle_time(time, bp, release, bp_final, 5e-3))


def post_stab():
    for name in ("ref", "buf"):
        freq, loop_gain = read_ac(folder() / f"stab_{name}.dat")
        crossing, phase_margin = margin.phase_margin(freq, loop_gain)
        report(f"fc_{name}_mhz", crossing / 1e6)
        report(f"pm_{name}_deg", phase_margin)


POSTS = {"tune": post_tune, "q": post_q, "power": post_power, "pd": post_pd, "start": post_start, "ramp": post_ramp, "stab": post_stab}


def main(argv):
    if len(argv) != 2 or argv[1] not in POSTS:
        print(f"usage: python3 -m meas.post {{{','.join(POSTS)}}}", file=sys.stderr)
        return 2
    try:
        POSTS[argv[1]]()
    except MeasError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
