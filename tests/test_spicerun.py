import pytest

from meas.bench import deck_body
from meas.errors import MeasError
from meas.spicerun import outputs, run


@pytest.fixture
def empty_views(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* no models\n")
    netlist.write_text("* no cells\n")
    return header, netlist


def test_clean_run_passes(tmp_path, empty_views):
    body = "V1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(a)\n.endc"
    log = run(tmp_path / "run", "ok", body, *empty_views)
    assert "v(a) = 1" in log


def test_failed_run_raises(tmp_path, empty_views):
    body = "V1 a 0 1\nX1 a 0 no_such_cell\n.control\nop\n.endc"
    with pytest.raises(MeasError):
        run(tmp_path / "run", "bad", body, *empty_views)


def test_deck_body_makes_includes_absolute():
    body = deck_body("q.sp")
    includes = [line.split()[1] for line in body.splitlines() if line.lower().startswith(".include")]
    assert includes and all(path.startswith("/") for path in includes)
    assert "Argo-bandpass" not in body.splitlines()[0]


def test_missing_deck_raises():
    with pytest.raises(MeasError):
        deck_body("no_such_deck.sp")


def test_outputs_are_found():
    body = "V1 a 0 1\n.control\ntran 1n 1u\nwrdata first.dat v(a)\n  write second.raw\n.endc"
    assert outputs(body) == ["first.dat", "second.raw"]


def test_outputs_skip_names_built_in_a_loop():
    body = ".control\nwrdata tune_{$&step}.dat v(bp)\nwrdata last.dat v(bp)\n.endc"
    assert outputs(body) == ["last.dat"]


def test_old_data_file_is_removed(tmp_path, empty_views):
    folder = tmp_path / "run"
    folder.mkdir()
    stale = folder / "out.dat"
    stale.write_text("0 1\n1 1\n")
    body = "V1 a 0 2\nR1 a 0 1k\n.control\nop\nwrdata out.dat v(a)\n.endc"
    run(folder, "fresh", body, *empty_views)
    assert float(stale.read_text().split()[1]) == 2.0


def test_missing_data_file_fails(tmp_path, empty_views):
    body = "V1 a 0 1\nR1 a 0 1k\n.control\nop\nif 0\nwrdata never.dat v(a)\nend\n.endc"
    with pytest.raises(MeasError, match="never.dat"):
        run(tmp_path / "run", "silent", body, *empty_views)
