import numpy as np
import pytest

from meas import post
from meas.errors import MeasError


def write_bandpass(path, f0, q):
    freq = np.geomspace(0.3e6, 60e6, 271)
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * f0
    response = (s * w0 / q) / (s * s + s * w0 / q + w0 * w0)
    np.savetxt(path, np.column_stack((freq, response.real, response.imag)))


def figures(output):
    values = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name.strip()] = float(value)
    return values


def test_tune_figures_from_files(tmp_path, monkeypatch, capsys):
    curve = 2.5e6 * 1.065 ** np.arange(32)
    for code, f0 in enumerate(curve):
        write_bandpass(tmp_path / f"tune_{code}.dat", f0, 1.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "tune"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["step_max_pct"] == pytest.approx(6.5, abs=0.05)
    assert values["code_3mhz"] == 3 and values["code_10mhz"] == 22
    assert values["err_3mhz_pct"] == pytest.approx(100 * abs(2.5 * 1.065 ** 3 / 3 - 1), abs=0.02)


def test_missing_code_file_fails(tmp_path, monkeypatch):
    for code in range(31):
        write_bandpass(tmp_path / f"tune_{code}.dat", 3e6, 1.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "tune"]) == 1


def test_q_from_file(tmp_path, monkeypatch, capsys):
    write_bandpass(tmp_path / "q.dat", 4.2e6, 0.9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "q"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["q"] == pytest.approx(0.9, rel=5e-3)
    assert values["gain_db"] == pytest.approx(0.0, abs=0.02)


def test_start_settling(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 6e-6, 6001)
    current = np.where(time < 1e-6, 1e-9, 100e-6 * (1 - np.exp(-(time - 1e-6) / 0.2e-6)))
    np.savetxt(tmp_path / "start.dat", np.column_stack((time, -0.9 * current, time, -0.1 * current)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "start"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["t_start_us"] == pytest.approx(0.2 * np.log(20), rel=1e-2)


def test_falling_edge_after_rise():
    time = np.linspace(0, 10, 101)
    control = np.where(time < 2, time, np.where(time < 7, 3.0, 0.0))
    assert post.falling_edge(time, control, 1.5) == pytest.approx(7.0, abs=0.1)
    with pytest.raises(MeasError):
        post.falling_edge(time, np.zeros(time.shape), 1.5)


def test_unknown_post_is_refused():
    assert post.main(["post", "nothing"]) == 2
