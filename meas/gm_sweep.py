#!/usr/bin/env python3
"""Tables of the argo_gm block sweep."""

import argparse
import math
import pathlib
import sys

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from meas.errors import MeasError

DECK = pathlib.Path(__file__).resolve().parents[1] / "benches" / "blocks" / "gm_sweep.sp"

CODES = 32
CODE_FIELDS = ("ibias", "gm", "gm_ion", "supply", "iq", "gmid_na", "gmid_pa", "gmid_nb", "gmid_pb")
END_CODES = (0, CODES - 1)
AC_FIELDS = ("phase10_deg", "f45", "cin")
OUT_FIELDS = ("gout", "cout")
LEAK_FIELDS = ("ib", "gm")
TABLE_CODES = (0, 24, 31)
RANGE3 = range(24, CODES)


class SweepError(MeasError):
    """The sweep log is missing, garbled or incomplete."""


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise SweepError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise SweepError(f"{where}: '{text}' is not finite")
    return value


def fields(line, where):
    pairs = {}
    for token in line.split()[1:]:
        key, sep, value = token.partition("=")
        if not sep or not key or not value:
            raise SweepError(f"{where}: garbled token '{token}'")
        pairs[key] = value
    return pairs


def code_of(pairs, where):
    code = number(pairs.get("code", ""), where + " code")
    if code != int(code) or not 0 <= code < CODES:
        raise SweepError(f"{where}: code {pairs.get('code')} out of range")
    return int(code)


def read_log(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no such file")
    return parse(path.read_text(errors="replace"), path)


def parse(text, path):
    corner = None
    codes = {}
    margins = {}
    devices = {}
    gmid = {}
    nodes = {}
    small = {}
    leak = {}
    down = None
    done = False
    for number_line, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{number_line}"
        line = line.strip()
        if line.startswith("Error"):
            raise SweepError(f"{where}: simulator error: {line}")
        if not line.startswith("gm_"):
            continue
        tag = line.split()[0]
        pairs = fields(line, where)
        if tag == "gm_corner":
            corner = {key: number(pairs.get(key, ""), f"{where} {key}") for key in ("temp", "vdd")}
        elif tag == "gm_code":
            code = code_of(pairs, where)
            if code in codes:
                raise SweepError(f"{where}: code {code} appears twice")
            codes[code] = {key: number(pairs.get(key, ""), f"{where} {key}") for key in CODE_FIELDS}
        elif tag == "gm_margin":
            code = code_of(pairs, where)
            worst = pairs.get("worst", "")
            if not worst or worst == "none":
                raise SweepError(f"{where}: no worst device")
            margins[code] = (number(pairs.get("least", ""), f"{where} least"), worst)
        elif tag == "gm_device":
            code = code_of(pairs, where)
            name = pairs.get("device", "")
            if not name:
                raise SweepError(f"{where}: no device name")
            devices.setdefault(code, {})[name] = number(pairs.get("margin", ""), f"{where} margin")
        elif tag == "gm_gmid":
            code = code_of(pairs, where)
            name = pairs.get("device", "")
            if not name:
                raise SweepError(f"{where}: no device name")
            gmid.setdefault(code, {})[name] = number(pairs.get("gmid", ""), f"{where} gmid")
        elif tag == "gm_node":
            name = pairs.get("node", "")
            if not name:
                raise SweepError(f"{where}: no node name")
            nodes[name] = number(pairs.get("v", ""), f"{where} v")
        elif tag in ("gm_ac", "gm_out"):
            code = code_of(pairs, where)
            names = AC_FIELDS if tag == "gm_ac" else OUT_FIELDS
            small.setdefault(code, {}).update(
                {key: number(pairs.get(key, ""), f"{where} {key}") for key in names})
        elif tag == "gm_leak":
            code = code_of(pairs, where)
            leak[code] = {key: number(pairs.get(key, ""), f"{where} {key}") for key in LEAK_FIELDS}
        elif tag == "gm_down":
            down = {key: number(pairs.get(key, ""), f"{where} {key}") for key in ("supply", "leak")}
        elif tag == "gm_done":
            done = True
        else:
            raise SweepError(f"{where}: unknown line '{tag}'")
    if corner is None:
        raise SweepError(f"{path}: no gm_corner line")
    if not done:
        raise SweepError(f"{path}: the sweep did not finish (no gm_done line)")
    missing = [code for code in range(CODES) if code not in codes or code not in margins]
    if missing:
        raise SweepError(f"{path}: codes missing: {missing}")
    for code in END_CODES:
        if set(small.get(code, {})) != set(AC_FIELDS + OUT_FIELDS):
            raise SweepError(f"{path}: small-signal figures missing at code {code}")
        if code not in leak:
            raise SweepError(f"{path}: leak figures missing at code {code}")
    if down is None:
        raise SweepError(f"{path}: no power-down line")
    if not nodes:
        raise SweepError(f"{path}: no power-down node lines")
    for code in TABLE_CODES:
        if set(gmid.get(code, {})) != set(devices.get(code, {})):
            raise SweepError(f"{path}: gm/ID and margin lines list different devices at code {code}")
    for code in range(CODES):
        least, worst = margins[code]
        listed = devices.get(code, {})
        if worst not in listed or not np.isclose(listed[worst], least, rtol=0, atol=1e-9):
            raise SweepError(f"{path}: code {code} least margin does not match its device lines")
        if min(listed.values()) < least - 1e-9:
            raise SweepError(f"{path}: code {code} has a device below its least margin")
    down["nodes"] = nodes
    return corner, codes, margins, small, leak, down, devices, gmid


def device_table(devices, gmid):
    """gm/ID at zero input and least margin over the swing of every device at the table codes."""
    print("\ndevice " + "".join(f"  gm/ID {code:2d}" for code in TABLE_CODES)
          + "".join(f"  margin {code:2d}/mV" for code in TABLE_CODES))
    for name in sorted(devices[TABLE_CODES[0]], key=lambda item: int(item.lstrip("xmXM") or 0)):
        print(f"{name:6s} " + "".join(f" {gmid[code][name]:9.1f}" for code in TABLE_CODES)
              + "".join(f" {devices[code][name] * 1e3:13.0f}" for code in TABLE_CODES))


def table(label, corner, codes, margins, small, leak, down, devices=None, gmid=None):
    print(f"\n{label}: {corner['vdd']:g} V, {corner['temp']:g} C")
    print(" code  I+P/uA   Gm/uS  gm/ID n  gm/ID p  supply/uA  margin/mV  worst")
    for code in range(CODES):
        row = codes[code]
        least, worst = margins[code]
        print(f"{code:5d} {row['ibias'] * 1e6:7.2f} {row['gm'] * 1e6:7.1f} {row['gmid_na']:8.1f}"
              f" {row['gmid_pa']:8.1f} {row['supply'] * 1e6:10.1f} {least * 1e3:10.0f}  {worst}")
    gm_first = codes[0]["gm"]
    gm_last = codes[CODES - 1]["gm"]
    if gm_first <= 0:
        raise SweepError(f"{label}: Gm at code 0 is not positive")
    least_all = min(margins[code][0] for code in range(CODES))
    print(f"{label}.gm_code0_us = {gm_first * 1e6:.2f}")
    print(f"{label}.gm_code31_us = {gm_last * 1e6:.2f}")
    print(f"{label}.span = {gm_last / gm_first:.3f}")
    print(f"{label}.supply_code31_ua = {codes[CODES - 1]['supply'] * 1e6:.1f}")
    print(f"{label}.margin_least_mv = {least_all * 1e3:.0f}")
    least_range3 = min(RANGE3, key=lambda code: margins[code][0])
    print(f"{label}.margin_range3_mv = {margins[least_range3][0] * 1e3:.0f}")
    print(f"{label}.margin_range3_worst = code {least_range3} {margins[least_range3][1]}")
    print(f"{label}.margin_code31_mv = {margins[CODES - 1][0] * 1e3:.0f}")
    print(f"{label}.copy_ratio_code0 = {-codes[0]['gm'] / codes[0]['gm_ion']:.4f}")
    for code in END_CODES:
        figures = small[code]
        print(f"{label}.code{code}.phase_10mhz_deg = {figures['phase10_deg']:.1f}")
        print(f"{label}.code{code}.f_45deg_mhz = {figures['f45'] * 1e-6:.1f}")
        print(f"{label}.code{code}.cin_ff = {figures['cin'] * 1e15:.2f}")
        print(f"{label}.code{code}.gout_us = {figures['gout'] * 1e6:.3f}")
        print(f"{label}.code{code}.cout_ff = {figures['cout'] * 1e15:.1f}")
        print(f"{label}.code{code}.leak_gm_us = {leak[code]['gm'] * 1e6:.3f}")
        print(f"{label}.code{code}.leak_ratio = {codes[code]['gm'] / leak[code]['gm']:.1f}")
    print(f"{label}.supply_down_na = {down['supply'] * 1e9:.2f}")
    print(f"{label}.leak_down_na = {down['leak'] * 1e9:.2f}")
    nodes = down.get("nodes", {})
    if nodes:
        lowest = min(nodes, key=nodes.get)
        highest = max(nodes, key=nodes.get)
        print(f"{label}.down_lowest_node = {lowest} {nodes[lowest] * 1e3:.1f} mV")
        print(f"{label}.down_highest_node = {highest} {nodes[highest]:.3f} V")
    if devices and gmid:
        device_table(devices, gmid)


def spread(samples):
    values = []
    ratios = []
    for label, result in samples:
        codes = result[1]
        if codes[0]["gm_ion"] >= 0:
            raise SweepError(f"{label}: ION does not sink against INP (Gm- {codes[0]['gm_ion']:.3g} S)")
        values.append(codes[0]["gm"])
        ratios.append(-codes[0]["gm"] / codes[0]["gm_ion"])
        print(f"{label}: Gm(code 0) = {codes[0]['gm'] * 1e6:.3f} uS, Gm+/Gm- = {ratios[-1]:.4f}")
    if len(values) < 2:
        raise SweepError("a spread needs at least two samples")
    ratios = np.array(ratios)
    values = np.array(values)
    mean = values.mean()
    sigma = values.std(ddof=1)
    print(f"mismatch.samples = {len(values)}")
    print(f"mismatch.gm_mean_us = {mean * 1e6:.3f}")
    print(f"mismatch.gm_sigma_pct = {100 * sigma / mean:.2f}")
    print(f"mismatch.gm_min_us = {values.min() * 1e6:.3f}")
    print(f"mismatch.gm_max_us = {values.max() * 1e6:.3f}")
    print(f"mismatch.copy_ratio_mean = {ratios.mean():.4f}")
    print(f"mismatch.copy_ratio_sigma_pct = {100 * ratios.std(ddof=1) / ratios.mean():.2f}")
    print(f"mismatch.copy_ratio_min = {ratios.min():.4f}")
    print(f"mismatch.copy_ratio_max = {ratios.max():.4f}")


def labelled(items):
    logs = []
    for item in items:
        label, sep, path = item.partition("=")
        if not sep:
            path = item
            label = pathlib.Path(item).stem
        logs.append((label, path))
    return logs


def simulated(corner, seed=None, cell=None):
    from meas.blockrun import simulate

    folder, log = simulate(DECK, corner, seed, cell)
    return parse(log, folder / "run.log")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("logs", nargs="*", help="ngspice output of gm_sweep.sp, as LABEL=FILE or FILE")
    parser.add_argument("--corners", nargs="+", default=[], help="simulate these corners first")
    parser.add_argument("--seeds", type=int, default=10, help="mismatch samples at tt with --corners")
    parser.add_argument("--spread", action="store_true", help="Gm spread at code 0 over the files")
    parser.add_argument("--cell", help="Gm cell in place of argo_gm, such as argo_gm1")
    args = parser.parse_args(argv)
    if not args.logs and not args.corners:
        parser.error("give log files or --corners")
    try:
        if args.corners:
            for corner in args.corners:
                table(corner, *simulated(corner, cell=args.cell))
            if args.seeds:
                print("\nmismatch at tt, code 0")
                spread([(f"seed{seed}", simulated("tt", seed, args.cell)) for seed in range(1, args.seeds + 1)])
        logs = labelled(args.logs)
        if args.spread:
            spread([(label, read_log(path)) for label, path in logs])
        else:
            for label, path in logs:
                print(f"reading {path}")
                table(label, *read_log(path))
    except MeasError as error:
        print(f"gm_sweep: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
