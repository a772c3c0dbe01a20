import numpy as np
import pytest

from meas import post
from meas.errors import MeasError

from test_post import figures


def write_raw(path, names, table, binary=True):
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "current" if "#branch" in name else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    if binary:
        path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())
    else:
        rows = []
        for point, row in enumerate(table):
            rows.append(f" {point}\t{row[0]:.12e}")
            rows += [f"\t{value:.12e}" for value in row[1:]]
        path.write_text("\n".join(lines) + "\nValues:\n" + "\n".join(rows) + "\n")


def node_table():
    time = np.linspace(0, 10e-6, 11)
    names = ["time", "v(a)", "v(xdut.b)", "v(n.xdut.m1.nsg13_hv_nmos#bi)", "vsup#branch", "v(xdut.xr1.dt)"]
    table = np.column_stack((time, np.full(11, 1.2), np.linspace(0.3, -0.05, 11),
                             np.full(11, -0.9), np.full(11, -1.0), np.full(11, -2.0)))
    return names, table


@pytest.mark.parametrize("binary", [True, False])
def test_lowest_node_skips_model_nodes_and_currents(tmp_path, binary):
    # the model-internal, thermal and current vectors are lower, and must not be picked
    names, table = node_table()
    write_raw(tmp_path / "nodes.raw", names, table, binary)
    assert post.lowest_node(tmp_path / "nodes.raw") == ("v(xdut.b)", pytest.approx(-0.05))
    assert post.lowest_node(tmp_path / "nodes.raw", start=0)[1] == pytest.approx(-0.05)


def test_lowest_node_picks_either_order(tmp_path):
    names, table = node_table()
    table[:, 1], table[:, 2] = table[:, 2].copy(), table[:, 1].copy()
    write_raw(tmp_path / "nodes.raw", names, table)
    assert post.lowest_node(tmp_path / "nodes.raw") == ("v(a)", pytest.approx(-0.05))


def test_short_or_missing_raw_fails(tmp_path):
    names, table = node_table()
    write_raw(tmp_path / "nodes.raw", names, table)
    data = (tmp_path / "nodes.raw").read_bytes()
    (tmp_path / "short.raw").write_bytes(data[:-16])
    with pytest.raises(MeasError):
        post.lowest_node(tmp_path / "short.raw")
    with pytest.raises(MeasError):
        post.lowest_node(tmp_path / "none.raw")
    (tmp_path / "garbled.raw").write_text("Title: x\nNo. Variables: 2\nNo. Points: 2\n")
    with pytest.raises(MeasError):
        post.lowest_node(tmp_path / "garbled.raw")


def test_pd_figures(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 20e-6, 201)
    supply = np.where(time < 15e-6, -3e-6, -0.8e-6)
    np.savetxt(tmp_path / "pd.dat", np.column_stack((time, supply, time, np.full(201, -0.1e-6),
                                                     time, np.full(201, -0.7e-6), time, np.full(201, 3.3))))
    names, table = node_table()
    write_raw(tmp_path / "pd_nodes.raw", names, table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "pd"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["i_pd_ua"] == pytest.approx(0.9, rel=1e-3)
    assert values["i_div_ua"] == pytest.approx(0.7, rel=1e-3)
    assert values["v_low_mv"] == pytest.approx(-50, abs=0.1)


def test_pd_without_node_file_fails(tmp_path, monkeypatch):
    time = np.linspace(0, 20e-6, 201)
    column = np.full(201, -1e-6)
    np.savetxt(tmp_path / "pd.dat", np.column_stack((time, column, time, column, time, column, time, column)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "pd"]) == 1


def ramp_files(where, reference_drift=0.0):
    time = np.linspace(0, 420e-6, 42001)
    release = 410e-6
    pd = np.where((time > 10e-6) & (time < release), 2.7, 0.0)
    vmid = 1.35 - 2e-3 * np.exp(-time / 60e-6)
    bp = np.where(time < release, 2.7, 2.2 + 0.3 * np.exp(-np.clip(time - release, 0, None) / 0.3e-6))
    np.savetxt(where / "ramp.dat", np.column_stack((time, bp, time, vmid, time, pd)))
    time_ref = np.linspace(0, 6e-6, 601)
    bp_ref = 2.201 + reference_drift * time_ref / 1e-6
    np.savetxt(where / "ramp_ref.dat", np.column_stack((time_ref, bp_ref, time_ref, np.full(601, 1.35))))


def test_ramp_uses_settled_reference(tmp_path, monkeypatch, capsys):
    ramp_files(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "2.7")
    assert post.main(["post", "ramp"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["t_release_us"] == pytest.approx(410, abs=0.02)
    assert values["vmid_err_mv"] == pytest.approx(2e3 * 1e-3 * np.exp(-410 / 60), rel=1e-2)
    # 2.2 + 0.3 exp(-t/tau) leaves 2.201 +- 5 mV when the excess falls to 6 mV
    assert values["t_wake_us"] == pytest.approx(0.3 * np.log(0.3 / 6e-3), rel=1e-2)


def test_ramp_drifting_reference_fails(tmp_path, monkeypatch):
    ramp_files(tmp_path, reference_drift=1e-3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "2.7")
    assert post.main(["post", "ramp"]) == 1


def test_ramp_without_reference_fails(tmp_path, monkeypatch):
    ramp_files(tmp_path)
    (tmp_path / "ramp_ref.dat").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "2.7")
    assert post.main(["post", "ramp"]) == 1
