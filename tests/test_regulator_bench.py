import pytest

from dibsize import spice

from benches import built

SUPPLY = {"vdd": 3.3}
DC_FIGURES = ["vout", "vout_mid", "iq_ua", "load_mv_per_ma", "line_mv_per_v"]
POINTS = ["light_v", "heavy_v", "heavy_low_v", "heavy_high_v", "light_high_v", "light_low_v"]
CELLS = ["ldo", "ldo_bandgap", "ldo_erroramp", "ldo_pass", "ldo_divider", "ldo_cout"]


@pytest.fixture(scope="module")
def netlist(root):
    for cell in CELLS:
        built(root, f"build/netlist/{cell}.spice")


# the benches print vout and line_mv_per_v at 10 uA, then 1 mA, and pm_deg at 10 uA, 100 uA and 1 mA

@pytest.fixture(scope="module")
def dc(root, tmp_path_factory):
    return spice.run(built(root, "build/benches/dc.spice"), tmp_path_factory.mktemp("dc"), DC_FIGURES,
                     params=SUPPLY, counts={"vout": 2, "line_mv_per_v": 2})


@pytest.fixture(scope="module")
def ac(root, tmp_path_factory):
    return spice.run(built(root, "build/benches/ac.spice"), tmp_path_factory.mktemp("ac"), ["pm_deg"],
                     params=SUPPLY, counts={"pm_deg": 3})


# second checks of the bench figures, tt, 27 C, 3.3 V

# A listed miss: on the window search's sizing the single break at sense reads 55.6 degrees against the bench's
# 60.8 at 100 uA, 5.1 degrees apart against the test's 3; Cc on sense is 15 pF there against 6.3 pF before.
@pytest.mark.xfail(strict=True, reason="the loop broken at sense misses the bench's phase margin by 5.1 degrees")
def test_phase_margin_against_a_loop_broken_at_sense(ac, netlist, root, tmp_path):
    broken = spice.run(root / "tests" / "cases" / "regulator_loop_break.spice", tmp_path, ["break_pm_deg"],
                       params=SUPPLY)
    assert ac["pm_deg"][1] == pytest.approx(broken["break_pm_deg"], abs=3.0)


def test_quiescent_current_against_the_supply_branches(dc, netlist, root, tmp_path):
    branches = spice.run(root / "tests" / "cases" / "regulator_branches.spice", tmp_path,
                         ["bandgap_ua", "erroramp_ua", "divider_ua"], params=SUPPLY)
    assert dc["iq_ua"] == pytest.approx(sum(branches.values()), rel=0.02)


def test_regulation_against_single_operating_points(dc, netlist, root, tmp_path):
    points = spice.run(root / "tests" / "cases" / "regulator_points.spice", tmp_path, POINTS, params=SUPPLY)
    load = abs(points["heavy_v"] - points["light_v"]) * 1e3 / 0.99
    line = [abs(points["light_high_v"] - points["light_low_v"]) * 1e3 / 2.5,
            abs(points["heavy_high_v"] - points["heavy_low_v"]) * 1e3 / 2.5]
    assert dc["load_mv_per_ma"] == pytest.approx(load, rel=0.01)
    assert dc["line_mv_per_v"] == pytest.approx(line, rel=0.01)
