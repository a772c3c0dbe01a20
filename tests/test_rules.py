"""Own LU.b and wide-metal spacing check on small drawn layouts"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def interpreter():
    """The first Python that has the klayout module: $PYTHON_EXE, else the system's."""
    names = [os.environ.get("PYTHON_EXE"), "/usr/bin/python3", shutil.which("python3")]
    for name in filter(None, names):
        probe = subprocess.run([name, "-c", "import klayout.db"], capture_output=True)
        if probe.returncode == 0:
            return name
    raise AssertionError("no Python with the klayout module; set PYTHON_EXE")


def draw(case, folder):
    path = folder / f"{case}.gds"
    subprocess.run([interpreter(), str(ROOT / "layout/testcases.py"), case, str(path)], check=True)
    return path


def check(path):
    result = subprocess.run([interpreter(), str(ROOT / "layout/rules.py"), str(path)],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


@pytest.mark.parametrize("case, passes", [
    ("lu_near", True), ("lu_far", False), ("lu_long", False), ("lu_well", True),
    ("m2_clear", True), ("m2_close", False), ("m2_short", True),
    ("m1_clear", True), ("m1_close", False),
    ("m4_clear", True), ("m4_close", False),
    ("tm2_clear", True), ("tm2_close", False),
])
def test_case(tmp_path, case, passes):
    result = check(draw(case, tmp_path))
    assert result.returncode == (0 if passes else 1)
    assert ("rules: pass" in result.stdout) == passes


def test_latchup_distance(tmp_path):
    # N+ corner (0, 2) to the tie's corner (23, 1)
    result = check(draw("lu_far", tmp_path))
    found = re.search(r"farthest N\+ corner ([0-9.]+) um", result.stdout)
    assert found and float(found.group(1)) == pytest.approx(23.02, abs=0.01)
    assert "N+ beyond 20 um" in result.stdout


def test_spacing_reported(tmp_path):
    result = check(draw("m2_close", tmp_path))
    assert re.search(r"M2\.e: FAIL, 0\.220 um", result.stdout)
    assert "M3.e: no Metal3" in result.stdout


def test_missing_file(tmp_path):
    result = check(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no GDS" in result.stderr


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x07this is not a stream file" * 8)
    result = check(path)
    assert result.returncode == 2
    assert "cannot read" in result.stderr
