import collections
import math
import random
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
import scipy.optimize

from dibsize import bandgap, boost, erroramp, ldo, lookup, loop, models, offset, regulator, spice, transient, window
from dibsize.cli import main
from dibsize.compare import Row
from dibsize.lna import SizingError
from dibsize.operating_point import (BANDGAP_CURRENT, BOOST_PARAMETERS, ERROR_AMPLIFIER_PARAMETERS, LOADS, SUPPLIES,
                                     Point, operating_point)
from dibsize.params import RANGES, ParamError, read_params
from dibsize.tables import TableError

LIGHT = Point("tt", 27, 3.3, 10e-6)
HEAVY = Point("tt", 27, 3.3, 1e-3)
BETA = ldo.BOTTOM_UNITS / (ldo.TOP_UNITS + ldo.BOTTOM_UNITS)
STAGE = ("pass_w_finger", "pass_l", "pass_fingers", "divider_top_l", "divider_bottom_l", "cout_w", "cout_l",
         "cout_columns", "cout_rows")
# the headroom limits out of reach, so that a test can bring back one at a time
OPEN = replace(window.Specification(), common_mode_margin=-5.0, saturation_margin=-5.0)


@pytest.fixture(scope="module")
def draft(root):
    return read_params(root / "tests" / "cases" / "erroramp_draft.spice")


def states(operating):
    return {item.name: item.state() for item in operating.transistors}


def capacitors(operating):
    return {(first, second): value for first, second, value in operating.capacitors}


def node_a_capacitance(operating):
    state = states(operating)
    return (capacitors(operating)[("a", "vin")] + state["MSTAGETWO"]["cgs"] + state["MSTAGETWO"]["cgd"] +
            state["MCASCODEA"]["cdd"] + state["MCASCODELOADA"]["cdd"])


def through(operating):
    """Transconductance from node A to vout through stage two, the NMOS mirror and the pass mirror."""
    state = states(operating)
    return (state["MSTAGETWO"]["gm"] * state["MMIRROROUT"]["gm"] / state["MMIRRORDIODE"]["gm"] *
            state["MPASS"]["gm"] / state["MDRIVER"]["gm"])


# table evaluation and the kit's passives

def test_slab_is_the_table(folder):
    table = lookup.load(models.NMOS, "ss", folder)
    slab = models.Slab(table, -40, 2.0)
    rng = random.Random(7)
    for _ in range(50):
        vgs, vds, vsb = rng.uniform(0.3, 4.9), rng.uniform(0.1, 5.0), rng.uniform(0.0, 1.0)
        fast, slow = slab.point(vgs, vds, vsb), table.at(temp=-40, l=2.0, vgs=vgs, vds=vds, vsb=vsb)
        for name in ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "vdsat"):
            assert fast[name] == pytest.approx(slow[name], rel=1e-9, abs=1e-30)
        assert slab.gate(fast["id"], vds, vsb) == pytest.approx(vgs, abs=1e-9)


def test_slab_outside_the_grid_fails(folder):
    slab = models.Slab(lookup.load(models.PMOS, "tt", folder), 27, 8.0)
    with pytest.raises(TableError, match="vds = 0.05 V is outside"):
        slab.point(1.0, 0.05)
    with pytest.raises(SizingError, match="past the most"):
        slab.gate(1.0, 1.0)


@pytest.mark.parametrize("level", ["high", "low"])
def test_passive_corners_are_the_kits(level):
    sheet, heads = models.RESISTOR_CORNERS[level]
    area, growth = models.MIM_CORNERS[level]
    text = (spice.kit_library().parent / "continuous" / f"parameters_res_{level}.spice").read_text()
    body = re.search(r"res_high_po_rs = \{([0-9.]+)\+corner_factor\*([-0-9.]+)\}", text)
    head = re.search(r"poly_head_res = \{([0-9.]+)\+corner_factor\*([-0-9.]+)\}", text)
    assert sheet == pytest.approx((float(body.group(1)) + float(body.group(2))) / float(body.group(1)), rel=1e-9)
    assert heads == pytest.approx(float(head.group(1)) + float(head.group(2)), rel=1e-9)
    text = (spice.kit_library().parent / "continuous" / f"parameters_cap_{level}.spice").read_text()
    values = {name: sum(float(part) for part in re.search(rf"{name} = \{{([-0-9.e]+)\+corner_factor\*([-0-9.e]+)\}}",
                                                          text).groups())
              for name in ("sw_cap_mim_ca", "sw_cap_mim_dw", "sw_fox_poly_cap")}
    assert area == pytest.approx(values["sw_cap_mim_ca"], rel=1e-9)
    assert growth == pytest.approx(values["sw_cap_mim_dw"] * 1e6, rel=1e-9)
    assert models.POLY_CORNERS[level] == pytest.approx(values["sw_fox_poly_cap"], rel=1e-9)


def test_capacitance_and_resistance_against_ngspice_figures():
    # 25 um squares of cap_mim_m3_1 and 2600 um of res_high_po_0p69 in ngspice at tt, hh and ll, 27 C
    assert models.mim_capacitance(25) == pytest.approx(1.26505e-12, rel=1e-4)
    assert models.mim_capacitance(25, level="high") == pytest.approx(1.4212e-12, rel=1e-4)
    assert models.resistance_at(2600, 27, level="high") == pytest.approx(1.39468e6, rel=1e-4)
    assert models.resistance_at(44, 27, ldo.DIVIDER_WIDTH, "low") == pytest.approx(4396.13, rel=1e-4)


def test_substrate_current_holds_to_ngspice(root, folder, tmp_path):
    printed = spice.run(root / "tests" / "cases" / "substrate_current.spice", tmp_path,
                        ["n2_isub", "n1_isub", "p_isub"])
    nmos, pmos = lookup.load(models.NMOS, "tt", folder), lookup.load(models.PMOS, "tt", folder)
    assert models.Slab(nmos, 27, 2.0).substrate(0.9, 4.0) == pytest.approx(printed["n2_isub"], rel=0.1)
    assert models.Slab(nmos, 27, 1.0).substrate(1.1, 3.5) == pytest.approx(printed["n1_isub"], rel=0.1)
    assert models.Slab(pmos, 27, 0.5).substrate(0.9, 3.2) == pytest.approx(printed["p_isub"], rel=0.1)


# operating point

def test_vout_is_the_feedback_over_the_divider(draft, folder):
    operating = operating_point(draft, LIGHT, folder)
    assert operating.vout == pytest.approx(operating.nodes["fb"] * 18 / 12, rel=1e-12)
    assert operating.vout == pytest.approx(1.8, abs=3e-3)
    divider = operating.currents["divider"]
    assert operating.currents["pass"] == pytest.approx(LIGHT.load + divider, rel=1e-12)
    assert divider == pytest.approx(1.8 / (18 * models.resistance_at(44, 27, ldo.DIVIDER_WIDTH)), rel=2e-3)


def test_quiescent_current_against_the_branches(draft, folder):
    operating = operating_point(draft, LIGHT, folder)
    bias = 1.2 / models.resistance_at(draft["ea_bias_l"], 27)
    unit = bias / draft["ea_diode_fingers"]
    mirrored = (LIGHT.load + operating.currents["divider"]) / (draft["pass_fingers"] / draft["ea_driver_fingers"])
    branches = (BANDGAP_CURRENT + 4.5 * bias + (draft["ea_tail_fingers"] - draft["ea_diode_fingers"]) * unit +
                2 * draft["ea_extra_fingers"] * unit + draft["ea_bleed_fingers"] * unit + 2 * mirrored +
                operating.currents["divider"])
    assert operating.currents["quiescent"] == pytest.approx(branches, rel=0.1)


def test_node_a_headroom_is_stage_two_over_the_cascode_source(draft, folder):
    operating = operating_point(draft, Point("fs", -40, 2.5, 1e-3), folder)
    margins = {name: margin for _, name, margin, _ in window.headroom(operating)}
    vsg = {item.name: item.vgs for item in operating.transistors}["MSTAGETWO"]
    expected = 2.5 - vsg - operating.nodes["k"] - states(operating)["MCASCODEA"]["vdsat"]
    assert margins["MCASCODEA"] == pytest.approx(expected, abs=1e-9)
    assert margins["MTAIL"] == pytest.approx(operating.nodes["tail"] - states(operating)["MTAIL"]["vdsat"], abs=1e-9)


# loop figures against hand calculations

def test_dc_loop_gain_is_the_product_of_the_stage_gains(draft, folder):
    operating = operating_point(draft, LIGHT, folder)
    state = states(operating)

    def cascoded(cascode, below):
        return state[cascode]["gds"] * below / (state[cascode]["gm"] + state[cascode]["gmb"])

    node_a = (cascoded("MCASCODELOADA", state["MLOADA"]["gds"]) +
              cascoded("MCASCODEA", state["MPAIRREF"]["gds"] + state["MEXTRAA"]["gds"]) +
              state["MCASCODEA"]["gds_sub"] + state["MCASCODELOADA"]["gds_sub"])
    divider = sum(value for _, _, value in operating.resistors[:2])
    output = 1 / (state["MPASS"]["gds"] + state["MPASS"]["gds_sub"] + 1 / divider)
    product = BETA * state["MPAIRREF"]["gm"] / node_a * through(operating) * output
    # the replica's local loop inside the forward path multiplies it by 1 / (1 - L)
    product /= 1 - loop.replica_loop_gain(operating)
    assert loop.Network(operating).loop_gain([0.0])[0].real == pytest.approx(product, rel=0.1)


def test_loop_gain_at_1_khz_is_the_integrator_at_node_a(draft, folder):
    operating = operating_point(draft, LIGHT, folder)
    state = states(operating)
    divider = sum(value for _, _, value in operating.resistors[:2])
    omega = 2 * math.pi * 1e3
    output = 1 / abs(state["MPASS"]["gds"] + 1 / divider + 1j * omega * capacitors(operating)[("vout", "vss")])
    estimate = BETA * state["MPAIRREF"]["gm"] / (omega * node_a_capacitance(operating)) * through(operating) * output
    figures = loop.loop_figures(loop.Network(operating))
    assert figures["gain_1k_db"] == pytest.approx(20 * math.log10(estimate), abs=1.0)


def test_crossover_at_light_load_against_two_paths_into_node_a(draft, folder):
    # The pair gives beta gm1 and Cc gives s Cc (1 - beta / 2) into node A, since the cascode gates ride on
    # the tail, which moves by half the feedback; stage two, the mirror at node C and the pass mirror at
    # node B lead to vout, loaded by Cout.
    operating = operating_point(draft, LIGHT, folder)
    state, caps = states(operating), capacitors(operating)
    node_b = state["MPASS"]["cgg"] + state["MDRIVER"]["cgg"] + state["MDRIVER"]["cdd"] + state["MMIRROROUT"]["cdd"]
    node_c = (state["MMIRRORDIODE"]["cgg"] + state["MMIRROROUT"]["cgg"] + state["MMIRRORDIODE"]["cdd"] +
              state["MSTAGETWO"]["cdd"])
    frequencies = np.logspace(4, 8, 20000)
    s = 2j * np.pi * frequencies
    gain = ((BETA * state["MPAIRREF"]["gm"] + s * caps[("sense", "k")] * (1 - BETA / 2)) /
            (s * node_a_capacitance(operating)) *
            state["MSTAGETWO"]["gm"] / (state["MMIRRORDIODE"]["gm"] + s * node_c) *
            state["MMIRROROUT"]["gm"] / (state["MDRIVER"]["gm"] + s * node_b) *
            state["MPASS"]["gm"] / (s * caps[("vout", "vss")]))
    index = int(np.argmax(np.abs(gain) < 1))
    figures = loop.loop_figures(loop.Network(operating))
    assert figures["ugf_hz"] == pytest.approx(frequencies[index], rel=0.1)
    assert figures["pm_deg"] == pytest.approx(180 + np.angle(gain[index], deg=True), abs=5.0)


def test_local_pair_against_its_two_pole_estimate(draft, folder):
    # Cc G / (C_A Cout s) closed around the pole gm_cascode / (Cc + C_k) of the cascode's source
    operating = operating_point(draft, HEAVY, folder)
    state, caps = states(operating), capacitors(operating)
    cc = caps[("sense", "k")]
    node_k = state["MCASCODEA"]["cgs"] + state["MPAIRREF"]["cdd"] + state["MEXTRAA"]["cdd"]
    crossing = cc * through(operating) / (node_a_capacitance(operating) * caps[("vout", "vss")])
    source = (state["MCASCODEA"]["gm"] + state["MCASCODEA"]["gmb"]) / (cc + node_k)
    frequency, damping = loop.least_damped(loop.Network(operating).local_poles())
    assert damping == pytest.approx(0.5 * math.sqrt(source / crossing), rel=0.25)
    assert frequency == pytest.approx(math.sqrt(crossing * source) / (2 * math.pi), rel=0.25)


def test_supply_rejection_at_1_khz_is_the_pass_device_into_the_closed_loop(draft, folder):
    # At 2.5 V, where impact ionisation is negligible, vin reaches vout mainly through the pass device's
    # output conductance, its gate held to vin by the driver diode, into the closed-loop output impedance.
    point = Point("tt", 27, 2.5, 1e-3)
    figures, operating = loop.predict_point(draft, point, folder)
    impedance = abs(loop.Network(operating).output_impedance([1e3])[0])
    estimate = -20 * math.log10(states(operating)["MPASS"]["gds"] * impedance)
    assert figures["psrr_1k_db"] == pytest.approx(estimate, abs=2.0)


def test_regulation_is_the_difference_of_operating_points(draft, folder):
    figures = regulator.predict(draft, "ff", 125, 5.0, folder)
    vout = {(supply, load): operating_point(draft, Point("ff", 125, supply, load), folder).vout
            for supply in (2.5, 5.0) for load in (10e-6, 1e-3)}
    assert vout[(5.0, 10e-6)] > vout[(5.0, 1e-3)]
    assert figures["load_mv_per_ma"] == pytest.approx(1e3 * (vout[(5.0, 10e-6)] - vout[(5.0, 1e-3)]) / 0.99,
                                                       rel=1e-9)
    assert figures["line_mv_per_v"][0] == pytest.approx(1e3 * abs(vout[(5.0, 10e-6)] - vout[(2.5, 10e-6)]) / 2.5,
                                                        rel=1e-9)


def test_cutting_cc_lowers_the_phase_margin(draft, folder):
    whole, _ = loop.predict_point(draft, LIGHT, folder)
    quarter, _ = loop.predict_point(draft, LIGHT, folder, compensation=0.25)
    assert quarter["pm_deg"] < whole["pm_deg"] - 10


def test_least_damped_pair_in_either_order():
    poles = [-2 * math.pi * 1e5 + 0j, complex(-3e6, 8e6), complex(-3e6, -8e6), complex(-6e6, 6e6),
             complex(-6e6, -6e6), -1e8 + 0j]
    for order in (poles, poles[::-1]):
        frequency, damping = loop.least_damped(np.array(order))
        assert damping == pytest.approx(3 / math.hypot(3, 8))
        assert frequency == pytest.approx(math.hypot(3e6, 8e6) / (2 * math.pi))
    assert loop.least_damped(np.array([-1e5 + 0j, -1e7 + 0j]))[1] == 1.0


# the window

def test_compensation_fault_margin_just_past_its_limit(draft, folder):
    point, margin = window.fault_margin(draft, replace(OPEN, fault_margin=180.0), folder)
    assert point.corner == "tt" and point.supply == 3.3
    assert window.fault_margin(draft, replace(OPEN, fault_margin=margin + 0.1), folder)[1] == margin
    with pytest.raises(SizingError, match="compensation fault would not fail"):
        window.fault_margin(draft, replace(OPEN, fault_margin=margin - 0.1), folder)


def test_common_mode_margin_just_past_its_limit(draft, folder):
    point = Point("fs", -40, 2.5, 10e-6)
    operating = operating_point(draft, point, folder)
    margin = {name: value for _, name, value, _ in window.headroom(operating)}["MTAIL"]
    window.check_headroom(operating, replace(OPEN, common_mode_margin=margin - 1e-3))
    with pytest.raises(SizingError, match=f"common-mode margin: MTAIL is .* mV past saturation at "
                                          f"{re.escape(str(point))}"):
        window.check_headroom(operating, replace(OPEN, common_mode_margin=margin + 1e-3))


def test_saturation_margin_just_past_its_limit_names_the_least(draft, folder):
    point = Point("sf", -40, 2.5, 1e-3)
    operating = operating_point(draft, point, folder)
    _, name, margin, _ = min((entry for entry in window.headroom(operating) if entry[1] != "MTAIL"),
                             key=lambda entry: entry[2])
    window.check_headroom(operating, replace(OPEN, saturation_margin=margin - 1e-3))
    with pytest.raises(SizingError, match=f"headroom.*: {name} is .* mV past saturation at {re.escape(str(point))}"):
        window.check_headroom(operating, replace(OPEN, saturation_margin=margin + 1e-3))


def test_headroom_picks_the_least_in_either_order(draft, folder):
    operating = operating_point(draft, Point("sf", -40, 2.5, 1e-3), folder)
    spec = replace(OPEN, saturation_margin=1.0)
    with pytest.raises(SizingError) as forward:
        window.check_headroom(operating, spec)
    operating.transistors.reverse()
    with pytest.raises(SizingError) as backward:
        window.check_headroom(operating, spec)
    assert str(forward.value) == str(backward.value)


# inputs that must fail

def test_missing_table_fails(draft, tmp_path):
    with pytest.raises(TableError, match="table file not found"):
        operating_point(draft, LIGHT, str(tmp_path))


def test_missing_parameter_fails(draft, folder):
    params = {name: value for name, value in draft.items() if name != "ea_comp_units"}
    with pytest.raises(SizingError, match="the include has no ea_comp_units"):
        loop.predict_point(params, LIGHT, folder)


def test_parameter_that_is_not_a_size_fails(draft, folder):
    with pytest.raises(SizingError, match="ea_stage_fingers a value that is not a size"):
        operating_point(dict(draft, ea_stage_fingers=math.nan), LIGHT, folder)


def test_garbled_include_fails(root, tmp_path):
    path = tmp_path / "ldo_params.spice"
    text = (root / "tests" / "cases" / "erroramp_draft.spice").read_text()
    path.write_text(text.replace(".param ea_comp_units = ", ".param ea_comp_units "))
    with pytest.raises(ParamError, match="not a '.param name = value' line"):
        read_params(path)


def test_unknown_corner_fails(draft, folder):
    with pytest.raises(SizingError, match="unknown corner 'tt_rc_high'"):
        operating_point(draft, Point("tt_rc_high", 27, 3.3, 10e-6), folder)


def test_equations_need_the_output_stage(folder):
    with pytest.raises(SizingError, match="pass_fingers.* is not sized"):
        erroramp.equations(stage={"pass_w_finger": 5}, folder=folder)


# sizing equations

@pytest.fixture(scope="module")
def sized(draft, folder):
    return erroramp.equations(stage={name: draft[name] for name in STAGE}, folder=folder)


def test_equations_give_the_committed_section(drawn, sized):
    # The window search's chosen candidate is the Specification's own values, so the committed include's section
    # is what the equations give at the defaults.
    assert sized == {name: drawn[name] for name in ERROR_AMPLIFIER_PARAMETERS}


def test_bias_resistor_sets_the_bias_current(sized):
    spec = window.Specification()
    assert spec.reference / bandgap.resistance(sized["ea_bias_l"]) == pytest.approx(spec.bias_current, rel=0.01)


def test_pair_meets_its_offset(sized):
    area = sized["ea_pair_fingers"] * models.FINGER_WIDTH * sized["ea_pair_l"]
    assert math.sqrt(2) * bandgap.NMOS_MISMATCH / math.sqrt(area) <= window.Specification().pair_offset


def test_compensation_is_the_miller_estimate_in_whole_squares(sized, folder):
    spec = window.Specification()
    curve = lookup.load(models.NMOS, "tt", folder).curve(temp=27, l=spec.pair_length, vds=0.3, vsb=0.4)
    density = spec.pair_current / 2 / (sized["ea_pair_fingers"] * models.FINGER_WIDTH)
    gm = float(np.interp(math.log(density), np.log(curve["id_w"]), curve["gm_id"])) * spec.pair_current / 2
    target = BETA * gm / (2 * math.pi * spec.miller_unity_gain)
    square = models.mim_capacitance(sized["ea_comp_side"])
    assert abs(sized["ea_comp_units"] * square - target) <= square / 2


def test_cascode_current_over_the_pair(sized):
    spec = window.Specification()
    bias = spec.reference / bandgap.resistance(sized["ea_bias_l"])
    extra = sized["ea_extra_fingers"] / sized["ea_diode_fingers"] * bias
    assert extra + spec.pair_current / 2 == pytest.approx(spec.cascode_current, rel=0.06)


def test_start_up_is_the_narrowest_gate_at_the_longest_length(sized, folder):
    assert sized["ea_start_w"] == RANGES["ea_start_w"].low
    assert sized["ea_start_l"] == max(lookup.load(models.NMOS, "tt", folder).device.lengths)


def test_node_a_capacitance_grows_with_the_square_of_the_damping(draft, sized, folder):
    stage = {name: draft[name] for name in STAGE}
    spec = window.Specification()
    doubled = erroramp.equations(replace(spec, nodea_damping=2 * spec.nodea_damping), stage, folder)
    assert doubled["ea_nodea_units"] == pytest.approx(4 * sized["ea_nodea_units"], abs=4)


# boost of the pass gate

BOOST_FIGURES = ["start_mv", "start_tail_ua", "idle_out_ua", "full_ua", "full_tail_ua", "full_keeper_ua"]


@pytest.fixture(scope="module")
def boosted(drawn, folder):
    return boost.boost(drawn, "tt", 27, 3.3, folder)


def test_boost_threshold_just_past_the_offset(drawn, boosted, folder):
    # the NMOS mismatch at which the pair's share and the mirror's make up the threshold
    pair = math.sqrt(boosted["threshold"] ** 2 - boosted["mirror_offset"] ** 2)
    limit = bandgap.NMOS_MISMATCH * pair / boosted["pair_offset"]
    under = boost.boost(drawn, "tt", 27, 3.3, folder, mismatch=1.01 * limit)
    assert len(under["misses"]) == 1
    assert re.match(rf"the boost's threshold is {1e3 * boosted['threshold']:.3g} mV at fb at tt, 27 C, 3.3 V, "
                    r"0.[0-9]+ mV under the comparator's 3-sigma offset", under["misses"][0])
    assert boost.boost(drawn, "tt", 27, 3.3, folder, mismatch=0.99 * limit)["misses"] == []


def test_boost_full_current_just_past_the_driver(drawn, folder):
    ratio = drawn["pass_fingers"] / drawn["ea_driver_fingers"]

    def excess(load):
        return boost.boost(drawn, "tt", 27, 3.3, folder, load=load)["full"] - load / ratio

    limit = scipy.optimize.brentq(excess, 1e-3, 3e-3, xtol=1e-9)
    under = boost.boost(drawn, "tt", 27, 3.3, folder, load=1.01 * limit)
    assert len(under["misses"]) == 1
    assert re.match(r"the boost's full current is [0-9.]+ uA at tt, 27 C, 3.3 V, [0-9.]+ uA under the driver's",
                    under["misses"][0])
    assert boost.boost(drawn, "tt", 27, 3.3, folder, load=0.99 * limit)["misses"] == []


def test_boost_without_a_boost_parameter_fails(drawn, folder):
    params = {name: value for name, value in drawn.items() if name != "ea_boost_tail_l"}
    with pytest.raises(SizingError, match="the include has no ea_boost_tail_l"):
        boost.boost(params, folder=folder)


def test_quiescent_current_without_the_boost_tail_size_fails(drawn, folder):
    params = {name: value for name, value in drawn.items() if name != "ea_boost_tail_l"}
    with pytest.raises(SizingError, match="the include has no ea_boost_tail_l; an include without the boost says "
                                          "so with .param ea_boost_drawn = 0"):
        operating_point(params, LIGHT, folder)


def test_include_that_says_no_boost_and_sizes_one_fails(drawn, folder):
    with pytest.raises(SizingError, match="ea_boost_drawn = 0 and yet sizes the boost"):
        operating_point(dict(drawn, ea_boost_drawn=0), LIGHT, folder)


def test_boost_flag_that_is_neither_0_nor_1_fails(drawn, folder):
    with pytest.raises(SizingError, match="ea_boost_drawn = 0.5, which is neither 0 nor 1"):
        operating_point(dict(drawn, ea_boost_drawn=0.5), LIGHT, folder)


def test_quiescent_current_counts_the_boost_tail(drawn, folder):
    without = {name: value for name, value in drawn.items() if name not in BOOST_PARAMETERS}
    boosted_point = operating_point(drawn, LIGHT, folder)
    bare_point = operating_point(dict(without, ea_boost_drawn=0), LIGHT, folder)
    tail = boosted_point.nodes["tail"] / models.resistance_at(drawn["ea_boost_tail_l"], 27)
    assert 2e-6 < tail < 5e-6
    assert (boosted_point.currents["quiescent"] - bare_point.currents["quiescent"] ==
            pytest.approx(tail, rel=0.02))


@pytest.mark.parametrize("value", [math.nan, 0.0, -2.5])
def test_boost_parameter_that_is_not_a_size_fails(drawn, folder, value):
    with pytest.raises(SizingError, match="gives ea_boost_out_w = .*, which is not a size"):
        boost.boost(dict(drawn, ea_boost_out_w=value), folder=folder)


def test_garbled_boost_parameter_fails(root, tmp_path):
    path = tmp_path / "ldo_erroramp_params.spice"
    text = (root / "xschem" / "ldo_erroramp_params.spice").read_text()
    path.write_text(re.sub(r"(?m)^(\.param ea_boost_out_w = \S+)$", r"\1u", text))
    with pytest.raises(ParamError, match="not a number: '2.8u'"):
        read_params(path)


@pytest.fixture(scope="module")
def boost_bench(root, boosted, tmp_path_factory):
    deck = root / "tests" / "cases" / "erroramp_boost.spice"
    if not (root / "build" / "netlist" / "ldo_erroramp.spice").is_file():
        pytest.fail("build/netlist/ldo_erroramp.spice is missing: run make netlist first")
    return spice.run(deck, tmp_path_factory.mktemp("boost"), BOOST_FIGURES, params={"vgate": boosted["gate"]})


def test_boost_is_off_below_vref(boost_bench):
    assert boost_bench["idle_out_ua"] < 1e-3


def test_boost_threshold_against_ngspice(boosted, boost_bench):
    assert 1e3 * boosted["threshold"] == pytest.approx(boost_bench["start_mv"], rel=0.3)


def test_boost_tail_against_ngspice(boosted, boost_bench):
    assert 1e6 * boosted["tail"] == pytest.approx(boost_bench["start_tail_ua"], rel=0.05)
    assert 1e6 * boosted["full_tail"] == pytest.approx(boost_bench["full_tail_ua"], rel=0.05)


def test_boost_full_current_against_ngspice(boosted, boost_bench):
    assert 1e6 * boosted["full_keeper"] == pytest.approx(boost_bench["full_keeper_ua"], rel=0.1)
    assert 1e6 * boosted["full"] == pytest.approx(boost_bench["full_ua"], rel=0.3)


# comparison with the sign-off run

@pytest.fixture
def quiet_reference(monkeypatch):
    """The comparison's plumbing with vref quiet: the bandgap's ripple and its pnp characterisation are held in
    tests/test_bandgap_psrr.py, and here both sides of a row leave them out."""
    monkeypatch.setattr(bandgap, "pnp_curves", lambda *args, **kwargs: collections.defaultdict(lambda: None))
    monkeypatch.setattr(regulator.bandgap_psrr, "ripple", lambda *args, **kwargs: (0.0,))


def signoff_folder(tmp_path, params, folder, reorder=False):
    spec_folder = tmp_path / "spec"
    rows = ["row,where,value,unit,netlist"]
    for corner_name, temp, vdd in regulator.POINTS:
        for supply in SUPPLIES:
            rows.append(f"bg_vref,{corner_name} temp={temp:g} vdd={supply:.1f},1.2,V,schematic")
        predicted = regulator.predict(params, corner_name, temp, vdd, folder, lambda supply: 1.2)
        for bench, figures in (("dc", regulator.DC_FIGURES), ("ac", regulator.AC_FIGURES)):
            lines = []
            for name, loads in figures.items():
                values = [predicted[name] if load is None else predicted[name][LOADS.index(load)]
                          for load in loads]
                if reorder and name == "ugf_hz":
                    values = values[::-1]
                lines += [f"{name} = {value:.9g}" for value in values]
            log = spec_folder / bench / regulator.run_folder(corner_name, temp, vdd) / "run.log"
            log.parent.mkdir(parents=True, exist_ok=True)
            log.write_text("\n".join(lines) + "\n")
    (spec_folder / "values.csv").write_text("\n".join(rows) + "\n")
    return spec_folder


def test_comparison_rows_meet_their_own_predictions(draft, folder, tmp_path, quiet_reference):
    rows = regulator.comparison_rows(draft, signoff_folder(tmp_path, draft, folder), folder)
    assert len(rows) == 3 * (2 + 2 + 1 + 1 + 3 * 3 + 2 * 2)
    assert all(row.ok for row in rows)
    assert any(row.name == "pm_deg@ss -40 C 2.5 V 1000 uA" for row in rows)


def test_comparison_rows_hold_the_loads_in_bench_order(draft, folder, tmp_path, quiet_reference):
    rows = regulator.comparison_rows(draft, signoff_folder(tmp_path, draft, folder, reorder=True), folder)
    assert not all(row.ok for row in rows if row.name.startswith("ugf_hz@"))


def test_comparison_without_the_signoff_run_fails(draft, folder, tmp_path):
    with pytest.raises(SizingError, match="values are missing"):
        regulator.comparison_rows(draft, tmp_path, folder)


def test_comparison_with_a_figure_printed_once_too_few_fails(draft, folder, tmp_path):
    spec_folder = signoff_folder(tmp_path, draft, folder)
    log = spec_folder / "ac" / "tt" / "run.log"
    lines = log.read_text().splitlines()
    log.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(SizingError, match="pm_deg is printed twice, not 3 times"):
        regulator.comparison_rows(draft, spec_folder, folder)


def test_comparison_without_bandgap_rows_fails(draft, folder, tmp_path):
    spec_folder = signoff_folder(tmp_path, draft, folder)
    (spec_folder / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(SizingError, match="no bg_vref at tt, 27 C"):
        regulator.comparison_rows(draft, spec_folder, folder)


def test_comparison_without_a_run_log_fails(draft, folder, tmp_path):
    spec_folder = signoff_folder(tmp_path, draft, folder)
    (spec_folder / "dc" / "ff_temp_125_vdd_5.0" / "run.log").unlink()
    with pytest.raises(SizingError, match="no run log"):
        regulator.comparison_rows(draft, Path(spec_folder), folder)


# the compare command on a sign-off run

def compare_ldo(root, folder, tmp_path, spec_folder, pending="# none\n"):
    (tmp_path / "pending").write_text(pending)
    return main(["compare", "ldo", "--params", str(root / "tests" / "cases" / "erroramp_draft.spice"),
                 "--tables", folder, "--out", str(tmp_path / "out"), "--pending", str(tmp_path / "pending"),
                 "--spec", str(spec_folder)])


def test_compare_command_without_the_signoff_run_fails(root, folder, tmp_path, capsys):
    assert compare_ldo(root, folder, tmp_path, tmp_path / "spec") == 2
    assert "the sign-off run's values are missing" in capsys.readouterr().err
    assert not (tmp_path / "out" / "compare" / "ldo.md").exists()


@pytest.fixture
def regulator_only(draft, folder, tmp_path, monkeypatch, quiet_reference):
    monkeypatch.setattr(bandgap, "comparison_rows", lambda *args, **kwargs: [])
    monkeypatch.setattr(transient, "comparison_rows", lambda *args, **kwargs: [])
    monkeypatch.setattr(offset, "comparison_rows", lambda *args, **kwargs: [])
    monkeypatch.setattr(offset, "note", lambda *args, **kwargs: "")
    monkeypatch.setattr(offset, "predict", lambda *args, **kwargs: {})
    return signoff_folder(tmp_path, draft, folder)


@pytest.mark.parametrize("bench, figure, lines, message", [
    ("dc", "vout", ["vout = 1.8"], "figure vout is printed once, not twice"),
    ("ac", "psrr_1m_db", ["psrr_1m_db = garbled", "psrr_1m_db = 40"], "figure psrr_1m_db is not a number: 'garbled'"),
])
def test_compare_command_with_a_garbled_run_log_fails(root, folder, tmp_path, capsys, regulator_only, bench, figure,
                                                      lines, message):
    log = regulator_only / bench / "ss_temp_-40_vdd_2.5" / "run.log"
    kept = [line for line in log.read_text().splitlines() if not line.startswith(f"{figure} = ")]
    log.write_text("\n".join(kept + lines) + "\n")
    assert compare_ldo(root, folder, tmp_path, regulator_only) == 2
    assert f"{bench}/ss_temp_-40_vdd_2.5: {message}" in capsys.readouterr().err


def test_compare_command_fails_on_a_regulator_miss_unless_pending(root, folder, tmp_path, capsys, regulator_only):
    log = regulator_only / "ac" / "ff_temp_125_vdd_5.0" / "run.log"
    lines = log.read_text().splitlines()
    first = next(index for index, entry in enumerate(lines) if entry.startswith("ugf_hz = "))
    lines[first] = f"ugf_hz = {1.5 * float(lines[first].partition('= ')[2]):.9g}"
    log.write_text("\n".join(lines) + "\n")

    assert compare_ldo(root, folder, tmp_path, regulator_only) == 1
    output = capsys.readouterr().out
    assert "ldo error amplifier and top cell" in output
    assert "MISS ugf_hz@ff 125 C 5 V 10 uA: -33.3 % against 30 %" in output
    assert output.count("MISS") == 2
    assert "MISS ugf_hz@ff 125 C 5 V 10 uA" in (tmp_path / "out" / "compare" / "ldo.md").read_text()

    assert compare_ldo(root, folder, tmp_path, regulator_only, "predict:ldo:ugf_hz  not yet predicted\n") == 0
    assert "open ugf_hz@ff 125 C 5 V 10 uA" in capsys.readouterr().out


def test_compare_command_keeps_a_pending_key_that_the_bandgap_still_misses(root, folder, tmp_path, capsys,
                                                                           regulator_only, monkeypatch):
    unpredicted = Row("psrr_1k_db@tt 27 C 2.5 V", "", math.nan, 57.1, 0.3)
    monkeypatch.setattr(bandgap, "comparison_rows", lambda *args, **kwargs: [unpredicted])
    assert compare_ldo(root, folder, tmp_path, regulator_only, "predict:ldo:psrr_1k_db  not yet predicted\n") == 0
    output = capsys.readouterr().out
    assert "open psrr_1k_db@tt 27 C 2.5 V: not predicted" in output
    assert "must leave signoff/pending" not in output
