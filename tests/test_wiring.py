"""Wiring capacitance on named nets"""

import pytest

from meas.errors import MeasError
from meas.wiring import main, net_totals, read_capacitors

NETLIST = """* extracted
.subckt top A B VSS
X0 A B VSS sg13_hv_nmos w=1u l=1u
Cw0 A B 2e-15
Cw1 A VSS 3f
Cw2 B VSS 1.5e-15
C3 VSS A 0.5e-15
.ends top
"""


def write(tmp_path, text):
    path = tmp_path / "net.spice"
    path.write_text(text)
    return path


def test_known_totals(tmp_path):
    totals = net_totals(read_capacitors(write(tmp_path, NETLIST)), ["A", "B"])
    assert sum(totals["A"].values()) == pytest.approx(5.5e-15)
    assert sum(totals["B"].values()) == pytest.approx(3.5e-15)
    assert totals["A"]["VSS"] == pytest.approx(3.5e-15)


def test_report_prints_each_net(tmp_path, capsys):
    assert main([str(write(tmp_path, NETLIST)), "B", "A"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("B: 3.5 fF")
    assert lines[1].startswith("A: 5.5 fF")


def test_missing_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "none.spice"), "A"]) == 1
    assert "none.spice" in capsys.readouterr().err


def test_garbled_value_fails(tmp_path):
    with pytest.raises(MeasError, match=":2:"):
        read_capacitors(write(tmp_path, "* x\nCw0 A B three\n"))


def test_net_without_capacitance_fails(tmp_path, capsys):
    assert main([str(write(tmp_path, NETLIST)), "C"]) == 1
    assert "no capacitance on C" in capsys.readouterr().err
