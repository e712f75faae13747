import math

import scipy.optimize

from . import bandgap, ldo
from .lna import SizingError
from .models import CORNERS, FINGER_WIDTH, cached_slab, corner, load_tables, mim_capacitance, resistance_at
from .operating_point import BOOST_PARAMETERS, REFERENCE, SUPPLIES, TEMPS, TYPICAL_SUPPLY, settle, sizes

BOOST_WHOLE = ("ea_boost_fb_fingers", "ea_boost_ref_fingers")
# The boost is taken to start where MBOOSTOUT sources 1 uA, a fiftieth of the driver's current at 1 mA,
# because the keeper makes the onset a knee rather than a step.
BOOST_START = 1e-6
BOOST_LOAD = 1e-3
OFFSET_SIGMAS = 3.0


def boost_sizes(params):
    missing = [name for name in BOOST_PARAMETERS if name not in params]
    if missing:
        raise SizingError(f"the include has no {', '.join(missing)}")
    values = {}
    for name in BOOST_PARAMETERS:
        try:
            values[name] = float(params[name])
        except (TypeError, ValueError):
            raise SizingError(f"the include gives {name} a value that is not a number: {params[name]!r}") from None
        if not (math.isfinite(values[name]) and values[name] > 0):
            raise SizingError(f"the include gives {name} = {values[name]:g}, which is not a size")
        if name in BOOST_WHOLE and values[name] != int(values[name]):
            raise SizingError(f"the include gives {name} = {values[name]:g}, which is not a whole number of fingers")
    return values


def _root(function, low, high, what):
    try:
        return scipy.optimize.brentq(function, low, high, xtol=1e-7)
    except ValueError:
        raise SizingError(f"no {what} between {low:.3g} and {high:.3g} V") from None


def _converge(update, start, what, where):
    value = start
    for _ in range(60):
        new = update(value)
        if abs(new - value) < 1e-7:
            return new
        value = settle(value, new)
    raise SizingError(f"the {what} did not converge {where}")


def boost(params, corner_name="tt", temp=27, supply=TYPICAL_SUPPLY, folder="build/tables", reference=REFERENCE,
          load=BOOST_LOAD, mismatch=bandgap.NMOS_MISMATCH):
    """The boost's threshold, tail current, full current and lead time constant at one point, with the checks
    that miss.

    The threshold is the feedback above Vref at which MBOOSTOUT sources BOOST_START, followed back from the
    out mirror through the keeper, the switch and the clamp to the pair. In weak inversion it is
    n kT/q ln(N_ref/N_fb x I_fb/I_ref), the pair's finger ratio and the imbalance that feeds the clamp
    the keeper's share; the tables carry it into the moderate inversion where the pair sits. The full current
    is the whole tail in the clamp, copied into the switch, less the keeper, and copied by the out mirror
    into the pass gate while the gate is still at its voltage for the given load, against that load over K.
    The offset is the pair's threshold mismatch from bandgap.NMOS_MISMATCH, the kit's figure, since the
    tables and params.py give none."""
    size = sizes(params)
    boost_size = boost_sizes(params)
    process, passive = corner(corner_name)
    nmos, pmos = load_tables(process, folder)
    vin, vref = supply, reference
    where = f"at {corner_name}, {temp:g} C, {supply:g} V"

    def slab(table, name):
        return cached_slab(table, temp, boost_size[name])

    pair, clamp, switch = (slab(nmos, name) for name in ("ea_boost_pair_l", "ea_boost_clamp_l", "ea_boost_switch_l"))
    mirror, keeper, out = (slab(pmos, name) for name in ("ea_boost_mirror_l", "ea_boost_load_l", "ea_boost_out_l"))
    driver = cached_slab(pmos, temp, size["pass_l"])
    # The tables hold 5 um fingers and are scaled by width. The 1 um clamp sits about 40 mV above that in
    # ngspice, so the full current comes out about 15 % under ngspice's at tt.
    clamp_scale = boost_size["ea_boost_clamp_w"] / clamp.width
    keeper_scale = boost_size["ea_boost_load_w"] / keeper.width
    diode_scale = boost_size["ea_boost_outdiode_w"] / out.width
    out_scale = boost_size["ea_boost_out_w"] / out.width
    fb_fingers, ref_fingers = boost_size["ea_boost_fb_fingers"], boost_size["ea_boost_ref_fingers"]
    tail_resistance = resistance_at(boost_size["ea_boost_tail_l"], temp, level=passive)

    # pass gate at the given load, held by MDRIVER
    ratio = size["pass_fingers"] / size["ea_driver_fingers"]
    i_driver = load / ratio
    driver_scale = size["ea_driver_fingers"] * size["pass_w_finger"] / driver.width
    gate = vin - driver.gate(i_driver / driver_scale)

    def branch(bo):
        """The switch, the keeper and the out devices at the bg where the switch sinks what the others give."""
        def excess(bg):
            return (switch.current(bo, bg) - keeper_scale * keeper.current(vin, vin - bg) -
                    diode_scale * out.current(vin - bg, vin - bg))
        bg = _root(excess, switch.vds[0], vin - keeper.vds[0], "balance of the switch against the keeper")
        return {"bg": bg, "switch": switch.current(bo, bg), "keeper": keeper_scale * keeper.current(vin, vin - bg),
                "out": out_scale * out.current(vin - bg, vin - gate)}

    def mirrored(i_fb, bo):
        """MBOOSTMIRROR's copy of the current in MBOOSTDIODE, and the diode's drain."""
        vsg = mirror.gate(i_fb)
        return mirror.current(vsg, vin - bo), vin - vsg

    # start: the out mirror back through the keeper and the switch to the clamp
    vsg_out = out.gate(BOOST_START / out_scale, vin - gate)
    bg = vin - vsg_out
    i_keeper = keeper_scale * keeper.current(vin, vin - bg)
    bo = switch.gate(i_keeper + diode_scale * out.current(vsg_out, vsg_out), bg)
    i_clamp = clamp_scale * clamp.current(bo, bo)

    # the pair at the start: MBOOSTREF takes the tail less the clamp's share, halved, and MBOOSTFB the rest
    def start_tail(bt):
        i_tail = bt / tail_resistance
        if not i_tail > i_clamp:
            raise SizingError(f"the boost's tail carries {i_tail:.3g} A, no more than the clamp's {i_clamp:.3g} A, "
                              f"at {where}")
        return vref - pair.gate((i_tail - i_clamp) / 2 / ref_fingers, bo - bt, bt)

    bt = _converge(start_tail, vref / 3, "tail of the boost pair at the start", where)
    i_ref = (bt / tail_resistance - i_clamp) / 2
    i_fb = bt / tail_resistance - i_ref
    _, bd = mirrored(i_fb, bo)
    threshold = bt + pair.gate(i_fb / fb_fingers, bd - bt, bt) - vref
    start_fb = vref + threshold

    # full: the whole tail in MBOOSTFB at the start's feedback, MBOOSTREF off, and the clamp at the mirror's copy
    def full_tail(bt):
        i_tail = bt / tail_resistance
        _, drain = mirrored(i_tail, bo)
        return start_fb - pair.gate(i_tail / fb_fingers, drain - bt, bt)

    i_full_tail = _converge(full_tail, bt, "tail of the boost pair when full", where) / tail_resistance
    full_bo = _converge(lambda level: clamp.gate(mirrored(i_full_tail, level)[0] / clamp_scale), bo,
                        "clamp of the boost when full", where)
    full = branch(full_bo)

    top = ldo.TOP_UNITS * resistance_at(size["divider_top_l"], temp, ldo.DIVIDER_WIDTH, passive)
    bottom = ldo.BOTTOM_UNITS * resistance_at(size["divider_bottom_l"], temp, ldo.DIVIDER_WIDTH, passive)
    gain = (top + bottom) / bottom
    lead_tau = (resistance_at(boost_size["ea_boost_lead_l"], temp, level=passive) *
                mim_capacitance(boost_size["ea_boost_lead_side"], level=passive))
    pair_width = boost_size["ea_boost_pair_l"] * FINGER_WIDTH
    offset = OFFSET_SIGMAS * mismatch * math.sqrt(1 / (fb_fingers * pair_width) + 1 / (ref_fingers * pair_width))

    figures = {"threshold": threshold, "threshold_vout": gain * threshold, "tail": i_fb + i_ref,
               "clamp": i_clamp, "keeper": i_keeper, "full_tail": i_full_tail, "full": full["out"],
               "full_keeper": full["keeper"], "driver": i_driver, "gate": gate, "lead_tau": lead_tau,
               "offset": offset}
    for name, value in figures.items():
        if not math.isfinite(value):
            raise SizingError(f"the boost's {name} is not a number {where}")
    misses = []
    if threshold < offset:
        misses.append(f"the boost's threshold is {1e3 * threshold:.3g} mV at fb {where}, "
                      f"{1e3 * (offset - threshold):.2g} mV under the pair's 3-sigma offset of {1e3 * offset:.3g} mV")
    if full["out"] <= i_driver:
        misses.append(f"the boost's full current is {1e6 * full['out']:.3g} uA {where}, "
                      f"{1e6 * (i_driver - full['out']):.2g} uA under the driver's {1e6 * i_driver:.3g} uA "
                      f"at {1e3 * load:g} mA")
    figures["misses"] = misses
    return figures


def boost_points():
    return [(name, temp, supply) for name in CORNERS for temp in TEMPS for supply in SUPPLIES]


def boost_worst(params, folder="build/tables"):
    """The boost at every corner, temperature and supply, with the least threshold margin and the least
    full-current margin; the margins are taken as ratios, threshold over offset and full over driver."""
    results = [(point, boost(params, *point, folder=folder)) for point in boost_points()]
    threshold = min(results, key=lambda result: result[1]["threshold"] / result[1]["offset"])
    full = min(results, key=lambda result: result[1]["full"] / result[1]["driver"])
    return {"threshold": threshold, "full": full}
