import pytest

from dibsize import bandgap
from dibsize.lna import SizingError
from dibsize.tables import TableError


@pytest.mark.parametrize("width", [0.69, 0.35])
def test_resistor_length_inverts_resistance(width):
    length = bandgap.resistor_length(1e6, width=width, step=1e-6)
    assert bandgap.resistance(length, width=width) == pytest.approx(1e6, rel=1e-6)


def test_resistance_against_hand_calculation():
    # 325 ohm/sq over (215 + 0.247) um by 0.689 um, and one head of 345.83 ohm um over 0.8448 um
    assert bandgap.resistance(215) == pytest.approx(325 * 215.247 / 0.689 + 345.8312 / 0.8448, rel=1e-9)


def test_equations_meet_the_offset_budget(folder):
    params = bandgap.equations(folder=folder)
    area = params["bg_pair_l"] * params["bg_pair_fingers"] * bandgap.FINGER_WIDTH
    sigma = 2 ** 0.5 * bandgap.PMOS_MISMATCH / area ** 0.5
    assert sigma <= bandgap.Specification().pair_offset
    assert params["bg_filter_cap_units"] * bandgap.CAP_UNIT_F >= 6e-12


def test_filter_corner_is_under_4_khz(folder):
    params = bandgap.equations(folder=folder)
    capacitance = params["bg_filter_cap_units"] * bandgap.CAP_UNIT_F
    corner = 1 / (2 * 3.141592653589793 * bandgap.resistance(params["bg_filter_l"], 0.35) * capacitance)
    assert corner < 4e3


def test_equations_without_tables_fail(tmp_path):
    with pytest.raises(TableError, match="table file not found"):
        bandgap.equations(folder=str(tmp_path))


@pytest.mark.parametrize("order", [1, -1])
def test_least_drift_in_either_order(order):
    levels = {2200.0: {-40.0: 1.190, 27.0: 1.200, 125.0: 1.195},
              2250.0: {-40.0: 1.196, 27.0: 1.200, 125.0: 1.197},
              2300.0: {-40.0: 1.201, 27.0: 1.200, 125.0: 1.188}}
    ordered = dict(list(levels.items())[::order])
    assert bandgap.least_drift(ordered) == 2250.0


def test_least_drift_tie_takes_the_shorter():
    levels = {2300.0: {27.0: 1.2, 125.0: 1.201}, 2250.0: {27.0: 1.2, 125.0: 1.201}}
    assert bandgap.least_drift(levels) == 2250.0


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SizingError, match="netlist is missing"):
        bandgap.cell_text(tmp_path / "ldo_bandgap.spice")


def test_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(SizingError, match="no subcircuit ldo_bandgap"):
        bandgap.cell_text(path)


def test_failed_trim_run_fails(tmp_path):
    cell = ".subckt ldo_bandgap vin vss vref hold\nxbroken vin vss nokit_device\n.ends\n"
    with pytest.raises(SizingError, match="trim run failed"):
        bandgap.run_trim(cell, {}, (2250,), 2170, tmp_path)
