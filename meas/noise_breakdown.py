"""Noise breakdown of the whole filter by device group"""

import argparse
import sys
from pathlib import Path

import numpy as np

from meas import tune
from meas.bench import deck_text
from meas.corners import ROOT, header, spiceinit
from meas.errors import MeasError, guarded
from meas.noise import integrate_rms
from meas.spicedata import read_raw

DECK = ROOT / "benches" / "blocks" / "noise_breakdown.sp"
BAND = (1e6, 20e6)
TOLERANCE = 0.01
TOTAL = "onoise_spectrum"
OPTIONS = ".option method=gear reltol=1e-4 rshunt=1e12"
CELLS = ("argo_gm1", "argo_gm", "argo_leak", "argo_dac", "argo_ctrl", "argo_vref", "argo_hold", "argo_buf")

# Gm cell devices by role, named as in ip/argo_gm.spice and ip/argo_gm1.spice
GM_GROUPS = (
    ("bias chain", (1, 2, 7, 8)),
    ("follower sources", (3, 4)),
    ("followers", (5, 6)),
    ("column devices", (9, 10, 12, 13)),
    ("column sinks", (11, 14)),
    ("pairs", (15, 16, 17, 18)),
    ("top mirrors", (19, 20, 21, 22)),
    ("bottom mirrors", (23, 24, 25, 26)),
    ("outputs", (27, 28, 29, 30, 31, 32, 33, 34)),
    ("cascode bias", (35, 36, 37, 38)),
)
GM_ROLE = {f"xm{number}": role for role, numbers in GM_GROUPS for number in numbers}
BLOCKS = {"xleak": "leak", "xdac": "dac", "xvref": "reference", "xbuf": "buffer", "xhold": "hold",
          "xctrl": "control"}


def device_spectra(names, table):
    """Split a noise1 plot into frequency, total density and each device's total density."""
    if names[0] != "frequency":
        raise MeasError("the first vector is not frequency")
    if TOTAL not in names:
        raise MeasError(f"no {TOTAL} vector")
    sources = [name for name in names if name.startswith("onoise_") and name != TOTAL]
    candidates = set(sources)
    devices = {}
    for index, name in enumerate(names):
        if name not in candidates:
            continue
        # a source vector carries its device's total name and a suffix
        if any(name.startswith(other + "_") for other in candidates if other != name):
            continue
        if name[len("onoise_"):] in devices:
            raise MeasError(f"device {name} appears twice")
        devices[name[len("onoise_"):]] = table[:, index]
    if not devices:
        raise MeasError("no device noise vectors (was the noise run given a summary count?)")
    return table[:, 0], table[:, names.index(TOTAL)], devices


def group_of(device):
    """Return the group of a noise device named by its instance path."""
    tokens = device.lower().split(".")
    if "xdut" not in tokens:
        return "fixture"
    path = tokens[tokens.index("xdut") + 1:]
    if path and path[0] == "xcore":
        path = path[1:]
        if len(path) >= 2 and path[0] in ("xgm1", "xgm2"):
            cell = path[0][1:]
            return f"{cell} {GM_ROLE.get(path[1], 'power-down')}"
    if path and path[0] in BLOCKS:
        return BLOCKS[path[0]]
    return "other"


def breakdown(freq, total, devices, band=BAND, tolerance=TOLERANCE):
    """Integrate each device over the band and sum by group; fail if the parts miss the total."""
    total_power = integrate_rms(freq, total, *band) ** 2
    if total_power <= 0:
        raise MeasError("the total output noise is zero")
    powers = {name: integrate_rms(freq, density, *band) ** 2 for name, density in devices.items()}
    parts = sum(powers.values())
    if abs(parts / total_power - 1) > tolerance:
        raise MeasError(f"device noise sums to {1e6 * np.sqrt(parts):.2f} uV, the total is "
                        f"{1e6 * np.sqrt(total_power):.2f} uV (more than {100 * tolerance:g} % apart)")
    groups = {}
    for name, power in powers.items():
        group = group_of(name)
        groups[group] = groups.get(group, 0.0) + power
    return total_power, groups, powers


def print_table(label, total_power, groups, powers, top=12):
    total_uv = 1e6 * np.sqrt(total_power)
    print(f"\n{label}: {total_uv:.1f} uV rms, {BAND[0] / 1e6:g} to {BAND[1] / 1e6:g} MHz at BP")
    print(f"{'group':28s} {'uV rms':>8s} {'share %':>8s}")
    for group, power in sorted(groups.items(), key=lambda item: -item[1]):
        print(f"{group:28s} {1e6 * np.sqrt(power):8.1f} {100 * power / total_power:8.1f}")
    for cell in ("gm1", "gm2"):
        power = sum(value for group, value in groups.items() if group.startswith(cell + " "))
        print(f"{label}.{cell}_uv = {1e6 * np.sqrt(power):.1f}")
    print(f"{label}.total_uv = {total_uv:.1f}")
    print(f"\nlargest devices")
    for name, power in sorted(powers.items(), key=lambda item: -item[1])[:top]:
        print(f"{name:48s} {1e6 * np.sqrt(power):8.1f} {100 * power / total_power:8.1f}")


def prepare(name, body, corner, code=None, cells=False):
    """Write a run folder with the corner header, the code and a deck body."""
    label = corner if code is None else f"{corner}_code{code}"
    folder = ROOT / "build" / "blocks" / "noise_breakdown" / label
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    lines = [f"* {name}", header(corner).rstrip("\n"), OPTIONS]
    if code is not None:
        lines.append(f".param code={code}")
    if cells:
        lines += [f".include {ROOT / 'ip' / cell}.spice" for cell in CELLS]
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n" + body + "\n.end\n")
    return folder


def simulate(folder, name):
    import subprocess

    print(f"running {name}.sp in {folder}", flush=True)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or any(line.lstrip().startswith("Error") for line in log.splitlines()):
        raise MeasError(f"{folder / (name + '.log')}: ngspice failed")


def search(corner, target):
    """Run the tuning curve at one corner and return the code nearest target."""
    from meas.post import tuning_curve

    folder = prepare("tune", deck_text(ROOT / "benches" / "tune.sp"), corner, cells=True)
    simulate(folder, "tune")
    code, error = tune.nearest_code(tuning_curve(folder), target)
    print(f"code {code} is nearest {target / 1e6:g} MHz at {corner} ({error:.2f} %)", flush=True)
    return code


def run(corner, code, target):
    if code is None:
        code = search(corner, target)
    folder = prepare("noise_breakdown", deck_text(DECK), corner, code)
    simulate(folder, "noise_breakdown")
    names, table = read_raw(folder / "noise.raw")
    total_power, groups, powers = breakdown(*device_spectra(names, table))
    print_table(f"{corner}.code{code}", total_power, groups, powers)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--code", type=int, help="tune code; default the code nearest --target")
    parser.add_argument("--target", type=float, default=10e6, help="centre frequency in Hz")
    parser.add_argument("raw", nargs="?", help="tabulate an existing noise raw file instead")
    args = parser.parse_args(argv)
    if args.code is not None and not 0 <= args.code < 32:
        parser.error("code must lie in 0 to 31")
    if args.raw:
        return guarded(lambda: print_table(Path(args.raw).stem, *breakdown(*device_spectra(*read_raw(args.raw)))))
    return guarded(run, args.corner, args.code, args.target)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
