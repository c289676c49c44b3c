import pytest

from rangetrim.benches import convert
from rangetrim.spice import SimulationError, parse_sim


def values(offset_uv=0.0):
    """Figures of a converter that is exact but for offset_uv on every level."""
    found = {}
    for code in convert.CODES:
        level = 1e6 * (convert.VREFH - convert.VREFL) * code / 256 + offset_uv
        found.update({f"out_{code}_uv": level, f"settled_{code}_uv": level, f"c2_{code}_uv": level})
    return found


def test_committed_deck_is_the_generated_one():
    assert convert.DECK.read_text() == convert.deck()


def test_ideal_levels():
    assert convert.ideal(0) == pytest.approx(250.0)
    assert convert.ideal(128) == pytest.approx(330.0)
    assert convert.ideal(255) == pytest.approx(409.375)


@pytest.mark.parametrize("offset, error", [(625.0, "+1.000"), (-625.0, "-1.000"), (0.0, "+0.000")])
def test_error_column_has_the_sign_of_the_output(offset, error):
    text = convert.report(values(offset), 10.0)
    rows = text.split("   * - 128\n")[1].splitlines()
    assert rows[4].strip() == f"- {error}"


def test_missing_figure_fails():
    line = "convert tt: " + ", ".join(f"{name}={value}" for name, value in values().items() if name != "c2_255_uv")
    with pytest.raises(SimulationError, match="c2_255_uv"):
        parse_sim(line, "convert", "tt", convert.figures())


def test_garbled_figure_fails():
    line = "convert tt: " + ", ".join(f"{name}={value}" for name, value in values().items())
    with pytest.raises(SimulationError):
        parse_sim(line.replace("out_0_uv=0.0", "out_0_uv=abc"), "convert", "tt", convert.figures())
