"""Records of the Verilog-A model at every corner"""

import argparse
import csv
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from meas.errors import MeasError, guarded
from meas.spicedata import read_table

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/argo.toml"
RESPONSE_CODES = (0, 16, 31)
COMMAND = "make model-records"


def corners(config=ROOT / CONFIG):
    """Corner names of a configuration and the files it includes, in their order."""
    names = []
    pending = [Path(config)]
    while pending:
        path = pending.pop(0)
        if not path.is_file():
            raise MeasError(f"{path}: no such configuration")
        data = tomllib.loads(path.read_text())
        include = data.get("include", [])
        for item in [include] if isinstance(include, str) else include:
            pending.append(ROOT / item)
        names += [corner["name"] for corner in data.get("corner", [])]
    if not names:
        raise MeasError(f"{config}: no corners")
    return names


def simulate(corner, runs, thd):
    """Run the model bench at one corner, return its run folder."""
    out = runs / corner
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "-j", "2", "--out", str(out)]
    print(" ".join(command), flush=True)
    environment = dict(os.environ)
    if thd:
        environment["ARGO_MODEL_THD"] = "1"
    result = subprocess.run(command, cwd=ROOT, env=environment)
    folder = out / "spec" / "model" / corner
    if result.returncode != 0 or not (folder / "tuning.csv").is_file():
        raise MeasError(f"the model bench failed at {corner} (see {folder})")
    return folder


def read_csv(path, columns):
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: no such file")
    with open(path) as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != list(columns):
        raise MeasError(f"{path}: expected columns {','.join(columns)}")
    try:
        return [[float(field) for field in row] for row in rows[1:]]
    except ValueError:
        raise MeasError(f"{path}: a value is not a number") from None


def write_csv(path, comment, columns, rows):
    with open(path, "w") as handle:
        handle.write(f"# {comment}\n")
        handle.write(",".join(columns) + "\n")
        for row in rows:
            handle.write(",".join(f"{value:.6g}" for value in row) + "\n")
    print(f"wrote {path}", flush=True)


def response(folder):
    """Frequency and the BP, HP and LP responses in dB at the response codes."""
    freq = None
    columns = []
    for code in RESPONSE_CODES:
        table = read_table(Path(folder) / f"model_{code}.dat", 9)
        if freq is None:
            freq = table[:, 0]
        elif not np.array_equal(table[:, 0], freq):
            raise MeasError(f"model_{code}.dat: frequencies differ")
        hp, bp, lp = (np.abs(table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2]) for k in range(3))
        columns += [20 * np.log10(bp), 20 * np.log10(hp), 20 * np.log10(lp)]
    return np.column_stack([freq] + columns)


def collect(folders, out):
    """Write the record CSVs from the model bench's run folders."""
    out.mkdir(parents=True, exist_ok=True)
    for corner, folder in folders.items():
        rows = read_csv(folder / "tuning.csv", ("code", "f0_mhz", "q"))
        if [int(row[0]) for row in rows] != list(range(32)):
            raise MeasError(f"{folder / 'tuning.csv'}: not the 32 codes in order")
        comment = (f"Verilog-A model of argo_core characterised on the extracted core, {corner}, "
                   f"from {COMMAND} (signoff sim {CONFIG} model --corner {corner})")
        write_csv(out / f"tuning_{corner}.csv", comment, ("code", "f0_mhz", "q"),
                  [(int(code), f0, q) for code, f0, q in rows])

    if "tt" not in folders:
        raise MeasError("no run at tt for the response and THD records")
    comment = (f"Verilog-A model of argo_core characterised on the extracted core, tt, "
               f"from {COMMAND} (signoff sim {CONFIG} model --corner tt)")
    columns = ["freq_hz"] + [f"{kind}_db_{code}" for code in RESPONSE_CODES for kind in ("bp", "hp", "lp")]
    write_csv(out / "response_tt.csv", comment, columns, response(folders["tt"]))

    rows = read_csv(folders["tt"] / "thd.csv", ("vpk_mv", "thd_3mhz_pct", "thd_10mhz_pct"))
    write_csv(out / "thd_tt.csv", comment + ", model transients with ARGO_MODEL_THD=1",
              ("vpk_mv", "thd_3mhz_pct", "thd_10mhz_pct"), rows)


def plot(out, images):
    """Tuning at every corner and the BP, HP and LP responses at tt, from the written records."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from meas.plot import tuning_axis

    images.mkdir(parents=True, exist_ok=True)

    # draw the tuning curves
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=110)
    for path in sorted(out.glob("tuning_*.csv")):
        table = np.loadtxt(path, delimiter=",", comments="#", skiprows=2)
        axis.semilogy(table[:, 0], table[:, 1], "o-", markersize=2, label=path.stem[len("tuning_"):])
    tuning_axis(axis)
    axis.set_title("Tuning curve of the Verilog-A model, five corners")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(images / "model_tuning.png")
    plt.close(figure)

    # draw the responses at tt
    table = np.loadtxt(out / "response_tt.csv", delimiter=",", comments="#", skiprows=2)
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=110)
    for index, code in enumerate(RESPONSE_CODES):
        for offset, (kind, style) in enumerate((("BP", "-"), ("HP", "--"), ("LP", ":"))):
            axis.semilogx(table[:, 0], table[:, 1 + 3 * index + offset], style, color=f"C{index}",
                          label=f"{kind}, code {code}")
    axis.set_ylim(-40, 10)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(images / "model_response_tt.png")
    plt.close(figure)
    print(f"wrote {images / 'model_tuning.png'} and {images / 'model_response_tt.png'}", flush=True)


def body(arguments):
    runs = ROOT / arguments.runs
    folders = {}
    for corner in corners():
        folders[corner] = simulate(corner, runs, thd=corner == "tt")
    collect(folders, ROOT / arguments.out)
    plot(ROOT / arguments.out, ROOT / arguments.images)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/model/records_runs")
    parser.add_argument("--out", default="build/model/records")
    parser.add_argument("--images", default="doc/img")
    sys.exit(guarded(body, parser.parse_args()))


if __name__ == "__main__":
    main()
