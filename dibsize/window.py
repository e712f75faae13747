import math
from dataclasses import dataclass

from .lna import SizingError
from .models import CORNERS
from .loop import predict_point
from .operating_point import LOADS, SUPPLIES, TEMPS, TYPICAL_SUPPLY, Point


@dataclass(frozen=True)
class Specification:
    reference: float = 1.2
    bias_current: float = 0.5e-6
    bias_gm_id: float = 9.0
    sink_gm_id: float = 16.0
    bias_capacitance: float = 0.8e-12
    ota_length: float = 4.0
    start_width: float = 0.42
    casbias_width: float = 0.42
    pair_current: float = 1.5e-6
    pair_length: float = 2.0
    pair_offset: float = 1.3e-3
    cascode_current: float = 2.2e-6
    cascode_length: float = 4.0
    cascode_gm_id: float = 20.0
    load_length: float = 8.0
    load_gm_id: float = 13.2
    load_bias_gm_id: float = 12.1
    load_cascode_length: float = 1.0
    load_cascode_drop: float = 0.278
    miller_unity_gain: float = 100e3
    comp_side: float = 25.0
    nodea_side: float = 30.0
    nodea_damping: float = 0.6
    damping_load: float = 1e-3
    replica_length: float = 1.5
    replica_fingers: int = 5
    replica_gain: float = 1.75
    level_share: float = 0.5
    stage_length: float = 2.0
    stage_gm_id: float = 14.8
    mirror_length: float = 2.0
    mirror_gm_id: float = 10.0
    bleed_current: float = 0.5e-6
    mirror_ratio: float = 20.0
    light_load: float = 10e-6

    # the window: the binding and project rows that the loop model predicts, the layout's guard bands on phase
    # margin, quiescent current and PSRR, and the error amplifier's share of the 9 mV budget of sigma(vout) beside
    # the bandgap's 7 mV
    vout_low: float = 1.746
    vout_high: float = 1.854
    line_mv_per_v: float = 5.0
    load_mv_per_ma: float = 2.0
    phase_margin: float = 50.0
    iq_ua: float = 45.0
    psrr_1k_db: float = 45.0
    amplifier_sigma_mv: float = math.sqrt(9.0 ** 2 - 7.0 ** 2)
    # load regulation in each mismatch sample (row load_regulation_mc), held at the typical point's figure plus
    # three times its predicted sigma
    load_mc_mv_per_ma: float = 2.0
    load_mc_sigmas: float = 3.0
    damping: float = 0.5
    fault_margin: float = 40.0
    common_mode_margin: float = 0.1
    saturation_margin: float = 0.05


# the window of the loop over the sign-off corners, and the headroom at the least supply

WINDOW_CORNERS = tuple(CORNERS)
SATURATED = {"MPAIRREF": "the input pair's headroom", "MPAIRFB": "the input pair's headroom",
             "MCASCODEA": "the headroom of node A", "MCASCODEDIODE": "the cascodes' headroom",
             "MCASCODELOADA": "the headroom of node A", "MCASCODELOADD": "the cascodes' headroom",
             "MLOADA": "the load's headroom", "MLOADDIODE": "the load's headroom"}


def headroom(operating, spec=Specification()):
    """Each device's drain voltage past saturation against its limit: the tail's margin is the input pair's
    common-mode margin (vref less the pair's VGS with body effect less the tail's saturation voltage), and
    MCASCODEA's is the headroom of node A above the cascode source."""
    states = {item.name: (item, item.state()) for item in operating.transistors}
    margins = [("the input pair's common-mode margin", "MTAIL", spec.common_mode_margin)]
    margins += [(label, name, spec.saturation_margin) for name, label in SATURATED.items()]
    result = []
    for label, name, limit in margins:
        item, state = states[name]
        result.append((label, name, item.vds - state["vdsat"], limit))
    return result


def check_headroom(operating, spec=Specification()):
    margins = headroom(operating, spec)
    for _, name, margin, _ in margins:
        if not math.isfinite(margin):
            raise SizingError(f"the headroom of {name} is not a number at {operating.point}")
    label, name, margin, limit = min(margins, key=lambda entry: entry[2] - entry[3])
    if margin < limit:
        raise SizingError(f"{label}: {name} is {1e3 * margin:.0f} mV past saturation at {operating.point}, under "
                          f"the {1e3 * limit:.0f} mV of the specification")


def window_points():
    return [Point(name, temp, supply, load) for name in WINDOW_CORNERS for temp in TEMPS for supply in SUPPLIES
            for load in LOADS]


def survey(params, spec=Specification(), folder="build/tables"):
    """The loop figures at every point of the window, with the headroom held at the least supply."""
    results = []
    for point in window_points():
        figures, operating = predict_point(params, point, folder, spec.reference)
        if point.supply == min(SUPPLIES):
            check_headroom(operating, spec)
        results.append((point, figures))
    return results


def fault_margin(params, spec=Specification(), folder="build/tables"):
    """The least phase margin over the loads at the typical point with Cc cut to a quarter, where the
    compensation fault must fail the phase_margin_typical row."""
    margins = [(predict_point(params, Point("tt", 27, TYPICAL_SUPPLY, load), folder, spec.reference,
                              compensation=0.25)[0]["pm_deg"], load) for load in LOADS]
    margin, load = min(margins)
    if not margin <= spec.fault_margin:
        raise SizingError(f"with Cc cut to a quarter the phase margin at the typical point is {margin:.3g} degrees "
                          f"at {load * 1e6:g} uA and more at the other loads, above {spec.fault_margin:g} degrees, "
                          f"so the compensation fault would not fail with margin")
    return Point("tt", 27, TYPICAL_SUPPLY, load), margin
