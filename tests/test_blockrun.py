import pytest

from meas import blockrun
from meas.errors import MeasError

DECK = """argo_gm test deck
.include corner.spice
.include ip/argo_gm.spice
.include ip/argo_leak.spice
Xdut vdd 0 inp inn iop ion ibt ibf pdb argo_gm
Xleak vdd 0 inp out out ib pdb argo_leak
"""


@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "ip").mkdir()
    for cell in ("argo_gm", "argo_gm1", "argo_leak"):
        (tmp_path / "ip" / f"{cell}.spice").write_text(f".subckt {cell}\n.ends\n")
    deck = tmp_path / "gm_test.sp"
    deck.write_text(DECK)
    monkeypatch.setattr(blockrun, "ROOT", tmp_path)
    monkeypatch.setattr(blockrun, "header", lambda corner, seed=None: f"* {corner}\n")
    monkeypatch.setattr(blockrun, "spiceinit", lambda: "set num_threads=1\n")
    return tmp_path, deck


def test_cell_replaces_the_gm_cell_only(project):
    root, deck = project
    folder = blockrun.prepare(deck, "tt", cell="argo_gm1")
    text = (folder / "gm_test.sp").read_text()
    assert folder.name == "argo_gm1_tt"
    assert f".include {root / 'ip' / 'argo_gm1.spice'}" in text
    assert "ip/argo_gm.spice" not in text
    assert "Xdut vdd 0 inp inn iop ion ibt ibf pdb argo_gm1" in text
    assert "Xleak vdd 0 inp out out ib pdb argo_leak" in text
    assert ".include corner.spice" in text


def test_without_a_cell_the_deck_keeps_argo_gm(project):
    root, deck = project
    folder = blockrun.prepare(deck, "tt", seed=3)
    text = (folder / "gm_test.sp").read_text()
    assert folder.name == "tt_seed3"
    assert f".include {root / 'ip' / 'argo_gm.spice'}" in text
    assert text.count("argo_gm1") == 0


def test_an_unknown_cell_fails(project):
    _, deck = project
    with pytest.raises(MeasError, match="no such cell"):
        blockrun.prepare(deck, "tt", cell="nocell")
