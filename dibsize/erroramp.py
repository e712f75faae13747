import math

import numpy as np

from . import bandgap, ldo, lookup
from .lna import SizingError
from .models import FINGER_WIDTH, NMOS, PMOS, cached_slab, mim_capacitance
from .operating_point import BOOST_FLAG, ERROR_AMPLIFIER_PARAMETERS, TYPICAL_SUPPLY, Point, operating_point
from .window import Specification

BIAS_STEP = 50.0
LEVEL_STEP = 5.0


def _fingers(table, length, current, gm_id, vds, vsb=0.0):
    """Whole fingers that carry current at a gm/ID, at tt and 27 C."""
    density = table.at_gm_id(gm_id, temp=27, l=length, vds=vds, vsb=vsb)["id_w"]
    return max(1, round(current / (density * table.device.width)))


def _side(capacitance):
    """The least whole side in um of one cap_mim_m3_1 square of at least this capacitance."""
    side = 1
    while mim_capacitance(side) < capacitance:
        side += 1
    return side


def equations(spec=Specification(), stage=None, folder="build/tables"):
    """Every size of the error amplifier, bias generator and pass driver. stage holds the output stage's
    sizes (pass device, divider, output capacitor), which set the mirror ratio and the least pass current."""
    stage = stage or {}
    needed = ("pass_w_finger", "pass_l", "pass_fingers", "divider_top_l", "divider_bottom_l", "cout_w", "cout_l",
              "cout_columns", "cout_rows")
    missing = [name for name in needed if name not in stage]
    if missing:
        raise SizingError(f"the error amplifier is sized after the output stage, and {', '.join(missing)} "
                          f"is not sized")
    nmos = lookup.load(NMOS, "tt", folder)
    pmos = lookup.load(PMOS, "tt", folder)
    longest = max(nmos.device.lengths)

    # bias generator: Vref across res_high_po sets the bias current, copied by PMOS mirrors
    bias_length = bandgap.resistor_length(spec.reference / spec.bias_current, step=BIAS_STEP)
    bias = spec.reference / bandgap.resistance(bias_length)
    params = {
        "ea_bias_l": bias_length, "ea_bias_mirror_l": longest,
        "ea_bias_fingers": _fingers(pmos, longest, bias, spec.bias_gm_id, vds=2.0),
        "ea_bias_cap_side": _side(spec.bias_capacitance), "ea_ota_l": spec.ota_length, "ea_unit_l": longest,
        "ea_diode_fingers": _fingers(nmos, longest, bias, spec.sink_gm_id, vds=0.9),
        "ea_casbias_w": spec.casbias_width, "ea_casbias_l": longest,
    }

    # The start-up MSTARTREF, gate on vref and source on r, conducts only while r lies a threshold under vref,
    # that is while the generator rests at zero current, and MSTARTDIODE and MSTARTCOPY mirror its current into
    # nbf, the bias OTA's tail. That current stays under (vref - VGS) / R in RBIAS whatever the size. The least
    # width keeps r, which swings by up to 1.9 V on a supply step, from pulling vref through the gate-source
    # capacitance, and the longest length leaks least once r reaches vref.
    params.update({"ea_start_l": longest, "ea_start_w": spec.start_width})
    diode = params["ea_diode_fingers"]

    # stage one: the tail feeds the pair, and the extra sinks lift the cascodes' current above the pair's; the
    # pair's area is set by its offset
    params["ea_tail_fingers"] = max(1, round(diode * spec.pair_current / bias))
    area = 2 * (bandgap.NMOS_MISMATCH / spec.pair_offset) ** 2
    params.update({"ea_pair_l": spec.pair_length,
                   "ea_pair_fingers": 2 * math.ceil(area / spec.pair_length / FINGER_WIDTH / 2)})
    params["ea_extra_fingers"] = round(diode * (spec.cascode_current - spec.pair_current / 2) / bias)
    params.update({
        "ea_cascode_l": spec.cascode_length,
        "ea_cascode_fingers": _fingers(nmos, spec.cascode_length, spec.cascode_current, spec.cascode_gm_id,
                                       vds=1.5, vsb=0.7),
        "ea_load_l": spec.load_length,
        "ea_load_fingers": _fingers(pmos, spec.load_length, spec.cascode_current, spec.load_gm_id, vds=0.3),
        "ea_load_cascode_l": spec.load_cascode_length,
    })
    params["ea_load_cascode_fingers"] = params["ea_load_fingers"]
    # the gate bias of the load's cascodes: a copy of the bias current in a diode above a resistor
    params["ea_load_bias_fingers"] = _fingers(pmos, spec.load_length, bias, spec.load_bias_gm_id, vds=1.1)
    params["ea_load_bias_l"] = bandgap.resistor_length(spec.load_cascode_drop / bias, step=LEVEL_STEP)

    # pass driver: a mirror of ratio K into the pass device, and stage two sized at the least load
    driver = max(1, round(stage["pass_fingers"] / spec.mirror_ratio))
    ratio = stage["pass_fingers"] / driver
    divider = ldo.Specification().output / (
        ldo.TOP_UNITS * bandgap.resistance(stage["divider_top_l"], ldo.DIVIDER_WIDTH) +
        ldo.BOTTOM_UNITS * bandgap.resistance(stage["divider_bottom_l"], ldo.DIVIDER_WIDTH))
    mirrored = (spec.light_load + divider) / ratio
    params.update({
        "ea_stage_l": spec.stage_length,
        "ea_stage_fingers": _fingers(pmos, spec.stage_length, mirrored + spec.bleed_current, spec.stage_gm_id,
                                     vds=2.5),
        "ea_mirror_l": spec.mirror_length,
        "ea_mirror_fingers": _fingers(nmos, spec.mirror_length, mirrored, spec.mirror_gm_id, vds=0.8),
        "ea_bleed_fingers": round(diode * spec.bleed_current / bias), "ea_driver_fingers": driver,
    })

    # Cc from the Miller estimate of the unity-gain frequency, beta gm1 / (2 pi Cc), in whole squares. With Cc
    # at the cascode source the crossover is set by Cc G / (C_A Cout) and lies higher; the window holds it.
    pair = nmos.curve(temp=27, l=spec.pair_length, vds=0.3, vsb=0.4)
    density = spec.pair_current / 2 / (params["ea_pair_fingers"] * FINGER_WIDTH)
    gm_id = float(np.interp(math.log(density), np.log(pair["id_w"]), pair["gm_id"]))
    beta = ldo.BOTTOM_UNITS / (ldo.TOP_UNITS + ldo.BOTTOM_UNITS)
    compensation = beta * gm_id * spec.pair_current / 2 / (2 * math.pi * spec.miller_unity_gain)
    params.update({"ea_comp_side": spec.comp_side,
                   "ea_comp_units": max(1, round(compensation / mim_capacitance(spec.comp_side)))})

    # Adaptive bias: a replica of the pass device adds replica_gain times the bias current to the tail's mirror
    # input at the heaviest load. Its source resistor takes most of the pass gate's overdrive, which keeps the
    # replica small (little load on the pass gate) and makes its current follow the gate nearly linearly. The
    # load cascodes' level follows by level_share.
    replica = spec.replica_gain * bias
    params.update({"ea_replica_l": spec.replica_length, "ea_replica_fingers": spec.replica_fingers,
                   "ea_replica_source_l": 1000.0, "ea_level_fingers": max(1, round(diode * spec.level_share))})
    heavy = Point("tt", 27, TYPICAL_SUPPLY, spec.damping_load)
    operating = operating_point(dict(stage, **params, **{BOOST_FLAG: 0}, ea_nodea_side=spec.nodea_side,
                                     ea_nodea_units=1), heavy, folder, spec.reference)
    finger = cached_slab(pmos, 27, spec.replica_length)
    scale = spec.replica_fingers * stage["pass_w_finger"] / finger.width
    overdrive = TYPICAL_SUPPLY - operating.nodes["gate"] - finger.gate(replica / scale, TYPICAL_SUPPLY -
                                                                       operating.nodes["nb"])
    if overdrive <= 0:
        raise SizingError(f"a replica of {spec.replica_fingers} fingers at L = {spec.replica_length:g} um needs more "
                          f"than the pass gate's drive for {replica * 1e6:.3g} uA at {heavy}")
    params["ea_replica_source_l"] = bandgap.resistor_length(overdrive / replica, step=LEVEL_STEP)

    # C_A from the local loop's two-pole estimate: a crossing at Cc G / (C_A Cout), with G the transconductance
    # from node A to vout, against the cascode source's pole gm_cascode / (Cc + C_k) gives a damping factor
    # of half the square root of their ratio. With a bias that follows the load the least damped load is not
    # known beforehand, so C_A is taken for the lightest and the heaviest load and the larger kept.
    params.update({"ea_nodea_side": spec.nodea_side, "ea_nodea_units": 1})
    node_a = max(_node_a_capacitance(dict(stage, **params), spec, load, folder)
                 for load in (spec.light_load, spec.damping_load))
    params["ea_nodea_units"] = max(1, math.ceil(node_a / mim_capacitance(spec.nodea_side) - 1e-9))
    return {name: params[name] for name in ERROR_AMPLIFIER_PARAMETERS}



def _node_a_capacitance(params, spec, load, folder):
    operating = operating_point(dict(params, **{BOOST_FLAG: 0}), Point("tt", 27, TYPICAL_SUPPLY, load), folder,
                                spec.reference)
    states = {item.name: item.state() for item in operating.transistors}
    capacitance = {(first, second): value for first, second, value in operating.capacitors}
    cc, cout = capacitance[("sense", "k")], capacitance[("vout", "vss")]
    node_k = states["MCASCODEA"]["cgs"] + states["MPAIRREF"]["cdd"] + states.get("MEXTRAA", {"cdd": 0.0})["cdd"]
    through = states["MSTAGETWO"]["gm"] * states["MPASS"]["gm"] / states["MDRIVER"]["gm"]
    cascode = states["MCASCODEA"]["gm"] + states["MCASCODEA"]["gmb"]
    return 4 * spec.nodea_damping ** 2 * cc * (cc + node_k) * through / (cascode * cout)
