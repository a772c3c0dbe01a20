"""Parameters of the Verilog-A core from its admittances and transfers"""

from pathlib import Path

import numpy as np

from meas.errors import MeasError
from meas.spicedata import read_table

PINS = ("vin", "a", "b", "c", "vcm")
VIN, A, B, C, VCM = range(5)

# parameters that scale with a cell's bias and are interpolated in log-log
CELL_OF = {
    "gm1p": 1, "gm1m": 1, "gm2p": 2, "gm2m": 2, "gml": 3,
    "tgm1": 1, "tgm2": 2, "tgml": 3,
}
CAPACITORS = ("c1", "cff", "cbc", "cac", "cvin", "ca", "cb", "cc")
CONDUCTANCES = ("ga", "gb", "gc")
SHAPES = ("k3_1", "k5_1", "k3_2", "k5_2", "k3_l", "k5_l")


def read_op(path):
    """Return {name: value} from a one-point binary ngspice raw file of an operating point."""
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: no such raw file")
    data = path.read_bytes()
    head, marker, rest = data.partition(b"Binary:\n")
    if not marker:
        raise MeasError(f"{path}: no binary section")
    lines = head.decode("ascii", errors="replace").splitlines()
    if "Variables:" not in lines:
        raise MeasError(f"{path}: no variable list")
    start = lines.index("Variables:") + 1
    names = []
    for line in lines[start:]:
        fields = line.split()
        if len(fields) < 3:
            raise MeasError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1])
    values = np.frombuffer(rest, dtype="<f8")
    if values.size != len(names) or not np.all(np.isfinite(values)):
        raise MeasError(f"{path}: {values.size} values for {len(names)} variables")
    return dict(zip(names, values))


def nodesets(op, keep=None):
    """.nodeset lines for the node voltages of an operating point, optionally only `keep` at top level."""
    lines = []
    for name, value in op.items():
        if not name.startswith("v(") or "#" in name:
            continue
        node = name[2:-1]
        if "." not in node and keep is not None and node not in keep:
            continue
        lines.append(f".nodeset v({node})={value:.9g}")
    return "\n".join(lines) + "\n"


def read_bias(log, codes):
    """{code: (I1, I2, IL)} from a DAC run that echoes "code N" and prints its five load currents.

    I1 and I2 are gm1's and gm2's I+P (tuned plus pedestal line), IL the leak's bias. The loads
    are voltage sources, so the current that the DAC sinks reads negative."""
    wanted = ("vt1", "vt2", "vf1", "vf2", "vl")
    bias = {}
    code = None
    values = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] == "code":
            try:
                code = int(fields[1])
            except ValueError:
                raise MeasError(f"garbled code line {line.strip()!r}") from None
            values = {}
        elif len(fields) == 3 and fields[1] == "=" and fields[0].startswith("i(") and code is not None:
            source = fields[0][2:-1]
            if source not in wanted:
                continue
            try:
                values[source] = -float(fields[2])
            except ValueError:
                raise MeasError(f"garbled current line {line.strip()!r}") from None
            if len(values) == len(wanted):
                current = (values["vt1"] + values["vf1"], values["vt2"] + values["vf2"], values["vl"])
                if min(current) <= 0:
                    raise MeasError(f"DAC current not positive at code {code}: {current}")
                bias[code] = current
    missing = [code for code in codes if code not in bias]
    if missing:
        raise MeasError(f"DAC run gave no currents at codes {missing}")
    return bias


def read_excitation(path):
    """Frequency, pin voltages and pin currents (each frequency x 5) of one excitation run."""
    table = read_table(path, 30)
    freq = table[:, 0]
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasError(f"{path}: frequency is not positive and increasing")
    values = table[:, 1::3] + 1j * table[:, 2::3]
    return freq, values[:, :5], values[:, 5:]


def admittance(folder, pins=PINS):
    """Solve the pin admittance matrix (frequency x 5 x 5) from one run per excited pin."""
    freq = None
    voltages, currents = [], []
    for pin in pins:
        run_freq, volt, curr = read_excitation(Path(folder) / f"y_{pin}.dat")
        if freq is None:
            freq = run_freq
        elif run_freq.shape != freq.shape or not np.allclose(run_freq, freq, rtol=1e-9):
            raise MeasError(f"y_{pin}.dat: frequencies differ from y_{pins[0]}.dat")
        voltages.append(volt)
        currents.append(curr)

    # columns are runs: I = Y V
    volt = np.stack(voltages, axis=2)
    curr = np.stack(currents, axis=2)
    if np.any(np.abs(np.linalg.det(volt)) < 1e-12):
        raise MeasError("the excitation runs are not independent")
    return freq, curr @ np.linalg.inv(volt)


def lag(omega, tau):
    return 1 / (1 + 1j * omega * tau)


def _cell(z, omega):
    """Gm and time constant of z = Gm / (1 + s tau) over a band."""
    if np.any(z.real <= 0):
        raise MeasError("a transconductance reads zero or negative (swapped sign?)")
    tau = float(np.median(-z.imag / (omega * z.real)))
    if tau < 0:
        tau = 0.0
    gm = float(np.mean(np.abs(z) * np.abs(1 + 1j * omega * tau)))
    return gm, tau


def fit_admittance(freq, y, f0, span=2.0):
    """Model parameters from the admittance matrix, over f0 / span to f0 span."""
    band = (freq >= f0 / span) & (freq <= f0 * span)
    if np.count_nonzero(band) < 3:
        raise MeasError(f"fewer than three frequencies between {f0 / span:.4g} and {f0 * span:.4g} Hz")
    omega = 2 * np.pi * freq[band]
    s = 1j * omega
    y = y[band]
    p = {}

    # passive couplings, read where no cell acts
    p["c1"] = float(np.mean(-(y[:, A, VIN].imag + y[:, VIN, A].imag) / (2 * omega)))
    p["cvin"] = float(np.mean(y[:, VIN, VIN].imag / omega)) - p["c1"]
    p["cbc"] = float(np.mean(-y[:, B, C].imag / omega))
    p["cac"] = float(np.mean(-(y[:, A, C].imag + y[:, C, A].imag) / (2 * omega)))

    # gm2: IOP to C, then ION to A beside Cff
    p["gm2p"], p["tau2"] = _cell(-(y[:, C, B] + s * p["cbc"]), omega)
    h2 = lag(omega, p["tau2"])
    p["gm2m"] = float(np.mean(y[:, A, B].real / h2.real))
    p["cff"] = float(np.mean(-(y[:, A, B].imag - p["gm2m"] * h2.imag) / omega))

    # gm1: IOP to B, then ION to A from the VCM column
    p["gm1p"], p["tau1"] = _cell(-(y[:, B, A] + s * p["cff"]), omega)
    h1 = lag(omega, p["tau1"])
    p["gm1m"] = float(np.mean((-y[:, A, VCM] - p["gm2m"] * h2).real / h1.real))

    # leak, from the VCM column at C
    leak = p["gm2p"] * h2 - y[:, C, VCM]
    p["gml"], p["taul"] = _cell(leak, omega)
    hl = lag(omega, p["taul"])

    # node conductances and capacitances
    p["ga"] = float(np.mean(y[:, A, A].real - p["gm1m"] * h1.real))
    p["ca"] = float(np.mean((y[:, A, A].imag - p["gm1m"] * h1.imag) / omega)) - p["c1"] - p["cff"] - p["cac"]
    p["gb"] = float(np.mean(y[:, B, B].real))
    p["cb"] = float(np.mean(y[:, B, B].imag / omega)) - p["cff"] - p["cbc"]
    p["gc"] = float(np.mean(y[:, C, C].real - p["gml"] * hl.real))
    p["cc"] = float(np.mean((y[:, C, C].imag - p["gml"] * hl.imag) / omega)) - p["cbc"] - p["cac"]

    for name in ("gm1p", "gm1m", "gm2p", "gm2m", "gml", "c1", "cb", "cc"):
        if not p[name] > 0:
            raise MeasError(f"{name} reads {p[name]:.4g}, not positive")
    return p


def model_admittance(p, freq):
    """Admittance matrix (frequency x 5 x 5) of the model's node equations, for checks.

    The output conductances go to AC ground as in the transistors. The Verilog-A model ties them
    to VCM for its DC levels, which is the same wherever VCM is quiet."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    s = 1j * omega
    h1, h2, hl = (lag(omega, p[name]) for name in ("tau1", "tau2", "taul"))
    y = np.zeros((omega.size, 5, 5), dtype=complex)
    y[:, VIN, VIN] = s * (p["c1"] + p["cvin"])
    y[:, VIN, A] = y[:, A, VIN] = -s * p["c1"]
    y[:, A, A] = s * (p["c1"] + p["cff"] + p["cac"] + p["ca"]) + p["ga"] + p["gm1m"] * h1
    y[:, A, C] = y[:, C, A] = -s * p["cac"]
    y[:, A, B] = -s * p["cff"] + p["gm2m"] * h2
    y[:, A, VCM] = -p["gm1m"] * h1 - p["gm2m"] * h2
    y[:, B, A] = -s * p["cff"] - p["gm1p"] * h1
    y[:, B, B] = s * (p["cff"] + p["cbc"] + p["cb"]) + p["gb"]
    y[:, B, C] = y[:, C, B] = -s * p["cbc"]
    y[:, C, B] -= p["gm2p"] * h2
    y[:, B, VCM] = p["gm1p"] * h1
    y[:, C, C] = s * (p["cbc"] + p["cac"] + p["cc"]) + p["gc"] + p["gml"] * hl
    y[:, C, VCM] = p["gm2p"] * h2 - p["gml"] * hl
    return y


def read_sweep(path):
    """Swept level and the four pin currents (VIN, A, B, C) of a DC sweep."""
    table = read_table(path, 8)
    level = table[:, 0]
    for index in range(2, 8, 2):
        if not np.array_equal(table[:, index], level):
            raise MeasError(f"{path}: sweep columns disagree")
    if np.any(np.diff(level) <= 0):
        raise MeasError(f"{path}: sweep is not increasing")
    return level, table[:, 1::2]


def fit_shape(x, current, vmax):
    """Odd-order shape of a transfer: current = g (x + k3 x^3 + k5 x^5) + even terms, within vmax."""
    x = np.asarray(x, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = np.abs(x) <= vmax + 1e-9
    if np.count_nonzero(inside) < 9 or x[inside].min() > -0.5 * vmax or x[inside].max() < 0.5 * vmax:
        raise MeasError(f"the sweep does not cover +-{vmax:.3g} V")
    coef = np.polyfit(x[inside], current[inside], 5)[::-1]
    slope = coef[1]
    if slope == 0:
        raise MeasError("the transfer has no slope at its operating point")
    return float(slope), float(coef[3] / slope), float(coef[5] / slope)


def fit_sweeps(folder, p, vmax):
    """Add each cell's compression (k3, k5) to p from the sweeps of A, B and C about their levels."""
    level, curr = read_sweep(Path(folder) / "dc_a.dat")
    x = level - level[np.argmin(np.abs(level - np.median(level)))]
    _, p["k3_1"], p["k5_1"] = fit_shape(x, -curr[:, B], vmax)

    level, curr = read_sweep(Path(folder) / "dc_b.dat")
    x = level - level[np.argmin(np.abs(level - np.median(level)))]
    _, p["k3_2"], p["k5_2"] = fit_shape(x, -curr[:, C], vmax)

    # the leak carries C's own conductance, which stays linear
    level, curr = read_sweep(Path(folder) / "dc_c.dat")
    x = level - level[np.argmin(np.abs(level - np.median(level)))]
    slope, k3, k5 = fit_shape(x, curr[:, C], vmax)
    share = slope / max(slope - p["gc"], 1e-12)
    p["k3_l"], p["k5_l"] = k3 * share, k5 * share
    for name in ("vmax_1", "vmax_2", "vmax_l"):
        p[name] = vmax
    return p


def interpolate(full, bias, code):
    """Parameters at `code` from the fully characterised codes, along each cell's bias current.

    full maps code to parameters, bias maps code to (I1, I2, IL). Transconductances and the
    products tau Gm go quadratically in log-log, the rest quadratically in log bias."""
    codes = sorted(full)
    if len(codes) < 2:
        raise MeasError("at least two fully characterised codes are needed")
    for known in codes + [code]:
        if known not in bias:
            raise MeasError(f"no bias currents at code {known}")
    degree = min(2, len(codes) - 1)
    rows = {known: dict(full[known]) for known in codes}
    for values in rows.values():
        values["tgm1"] = values["tau1"] * values["gm1p"]
        values["tgm2"] = values["tau2"] * values["gm2p"]
        values["tgml"] = values["taul"] * values["gml"]

    result = {}
    for name in rows[codes[0]]:
        cell = CELL_OF.get(name, 1)
        u = np.log([bias[known][cell - 1] for known in codes])
        target = np.log(bias[code][cell - 1])
        values = np.array([rows[known][name] for known in codes])
        if name in CELL_OF:
            if np.any(values <= 0):
                # a zero time constant stays zero
                result[name] = 0.0
                continue
            result[name] = float(np.exp(np.polyval(np.polyfit(u, np.log(values), degree), target)))
        else:
            result[name] = float(np.polyval(np.polyfit(u, values, degree), target))
    result["tau1"] = result.pop("tgm1") / result["gm1p"]
    result["tau2"] = result.pop("tgm2") / result["gm2p"]
    result["taul"] = result.pop("tgml") / result["gml"]
    return result


def model_card(name, module, p):
    """A .model line for the Verilog-A module."""
    keys = CAPACITORS + ("gm1p", "gm1m", "gm2p", "gm2m", "gml") + CONDUCTANCES
    keys += ("tau1", "tau2", "taul") + SHAPES + ("vmax_1", "vmax_2", "vmax_l")
    missing = [key for key in keys if key not in p]
    if missing:
        raise MeasError("model parameters missing: " + ", ".join(missing))
    fields = [f"{key}={p[key]:.6g}" for key in keys]
    lines = [f".model {name} {module}"]
    for start in range(0, len(fields), 6):
        lines.append("+ " + " ".join(fields[start:start + 6]))
    return "\n".join(lines)
