import pytest

from rangetrim.spice import SimulationError, corners, header, run


def test_corners_of_the_specification():
    found = corners()
    assert {"tt", "ss_hot", "ff_cold"} <= set(found)
    assert found["ss_hot"]["temp"] == 125


def test_missing_or_empty_limits_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        corners(tmp_path / "none.toml")
    empty = tmp_path / "empty.toml"
    empty.write_text('kind = "analog"\n')
    with pytest.raises(SimulationError, match="names no corner"):
        corners(empty)


def test_missing_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(SimulationError, match="PDK_ROOT"):
        header(corners()["tt"])
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(SimulationError, match="model library is missing"):
        header(corners()["tt"])


def test_garbled_deck_fails(tmp_path):
    with pytest.raises(SimulationError, match="ngspice failed"):
        run("* garbled\nr1 a\n.control\nop\nwrite result.raw v(a)\n.endc\n.end\n", tmp_path, ["v(a)"])


def test_missing_result_fails(tmp_path):
    deck = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nwrite result.raw v(b)\n.endc\n.end\n"
    assert run(deck, tmp_path, ["v(b)"])["v(b)"] == pytest.approx(0.5)
    with pytest.raises(SimulationError, match="left v\\(c\\) out"):
        run(deck, tmp_path, ["v(c)"])


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="ngspice is not installed"):
        run("* none\n.end\n", tmp_path, ["x"])
