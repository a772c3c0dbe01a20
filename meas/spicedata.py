"""ngspice table reader"""

from pathlib import Path

import numpy as np

from meas.errors import MeasError


def read_table(path, columns):
    """Read an ngspice wrdata file with exactly `columns` numeric columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: no such data file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise MeasError(f"{path}:{number}: expected {columns} columns, found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(np.isfinite(values)):
            raise MeasError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasError(f"{path}: fewer than two data rows")
    return np.array(rows)


def read_ac(path):
    """Read frequency and complex response from a one-vector AC wrdata file."""
    table = read_table(path, 3)
    freq = table[:, 0]
    if np.any(np.diff(freq) <= 0):
        raise MeasError(f"{path}: frequency is not strictly increasing")
    return freq, table[:, 1] + 1j * table[:, 2]


def read_tran(path, vectors=1):
    """Read time and `vectors` real columns from a transient wrdata file."""
    table = read_table(path, 2 * vectors)
    time = table[:, 0]
    for index in range(1, vectors):
        if not np.array_equal(table[:, 2 * index], time):
            raise MeasError(f"{path}: time columns disagree")
    if np.any(np.diff(time) < 0):
        raise MeasError(f"{path}: time is not increasing")
    return time, [table[:, 2 * index + 1] for index in range(vectors)]
