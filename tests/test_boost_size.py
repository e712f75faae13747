import math
from dataclasses import replace

import pytest

from dibsize import boost
from dibsize.lna import SizingError
from dibsize.lookup import load
from dibsize.models import NMOS, PMOS, mim_capacitance, resistance_at
from dibsize.operating_point import BOOST_PARAMETERS
from dibsize.params import check_range

WHOLE = ("ea_boost_fb_fingers", "ea_boost_ref_fingers")
LENGTHS = {"ea_boost_pair_l": NMOS, "ea_boost_clamp_l": NMOS, "ea_boost_switch_l": NMOS,
           "ea_boost_mirror_l": PMOS, "ea_boost_load_l": PMOS, "ea_boost_out_l": PMOS}


@pytest.fixture(scope="module")
def amplifier(drawn):
    return {name: value for name, value in drawn.items() if name not in BOOST_PARAMETERS}


@pytest.fixture(scope="module")
def sized(amplifier, folder):
    return boost.equations(amplifier, folder=folder)


@pytest.fixture(scope="module")
def sized_check(amplifier, sized, folder):
    return boost.check(dict(amplifier, **sized), folder)


def figures(threshold=0.03, offset=0.01, full=80e-6, driver=50e-6):
    return {"threshold": threshold, "offset": offset, "full": full, "driver": driver}


def window(changes):
    """Synthetic figures at every point of the window, with some points changed."""
    return [(point, changes.get(point, figures())) for point in boost.boost_points()]


COLD = ("fs", -40, 5.0)
HOT = ("ss_rc_high", 125, 2.5)


# sizing equations

def test_equations_give_every_size(sized):
    assert list(sized) == list(BOOST_PARAMETERS)


def test_equations_give_whole_fingers_and_positive_sizes(sized, folder):
    for name, value in sized.items():
        assert math.isfinite(value) and value > 0, name
        check_range(name, value)
    for name in WHOLE:
        assert sized[name] == int(sized[name]) and sized[name] >= 1
    for name, device in LENGTHS.items():
        assert sized[name] in load(device, "tt", folder).device.lengths, name


def test_include_holds_the_sizes_of_the_equations(drawn, sized):
    assert {name: drawn[name] for name in BOOST_PARAMETERS} == pytest.approx(sized)


def test_equations_size_the_ratio_above_one(sized):
    assert sized["ea_boost_ref_fingers"] > sized["ea_boost_fb_fingers"]


def test_equations_pass_the_check_at_every_point(sized_check):
    threshold_point, threshold, offset = sized_check["threshold"]
    full_point, full, driver = sized_check["full"]
    assert threshold >= boost.Specification().threshold_margin * offset * 0.999
    assert full >= driver


def test_worst_full_current_lies_cold_at_the_highest_supply(sized_check):
    # The keeper's gate is at vss, so its current grows with vin and takes most of the switch's at 5 V and -40 C.
    point, full, driver = sized_check["full"]
    assert point == COLD
    assert 50e-6 < full < 60e-6


def test_equations_hold_the_full_margin_at_the_worst_point(sized_check):
    _, full, driver = sized_check["full"]
    assert full >= boost.Specification().full_margin * driver * 0.99


def test_clamp_width_gives_its_target(amplifier, sized, folder):
    params = dict(amplifier, **sized)
    chain = boost.Comparator(params, *COLD, folder, boost.REFERENCE, boost.BOOST_LOAD)
    width = chain.clamp_width(60e-6, chain.start())
    full = boost.boost(dict(params, ea_boost_clamp_w=width), *COLD, folder)["full"]
    assert full == pytest.approx(60e-6, rel=0.02)


def test_tail_gives_its_current_at_rest(amplifier, sized, folder):
    spec = boost.Specification()
    at_rest = boost.rest(spec, sized["ea_boost_fb_fingers"], sized["ea_boost_mirror_l"], folder)
    current = at_rest["bt"] / resistance_at(sized["ea_boost_tail_l"], 27)
    assert spec.tail_current * 0.95 < current <= spec.tail_current


def test_lead_holds_its_coupling_and_time_constant(sized, folder):
    spec = boost.Specification()
    tau = resistance_at(sized["ea_boost_lead_l"], 27) * mim_capacitance(sized["ea_boost_lead_side"])
    assert spec.lead_time * 0.9 < tau < spec.lead_time * 1.1


def test_equations_refuse_a_full_current_that_no_clamp_reaches(amplifier, folder):
    with pytest.raises(SizingError, match="MBOOSTOUT|MBOOSTCLAMP"):
        boost.equations(amplifier, replace(boost.Specification(), full_margin=4.0), folder)


def test_equations_need_the_output_stage(amplifier, folder):
    without = {name: value for name, value in amplifier.items() if name != "pass_fingers"}
    with pytest.raises(SizingError, match="the include has no pass_fingers"):
        boost.equations(without, folder=folder)


# the check over the window

def test_check_passes_a_full_current_just_over_its_limit():
    worst = boost.verdict(window({COLD: figures(full=50.05e-6)}))
    assert worst["full"] == (COLD, 50.05e-6, 50e-6)


def test_check_refuses_a_full_current_just_under_its_limit():
    with pytest.raises(SizingError, match=r"the boost's full current is under the driver's current at 1 mA at 1 of "
                                          r"42 points: 49\.95 uA against 50 uA at fs, -40 C, 5 V$"):
        boost.verdict(window({COLD: figures(full=49.95e-6)}))


def test_check_refuses_a_full_current_at_its_limit():
    with pytest.raises(SizingError, match="full current"):
        boost.verdict(window({COLD: figures(full=50e-6)}))


def test_check_passes_a_threshold_just_over_the_offset():
    worst = boost.verdict(window({HOT: figures(threshold=0.01001)}))
    assert worst["threshold"] == (HOT, 0.01001, 0.01)


def test_check_refuses_a_threshold_just_under_the_offset():
    with pytest.raises(SizingError, match=r"the boost's threshold at fb is under the comparator's 3-sigma offset "
                                          r"at 1 of 42 points: 9\.99 mV against 10 mV at ss_rc_high, 125 C, 2\.5 V"):
        boost.verdict(window({HOT: figures(threshold=0.00999)}))


def test_check_names_every_miss_worst_first():
    with pytest.raises(SizingError) as error:
        boost.verdict(window({COLD: figures(full=30e-6), HOT: figures(full=45e-6, threshold=0.005)}))
    message = str(error.value)
    assert "full current is under the driver's current at 1 mA at 2 of 42 points: 30 uA against 50 uA at fs, " \
           "-40 C, 5 V; 45 uA against 50 uA at ss_rc_high, 125 C, 2.5 V" in message
    assert "threshold at fb is under the comparator's 3-sigma offset at 1 of 42 points: 5 mV" in message


@pytest.mark.parametrize("order", [1, -1])
def test_check_picks_the_worst_point_in_either_order(order):
    results = [(COLD, figures(threshold=0.02, full=60e-6)), (HOT, figures(threshold=0.03, full=55e-6))][::order]
    worst = boost.verdict(results)
    assert worst["threshold"][0] == COLD
    assert worst["full"][0] == HOT


@pytest.mark.parametrize("order", [1, -1])
def test_check_takes_the_worst_as_a_ratio_to_the_limit(order):
    results = [(COLD, figures(full=60e-6, driver=50e-6)), (HOT, figures(full=55e-6, driver=40e-6))][::order]
    assert boost.verdict(results)["full"][0] == COLD


@pytest.mark.parametrize("name", ["threshold", "offset", "full", "driver"])
def test_check_with_a_missing_figure_fails(name):
    broken = figures()
    del broken[name]
    with pytest.raises(SizingError, match=f"the boost's {name} is missing at fs, -40 C, 5 V"):
        boost.verdict(window({COLD: broken}))


@pytest.mark.parametrize("value", [math.nan, math.inf, "50e-6", None])
def test_check_with_a_garbled_figure_fails(value):
    with pytest.raises(SizingError, match="the boost's full is"):
        boost.verdict(window({COLD: figures(full=value)}))


@pytest.mark.parametrize("value", [0.0, -50e-6])
def test_check_with_a_limit_that_is_not_positive_fails(value):
    with pytest.raises(SizingError, match="not a limit"):
        boost.verdict(window({COLD: figures(driver=value)}))


def test_check_without_points_fails():
    with pytest.raises(SizingError, match="checked at no point"):
        boost.verdict([])


def test_check_holds_the_42_points_of_the_window():
    points = boost.boost_points()
    assert len(points) == len(set(points)) == 42


# the boost's sizes in the include

def test_boost_without_a_size_fails(amplifier, sized, folder):
    params = dict(amplifier, **{name: value for name, value in sized.items() if name != "ea_boost_clamp_w"})
    with pytest.raises(SizingError, match="the include has no ea_boost_clamp_w"):
        boost.check(params, folder)


@pytest.mark.parametrize("value", ["0.7u", None, math.nan, 0.0, -1.0])
def test_boost_with_a_garbled_size_fails(amplifier, sized, folder, value):
    with pytest.raises(SizingError, match="ea_boost_clamp_w"):
        boost.check(dict(amplifier, **dict(sized, ea_boost_clamp_w=value)), folder)


def test_boost_with_a_fraction_of_a_finger_fails(amplifier, sized, folder):
    with pytest.raises(SizingError, match="not a whole number of fingers"):
        boost.check(dict(amplifier, **dict(sized, ea_boost_ref_fingers=2.5)), folder)


def test_offset_holds_the_mirror(amplifier, sized, folder):
    figures = boost.boost(dict(amplifier, **sized), "tt", 27, 3.3, folder)
    assert figures["mirror_offset"] > 0
    assert figures["offset"] == pytest.approx(math.hypot(figures["pair_offset"], figures["mirror_offset"]))
