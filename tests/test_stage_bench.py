import pytest

from dibsize import spice
from dibsize.params import read_params

# res_high_po_2p85 sheet and head resistance, and cap_mim_m3_1 area and edge capacitance,
# as the kit's magic device generators give them
SHEET_OHM = 319.8
HEADS_OHM = 194.82
AREA_FF_PER_UM2 = 2.0
EDGE_FF_PER_UM = 0.19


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
    unit = [SHEET_OHM * params[name] / params["divider_w"] + HEADS_OHM
            for name in ("divider_top_l", "divider_bottom_l")]
    return 6 * unit[0], 12 * unit[1]


def test_divider_current_against_hand_calculation(bench, params):
    top, bottom = divider_ohm(params)
    assert bench["divider_ua"] == pytest.approx(1.8 / (top + bottom) * 1e6, rel=0.02)


def test_divider_ratio_against_hand_calculation(bench, params):
    top, bottom = divider_ohm(params)
    assert bench["ratio"] == pytest.approx(top / bottom, rel=0.002)


def test_output_capacitance_against_hand_calculation(bench, params):
    width, length = params["cout_w"], params["cout_l"]
    unit_ff = AREA_FF_PER_UM2 * width * length + EDGE_FF_PER_UM * 2 * (width + length)
    units = params["cout_columns"] * params["cout_rows"]
    assert bench["cout_pf"] == pytest.approx(units * unit_ff / 1000, rel=0.02)


def test_pass_current_against_one_finger(bench, params, root, tmp_path):
    finger = spice.run(root / "tests" / "cases" / "pass_finger.spice", tmp_path, ["finger_ma"], params={"vdd": 3.3})
    assert bench["pass_ma"] == pytest.approx(finger["finger_ma"] * params["pass_fingers"], rel=0.02)
