"""Datasheet tables and plots"""

import argparse
import csv
import io
import json
import math
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

import matplotlib
import numpy as np
from PIL import Image, PngImagePlugin

from meas import acfit
from meas.errors import MeasError
from meas.noise import integrate_rms
from meas.plot import response_axis, tuning_axis
from meas.post import settled_reference
from meas.spicedata import read_ac, read_table, read_tran

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CODES = 32
MAIN_CODES = (0, 16, 31)
END_CODES = (0, 31)
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STATES = {"pass": "met", "fail": "missed", "error": "not measured"}
CHECK_STATES = {"pass": "passed", "fail": "failed", "error": "not run"}

# The wake deck (benches/wake_tran.sp) raises PD at 5 us and releases it at 25 us.
WAKE_ENTRY = 5e-6
WAKE_RELEASE = 25e-6

# The stopband is read from 8 f0 to the top of the tune sweep, where Cff sets a floor.
STOPBAND_START = 8.0

MODEL_TUNING = ["code", "f0_mhz", "q"]
MODEL_RESPONSE = ["freq_hz"] + [f"{tap}_db_{code}" for code in MAIN_CODES for tap in ("bp", "hp", "lp")]
MODEL_THD = ["vpk_mv", "thd_3mhz_pct", "thd_10mhz_pct"]

PLOT_SIZE = (8.0, 5.0)
PLOT_DPI = 100
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}


def shown(path):
    """A path relative to the project when it lies inside it."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def command_path(config):
    """The configuration as signoff is called with it, from the root of the project that holds it."""
    config = Path(config).resolve()
    if config.parent.name == "signoff":
        return f"signoff/{config.name}"
    return shown(config)


def number(value):
    """Three significant digits, never in exponent form."""
    if not math.isfinite(value):
        raise MeasError(f"figure {value} is not finite")
    if abs(value) >= 100:
        return f"{value:.0f}"
    if value == 0:
        return "0"
    text = f"{value:#.3g}"
    if "e" in text:
        text = f"{value:.2f}"
    return text


def span(values):
    low, high = min(values), max(values)
    return number(low) if number(low) == number(high) else f"{number(low)} to {number(high)}"


# sign-off configuration

def load_toml(path):
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: no such configuration")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasError(f"{path}: {error}") from None


def load_config(path):
    """Corners, spec rows and drawn cells of a configuration with its includes."""
    path = Path(path)
    data = load_toml(path)
    corners, rows, cells = [], [], {}
    if "include" in data:
        included = Path(data["include"])
        if not included.is_absolute():
            included = ROOT / included if (ROOT / included).is_file() else path.parent / included
        inner = load_config(included)
        corners, rows, cells = inner["corners"], inner["rows"], inner["cells"]
    corners = corners + list(data.get("corner", []))
    rows = rows + list(data.get("spec", []))
    for cell in data.get("cell", []):
        cells[cell["name"]] = cell
    if not corners:
        raise MeasError(f"{path}: no corners")
    for row in rows:
        if "name" not in row or "figure" not in row:
            raise MeasError(f"{path}: a spec row lacks its name or figure")
    return {"path": path, "corners": corners, "rows": rows, "cells": cells}


def row_corners(row, corners):
    return list(row.get("corners", [corner["name"] for corner in corners]))


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if high is not None:
        return f"at most {high:g}"
    if low is not None:
        return f"at least {low:g}"
    raise MeasError(f"row {row['name']} has no limit")


# sign-off run

def parse_where(text):
    """Corner, condition, sample number and statistic of a values.csv 'where' field.

    A row judged as a statistic of its samples gives the statistic after a comma, as in
    'tt code=0, 3sigma of 30 samples'; it comes back as ('3sigma', 30).
    """
    head, comma, tail = text.partition(", ")
    statistic = None
    if comma:
        words = tail.split()
        if len(words) != 4 or words[1] != "of" or words[3] != "samples" or not words[2].isdigit():
            raise MeasError(f"garbled statistic in {text!r}")
        statistic = (words[0], int(words[2]))
    fields = head.split()
    if not fields:
        raise MeasError("empty 'where' field")
    corner, condition, sample = fields[0], [], None
    index = 1
    while index < len(fields):
        if fields[index] == "sample":
            if index + 1 >= len(fields) or not fields[index + 1].isdigit():
                raise MeasError(f"garbled sample in {text!r}")
            sample = int(fields[index + 1])
            index += 2
        elif "=" in fields[index]:
            condition.append(fields[index])
            index += 1
        else:
            raise MeasError(f"garbled 'where' field {text!r}")
    if statistic and sample is not None:
        raise MeasError(f"a statistic and a sample in {text!r}")
    return corner, " ".join(condition), sample, statistic


def read_values(path):
    """Rows of values.csv as a list of dicts with parsed fields."""
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: no such file (is the sign-off run complete?)")
    entries = []
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise MeasError(f"{path}: header {header} is not {VALUES_HEADER}")
        for number_, fields in enumerate(reader, start=2):
            if len(fields) != len(VALUES_HEADER):
                raise MeasError(f"{path}:{number_}: expected {len(VALUES_HEADER)} fields, found {len(fields)}")
            try:
                value = float(fields[2])
            except ValueError:
                raise MeasError(f"{path}:{number_}: value {fields[2]!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasError(f"{path}:{number_}: value is not finite")
            try:
                corner, condition, sample, statistic = parse_where(fields[1])
            except MeasError as error:
                raise MeasError(f"{path}:{number_}: {error}") from None
            entries.append({"row": fields[0], "corner": corner, "condition": condition,
                            "sample": sample, "statistic": statistic, "value": value, "unit": fields[3]})
    if not entries:
        raise MeasError(f"{path}: no values")
    return entries


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: no such file")
    try:
        report = json.loads(path.read_text())
        items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
        notes = [str(note) for note in report["checks"]["spec"].get("notes", [])]
        verdict = report["verdict"]
        version = report["version"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise MeasError(f"{path}: unreadable report ({error})") from None
    stamp = datetime.fromtimestamp(path.stat().st_mtime, timezone.utc)
    return {"items": items, "notes": notes, "checks": report["checks"], "verdict": verdict, "version": version, "date": stamp.strftime("%Y-%m-%d %H:%M UTC")}


def row_status(report, name, stretch=False):
    """pass, fail or error for one row, as signoff gave it.

    A stretch row gates nothing, so the report keeps it out of its items and names its state in
    a note that begins with 'stretch row NAME,'.
    """
    if name in report["items"]:
        status = report["items"][name].get("status")
        if status not in STATES:
            raise MeasError(f"row {name}: unknown status {status!r} in the report")
        return status
    if stretch:
        for note in report["notes"]:
            if note.startswith(f"stretch row {name}, "):
                word = note[len(f"stretch row {name}, "):].split()[0]
                states = {"met": "pass", "missed": "fail"}
                if word not in states:
                    raise MeasError(f"row {name}: unknown state {word!r} in the report's note")
                return states[word]
    raise MeasError(f"row {name} is in the configuration but not in the run's report")


def netlist_kinds(folder):
    """Cell name to 'extracted' or 'schematic', from the run's netlists."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasError(f"{folder}: no netlists folder in the run")
    kinds = {}
    for path in sorted(folder.glob("*.spice")):
        if path.name.endswith(".schematic.spice"):
            kinds[path.name[:-len(".schematic.spice")]] = "schematic"
            continue
        first = path.read_text().splitlines()[:1]
        if not first or "extracted" not in first[0].lower():
            raise MeasError(f"{path}: neither a schematic nor marked as extracted")
        kinds[path.stem] = "extracted"
    if not kinds:
        raise MeasError(f"{folder}: no netlists")
    return kinds


def netlist_label(kinds, cells):
    """How the run's figures are marked, for example 'extracted core'."""
    extracted = sorted(name for name, kind in kinds.items() if kind == "extracted")
    schematic = sorted(name for name, kind in kinds.items() if kind == "schematic")
    if not extracted:
        return "schematic", f"every block as schematic ({', '.join(schematic)})"
    details = []
    for name in extracted:
        parasitics = cells.get(name, {}).get("parasitics", "")
        details.append(f"{name} extracted from its drawn layout" + (" (C only)" if parasitics == "c" else ""))
    tag = "extracted core" if extracted == ["argo_core"] else "extracted " + ", ".join(extracted)
    if schematic:
        details.append(f"{', '.join(schematic)} as schematics")
    return tag, ", ".join(details)


def printed(path, name):
    """A 'name = value' figure that a bench printed into a log."""
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: no such log")
    found = None
    for line in path.read_text().splitlines():
        key, separator, text = line.partition(" = ")
        if separator and key.strip() == name:
            try:
                found = float(text)
            except ValueError:
                raise MeasError(f"{path}: {name} = {text!r} is not a number") from None
    if found is None or not math.isfinite(found):
        raise MeasError(f"{path}: no figure {name}")
    return found


def model_record(folder, name, columns, rows=None):
    """Comment line and columns of one model record."""
    path = Path(folder) / name
    if not path.is_file():
        raise MeasError(f"{path}: no such model record (run the model first)")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or not lines[0].startswith("#"):
        raise MeasError(f"{path}: the first line must be a '#' comment naming the run")
    if len(lines) < 2 or [field.strip() for field in lines[1].split(",")] != columns:
        raise MeasError(f"{path}: header is not {','.join(columns)}")
    table = []
    for index, line in enumerate(lines[2:], start=3):
        fields = line.split(",")
        if len(fields) != len(columns):
            raise MeasError(f"{path}:{index}: expected {len(columns)} fields, found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasError(f"{path}:{index}: not a number in {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasError(f"{path}:{index}: non-finite value")
        table.append(values)
    if rows is not None and len(table) != rows:
        raise MeasError(f"{path}: {len(table)} data rows, expected {rows}")
    if len(table) < 2:
        raise MeasError(f"{path}: fewer than two data rows")
    return lines[0].lstrip("#").strip(), np.array(table)


# figures from the run

class SignoffRun:
    """One sign-off run folder with the configuration that made it."""

    def __init__(self, run, config):
        self.run = Path(run)
        if not self.run.is_dir():
            raise MeasError(f"{self.run}: no such sign-off run folder")
        self.spec = self.run / "spec"
        self.config = load_config(config)
        self.corners = [corner["name"] for corner in self.config["corners"]]
        self.values = read_values(self.spec / "values.csv")
        self.report = read_report(self.run / "report.json")
        self.kinds = netlist_kinds(self.run / "netlists")
        self.tag, self.netlists = netlist_label(self.kinds, self.config["cells"])
        self.command = f"signoff run {command_path(self.config['path'])}"

    def row_values(self, name):
        return [entry for entry in self.values if entry["row"] == name]

    def value(self, name, corner, condition=""):
        found = [entry["value"] for entry in self.row_values(name)
                 if entry["corner"] == corner and entry["condition"] == condition]
        if len(found) != 1:
            raise MeasError(f"values.csv: {len(found)} values of row {name} at {corner} {condition}".rstrip())
        return found[0]


class Sources(SignoffRun):
    """Everything the datasheet is made from, read and checked before anything is written."""

    def __init__(self, run, model, config, core_run, core_config):
        super().__init__(run, config)
        self.core = SignoffRun(core_run, core_config)
        self.model_folder = Path(model)
        self.read_model()

    def read_model(self):
        self.model_runs = {"tuning": set()}
        self.model_tuning = {}
        for corner in self.corners:
            comment, table = model_record(self.model_folder, f"tuning_{corner}.csv", MODEL_TUNING, CODES)
            if not np.array_equal(table[:, 0], np.arange(CODES)):
                raise MeasError(f"{self.model_folder}/tuning_{corner}.csv: codes are not 0 to {CODES - 1} in order")
            if np.any(table[:, 1:] <= 0):
                raise MeasError(f"{self.model_folder}/tuning_{corner}.csv: f0 and Q must be positive")
            self.model_tuning[corner] = table
            self.model_runs["tuning"].add(comment)
        comment, self.model_response = model_record(self.model_folder, "response_tt.csv", MODEL_RESPONSE)
        if np.any(np.diff(self.model_response[:, 0]) <= 0) or self.model_response[0, 0] <= 0:
            raise MeasError(f"{self.model_folder}/response_tt.csv: frequency is not positive and increasing")
        self.model_runs["response"] = {comment}
        comment, self.model_thd = model_record(self.model_folder, "thd_tt.csv", MODEL_THD)
        if np.any(np.diff(self.model_thd[:, 0]) <= 0):
            raise MeasError(f"{self.model_folder}/thd_tt.csv: levels are not increasing")
        self.model_runs["thd"] = {comment}

    def model_label(self, kind):
        """The run comments of one kind of record, with the corner names folded into one placeholder."""
        labels = []
        for comment in sorted(self.model_runs[kind]):
            if len(self.model_runs[kind]) > 1:
                for corner in sorted(self.corners, key=len, reverse=True):
                    comment = comment.replace(corner, "<corner>")
            if comment not in labels:
                labels.append(comment)
        return "; ".join(labels)


def figure_source(row, tag):
    """What a row's figure comes from: the model bench compares the model with the extracted core."""
    return f"model against {tag}" if row["figure"].startswith("model.") else tag


def result_lines(sources):
    """Lines of the results table: (label, limit, cells by corner, state, source)."""
    lines, notes = [], []
    items = sources.report["items"]
    for row in sources.config["rows"]:
        name = row["name"]
        status = row_status(sources.report, name, row.get("stretch", False))
        state = STATES[status] + (" (stretch)" if row.get("stretch") else "")
        corners = row_corners(row, sources.config["corners"])
        entries = sources.row_values(name)
        unknown = sorted({entry["corner"] for entry in entries} - set(corners))
        if unknown:
            raise MeasError(f"values.csv: row {name} has values at {', '.join(unknown)}, outside its corners")
        conditions = sorted({entry["condition"] for entry in entries}) or [""]
        if not entries:
            if status == "pass":
                raise MeasError(f"values.csv: row {name} has no values, yet the report passed it")
            status, state = "error", "not measured"
        samples = row.get("samples")
        for condition in conditions:
            cells = {}
            for corner in corners:
                found = [entry for entry in entries if entry["corner"] == corner and entry["condition"] == condition]
                if not found:
                    if status != "error":
                        raise MeasError(f"values.csv: row {name} has no value at {corner} {condition}".rstrip())
                    cells[corner] = "not measured"
                    continue
                statistics = {entry["statistic"] for entry in found}
                wanted = (row["statistic"], samples) if row.get("statistic") else None
                if statistics != {wanted}:
                    raise MeasError(f"values.csv: row {name} at {corner} {condition} gives {sorted(map(str, statistics))}, "
                                    f"expected {wanted}")
                if wanted:
                    if len(found) > 2:
                        raise MeasError(f"values.csv: row {name} has {len(found)} values at {corner} {condition}")
                elif samples:
                    numbers = sorted(entry["sample"] for entry in found)
                    if numbers != list(range(1, samples + 1)):
                        raise MeasError(f"values.csv: row {name} at {corner} {condition} has samples {numbers}, "
                                        f"expected 1 to {samples}")
                elif len(found) != 1:
                    raise MeasError(f"values.csv: row {name} has {len(found)} values at {corner} {condition}")
                cells[corner] = span([entry["value"] for entry in found])
            unit = row.get("unit", "")
            label = name + (f", {condition.replace('=', ' ')}" if condition else "") + (f" ({unit})" if unit else "")
            lines.append((label, limit_text(row), cells, state, figure_source(row, sources.tag)))
        if status == "error":
            text = items.get(name, {}).get("text", "").split("; see ")[0].split(" (see ")[0]
            notes.append(f"{name}: {text}")
    return lines, notes


def tuning(sources):
    """f0 per code and the tune bench's chosen codes, by corner."""
    curves, responses, codes = {}, {}, {}
    for corner in sources.corners:
        folder = sources.spec / "tune" / corner
        responses[corner] = [read_ac(folder / f"tune_{code}.dat") for code in range(CODES)]
        curves[corner] = np.array([acfit.peak(freq, response)[0] for freq, response in responses[corner]])
        codes[corner] = tuple(int(printed(folder / "post.log", key)) for key in ("code_3mhz", "code_10mhz"))
    return curves, responses, codes


def stopband(freq, response, start=STOPBAND_START):
    """Least and greatest BP gain relative to the peak from `start` f0 to the end of the sweep (dB)."""
    f0, top = acfit.peak(freq, response)
    above = freq >= start * f0
    if np.count_nonzero(above) < 3:
        raise MeasError(f"the sweep ends at {freq[-1]:.4g} Hz, below {start:g} f0 ({start * f0:.4g} Hz)")
    level = 20 * np.log10(np.abs(response[above]) / top)
    return float(level.min()), float(level.max())


def sample_gains(sources):
    """BP gain at f0 printed by the q bench, by corner and end code, over the samples."""
    row = next((row for row in sources.config["rows"] if row["figure"] == "q.q" and row.get("samples")), None)
    if row is None:
        raise MeasError("the configuration has no q row with samples")
    gains = {}
    for corner in row_corners(row, sources.config["corners"]):
        for code in END_CODES:
            gains[corner, code] = [printed(sources.spec / "q" / f"{corner}_code_{code}_sample_{sample}" / "post.log", "gain_db")
                                   for sample in range(1, row["samples"] + 1)]
    return row["samples"], gains


def lp_corner(freq, bp_db, lp_db, f0):
    """Corner of LP over BP, fitted as a first-order lowpass from the sweep start to f0.

    The fit is a straight line of |BP/LP|^2 against f^2, so the sweep need not reach the flat
    part below the corner, which at code 0 lies under the model's 0.3 MHz start.
    """
    freq = np.asarray(freq, dtype=float)
    ratio = np.asarray(lp_db, dtype=float) - np.asarray(bp_db, dtype=float)
    below = freq <= f0
    if np.count_nonzero(below) < 5:
        raise MeasError(f"the model's sweep has fewer than five points below f0 ({f0:.4g} Hz)")
    slope, intercept = np.polyfit(freq[below] ** 2, 10 ** (-ratio[below] / 10), 1)
    if slope <= 0 or intercept <= 0:
        raise MeasError("the model's LP over BP does not fall like a first-order lowpass")
    fitted = -10 * np.log10(intercept + slope * freq[below] ** 2)
    error = float(np.max(np.abs(fitted - ratio[below])))
    if error > 0.3:
        raise MeasError(f"the model's LP over BP departs {error:.2g} dB from a first-order lowpass below f0")
    return float(np.sqrt(intercept / slope))


def model_peaks(sources):
    """f0 and LP corner of the model's tt response at the main codes."""
    table = sources.model_response
    freq = table[:, 0]
    peaks = {}
    for code in MAIN_CODES:
        bp = table[:, MODEL_RESPONSE.index(f"bp_db_{code}")]
        lp = table[:, MODEL_RESPONSE.index(f"lp_db_{code}")]
        f0, _ = acfit.peak(freq, 10 ** (bp / 20))
        peaks[code] = (f0, lp_corner(freq, bp, lp, f0))
    return peaks


def noise_density(sources):
    """Output noise density of the 10 MHz code by corner, checked against the printed figure."""
    row = next((row for row in sources.config["rows"] if row["figure"] == "noise.vn_10mhz_uv"), None)
    if row is None:
        raise MeasError("the configuration has no noise row on the 10 MHz code")
    densities = {}
    for corner in row_corners(row, sources.config["corners"]):
        folder = sources.spec / "noise" / corner
        table = read_table(folder / "noise_10mhz.dat", 2)
        printed_uv = printed(folder / "command.log", "vn_10mhz_uv")
        integrated = 1e6 * integrate_rms(table[:, 0], table[:, 1], 1e6, 20e6)
        if abs(integrated / printed_uv - 1) > 0.005:
            raise MeasError(f"{folder / 'noise_10mhz.dat'} integrates to {integrated:.4g} uV, not the printed "
                            f"vn_10mhz_uv = {printed_uv:.4g}: it is not the 10 MHz code's spectrum")
        densities[corner] = (int(printed(folder / "command.log", "code_10mhz")), table[:, 0], table[:, 1])
    return densities


def wake_waveform(sources):
    row = next((row for row in sources.config["rows"] if row["figure"] == "wake.t_wake_us"), None)
    if row is None:
        raise MeasError("the configuration has no wake row")
    corner = row_corners(row, sources.config["corners"])[0]
    code = row.get("at", {}).get("code", 0)
    folder = sources.spec / "wake" / f"{corner}_code_{code}"
    time, (bp, vmid) = read_tran(folder / "wake.dat", 2)
    time_ref, (bp_ref, _) = read_tran(folder / "wake_ref.dat", 2)
    if time[-1] <= WAKE_RELEASE:
        raise MeasError(f"{folder / 'wake.dat'} ends before the wake at {WAKE_RELEASE * 1e6:g} us")
    final = settled_reference(time_ref, bp_ref, "BP")
    t_wake = sources.value(row["name"], corner, f"code={code}")
    return {"corner": corner, "code": code, "time": time, "bp": bp, "vmid": vmid, "final": final,
            "t_wake": t_wake, "name": row["name"]}


# writers

def header(what):
    return f".. Generated by meas/datasheet.py (make datasheet) from {what}. Do not edit.\n\n"


def run_source(sources):
    return f"{shown(sources.run)} ({sources.command}, {sources.tag})"


def escaped(text):
    """Text with the reStructuredText markup characters that report texts carry escaped."""
    for character in "\\|*`":
        text = text.replace(character, "\\" + character)
    return text


def list_table(head, body, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [head] + body:
        for index, cell in enumerate(row):
            lines.append(f"   {'*' if index == 0 else ' '} - {escaped(cell)}".rstrip())
    return "\n".join(lines) + "\n"


def results_text(sources):
    lines, notes = result_lines(sources)
    head = ["Row", "Limit"] + sources.corners + ["State", "Source"]
    body = [[label, limit] + [cells.get(corner, "") for corner in sources.corners] + [state, source]
            for label, limit, cells, state, source in lines]
    report = sources.report
    text = header(run_source(sources))
    text += (f"Every figure in this table comes from ``{sources.command}`` (signoff {report['version']}, "
             f"report of {report['date']}, verdict {report['verdict']}), with {sources.netlists}. "
             f"The rows of the model bench compare the Verilog-A model, characterised on the extracted core at "
             f"the same corner, with that core. A range gives the least and greatest value over the mismatch samples. "
             f"The state is the one that signoff gave the row.\n\n")
    text += list_table(head, body)
    if notes:
        text += "\nRows that gave no value in this run:\n\n" + "".join(f"- {escaped(note)}\n" for note in notes)
    text += "\nThe rows measure the following:\n\n"
    text += list_table(["Row", "Measures", "Corners"],
                       [[row["name"], row.get("about", ""), ", ".join(row_corners(row, sources.config["corners"]))]
                        for row in sources.config["rows"]], widths=(16, 64, 20))
    return text


def core_text(core):
    """Physical checks of the drawn core and its own row, from the core configuration's run."""
    checks = core.report["checks"]
    head = ["Cell"] + [group.upper() for group in ("drc", "lvs", "pex")]
    body = []
    for cell in sorted(name for name, kind in core.kinds.items() if kind == "extracted"):
        line = [cell]
        for group in ("drc", "lvs", "pex"):
            items = {item.get("name"): item for item in checks.get(group, {}).get("items", [])}
            if cell not in items:
                raise MeasError(f"{core.run / 'report.json'}: no {group} item for {cell}")
            text = items[cell].get("text", "").split(" in build/")[0]
            status = items[cell].get("status")
            if status not in CHECK_STATES:
                raise MeasError(f"{core.run / 'report.json'}: unknown {group} status {status!r} for {cell}")
            line.append(f"{CHECK_STATES[status]}, {text}" if text else CHECK_STATES[status])
        body.append(line)
    lines, notes = result_lines(core)
    text = header(f"{shown(core.run)} ({core.command}, drawn core alone, extracted)")
    text += (f"These figures come from ``{core.command}`` (signoff {core.report['version']}, report of "
             f"{core.report['date']}, verdict {core.report['verdict']}), which checks the drawn cells and "
             f"simulates the drawn core alone, extracted (C only), with the buffer's input as its load.\n\n")
    text += list_table(head, body) + "\n"
    text += list_table(["Row", "Limit"] + core.corners + ["State", "Source"],
                       [[label, limit] + [cells.get(corner, "") for corner in core.corners] + [state, source]
                        for label, limit, cells, state, source in lines])
    if notes:
        text += "\nRows that gave no value in this run:\n\n" + "".join(f"- {escaped(note)}\n" for note in notes)
    return text


def characteristics_text(sources, curves, codes, samples, gains, floors):
    head = ["Figure"] + sources.corners
    body = [["codes nearest 3 and 10 MHz"] + [f"{codes[corner][0]}, {codes[corner][1]}" for corner in sources.corners]]
    for code in MAIN_CODES:
        body.append([f"f0, code {code} (MHz), {sources.tag}"] + [number(curves[corner][code] / 1e6) for corner in sources.corners])
        body.append([f"f0, code {code} (MHz), model"] + [number(sources.model_tuning[corner][code, 1]) for corner in sources.corners])
    for code in MAIN_CODES:
        body.append([f"Q, code {code}, model"] + [number(sources.model_tuning[corner][code, 2]) for corner in sources.corners])
    for code in END_CODES:
        body.append([f"BP gain at f0, code {code}, {samples} samples (dB)"]
                    + [span(gains[corner, code]) if (corner, code) in gains else "" for corner in sources.corners])
    body.append([f"BP gain from {STOPBAND_START:g} f0 to {floors['top'] / 1e6:g} MHz, code 0, relative to the peak (dB)"]
                + [f"{floors[corner][0]:.1f} to {floors[corner][1]:.1f}" for corner in sources.corners])
    text = header(f"{run_source(sources)} and the model records in {shown(sources.model_folder)} "
                  f"({sources.model_label('tuning')})")
    text += (f"Figures marked {sources.tag} come from the tune and q benches of ``{sources.command}``. The BP gain "
             f"over the samples is the q bench's printed gain_db. Figures marked model come from the model "
             f"records ({escaped(sources.model_label('tuning'))}).\n\n")
    return text + list_table(head, body)


def lp_text(sources, peaks):
    head = ["Code", "f0, model (MHz)", "LP corner, model (MHz)", "f0 over LP corner"]
    body = [[str(code), number(f0 / 1e6), number(corner / 1e6), number(f0 / corner)] for code, (f0, corner) in peaks.items()]
    text = header(f"the model record {shown(sources.model_folder / 'response_tt.csv')} ({sources.model_label('response')})")
    text += ("The LP corner is the corner of LP over BP, fitted as a first-order lowpass from the start of "
             "the model's tt response to f0.\n\n")
    return text + list_table(head, body)


def conditions_text(sources):
    head = ["Corner", "Process", "VDD (V)", "Temperature (C)", "Resistors and capacitors"]
    body = [[corner["name"], corner.get("process", ""), f"{corner['vdd']:g}", f"{corner['temp']:g}",
             corner.get("res", "typical")] for corner in sources.config["corners"]]
    return header(shown(sources.config["path"])) + list_table(head, body)


def figure_text(sources, name, caption, note):
    return header(note.replace("\n", "; ")) + f".. figure:: img/{name}.png\n   :width: 800\n\n   {escaped(caption)}\n"


def finish(figure, path, footer):
    figure.text(0.995, 0.005, footer, ha="right", va="bottom", fontsize=6, color="0.45")
    figure.tight_layout(rect=(0, 0.012 * (footer.count("\n") + 2), 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=PLOT_DPI, format="png")
    plt.close(figure)

    # store as a 64-colour palette image, a third of the size of matplotlib's RGBA
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", "meas/datasheet.py")
    info.add_text("Description", footer)
    image.save(path, optimize=True, pnginfo=info)
    print(f"wrote {shown(path)}", flush=True)


def plot_tuning(sources, curves, path, footer):
    figure, axis = plt.subplots(figsize=PLOT_SIZE)
    for corner in sources.corners:
        colour = COLOURS.get(corner)
        axis.semilogy(range(CODES), curves[corner] / 1e6, "o-", color=colour, markersize=3, label=f"{corner}, {sources.tag}")
        axis.semilogy(range(CODES), sources.model_tuning[corner][:, 1], "--", color=colour, linewidth=1, label=f"{corner}, model")
    tuning_axis(axis)
    axis.set_title("Tuning curve at five corners (shaded: 3 and 10 MHz within 4.5 %)")
    axis.legend(fontsize=7, ncol=2)
    finish(figure, path, footer)


def plot_response(sources, responses, path, footer):
    figure, axis = plt.subplots(figsize=PLOT_SIZE)
    table = sources.model_response
    for code, colour in zip(MAIN_CODES, ("tab:blue", "tab:green", "tab:red")):
        freq, response = responses["tt"][code]
        axis.semilogx(freq / 1e6, 20 * np.log10(np.abs(response)), color=colour, label=f"code {code}, {sources.tag}")
        axis.semilogx(table[:, 0] / 1e6, table[:, MODEL_RESPONSE.index(f"bp_db_{code}")], "--", color=colour,
                      linewidth=1, label=f"code {code}, model")
    response_axis(axis, "BP response at the BP pin, tt")
    finish(figure, path, footer)


def plot_thd(sources, path, footer):
    figure, axis = plt.subplots(figsize=PLOT_SIZE)
    table = sources.model_thd
    axis.plot(table[:, 0], table[:, 1], "-", label="code nearest 3 MHz, model")
    axis.plot(table[:, 0], table[:, 2], "-", label="code nearest 10 MHz, model")
    points = [(1e3 * float(entry["condition"].split("=")[1]), entry["value"]) for entry in sources.values
              if entry["row"].startswith("thd") and entry["corner"] == "tt" and entry["condition"].startswith("vpk=")]
    if points:
        axis.plot(*zip(*sorted(points)), "ks", label=f"code nearest 10 MHz, {sources.tag}")
    axis.axhline(1.0, color="0.5", linestyle=":", label="limit, 150 mV peak")
    axis.set_xlabel("input level (mV peak)")
    axis.set_ylabel("THD at the BP pin (%)")
    axis.set_title("THD against input level at f0, tt")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    finish(figure, path, footer)


def plot_noise(sources, densities, path, footer):
    figure, axis = plt.subplots(figsize=PLOT_SIZE)
    for corner, (code, freq, density) in densities.items():
        axis.semilogx(freq / 1e6, density * 1e9, color=COLOURS.get(corner), label=f"{corner}, code {code}")
    axis.axvspan(1, 20, color="tab:green", alpha=0.08)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("output noise density at BP (nV/sqrt(Hz))")
    axis.set_title(f"BP output noise on the code nearest 10 MHz (.noise estimate, {sources.tag})")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    finish(figure, path, footer)


def plot_wake(sources, wake, path, footer):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=PLOT_SIZE)
    time = wake["time"] * 1e6
    top.plot(time, wake["bp"], label="BP")
    top.plot(time, wake["vmid"], label="VMID")
    top.axvspan(WAKE_ENTRY * 1e6, WAKE_RELEASE * 1e6, color="0.5", alpha=0.12, label="PD high")
    top.set_ylabel("V")
    top.set_title(f"Tone, 20 us power-down and wake, code {wake['code']}, {wake['corner']}")
    top.legend(fontsize=8, loc="upper left")
    top.grid(True, alpha=0.3)
    window = (time >= WAKE_RELEASE * 1e6 - 0.5) & (time <= WAKE_RELEASE * 1e6 + 4)
    bottom.plot(time[window], 1e3 * (wake["bp"][window] - wake["final"]))
    bottom.axhspan(-5, 5, color="tab:green", alpha=0.15)
    bottom.axvline(WAKE_RELEASE * 1e6, color="0.5", linestyle="--", label="PD falls")
    bottom.axvline(WAKE_RELEASE * 1e6 + wake["t_wake"], color="k", linestyle=":",
                   label=f"within 5 mV after {number(wake['t_wake'])} us")
    bottom.set_ylim(-25, 25)
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("BP less settled DC (mV)")
    bottom.legend(fontsize=8, loc="upper right")
    bottom.grid(True, alpha=0.3)
    finish(figure, path, footer)


def generate(run, model, config, core_run, core_config, text_folder, image_folder):
    sources = Sources(run, model, config, core_run, core_config)
    print(f"run {shown(sources.run)}: {sources.tag}, verdict {sources.report['verdict']}", flush=True)
    for kind in sources.model_runs:
        print(f"model records {shown(sources.model_folder)}, {kind}: {sources.model_label(kind)}", flush=True)
    layout = Path(image_folder) / "layout_core.png"
    if not layout.is_file():
        raise MeasError(f"{layout}: no layout picture (make layout-png)")

    # read and check every figure before anything is written
    results = results_text(sources)
    curves, responses, codes = tuning(sources)
    samples, gains = sample_gains(sources)
    floors = {corner: stopband(*responses[corner][0]) for corner in sources.corners}
    floors["top"] = responses[sources.corners[0]][0][0][-1]
    if "tt" not in sources.corners:
        raise MeasError("the configuration has no tt corner")
    peaks = model_peaks(sources)
    densities = noise_density(sources)
    wake = wake_waveform(sources)
    texts = {
        "results.rst": results,
        "core.rst": core_text(sources.core),
        "characteristics.rst": characteristics_text(sources, curves, codes, samples, gains, floors),
        "lp.rst": lp_text(sources, peaks),
        "conditions.rst": conditions_text(sources),
    }

    # write the tables and the plots
    run_note = f"{shown(sources.run)}, {sources.tag}"
    tuning_label, response_label, thd_label = (sources.model_label(kind) for kind in ("tuning", "response", "thd"))
    plots = {
        "ds_tune": (plot_tuning, (curves,), f"Tuning curve at five corners from the tune bench of {sources.command} "
                    f"({sources.tag}) and from the model ({tuning_label})", f"{run_note}\nmodel: {tuning_label}"),
        "ds_response": (plot_response, (responses,), f"BP response at tt, codes 0, 16 and 31, from the tune bench of "
                        f"{sources.command} ({sources.tag}) and from the model ({response_label})",
                        f"{run_note}\nmodel: {response_label}"),
        "ds_thd": (plot_thd, (), f"THD against input level at tt from the model ({thd_label}), with the "
                   f"thd bench's figures of {sources.command} ({sources.tag})", f"model: {thd_label}\npoints: {run_note}"),
        "ds_noise": (plot_noise, (densities,), f"BP output noise density on the code nearest 10 MHz from the noise "
                     f"bench of {sources.command} ({sources.tag}, .noise estimate)", run_note),
        "ds_wake": (plot_wake, (wake,), f"Wake waveform at {wake['corner']}, code {wake['code']}, from the wake bench "
                    f"of {sources.command} ({sources.tag})", run_note),
    }
    text_folder, image_folder = Path(text_folder), Path(image_folder)
    text_folder.mkdir(parents=True, exist_ok=True)
    image_folder.mkdir(parents=True, exist_ok=True)
    for name, (draw, arguments, caption, note) in plots.items():
        draw(sources, *arguments, image_folder / f"{name}.png", f"generated by meas/datasheet.py from {note}")
        texts[f"{name}.rst"] = figure_text(sources, name, caption + ".", note)
    for name, text in texts.items():
        (text_folder / name).write_text(text)
        print(f"wrote {shown(text_folder / name)}", flush=True)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.datasheet")
    parser.add_argument("--run", default=str(ROOT / "build/signoff/argo"), help="sign-off run folder")
    parser.add_argument("--model", default=str(ROOT / "build/model/records"), help="model records folder")
    parser.add_argument("--config", default=str(ROOT / "signoff/argo.toml"), help="sign-off configuration of the run")
    parser.add_argument("--core-run", default=str(ROOT / "build/signoff/core"), help="sign-off run of the drawn core")
    parser.add_argument("--core-config", default=str(ROOT / "signoff/core.toml"), help="configuration of the core run")
    parser.add_argument("--text", default=str(ROOT / "doc/datasheet"), help="folder for the generated tables")
    parser.add_argument("--images", default=str(ROOT / "doc/img"), help="folder for the plots")
    arguments = parser.parse_args(argv)
    try:
        return generate(arguments.run, arguments.model, arguments.config, arguments.core_run, arguments.core_config,
                        arguments.text, arguments.images)
    except MeasError as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1


if __name__ == "__main__":
    sys.exit(main())
