"""LVS copy of argo_core: capacitor units and wire loads"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CORE = """* test core
.subckt argo_core VDD VSS VIN A B C
+ VCM
XC1 A VIN cap_cmim w=36u l=36u
XC2 B VSS cap_cmim w=30u l=40u
XCff A B cap_cmim w=16u l=16u
XC3 C VSS cap_cmim w=36u l=36u
XwA A VSS cparasitic c=8f
.ends argo_core
"""


def rewrite(tmp_path, text):
    source, target = tmp_path / "core.spice", tmp_path / "copy.spice"
    source.write_text(text)
    result = subprocess.run([sys.executable, str(ROOT / "layout/schematic.py"), str(source), str(target)],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result, target


def test_units(tmp_path):
    result, target = rewrite(tmp_path, CORE)
    assert result.returncode == 0
    lines = [line.split() for line in target.read_text().splitlines() if "cap_cmim" in line]
    c1 = [line for line in lines if line[0].startswith("XC1_")]
    assert len(c1) == 4 and all(line[1:3] == ["A", "VIN"] for line in c1)
    # four 18 um units make one 36 um square
    assert c1[0][4] == "w=18.000u"
    # a 30 x 40 um plate becomes four squares of the same area
    side = float(next(line for line in lines if line[0] == "XC2_0")[4][2:-1])
    assert 4 * side * side == pytest.approx(1200, rel=1e-3)
    assert [line[0] for line in lines if line[0].startswith("XCff")] == ["XCff"]


def test_wire_loads_dropped(tmp_path):
    result, target = rewrite(tmp_path, CORE)
    assert "cparasitic" not in target.read_text()
    assert "VCM" in target.read_text()


def test_missing_capacitor(tmp_path):
    result, target = rewrite(tmp_path, CORE.replace("XC3 C VSS cap_cmim w=36u l=36u\n", ""))
    assert result.returncode != 0
    assert "XC3" in result.stderr


def test_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout/schematic.py"), str(tmp_path / "none.spice"),
                             str(tmp_path / "copy.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
