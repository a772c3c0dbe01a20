from pathlib import Path

import numpy as np
import pytest

from meas.errors import MeasError
from meas.spicedata import read_ac, read_tran

CASES = Path(__file__).parent / "cases"


def test_reads_ac_table(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(" 1e6 0.5 -0.25\n 2e6 0.25 0.5\n")
    freq, response = read_ac(path)
    assert np.allclose(freq, [1e6, 2e6])
    assert np.allclose(response, [0.5 - 0.25j, 0.25 + 0.5j])


def test_reads_paired_tran_columns(tmp_path):
    path = tmp_path / "tran.dat"
    path.write_text("0 1 0 3\n1e-9 2 1e-9 4\n")
    time, (first, second) = read_tran(path, 2)
    assert np.allclose(first, [1, 2]) and np.allclose(second, [3, 4])


@pytest.mark.parametrize("name", ["ac_garbled.dat", "ac_short_row.dat", "ac_nan.dat",
                                  "ac_decreasing.dat", "no_such_file.dat"])
def test_bad_ac_input_fails(name):
    with pytest.raises(MeasError):
        read_ac(CASES / name)


def test_disagreeing_time_columns_fail(tmp_path):
    path = tmp_path / "tran.dat"
    path.write_text("0 1 0 3\n1e-9 2 2e-9 4\n")
    with pytest.raises(MeasError):
        read_tran(path, 2)
