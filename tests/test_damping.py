import math

import numpy as np
import pytest

from dibsize import damping, loop, spice, window

WORST = window.Point("ff", 27, 5.0, 100e-6)
TYPICAL = window.Point("tt", 27, 3.3, 1e-3)
FREQUENCY_TOLERANCE = 0.1
DAMPING_TOLERANCE = 0.05
BAND = np.logspace(5, math.log10(2e7), 701)


@pytest.fixture(scope="module")
def deck(root):
    if not (root / "build" / "netlist" / "ldo.spice").is_file():
        pytest.fail("build/netlist/ldo.spice is missing: run make netlist first")
    return root / "tests" / "cases" / "local_loop.spice"


def section(frequencies, frequency, zeta):
    """A pair with a zero below it and a real pole above it, as in the held output impedance."""
    s = 2j * math.pi * frequencies
    w = 2 * math.pi * frequency
    return 600 * (1 + s / (0.4 * w)) / ((s / w) ** 2 + 2 * zeta * s / w + 1) / (1 + s / (3 * w))


# the model against ngspice

def test_worst_point_is_the_least_damping_of_the_window(drawn, folder):
    results = window.survey(drawn, window.Specification(), folder)
    assert min(results, key=lambda result: result[1]["local_damping"])[0] == WORST


@pytest.mark.parametrize("point", [WORST, TYPICAL], ids=["worst", "typical"])
def test_local_pair_against_ngspice(point, drawn, folder, deck, tmp_path):
    model, _ = loop.predict_point(drawn, point, folder)
    measured = damping.measure(deck, tmp_path, point)
    assert measured["vout"] == pytest.approx(model["vout"], abs=0.01)
    assert model["local_hz"] == pytest.approx(measured["local_hz"], rel=FREQUENCY_TOLERANCE)
    assert model["local_damping"] == pytest.approx(measured["local_damping"], abs=DAMPING_TOLERANCE)


def test_known_resonance_through_a_deck(root, tmp_path):
    measured = damping.measure(root / "tests" / "cases" / "parallel_resonance.spice", tmp_path, TYPICAL)
    assert measured["local_damping"] == pytest.approx(0.5 / 90.2 * math.sqrt(7.82e-6 / 1e-9), abs=1e-3)
    assert measured["local_hz"] == pytest.approx(1 / (2 * math.pi * math.sqrt(7.82e-6 * 1e-9)), rel=1e-3)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="deck not found"):
        damping.measure(tmp_path / "absent.spice", tmp_path, WORST)


def test_deck_without_a_figure_fails(root, tmp_path):
    text = (root / "tests" / "cases" / "parallel_resonance.spice").read_text()
    deck = tmp_path / "without_points.spice"
    deck.write_text(text.replace("print points\n", ""))
    with pytest.raises(spice.SpiceError, match="figures not printed: points"):
        damping.measure(deck, tmp_path / "run", TYPICAL)


def test_missing_or_garbled_response_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="response not written"):
        damping.read_response(tmp_path / damping.RESPONSE, 3)
    path = tmp_path / damping.RESPONSE
    path.write_text("1e5 1 0\n2e5 1 0\n")
    with pytest.raises(spice.SpiceError, match="holds 2 rows of 3 columns, not 3 rows"):
        damping.read_response(path, 3)
    path.write_text("1e5 1 0\n2e5 one 0\n")
    with pytest.raises(spice.SpiceError, match="not a table of numbers"):
        damping.read_response(path, 2)


# the fit

@pytest.mark.parametrize("zeta", [0.49, 0.51, -0.05])
def test_fit_recovers_a_known_pair(zeta):
    frequency, fitted = damping.fitted_pair(BAND, section(BAND, 1.8e6, zeta))
    assert fitted == pytest.approx(zeta, abs=1e-3)
    assert (fitted < 0.5) == (zeta < 0.5)
    assert frequency == pytest.approx(1.8e6, rel=1e-3)


def test_fit_picks_the_least_damped_pair_in_either_order():
    inside = [complex(-3e6, 8e6), complex(-3e6, -8e6), complex(-6e6, 6e6), complex(-6e6, -6e6)]
    outside = [complex(-1e3, 1e4), complex(-1e3, -1e4), -1e7 + 0j]
    for poles in (inside + outside, (inside + outside)[::-1]):
        frequency, zeta = damping.least_damped_pair(np.array(poles), 1e5, 2e7)
        assert zeta == pytest.approx(3 / math.hypot(3, 8))
        assert frequency == pytest.approx(math.hypot(3e6, 8e6) / (2 * math.pi))


def test_fit_without_a_pair_fails():
    s = 2j * math.pi * BAND
    with pytest.raises(damping.FitError, match="no complex pole pair"):
        damping.fitted_pair(BAND, 1 / ((1 + s / 2e6) * (1 + s / 2e7)))


def test_fit_of_a_response_that_is_not_a_number_fails():
    response = section(BAND, 1.8e6, 0.3)
    response[100] = complex(math.nan, 0)
    with pytest.raises(damping.FitError, match="not a number"):
        damping.fitted_pair(BAND, response)


def test_fit_just_past_its_fewest_points():
    frequencies = np.logspace(6, 7, 8)
    damping.rational_poles(frequencies, section(frequencies, 1.8e6, 0.3), 2)
    with pytest.raises(damping.FitError, match="7 points are too few for a fit of order 2"):
        damping.rational_poles(frequencies[:7], section(frequencies[:7], 1.8e6, 0.3), 2)


def test_fit_just_past_its_misfit(monkeypatch):
    response = section(BAND, 1.8e6, 0.3)
    _, misfit = damping.rational_poles(BAND, response, 2)
    monkeypatch.setattr(damping, "ORDERS", range(2, 3))
    monkeypatch.setattr(damping, "MISFIT", misfit * 1.001)
    damping.fitted_pair(BAND, response)
    monkeypatch.setattr(damping, "MISFIT", misfit * 0.999)
    with pytest.raises(damping.FitError, match="no fit of order 2 to 2 meets the response"):
        damping.fitted_pair(BAND, response)
