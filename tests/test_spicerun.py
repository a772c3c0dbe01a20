import pytest

from meas.bench import deck_body
from meas.errors import MeasError
from meas.spicerun import run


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
