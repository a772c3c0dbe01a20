"""Crossing runs of the whole filter and their table"""

import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from meas.errors import MeasError, guarded

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "benches/crossings.toml"

# bench, --at argument
RUNS = (
    ("tune", None),
    ("func", None),
    ("start", "code=0"),
    ("wake", "code=0"),
    ("q", "code=0,31"),
)

# column title, bench, figure, code or None
COLUMNS = (
    ("f0 code 0 (MHz)", "q", "f0_mhz", 0),
    ("f0 code 31 (MHz)", "q", "f0_mhz", 31),
    ("tune 3 MHz (%)", "tune", "err_3mhz_pct", None),
    ("tune 10 MHz (%)", "tune", "err_10mhz_pct", None),
    ("step (%)", "tune", "step_max_pct", None),
    ("gain (dB)", "func", "gain_db", None),
    ("start (us)", "start", "t_start_us", 0),
    ("wake (us)", "wake", "t_wake_us", 0),
    ("Q code 0", "q", "q", 0),
    ("Q code 31", "q", "q", 31),
)

SUMMARY = re.compile(r"^(\w+) (\S+)(?: ([^:]*))?: (\S+=.*)$")
VERDICT = re.compile(r"^row (\w+), (met|missed)\b")


def crossing_corners(config=ROOT / CONFIG):
    """Names of the corners that the crossing configuration adds."""
    try:
        data = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasError(f"{config}: {error}") from None
    names = [corner["name"] for corner in data.get("corner", [])]
    if not names:
        raise MeasError(f"{config}: no [[corner]] entries")
    return names


def parse_summary(text, bench):
    """Figures by code from the summary lines that signoff sim prints for one bench."""
    figures = {}
    for line in text.splitlines():
        match = SUMMARY.match(line.strip())
        if not match or match.group(1) != bench:
            continue
        code = None
        for word in (match.group(3) or "").split():
            if word.startswith("code="):
                code = int(float(word[5:]))
        values = {}
        for item in match.group(4).split(", "):
            name, _, value = item.partition("=")
            try:
                values[name.strip()] = float(value)
            except ValueError:
                raise MeasError(f"{bench}: unreadable figure {item!r}") from None
        figures[code] = values
    if not figures:
        raise MeasError(f"{bench}: no figures in the run's output")
    return figures


def parse_verdicts(text):
    """Rows that signoff sim reported as missed."""
    return sorted({match.group(1) for line in text.splitlines()
                   if (match := VERDICT.match(line.strip())) and match.group(2) == "missed"})


def simulate(corner, bench, at, out):
    """Run one bench at one crossing and return its output text."""
    folder = out / corner / bench
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
               "-j", "1", "--out", str(folder)]
    if at:
        command += ["--at", at]
    print(f"running {bench} at {corner}", flush=True)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=3600)
    except FileNotFoundError:
        raise MeasError("signoff is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise MeasError(f"{bench} at {corner}: no result within 3600 s") from None
    text = result.stdout + result.stderr
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.log").write_text(text)
    return checked(text, result.returncode, bench, corner, folder)


def checked(text, status, bench, corner, folder):
    """The output of a run, which signoff sim ends with 1 where a row is missed."""
    if status not in (0, 1) or (status == 1 and not parse_verdicts(text)):
        raise MeasError(f"{bench} at {corner}: signoff sim exited with {status}"
                        f" (see {folder / 'sim.log'})")
    return text


def earlier(corner, bench, out):
    """The output of the last run of one bench at one crossing, from its log."""
    folder = out / corner / bench
    log = folder / "sim.log"
    if not log.is_file():
        raise MeasError(f"{bench} at {corner}: no earlier run in {folder}")
    text = log.read_text()
    return checked(text, 1 if parse_verdicts(text) else 0, bench, corner, folder)


def collect(corners, out, jobs, reuse=False, benches=None):
    """Run the crossing benches, reading the last run of the others, and return figures and missed rows."""
    rerun = {bench for bench, _ in RUNS} if benches is None else set(benches)
    tasks = [(corner, bench, at) for corner in corners for bench, at in RUNS]
    results, failures = {}, []

    def work(task):
        corner, bench, at = task
        try:
            if reuse or bench not in rerun:
                text = earlier(corner, bench, out)
            else:
                text = simulate(corner, bench, at, out)
            return task, parse_summary(text, bench), parse_verdicts(text), None
        except MeasError as error:
            return task, None, [], str(error)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for (corner, bench, _), figures, missed, error in pool.map(work, tasks):
            entry = results.setdefault(corner, {"figures": {}, "missed": set(), "failed": []})
            if error:
                print(f"error: {error}", file=sys.stderr, flush=True)
                failures.append(error)
                entry["failed"].append(bench)
                continue
            entry["figures"][bench] = figures
            entry["missed"].update(missed)
    return results, failures


def cell(entry, bench, figure, code):
    if bench in entry["failed"]:
        return "failed"
    values = entry["figures"].get(bench, {})
    row = values.get(code, values.get(None, {})) if code is not None else values.get(None, {})
    if figure not in row:
        return "none"
    return f"{row[figure]:.4g}"


def table(results, corners):
    """The crossings table as reStructuredText."""
    lines = [
        ".. Generated by `make crossings` (meas/crossings.py) from signoff sim runs of",
        "   benches/crossings.toml, which simulates the extracted argo_core. Do not edit.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
    ]
    lines += [f"     - {title}" for title, *_ in COLUMNS]
    lines.append("     - Rows missed")
    for corner in corners:
        entry = results[corner]
        lines.append(f"   * - {corner}")
        lines += [f"     - {cell(entry, bench, figure, code)}" for _, bench, figure, code in COLUMNS]
        missed = ", ".join(sorted(entry["missed"])) or "none"
        lines.append(f"     - {missed}")
    return "\n".join(lines) + "\n"


def run(corners, out, jobs, output, reuse=False, benches=None):
    names = [bench for bench, _ in RUNS]
    unknown = [bench for bench in benches or () if bench not in names]
    if unknown:
        raise MeasError(f"unknown crossing bench {', '.join(unknown)}; known: {', '.join(names)}")
    known = crossing_corners()
    unknown = [name for name in corners if name not in known]
    if unknown:
        raise MeasError(f"unknown crossing {', '.join(unknown)}; known: {', '.join(known)}")
    corners = corners or known
    results, failures = collect(corners, Path(out), jobs, reuse, benches)
    Path(output).write_text(table(results, corners))
    print(f"wrote {output}", flush=True)
    if failures:
        raise MeasError(f"{len(failures)} crossing runs failed")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", help="crossings to run (default: all)")
    parser.add_argument("--out", default=str(ROOT / "build" / "crossings"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--table", default=str(ROOT / "doc" / "crossings_table.rst"))
    parser.add_argument("--reuse", action="store_true", help="read the last runs' logs, run nothing")
    parser.add_argument("--benches", nargs="+", help="benches to run again, the others read from their last run")
    args = parser.parse_args(argv)
    return guarded(run, args.corners, args.out, args.jobs, args.table, args.reuse, args.benches)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
