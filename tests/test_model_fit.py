import shutil
from pathlib import Path

import numpy as np
import pytest

from meas import model_fit
from meas.errors import MeasError

CASES = Path(__file__).parent / "cases"

KNOWN = {
    "c1": 1.73e-12, "cff": 0.41e-12, "cbc": 0.04e-12, "cac": 0.026e-12, "cvin": 0.07e-12,
    "ca": 0.18e-12, "cb": 1.92e-12, "cc": 1.85e-12,
    "gm1p": 88e-6, "gm1m": 87e-6, "gm2p": 56e-6, "gm2m": 57e-6, "gml": 17e-6,
    "ga": 0.4e-6, "gb": 0.03e-6, "gc": 0.2e-6,
    "tau1": 3.4e-9, "tau2": 5.0e-9, "taul": 1.0e-9,
}
FREQ = np.geomspace(0.1e6, 300e6, 70)
F0 = 4.85e6

# I+P of gm1 and gm2 and the leak's bias at code 1 in model_dac_log.txt, summed by hand
BIAS_CODE_1 = (3.919900883e-07 + 5.020348117e-07, 2.063132267e-07 + 2.711644467e-07, 2.664897752e-07)


def write_runs(folder, y):
    """One excitation file per pin, each with its own unequal drive, as ngspice's wrdata writes them."""
    rng = np.random.default_rng(7)
    for run, pin in enumerate(model_fit.PINS):
        drive = np.zeros(5, dtype=complex)
        drive[run] = 1.0
        drive += 0.02 * rng.standard_normal(5)
        volt = np.tile(drive, (FREQ.size, 1))
        curr = np.einsum("fij,fj->fi", y, volt)
        columns = []
        for vector in np.hstack([volt, curr]).T:
            columns += [FREQ, vector.real, vector.imag]
        np.savetxt(folder / f"y_{pin}.dat", np.column_stack(columns))


def test_known_admittance_round_trip():
    fitted = model_fit.fit_admittance(FREQ, model_fit.model_admittance(KNOWN, FREQ), F0)
    for name, value in KNOWN.items():
        assert fitted[name] == pytest.approx(value, rel=1e-3, abs=1e-16), name


def test_admittance_solved_from_runs(tmp_path):
    write_runs(tmp_path, model_fit.model_admittance(KNOWN, FREQ))
    freq, y = model_fit.admittance(tmp_path)
    fitted = model_fit.fit_admittance(freq, y, F0)
    assert fitted["gm1p"] == pytest.approx(88e-6, rel=1e-3)
    assert fitted["gm2m"] == pytest.approx(57e-6, rel=1e-3)
    assert fitted["c1"] == pytest.approx(1.73e-12, rel=1e-3)
    assert fitted["cff"] == pytest.approx(0.41e-12, rel=1e-3)


def test_doubled_gm_and_capacitor_read_double():
    doubled = dict(KNOWN, gm1p=2 * KNOWN["gm1p"], c1=2 * KNOWN["c1"])
    fitted = model_fit.fit_admittance(FREQ, model_fit.model_admittance(doubled, FREQ), F0)
    assert fitted["gm1p"] == pytest.approx(176e-6, rel=1e-3)
    assert fitted["c1"] == pytest.approx(3.46e-12, rel=1e-3)
    assert fitted["gm1m"] == pytest.approx(87e-6, rel=1e-3)


def test_swapped_output_sign_fails():
    y = model_fit.model_admittance(KNOWN, FREQ)
    y[:, model_fit.C, model_fit.B] = -y[:, model_fit.C, model_fit.B] - 2j * np.pi * FREQ * 2 * KNOWN["cbc"]
    with pytest.raises(MeasError):
        model_fit.fit_admittance(FREQ, y, F0)


def test_band_outside_sweep_fails():
    with pytest.raises(MeasError):
        model_fit.fit_admittance(FREQ, model_fit.model_admittance(KNOWN, FREQ), 1e9)


def test_missing_run_fails(tmp_path):
    write_runs(tmp_path, model_fit.model_admittance(KNOWN, FREQ))
    (tmp_path / "y_vcm.dat").unlink()
    with pytest.raises(MeasError):
        model_fit.admittance(tmp_path)


def test_garbled_run_fails(tmp_path):
    write_runs(tmp_path, model_fit.model_admittance(KNOWN, FREQ))
    shutil.copy(CASES / "model_y_garbled.dat", tmp_path / "y_b.dat")
    with pytest.raises(MeasError):
        model_fit.admittance(tmp_path)


@pytest.mark.parametrize("k3, k5", [(-2.0, 4.0), (5.3, -5.2)])
def test_shape_of_known_transfer(k3, k5):
    x = np.linspace(-0.35, 0.35, 71)
    current = 3e-5 * (x + k3 * x**3 + k5 * x**5) + 1e-6 * x**2 + 2e-7
    slope, found_k3, found_k5 = model_fit.fit_shape(x, current, 0.3)
    assert slope == pytest.approx(3e-5, rel=1e-6)
    assert found_k3 == pytest.approx(k3, rel=1e-4)
    assert found_k5 == pytest.approx(k5, rel=1e-4)


def test_short_sweep_fails():
    x = np.linspace(-0.05, 0.05, 11)
    with pytest.raises(MeasError):
        model_fit.fit_shape(x, x, 0.3)


def test_interpolation_follows_bias():
    # Gm as I^0.75 and tau Gm constant, known at three codes; code 8 lies between
    bias = {0: (2.5e-6, 1.3e-6, 0.5e-6), 8: (4.0e-6, 2.1e-6, 0.8e-6), 16: (8e-6, 4.2e-6, 1.6e-6),
            31: (30e-6, 16e-6, 6e-6)}
    full = {}
    for code in (0, 16, 31):
        i1, i2, il = bias[code]
        gm1, gm2, gml = 10 * i1**0.75, 10 * i2**0.75, 5 * il**0.75
        full[code] = dict(KNOWN, gm1p=gm1, gm1m=gm1, gm2p=gm2, gm2m=gm2, gml=gml,
                          tau1=3e-13 / gm1, tau2=2.8e-13 / gm2, taul=1e-14 / gml)
    result = model_fit.interpolate(full, bias, 8)
    assert result["gm1p"] == pytest.approx(10 * 4.0e-6**0.75, rel=1e-6)
    assert result["gm2m"] == pytest.approx(10 * 2.1e-6**0.75, rel=1e-6)
    assert result["tau2"] * result["gm2p"] == pytest.approx(2.8e-13, rel=1e-6)
    assert result["c1"] == pytest.approx(KNOWN["c1"], rel=1e-9)


def test_interpolation_needs_bias():
    full = {0: dict(KNOWN), 31: dict(KNOWN)}
    with pytest.raises(MeasError):
        model_fit.interpolate(full, {0: (1, 1, 1), 31: (2, 2, 2)}, 5)


def test_model_card_lists_every_parameter():
    params = dict(KNOWN, k3_1=1, k5_1=0, k3_2=1, k5_2=0, k3_l=0, k5_l=0, vmax_1=0.3, vmax_2=0.3, vmax_l=0.3)
    card = model_fit.model_card("argo_fit", "argo_core_va", params)
    assert card.startswith(".model argo_fit argo_core_va")
    assert "gm1p=8.8e-05" in card
    with pytest.raises(MeasError):
        model_fit.model_card("argo_fit", "argo_core_va", KNOWN)


def test_garbled_operating_point_fails(tmp_path):
    path = tmp_path / "op.raw"
    path.write_bytes(b"Title: op\nNo. Variables: 2\nVariables:\n\t0\tv(a)\tvoltage\n\t1\tv(b)\tvoltage\nBinary:\n"
                     + np.array([1.5], dtype="<f8").tobytes())
    with pytest.raises(MeasError):
        model_fit.read_op(path)
    path.write_bytes(path.read_bytes() + np.array([1.4], dtype="<f8").tobytes())
    assert model_fit.read_op(path) == {"v(a)": 1.5, "v(b)": 1.4}


def test_bias_from_dac_log():
    bias = model_fit.read_bias((CASES / "model_dac_log.txt").read_text(), [0, 1])
    gm1, gm2, leak = bias[1]
    assert gm1 > bias[0][0] and gm2 > bias[0][1]
    assert gm1 == pytest.approx(BIAS_CODE_1[0], rel=1e-6)
    assert gm2 == pytest.approx(BIAS_CODE_1[1], rel=1e-6)
    assert leak == pytest.approx(BIAS_CODE_1[2], rel=1e-6)


def test_bias_missing_code_fails():
    with pytest.raises(MeasError):
        model_fit.read_bias((CASES / "model_dac_log.txt").read_text(), [0, 1, 2])


def test_bias_garbled_current_fails():
    text = (CASES / "model_dac_log.txt").read_text().replace("i(vt2) = -", "i(vt2) = x", 1)
    with pytest.raises(MeasError):
        model_fit.read_bias(text, [0, 1])
