"""Gm cell coupling from an extracted netlist"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import coupling  # noqa: E402

NETLIST = """* argo_gm, extracted
.subckt argo_gm VDD VSS INP INN IOP ION IBT IBF PDB
X0 top_a inp_up src_a VSS sg13_hv_nmos w=6u l=0.5u
Cw0 top_a top_b 2e-15
Cw1 top_b top_a 0.5f
Cw2 inp_up inn_dn 3.0e-15
Cw3 top_a VDD 7e-15
Cw4 top_b VSS 1e-15
Cw5 top_a top_a_c 9e-15
.ends argo_gm
"""


def run(tmp_path, text, *extra):
    path = tmp_path / "gm.spice"
    path.write_text(text)
    result = subprocess.run([sys.executable, str(ROOT / "layout/coupling.py"), str(path), *extra],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def test_pairs_and_supplies(tmp_path):
    # add both orders of one pair, count a cross pair that is no twin, leave a same-half pair out
    path = tmp_path / "gm.spice"
    path.write_text(NETLIST)
    twins, cross, supply = coupling.summarize(coupling.read(path))
    assert twins["top_a"] == pytest.approx(2.5)
    assert cross == pytest.approx(5.5)
    assert supply["top_a"] == pytest.approx(7.0)
    assert supply["top_b"] == pytest.approx(1.0)


def test_prefix(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(NETLIST.replace("top_", "xgm1_top_").replace("inp_up", "xgm1_inp_up")
                    .replace("inn_dn", "xgm1_inn_dn"))
    twins, cross, _ = coupling.summarize(coupling.read(path), "xgm1_")
    assert twins["top_a"] == pytest.approx(2.5)
    assert cross == pytest.approx(5.5)
    with pytest.raises(coupling.NetlistError):
        coupling.summarize(coupling.read(path), "xgm2_")


def test_command_prints_total(tmp_path):
    result = run(tmp_path, NETLIST)
    assert result.returncode == 0
    assert "all cross-half coupling 5.5 fF" in result.stdout


def test_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout/coupling.py"), str(tmp_path / "none.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "none.spice" in result.stderr


def test_garbled_value(tmp_path):
    result = run(tmp_path, NETLIST.replace("3.0e-15", "three"))
    assert result.returncode == 2
    assert "three" in result.stderr


def test_no_capacitors(tmp_path):
    result = run(tmp_path, "* empty\n.subckt argo_gm VDD VSS\n.ends\n")
    assert result.returncode == 2
    assert "no wiring capacitors" in result.stderr


def test_net_totals(tmp_path):
    # both orders of one pair add up, and the parts come largest first
    path = tmp_path / "gm.spice"
    path.write_text(NETLIST)
    totals = coupling.net_totals(coupling.read(path), ["top_b", "top_a"])
    assert totals["top_a"][0] == pytest.approx(18.5)
    assert totals["top_a"][1][0] == ("top_a_c", pytest.approx(9.0))
    assert totals["top_b"][0] == pytest.approx(3.5)


def test_command_prints_net_totals(tmp_path):
    result = run(tmp_path, NETLIST, "--nets", "top_b", "top_a")
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert lines[0].startswith("top_b: 3.5 fF")
    assert lines[1].startswith("top_a: 18.5 fF (top_a_c 9.0")


def test_net_without_capacitance(tmp_path):
    result = run(tmp_path, NETLIST, "--nets", "C")
    assert result.returncode == 2
    assert "no capacitance on C" in result.stderr
