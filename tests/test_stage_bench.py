import pytest

from dibsize import ldo, spice
from dibsize.params import read_params


@pytest.fixture(scope="module")
def bench(root, tmp_path_factory):
    deck = root / "build" / "benches" / "stage.spice"
    if not deck.is_file():
        pytest.fail("build/benches/stage.spice is missing: run make netlist first")
    folder = tmp_path_factory.mktemp("stage")
    return spice.run(deck, folder, ["pass_ma", "divider_ua", "ratio", "cout_pf"], params={"vdd": 3.3})


@pytest.fixture(scope="module")
def params(root):
    return read_params(root / "xschem" / "ldo_params.spice")


def divider_ohm(params):
    top = ldo.unit_resistance(params["divider_top_l"], params["divider_w"])
    bottom = ldo.unit_resistance(params["divider_bottom_l"], params["divider_w"])
    return ldo.TOP_UNITS * top, ldo.BOTTOM_UNITS * bottom


def test_divider_current_against_hand_calculation(bench, params):
    top, bottom = divider_ohm(params)
    assert bench["divider_ua"] == pytest.approx(1.8 / (top + bottom) * 1e6, rel=0.02)


def test_divider_ratio_against_hand_calculation(bench, params):
    top, bottom = divider_ohm(params)
    assert bench["ratio"] == pytest.approx(top / bottom, rel=0.002)


def test_output_capacitance_against_hand_calculation(bench, params):
    unit = ldo.unit_capacitance(params["cout_w"], params["cout_l"])
    units = params["cout_columns"] * params["cout_rows"]
    assert bench["cout_pf"] == pytest.approx(units * unit * 1e12, rel=0.02)


def test_pass_current_against_one_finger(bench, params, root, tmp_path):
    finger = spice.run(root / "tests" / "cases" / "pass_finger.spice", tmp_path, ["finger_ma"], params={"vdd": 3.3})
    assert bench["pass_ma"] == pytest.approx(finger["finger_ma"] * params["pass_fingers"], rel=0.02)
