"""ngspice runs for command benches"""

import os
import subprocess
from pathlib import Path

from meas.errors import MeasError

ERROR_MARKS = ("error", "Error", "ERROR", "singular matrix", "Timestep too small", "timestep too small")
WRITERS = ("wrdata", "write")


def signoff_env():
    """Return (run folder, header file, netlist file) from the sign-off environment."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasError("not run under signoff: " + ", ".join(missing) + " unset")
    folder, header, netlist = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise MeasError(f"{path}: no such file")
    return folder, header, netlist


def parameter(name):
    """Return a numeric SIGNOFF_<NAME> value."""
    key = "SIGNOFF_" + name.upper()
    text = os.environ.get(key)
    if text is None:
        raise MeasError(f"{key} is unset")
    try:
        return float(text)
    except ValueError:
        raise MeasError(f"{key}={text!r} is not a number") from None


def outputs(body):
    """Data files that the control lines of a deck body write, where the name is literal."""
    names = []
    for line in body.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() in WRITERS and not any(mark in fields[1] for mark in "${}"):
            names.append(fields[1])
    return names


def run(folder, name, body, header, netlist, params=None, timeout=1800):
    """Write folder/name.sp from header, netlist, parameters and a deck body, run it, return the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # remove old data files, so a run that writes nothing cannot pass off an earlier result
    written = [folder / output for output in outputs(body)]
    for path in written:
        path.unlink(missing_ok=True)

    lines = [f"* {name}", f".include {header}", f".include {netlist}"]
    for key, value in (params or {}).items():
        lines.append(f".param {key}={value}")
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n" + body + "\n.end\n")
    log = folder / f"{name}.log"
    print(f"running ngspice on {deck}", flush=True)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError:
        raise MeasError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise MeasError(f"{deck}: ngspice ran past {timeout} s") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise MeasError(f"{deck}: ngspice exited with {result.returncode} (see {log})")
    for line in text.splitlines():
        if any(mark in line for mark in ERROR_MARKS) and "no error" not in line.lower():
            raise MeasError(f"{deck}: {line.strip()} (see {log})")
    for path in written:
        if not path.is_file():
            raise MeasError(f"{deck}: the run wrote no {path.name} (see {log})")
    return text
