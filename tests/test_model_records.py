import numpy as np
import pytest

from meas import model_records
from meas.errors import MeasError

FREQ = np.geomspace(0.3e6, 60e6, 50)


def write_run(folder, f0_scale=1.0):
    folder.mkdir(parents=True)
    with open(folder / "tuning.csv", "w") as handle:
        handle.write("code,f0_mhz,q\n")
        for code in range(32):
            handle.write(f"{code},{2.2 * f0_scale * 1.06 ** code:.5g},{1.0 + code / 1000:.4g}\n")
    for code in (0, 16, 31):
        # HP, BP, LP at 2, 1 and 0.5 of unity, so each column reads its own level
        columns = []
        for level in (2.0, 1.0, 0.5):
            columns += [FREQ, np.full(FREQ.size, level), np.zeros(FREQ.size)]
        np.savetxt(folder / f"model_{code}.dat", np.column_stack(columns))
    with open(folder / "thd.csv", "w") as handle:
        handle.write("vpk_mv,thd_3mhz_pct,thd_10mhz_pct\n50,0.05,0.04\n300,0.9,0.7\n")


def test_records_in_datasheet_format(tmp_path):
    folders = {"tt": tmp_path / "tt", "ss_hot": tmp_path / "ss_hot"}
    write_run(folders["tt"])
    write_run(folders["ss_hot"], 0.9)
    out = tmp_path / "records"
    model_records.collect(folders, out)

    lines = (out / "tuning_ss_hot.csv").read_text().splitlines()
    assert lines[0].startswith("#") and "model" in lines[0] and "make model-records" in lines[0]
    assert lines[1] == "code,f0_mhz,q"
    assert len(lines) == 34
    assert lines[2] == "0,1.98,1"

    lines = (out / "response_tt.csv").read_text().splitlines()
    assert lines[1].split(",")[:5] == ["freq_hz", "bp_db_0", "hp_db_0", "lp_db_0", "bp_db_16"]
    row = [float(field) for field in lines[2].split(",")]
    assert row[1:4] == pytest.approx([0.0, 6.0206, -6.0206], abs=1e-3)

    lines = (out / "thd_tt.csv").read_text().splitlines()
    assert lines[1] == "vpk_mv,thd_3mhz_pct,thd_10mhz_pct"
    assert lines[3] == "300,0.9,0.7"

    model_records.plot(out, tmp_path / "img")
    assert (tmp_path / "img" / "model_tuning.png").stat().st_size > 0
    assert (tmp_path / "img" / "model_response_tt.png").stat().st_size > 0


def test_missing_code_fails(tmp_path):
    write_run(tmp_path / "tt")
    text = (tmp_path / "tt" / "tuning.csv").read_text().splitlines()
    (tmp_path / "tt" / "tuning.csv").write_text("\n".join(text[:-1]) + "\n")
    with pytest.raises(MeasError):
        model_records.collect({"tt": tmp_path / "tt"}, tmp_path / "records")


def test_garbled_thd_fails(tmp_path):
    write_run(tmp_path / "tt")
    (tmp_path / "tt" / "thd.csv").write_text("vpk_mv,thd_3mhz_pct,thd_10mhz_pct\n50,abc,0.1\n")
    with pytest.raises(MeasError):
        model_records.collect({"tt": tmp_path / "tt"}, tmp_path / "records")


def test_corners_of_the_configuration():
    assert model_records.corners() == ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
