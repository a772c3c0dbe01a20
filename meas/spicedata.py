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


def read_raw(path):
    """Vector names and values of a one-plot real ngspice raw file (binary or ASCII)."""
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: no such raw file")
    data = path.read_bytes()
    names = []
    count = points = None
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise MeasError(f"{path}: no Values or Binary section")
        line = data[position:end].decode("ascii", errors="replace").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        if key == "No. Variables":
            count = int(value)
        elif key == "No. Points":
            points = int(value)
        elif key == "Flags" and "complex" in value:
            raise MeasError(f"{path}: complex data, a real plot was expected")
        elif key == "Variables":
            if count is None:
                raise MeasError(f"{path}: variables listed before their count")
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise MeasError(f"{path}: variable list cut short")
                fields = data[position:end].decode("ascii", errors="replace").split()
                position = end + 1
                if len(fields) < 2:
                    raise MeasError(f"{path}: garbled variable line {' '.join(fields)!r}")
                names.append(fields[1])
        elif key in ("Values", "Binary"):
            break
    if not names or points is None or points < 2:
        raise MeasError(f"{path}: header lacks variables or points")
    if key == "Binary":
        values = np.frombuffer(data[position:], dtype="<f8")
        if values.size != points * count:
            raise MeasError(f"{path}: {values.size} values, expected {points * count}")
        table = values.reshape(points, count)
    else:
        tokens = data[position:].split()
        if len(tokens) != points * (count + 1):
            raise MeasError(f"{path}: {len(tokens)} fields, expected {points * (count + 1)}")
        try:
            table = np.array(tokens, dtype=float).reshape(points, count + 1)
        except ValueError:
            raise MeasError(f"{path}: a value is not a number") from None
        if not np.array_equal(table[:, 0], np.arange(points)):
            raise MeasError(f"{path}: point indices out of order")
        table = table[:, 1:]
    if not np.all(np.isfinite(table)):
        raise MeasError(f"{path}: non-finite value")
    return names, table
