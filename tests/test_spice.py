import pytest

from dibsize import spice
from dibsize.spice import SpiceError, parse_figures


def test_figures_are_read():
    output = "Circuit: stage\npass_ma = 4.002583e+00\nratio = 5.000000e-01\n"
    assert parse_figures(output, ["pass_ma", "ratio"]) == {"pass_ma": 4.002583, "ratio": 0.5}


def test_missing_figure_fails():
    with pytest.raises(SpiceError, match="not printed: ratio"):
        parse_figures("pass_ma = 4.0\n", ["pass_ma", "ratio"])


@pytest.mark.parametrize("text", ["nan", "-nan", "inf", "4.0mA", "4,0"])
def test_garbled_figure_fails(text):
    with pytest.raises(SpiceError, match="not a number"):
        parse_figures(f"pass_ma = {text}\n", ["pass_ma"])


def test_figure_printed_twice_fails():
    with pytest.raises(SpiceError, match="printed twice"):
        parse_figures("pass_ma = 4.0\npass_ma = 4.1\n", ["pass_ma"])


def test_repeated_figure_is_read_in_order():
    output = "vout = 1.806\nvout_mid = 1.804\nvout = 1.797\n"
    assert parse_figures(output, ["vout", "vout_mid"], {"vout": 2}) == {"vout": [1.806, 1.797], "vout_mid": 1.804}


def test_repeated_figure_short_of_its_count_fails():
    with pytest.raises(SpiceError, match="printed twice, not 3 times"):
        parse_figures("pm_deg = 61.8\npm_deg = 61.2\n", ["pm_deg"], {"pm_deg": 3})


def test_missing_kit_fails():
    with pytest.raises(SpiceError, match="kit model library not found"):
        spice.kit_library(pdk="nokit")


def test_unknown_corner_fails():
    with pytest.raises(SpiceError, match="unknown corner 'nokit'"):
        spice.header("nokit")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(SpiceError, match="deck not found"):
        spice.run(tmp_path / "absent.spice", tmp_path / "run", ["pass_ma"])


def test_relative_includes_become_absolute(tmp_path):
    text = spice.absolute_includes(".include ../x/params.spice\n.include /abs/models.spice\n", tmp_path / "deck")
    assert text.splitlines() == [f".include {(tmp_path / 'x' / 'params.spice').resolve()}", ".include /abs/models.spice"]


def test_ngspice_error_fails(tmp_path):
    deck = tmp_path / "broken.spice"
    deck.write_text("* broken\nr1 a 0 1k\nxbad a 0 nokit_device\n.control\nop\nprint v(a)\n.endc\n.end\n")
    with pytest.raises(SpiceError):
        spice.run(deck, tmp_path / "run", ["a"])
