from pathlib import Path

import numpy as np
import pytest

from meas.errors import MeasError
from meas.noise_breakdown import breakdown, device_spectra, group_of
from meas.spicedata import read_raw

CASES = Path(__file__).parent / "cases"
SPAN = np.sqrt(19e6)


def test_known_groups_and_total():
    total, groups, powers = breakdown(*device_spectra(*read_raw(CASES / "noise_known_raw.txt")))
    assert np.sqrt(total) == pytest.approx(np.sqrt(30e-9 ** 2 + 20e-9 ** 2 + 10e-9 ** 2) * SPAN, rel=1e-6)
    assert np.sqrt(groups["gm1 column sinks"]) == pytest.approx(30e-9 * SPAN, rel=1e-6)
    assert np.sqrt(groups["buffer"]) == pytest.approx(20e-9 * SPAN, rel=1e-6)
    assert np.sqrt(groups["fixture"]) == pytest.approx(10e-9 * SPAN, rel=1e-6)
    assert sorted(powers) == ["n.xdut.xcore.xgm1.xm11.nsg13_hv_nmos", "r.xdut.xbuf.xr1.rr", "rs"]


def test_binary_raw_reads_the_same(tmp_path):
    names, table = read_raw(CASES / "noise_known_raw.txt")
    lines = ["Title: case", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    path = tmp_path / "case.raw"
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())
    binary_names, binary_table = read_raw(path)
    assert binary_names == names
    assert np.array_equal(binary_table, table)


def test_parts_that_miss_the_total_fail():
    with pytest.raises(MeasError):
        breakdown(*device_spectra(*read_raw(CASES / "noise_total_mismatch_raw.txt")))


@pytest.mark.parametrize("name", ["noise_garbled_raw.txt", "no_such.raw"])
def test_bad_raw_fails(name):
    with pytest.raises(MeasError):
        read_raw(CASES / name)


def test_cut_binary_fails(tmp_path):
    path = tmp_path / "cut.raw"
    path.write_bytes(b"No. Variables: 2\nNo. Points: 3\nVariables:\n\t0\tfrequency\tf\n"
                     b"\t1\tonoise_spectrum\tv\nBinary:\n" + np.zeros(5).tobytes())
    with pytest.raises(MeasError):
        read_raw(path)


@pytest.mark.parametrize("device, group", [
    ("n.xdut.xcore.xgm2.xm23.nsg13_hv_nmos", "gm2 bottom mirrors"),
    ("n.xdut.xcore.xgm1.xm3.nsg13_hv_pmos", "gm1 follower sources"),
    ("n.xdut.xcore.xgm1.xm45.nsg13_hv_nmos", "gm1 power-down"),
    ("n.xdut.xcore.xleak.xm3.nsg13_hv_pmos", "leak"),
    ("n.xdut.xcore.xdac.xr0.nsg13_hv_nmos", "dac"),
    ("n.xdut.xvref.xm1.nsg13_hv_nmos", "reference"),
    ("n.xmiref.nsg13_hv_pmos", "fixture"),
])
def test_groups(device, group):
    assert group_of(device) == group
