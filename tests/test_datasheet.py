import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import numpy as np
import pytest
from PIL import Image

from meas import datasheet
from meas.errors import MeasError

CORNERS = ("tt", "ss_cold")
BASE_F0 = {"tt": 2.2e6, "ss_cold": 1.8e6}
GAINS = {("tt", 0): [-1.5, 0.5, 0.2], ("tt", 31): [0.3, -0.2, 0.1],
         ("ss_cold", 0): [0.4, -0.9, -0.1], ("ss_cold", 31): [-0.6, 0.8, 0.0]}
NOISE_DENSITY = 50e-9
T_WAKE = 0.9

CONFIG = """
[[corner]]
name = "tt"
process = "tt"
vdd = 3.0
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 2.7
temp = -40
res = "wcs"

[[spec]]
name = "tune_3mhz"
figure = "tune.err_3mhz_pct"
max = 4.5
unit = "%"

[[spec]]
name = "q_ends"
figure = "q.q"
min = 0.85
max = 1.15
at = {code = [0, 31]}
samples = 3

[[spec]]
name = "q_ends_3sigma"
figure = "q.q"
min = 0.85
max = 1.15
at = {code = [0, 31]}
samples = 3
statistic = "3sigma"

[[spec]]
name = "thd"
figure = "thd.thd_pct"
max = 1.0
unit = "%"
at = {vpk = 0.15}

[[spec]]
name = "thd_250mv"
figure = "thd.thd_pct"
max = 1.0
unit = "%"
at = {vpk = 0.25}
corners = ["tt"]
stretch = true

[[spec]]
name = "noise_10mhz"
figure = "noise.vn_10mhz_uv"
max = 300
unit = "uV rms"

[[spec]]
name = "wake"
figure = "wake.t_wake_us"
max = 2.0
unit = "us"
at = {code = 0}
corners = ["ss_cold"]

[[spec]]
name = "model_f0"
figure = "model.f0_err_pct"
max = 3.0
unit = "%"

[[cell]]
name = "argo_core"
layout = "build/gds/argo_core.gds"
parasitics = "c"
"""


def bandpass(freq, f0, q=1.0):
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * f0
    return (s * w0 / q) / (s * s + s * w0 / q + w0 * w0)


def write_ac(path, f0):
    freq = np.geomspace(0.3e6, 60e6, 231)
    response = bandpass(freq, f0)
    np.savetxt(path, np.column_stack((freq, response.real, response.imag)))


def write_values(path, skip=None, extra=""):
    lines = ["row,where,value,unit,netlist"]
    for index, corner in enumerate(CORNERS):
        lines.append(f"tune_3mhz,{corner},{1.5 + index},%,schematic")
        for code in (0, 31):
            for sample in range(1, 4):
                lines.append(f"q_ends,{corner} code={code} sample {sample},{0.9 + 0.05 * sample + 0.01 * index},,schematic")
            for bound in (0.82 + 0.01 * index, 1.16):
                lines.append(f'q_ends_3sigma,"{corner} code={code}, 3sigma of 3 samples",{bound},,schematic')
        lines.append(f"thd,{corner} vpk=0.15,{0.4 + 0.1 * index},%,schematic")
        lines.append(f"noise_10mhz,{corner},{250 + 10 * index},uV rms,schematic")
    lines.append("thd_250mv,tt vpk=0.25,0.77,%,schematic")
    lines.append(f"wake,ss_cold code=0,{T_WAKE},us,schematic")
    lines = [line for line in lines if line != skip]
    Path(path).write_text("\n".join(lines) + "\n" + extra)


def write_report(path, drop=None):
    items = [{"name": name, "status": "pass", "text": ""} for name in ("tune_3mhz", "thd", "noise_10mhz", "wake")]
    items.append({"name": "q_ends", "status": "fail", "text": "1 outside"})
    items.append({"name": "q_ends_3sigma", "status": "fail", "text": "4 outside"})
    items.append({"name": "model_f0", "status": "fail", "text": "there is no [[bench]] named model yet"})
    items = [item for item in items if item["name"] != drop]
    report = {"version": "1.6c", "verdict": "FAIL",
              "checks": {"spec": {"items": items, "notes": ["stretch row thd_250mv, met on the schematic: 0.77 %"]}}}
    Path(path).write_text(json.dumps(report))


def write_model(folder, rows=32):
    folder.mkdir(parents=True, exist_ok=True)
    for corner in CORNERS:
        lines = [f"# model run of the test at {corner}", "code,f0_mhz,q"]
        lines += [f"{code},{BASE_F0[corner] / 1e6 * 1.06 ** code:.5f},1.0" for code in range(rows)]
        (folder / f"tuning_{corner}.csv").write_text("\n".join(lines) + "\n")
    freq = np.geomspace(0.1e6, 60e6, 400)
    columns = []
    for code in (0, 16, 31):
        f0 = BASE_F0["tt"] * 1.06 ** code
        bp = bandpass(freq, f0)
        hp = bp * (1j * freq / f0)
        lp = bp / (1 + 1j * freq / (f0 / 4))
        columns += [20 * np.log10(np.abs(tap)) for tap in (bp, hp, lp)]
    lines = ["# model run of the test", ",".join(datasheet.MODEL_RESPONSE)]
    lines += [",".join([f"{freq[index]:.6g}"] + [f"{column[index]:.6f}" for column in columns]) for index in range(freq.size)]
    (folder / "response_tt.csv").write_text("\n".join(lines) + "\n")
    lines = ["# model run of the test", "vpk_mv,thd_3mhz_pct,thd_10mhz_pct"]
    lines += [f"{level},{0.4 * (level / 150) ** 2:.4f},{0.45 * (level / 150) ** 2:.4f}" for level in range(50, 301, 50)]
    (folder / "thd_tt.csv").write_text("\n".join(lines) + "\n")


def write_run(run):
    spec = run / "spec"
    for corner in CORNERS:
        tune = spec / "tune" / corner
        tune.mkdir(parents=True)
        for code in range(32):
            write_ac(tune / f"tune_{code}.dat", BASE_F0[corner] * 1.06 ** code)
        (tune / "post.log").write_text("code_3mhz = 5\ncode_10mhz = 26\n")
        for code in (0, 31):
            for sample, gain in enumerate(GAINS[corner, code], start=1):
                folder = spec / "q" / f"{corner}_code_{code}_sample_{sample}"
                folder.mkdir(parents=True)
                (folder / "post.log").write_text(f"q = 1.0\nf0_mhz = 2.2\ngain_db = {gain}\n")
        noise = spec / "noise" / corner
        noise.mkdir(parents=True)
        freq = np.geomspace(0.9e6, 21e6, 137)
        np.savetxt(noise / "noise_10mhz.dat", np.column_stack((freq, np.full(freq.size, NOISE_DENSITY))))
        total = 1e6 * NOISE_DENSITY * np.sqrt(19e6)
        (noise / "command.log").write_text(f"code_10mhz = 26\nvn_10mhz_uv = {total:.6g}\n")
    wake = spec / "wake" / "ss_cold_code_0"
    wake.mkdir(parents=True)
    time = np.linspace(0, 33e-6, 3301)
    bp = 2.2 + np.where(time < 5e-6, 0.05 * np.sin(2 * np.pi * 1.8e6 * time), 0.0)
    bp = np.where((time >= 5e-6) & (time < 25e-6), 2.7, bp)
    bp = np.where(time >= 25e-6, 2.2 - 0.2 * np.exp(-(time - 25e-6) / 0.2e-6), bp)
    vmid = np.full(time.size, 1.35)
    np.savetxt(wake / "wake.dat", np.column_stack((time, bp, time, vmid)))
    time = np.linspace(0, 6e-6, 601)
    np.savetxt(wake / "wake_ref.dat", np.column_stack((time, np.full(time.size, 2.2), time, np.full(time.size, 1.35))))
    write_values(spec / "values.csv")
    write_report(run / "report.json")
    netlists = run / "netlists"
    netlists.mkdir()
    (netlists / "argo_core.spice").write_text("* argo_core, extracted by Magic\n.subckt argo_core A\n.ends\n")
    (netlists / "argo_buf.schematic.spice").write_text("* argo_buf\n")


CORE_CONFIG = """
[[corner]]
name = "tt"
process = "tt"
vdd = 3.0
temp = 27

[[spec]]
name = "core_q"
figure = "core.q"
min = 0.85
max = 1.15
at = {code = [0, 31]}
"""


def write_core_run(run):
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ncore_q,tt code=0,0.98,,layout\n"
                                             "core_q,tt code=31,1.07,,layout\n")
    item = [{"name": "argo_core", "status": "pass", "text": "no violation"}]
    checks = {group: {"status": "pass", "items": item} for group in ("drc", "lvs", "pex")}
    checks["spec"] = {"status": "pass", "items": [{"name": "core_q", "status": "pass", "text": ""}]}
    (run / "report.json").write_text(json.dumps({"version": "1.6c", "verdict": "PASS", "checks": checks}))
    (run / "netlists").mkdir()
    (run / "netlists" / "argo_core.spice").write_text("* argo_core, extracted by Magic\n")


@pytest.fixture
def setup(tmp_path):
    run = tmp_path / "run"
    write_run(run)
    write_model(tmp_path / "model")
    config = tmp_path / "argo.toml"
    config.write_text(CONFIG)
    write_core_run(tmp_path / "core")
    (tmp_path / "core.toml").write_text(CORE_CONFIG)
    images = tmp_path / "img"
    images.mkdir()
    Image.new("RGB", (10, 10)).save(images / "layout_core.png")
    arguments = ["--run", str(run), "--model", str(tmp_path / "model"), "--config", str(config),
                 "--core-run", str(tmp_path / "core"), "--core-config", str(tmp_path / "core.toml"),
                 "--text", str(tmp_path / "text"), "--images", str(images)]
    return tmp_path, arguments


def test_generates_marked_tables_and_plots(setup):
    tmp_path, arguments = setup
    assert datasheet.main(arguments) == 0
    results = (tmp_path / "text" / "results.rst").read_text()
    assert "extracted core" in results and "argo_buf as schematics" in results
    assert "on the schematic" not in results
    assert "     - 0.950 to 1.05\n" in results
    assert "     - 0.820 to 1.16\n" in results and "     - 0.830 to 1.16\n" in results
    core = (tmp_path / "text" / "core.rst").read_text()
    assert "core_q, code 31" in core and "     - 1.07\n" in core and "passed, no violation" in core
    assert "met (stretch)" in results and "missed" in results
    assert "model_f0: there is no [[bench]] named model yet" in results
    for path in (tmp_path / "text").iterdir():
        assert path.read_text().startswith(".. Generated by meas/datasheet.py"), path.name
    for name in ("ds_tune", "ds_response", "ds_thd", "ds_noise", "ds_wake"):
        image = Image.open(tmp_path / "img" / f"{name}.png")
        assert image.size == (800, 500)
        assert "generated by meas/datasheet.py" in image.info["Description"]
        assert (tmp_path / "img" / f"{name}.png").stat().st_size < 60000


def test_tuning_and_gain_spread(setup):
    tmp_path, arguments = setup
    assert datasheet.main(arguments) == 0
    text = (tmp_path / "text" / "characteristics.rst").read_text()
    rows = text.split("   * - ")
    f0_row = next(row for row in rows if row.startswith("f0, code 31 (MHz), extracted core"))
    cells = [float(cell) for cell in f0_row.split("\n     - ")[1:]]
    assert cells == pytest.approx([2.2 * 1.06 ** 31, 1.8 * 1.06 ** 31], rel=0.005)
    assert "(model run of the test at <corner>)" in text
    gain_row = next(row for row in rows if row.startswith("BP gain at f0, code 0, 3 samples"))
    assert "- -1.50 to 0.500\n" in gain_row and "- -0.900 to 0.400\n" in gain_row
    gain_row = next(row for row in rows if row.startswith("BP gain at f0, code 31, 3 samples"))
    assert "- -0.200 to 0.300\n" in gain_row and "- -0.600 to 0.800\n" in gain_row


def test_stopband_of_a_plain_biquad():
    freq = np.geomspace(0.3e6, 60e6, 1000)
    low, high = datasheet.stopband(freq, bandpass(freq, 2e6))
    ratio = 8 - 1 / 8
    assert high == pytest.approx(-10 * np.log10(1 + ratio ** 2), abs=0.1)
    ratio = 30 - 1 / 30
    assert low == pytest.approx(-10 * np.log10(1 + ratio ** 2), abs=0.1)


def test_stopband_levels_off_at_a_feedthrough():
    freq = np.geomspace(0.3e6, 60e6, 1000)
    low, high = datasheet.stopband(freq, bandpass(freq, 2e6) + 0.1)
    assert low == pytest.approx(20 * np.log10(abs(bandpass(60e6, 2e6) + 0.1) / 1.1), abs=0.05)
    assert low > 20 * np.log10(0.1 / 1.1)


def test_stopband_needs_a_wide_sweep():
    freq = np.geomspace(0.3e6, 60e6, 400)
    with pytest.raises(MeasError, match="below 8 f0"):
        datasheet.stopband(freq, bandpass(freq, 10e6))


def test_lp_corner_a_quarter_of_f0():
    freq = np.geomspace(0.3e6, 60e6, 600)
    bp = bandpass(freq, 2.2e6)
    lp = 0.8 * bp / (1 + 1j * freq / 0.55e6)
    corner = datasheet.lp_corner(freq, 20 * np.log10(np.abs(bp)), 20 * np.log10(np.abs(lp)), 2.2e6)
    assert corner == pytest.approx(0.55e6, rel=0.01)


def test_lp_corner_refuses_a_second_order_ratio():
    freq = np.geomspace(0.1e6, 60e6, 600)
    bp = bandpass(freq, 8e6)
    lp = bp / (1 + 1j * freq / 2e6) ** 2
    with pytest.raises(MeasError, match="first-order"):
        datasheet.lp_corner(freq, 20 * np.log10(np.abs(bp)), 20 * np.log10(np.abs(lp)), 8e6)


def test_where_fields():
    assert datasheet.parse_where("tt code=0 sample 3") == ("tt", "code=0", 3, None)
    assert datasheet.parse_where("ss_hot vpk=0.15") == ("ss_hot", "vpk=0.15", None, None)
    assert datasheet.parse_where("ff_cold code=31, 3sigma of 30 samples") == ("ff_cold", "code=31", None, ("3sigma", 30))
    for garbled in ("tt sample x", "tt code=0, 3sigma of thirty samples", "tt code=0, 3sigma 30",
                    "tt code=0 sample 2, 3sigma of 30 samples"):
        with pytest.raises(MeasError):
            datasheet.parse_where(garbled)


def test_statistic_of_another_count_fails(setup, capsys):
    tmp_path, arguments = setup
    text = (tmp_path / "run" / "spec" / "values.csv").read_text().replace("3sigma of 3 samples", "3sigma of 30 samples", 1)
    (tmp_path / "run" / "spec" / "values.csv").write_text(text)
    fails(arguments, tmp_path, capsys, "row q_ends_3sigma at tt code=0 gives")


def test_sample_values_in_a_statistic_row_fail(setup, capsys):
    tmp_path, arguments = setup
    write_values(tmp_path / "run" / "spec" / "values.csv", extra="q_ends_3sigma,tt code=0 sample 1,0.9,,schematic\n")
    fails(arguments, tmp_path, capsys, "row q_ends_3sigma at tt code=0 gives")


def test_all_schematic_is_marked_schematic(tmp_path):
    (tmp_path / "argo_core.schematic.spice").write_text("* argo_core\n")
    tag, _ = datasheet.netlist_label(datasheet.netlist_kinds(tmp_path), {})
    assert tag == "schematic"


def test_unmarked_netlist_fails(tmp_path):
    (tmp_path / "argo_core.spice").write_text("* argo_core\n")
    with pytest.raises(MeasError, match="neither"):
        datasheet.netlist_kinds(tmp_path)


def fails(arguments, tmp_path, capsys, message):
    assert datasheet.main(arguments) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "text").exists()


def test_missing_values_fail(setup, capsys):
    tmp_path, arguments = setup
    (tmp_path / "run" / "spec" / "values.csv").unlink()
    fails(arguments, tmp_path, capsys, "values.csv: no such file")


def test_missing_row_value_fails(setup, capsys):
    tmp_path, arguments = setup
    write_values(tmp_path / "run" / "spec" / "values.csv", skip="noise_10mhz,ss_cold,260,uV rms,schematic")
    fails(arguments, tmp_path, capsys, "row noise_10mhz has no value at ss_cold")


def test_missing_sample_fails(setup, capsys):
    tmp_path, arguments = setup
    write_values(tmp_path / "run" / "spec" / "values.csv", skip="q_ends,tt code=31 sample 2,1.0,,schematic")
    fails(arguments, tmp_path, capsys, "has samples [1, 3]")


def test_garbled_values_fail(setup, capsys):
    tmp_path, arguments = setup
    write_values(tmp_path / "run" / "spec" / "values.csv", extra="wake,ss_cold code=0,fast,us,schematic\n")
    fails(arguments, tmp_path, capsys, "is not a number")


def test_row_missing_from_report_fails(setup, capsys):
    tmp_path, arguments = setup
    write_report(tmp_path / "run" / "report.json", drop="wake")
    fails(arguments, tmp_path, capsys, "row wake is in the configuration but not in the run's report")


def test_garbled_tune_data_fails(setup, capsys):
    tmp_path, arguments = setup
    path = tmp_path / "run" / "spec" / "tune" / "ss_cold" / "tune_7.dat"
    path.write_text(path.read_text().replace("e+05", "e+0x", 1))
    fails(arguments, tmp_path, capsys, "tune_7.dat:1: not a number")


def test_missing_model_record_fails(setup, capsys):
    tmp_path, arguments = setup
    (tmp_path / "model" / "thd_tt.csv").unlink()
    fails(arguments, tmp_path, capsys, "thd_tt.csv: no such model record")


def test_short_model_record_fails(setup, capsys):
    tmp_path, arguments = setup
    write_model(tmp_path / "model", rows=31)
    fails(arguments, tmp_path, capsys, "31 data rows, expected 32")


def test_uncommented_model_record_fails(setup, capsys):
    tmp_path, arguments = setup
    path = tmp_path / "model" / "response_tt.csv"
    path.write_text("\n".join(path.read_text().splitlines()[1:]))
    fails(arguments, tmp_path, capsys, "'#' comment naming the run")


def test_noise_file_of_the_other_code_fails(setup, capsys):
    tmp_path, arguments = setup
    log = tmp_path / "run" / "spec" / "noise" / "tt" / "command.log"
    log.write_text("code_10mhz = 26\nvn_10mhz_uv = 435.8\n")
    fails(arguments, tmp_path, capsys, "not the 10 MHz code's spectrum")


def test_missing_core_run_fails(setup, capsys):
    tmp_path, arguments = setup
    (tmp_path / "core" / "report.json").unlink()
    fails(arguments, tmp_path, capsys, "report.json: no such file")


def test_missing_gain_fails(setup, capsys):
    tmp_path, arguments = setup
    (tmp_path / "run" / "spec" / "q" / "ss_cold_code_31_sample_3" / "post.log").write_text("q = 1.0\n")
    fails(arguments, tmp_path, capsys, "no figure gain_db")


def test_model_rows_are_marked_model():
    print("a row of the model bench is marked as the model against the core")
    assert datasheet.figure_source({"figure": "model.f0_err_pct"}, "extracted core") == "model against extracted core"
    assert datasheet.figure_source({"figure": "tune.step_max_pct"}, "extracted core") == "extracted core"
