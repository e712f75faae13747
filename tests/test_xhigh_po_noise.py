import pytest

from dibsize import spice

BOLTZMANN = 1.380649e-23
KELVIN = 273.15 + 27


@pytest.fixture(scope="module")
def load(root, tmp_path_factory):
    folder = tmp_path_factory.mktemp("xhigh_po_noise")
    return spice.run(root / "tests" / "cases" / "xhigh_po_noise.spice", folder, ["load_ohm", "noise_psd"], temp=27)


def test_load_resistance(load):
    assert load["load_ohm"] == pytest.approx(40e3, rel=0.02)


def test_load_thermal_noise_is_missing_from_the_simulation(load):
    thermal = 4 * BOLTZMANN * KELVIN * load["load_ohm"]
    assert load["noise_psd"] < thermal / 10, (
        f"res_xhigh_po now gives {load['noise_psd']:.3g} V^2/Hz against 4kTR = {thermal:.3g} V^2/Hz. "
        "The kit makes the resistor noisy, so the LNA noise prediction must be revised to include "
        "the load term 8kT/(gm^2 RL).")
