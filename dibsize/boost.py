import math
from dataclasses import dataclass

import scipy.optimize

from . import bandgap, ldo, lookup
from .lna import SizingError
from .models import (CORNERS, FINGER_WIDTH, NMOS, PMOS, cached_slab, corner, load_tables, mim_capacitance,
                     poly_capacitance, resistance_at)
from .operating_point import BOOST_PARAMETERS, REFERENCE, SUPPLIES, TEMPS, TYPICAL_SUPPLY, settle, sizes

BOOST_WHOLE = ("ea_boost_fb_fingers", "ea_boost_ref_fingers")
# The boost is taken to start where MBOOSTOUT sources 1 uA, a fiftieth of the driver's current at 1 mA,
# because the keeper makes the onset a knee rather than a step.
BOOST_START = 1e-6
BOOST_LOAD = 1e-3
OFFSET_SIGMAS = 3.0

# the kit's least width of a g5v0d10v5 device, and the width of MBOOSTDIODE and MBOOSTMIRROR as drawn
LEAST_WIDTH = 0.42
MIRROR_WIDTH = 5.0


@dataclass(frozen=True)
class Specification:
    pair_length: float = 1.0
    pair_offset: float = 10.5e-3
    most_ratio: int = 2
    threshold_margin: float = 1.3
    rest_sigmas: float = 4.0
    tail_current: float = 2.25e-6
    tail_step: float = 10.0
    switch_length: float = 1.0
    out_length: float = 1.0
    out_ratio: float = 2.5
    mirror_length: float = 3.0
    clamp_length: float = 4.0
    # A keeper of 0.42 um let the boost and the loop settle into a limit cycle of 80 mV at 10 uA at fs, -40 C and
    # 5.0 V in the step bench, where the keeper of 1 um settles, so the keeper is no narrower.
    keeper_width: float = 1.0
    width_step: float = 0.05
    full_margin: float = 1.05
    switch_headroom: float = 0.3
    lead_time: float = 0.75e-6
    lead_coupling: float = 0.95
    lead_step: float = 50.0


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


def divider_gain(size, temp, passive):
    top = ldo.TOP_UNITS * resistance_at(size["divider_top_l"], temp, ldo.DIVIDER_WIDTH, passive)
    bottom = ldo.BOTTOM_UNITS * resistance_at(size["divider_bottom_l"], temp, ldo.DIVIDER_WIDTH, passive)
    return (top + bottom) / bottom


def pair_offset(length, fb_fingers, ref_fingers, mismatch=bandgap.NMOS_MISMATCH):
    """The boost pair's 3-sigma threshold mismatch, from the kit's figure over the root of each side's area."""
    area = length * FINGER_WIDTH
    return OFFSET_SIGMAS * mismatch * math.sqrt(1 / (fb_fingers * area) + 1 / (ref_fingers * area))


def mirror_offset(length, mirror_gm_id, pair_gm_id, mismatch=bandgap.PMOS_MISMATCH):
    """The PMOS mirror's 3-sigma threshold mismatch referred to fb: its error in the copy of MBOOSTFB's current,
    gm/ID times the difference of the two thresholds, is made up by the pair at MBOOSTFB's gm/ID."""
    return OFFSET_SIGMAS * mismatch * math.sqrt(2 / (MIRROR_WIDTH * length)) * mirror_gm_id / pair_gm_id


class Comparator:
    """The boost's devices at one corner, temperature and supply, with the pass gate held by MDRIVER at a load."""

    def __init__(self, params, corner_name, temp, supply, folder, reference, load):
        self.size = size = sizes(params)
        self.boost_size = boost_size = boost_sizes(params)
        process, self.passive = corner(corner_name)
        nmos, pmos = load_tables(process, folder)
        self.temp, self.vin, self.vref, self.load = temp, supply, reference, load
        self.where = f"at {corner_name}, {temp:g} C, {supply:g} V"

        def slab(table, name):
            return cached_slab(table, temp, boost_size[name])

        self.pair, self.clamp, self.switch = (slab(nmos, name) for name in (
            "ea_boost_pair_l", "ea_boost_clamp_l", "ea_boost_switch_l"))
        self.mirror, self.keeper, self.out = (slab(pmos, name) for name in (
            "ea_boost_mirror_l", "ea_boost_load_l", "ea_boost_out_l"))
        driver = cached_slab(pmos, temp, size["pass_l"])
        # The tables hold 5 um fingers and are scaled by width. A narrow clamp sits some tens of millivolts above
        # that in ngspice, so the full current comes out under ngspice's at tt, by 5 % with the equations' sizes.
        self.clamp_scale = boost_size["ea_boost_clamp_w"] / self.clamp.width
        self.keeper_scale = boost_size["ea_boost_load_w"] / self.keeper.width
        self.diode_scale = boost_size["ea_boost_outdiode_w"] / self.out.width
        self.out_scale = boost_size["ea_boost_out_w"] / self.out.width
        self.fb_fingers, self.ref_fingers = boost_size["ea_boost_fb_fingers"], boost_size["ea_boost_ref_fingers"]
        self.tail_resistance = resistance_at(boost_size["ea_boost_tail_l"], temp, level=self.passive)

        # pass gate at the given load, held by MDRIVER
        ratio = size["pass_fingers"] / size["ea_driver_fingers"]
        self.driver = load / ratio
        driver_scale = size["ea_driver_fingers"] * size["pass_w_finger"] / driver.width
        self.gate = supply - driver.gate(self.driver / driver_scale)

    def branch(self, bo):
        """The switch, the keeper and the out devices at the bg where the switch sinks what the others give. A
        switch that still sinks more with bg at the tables' least vds pulls bg that far down or further, and the
        out device's current there is a floor."""
        vin, switch, keeper, out = self.vin, self.switch, self.keeper, self.out

        def excess(bg):
            return (switch.current(bo, bg) - self.keeper_scale * keeper.current(vin, vin - bg) -
                    self.diode_scale * out.current(vin - bg, vin - bg))

        low, high = switch.vds[0], vin - keeper.vds[0]
        if excess(low) > 0:
            bg = low
        else:
            bg = _root(excess, low, high, "balance of the switch against the keeper")
        return {"bg": bg, "switch": switch.current(bo, bg),
                "keeper": self.keeper_scale * keeper.current(vin, vin - bg),
                "out": self.out_scale * out.current(vin - bg, vin - self.gate)}

    def mirrored(self, i_fb, bo):
        """MBOOSTMIRROR's copy of the current in MBOOSTDIODE, and the diode's drain."""
        vsg = self.mirror.gate(i_fb)
        return self.mirror.current(vsg, self.vin - bo), self.vin - vsg

    def start(self):
        """The pair where MBOOSTOUT sources BOOST_START, followed back from the out mirror through the keeper,
        the switch and the clamp."""
        vin, vref, pair, out = self.vin, self.vref, self.pair, self.out
        vsg_out = out.gate(BOOST_START / self.out_scale, vin - self.gate)
        bg = vin - vsg_out
        i_keeper = self.keeper_scale * self.keeper.current(vin, vin - bg)
        bo = self.switch.gate(i_keeper + self.diode_scale * out.current(vsg_out, vsg_out), bg)
        i_clamp = self.clamp_scale * self.clamp.current(bo, bo)

        # MBOOSTREF takes the tail less the clamp's share, halved, and MBOOSTFB the rest
        def tail(bt):
            i_tail = bt / self.tail_resistance
            if not i_tail > i_clamp:
                raise SizingError(f"the boost's tail carries {i_tail:.3g} A, no more than the clamp's "
                                  f"{i_clamp:.3g} A, {self.where}")
            return vref - pair.gate((i_tail - i_clamp) / 2 / self.ref_fingers, bo - bt, bt)

        bt = _converge(tail, vref / 3, "tail of the boost pair at the start", self.where)
        i_ref = (bt / self.tail_resistance - i_clamp) / 2
        i_fb = bt / self.tail_resistance - i_ref
        _, bd = self.mirrored(i_fb, bo)
        vgs = pair.gate(i_fb / self.fb_fingers, bd - bt, bt)
        threshold = bt + vgs - vref
        fb_state, mirror_state = pair.point(vgs, bd - bt, bt), self.mirror.point(vin - bd, vin - bd)
        return {"threshold": threshold, "tail": i_fb + i_ref, "clamp": i_clamp, "keeper": i_keeper, "bo": bo,
                "bt": bt, "pair_gm_id": fb_state["gm"] / fb_state["id"],
                "mirror_gm_id": mirror_state["gm"] / mirror_state["id"]}

    def offsets(self, start, mismatch=bandgap.NMOS_MISMATCH, mirror_mismatch=bandgap.PMOS_MISMATCH):
        """The pair's and the mirror's 3-sigma offsets at fb, at the start's gm/ID."""
        return (pair_offset(self.boost_size["ea_boost_pair_l"], self.fb_fingers, self.ref_fingers, mismatch),
                mirror_offset(self.boost_size["ea_boost_mirror_l"], start["mirror_gm_id"], start["pair_gm_id"],
                              mirror_mismatch))

    def full_tail(self, start):
        """The whole tail in MBOOSTFB at the start's feedback, with MBOOSTREF off."""
        fb = self.vref + start["threshold"]

        def tail(bt):
            i_tail = bt / self.tail_resistance
            drain = self.vin - self.mirror.gate(i_tail)
            return fb - self.pair.gate(i_tail / self.fb_fingers, drain - bt, bt)

        return _converge(tail, start["bt"], "tail of the boost pair when full", self.where) / self.tail_resistance

    def full(self, start):
        """The clamp at the mirror's copy of the full tail, and the switch, keeper and out devices at its bo."""
        i_tail = self.full_tail(start)
        bo = _converge(lambda level: self.clamp.gate(self.mirrored(i_tail, level)[0] / self.clamp_scale),
                       start["bo"], "clamp of the boost when full", self.where)
        return dict(self.branch(bo), tail=i_tail)

    def clamp_width(self, target, start):
        """The width of MBOOSTCLAMP at which MBOOSTOUT sources target when full: the out device's gate for the
        target, the keeper at that bg, the switch's gate for both, and the clamp that the mirror's copy of the
        full tail holds at that gate."""
        vin, out = self.vin, self.out
        try:
            vsg_out = out.gate(target / self.out_scale, vin - self.gate)
        except SizingError:
            raise SizingError(f"MBOOSTOUT cannot source {1e6 * target:.3g} uA into the pass gate {self.where}") \
                from None
        bg = vin - vsg_out
        if bg < self.switch.vds[0]:
            raise SizingError(f"MBOOSTOUT sources {1e6 * target:.3g} uA only with bg under the tables' grid "
                              f"{self.where}")
        sunk = (self.keeper_scale * self.keeper.current(vin, vin - bg) +
                self.diode_scale * out.current(vsg_out, vsg_out))
        bo = self.switch.gate(sunk, bg)
        copy, _ = self.mirrored(self.full_tail(start), bo)
        return self.clamp.width * copy / self.clamp.current(bo, bo)


def boost(params, corner_name="tt", temp=27, supply=TYPICAL_SUPPLY, folder="build/tables", reference=REFERENCE,
          load=BOOST_LOAD, mismatch=bandgap.NMOS_MISMATCH, mirror_mismatch=bandgap.PMOS_MISMATCH):
    """The boost's threshold, tail current, full current and lead time constant at one point, with the checks
    that miss.

    The threshold is the feedback above Vref at which MBOOSTOUT sources BOOST_START, followed back from the
    out mirror through the keeper, the switch and the clamp to the pair. In weak inversion it is
    n kT/q ln(N_ref/N_fb x I_fb/I_ref), the pair's finger ratio and the imbalance that feeds the clamp
    the keeper's share; the tables carry it into the moderate inversion where the pair sits. The full current
    is the whole tail in the clamp, copied into the switch, less the keeper, and copied by the out mirror
    into the pass gate while the gate is still at its voltage for the given load, against that load over K.
    The offset is the comparator's: the pair's threshold mismatch and the PMOS mirror's referred to fb, from
    the kit's figures in bandgap.py, since the tables and params.py give none."""
    chain = Comparator(params, corner_name, temp, supply, folder, reference, load)
    start = chain.start()
    full = chain.full(start)
    size, boost_size, passive, where = chain.size, chain.boost_size, chain.passive, chain.where

    threshold = start["threshold"]
    lead_tau = (resistance_at(boost_size["ea_boost_lead_l"], temp, level=passive) *
                mim_capacitance(boost_size["ea_boost_lead_side"], level=passive))
    pair, mirror = chain.offsets(start, mismatch, mirror_mismatch)
    offset = math.hypot(pair, mirror)
    figures = {"threshold": threshold, "threshold_vout": divider_gain(size, temp, passive) * threshold,
               "tail": start["tail"], "clamp": start["clamp"], "keeper": start["keeper"], "full_tail": full["tail"],
               "full": full["out"], "full_keeper": full["keeper"], "driver": chain.driver, "gate": chain.gate,
               "lead_tau": lead_tau, "pair_offset": pair, "mirror_offset": mirror, "offset": offset}
    for name, value in figures.items():
        if not math.isfinite(value):
            raise SizingError(f"the boost's {name} is not a number {where}")
    misses = []
    if threshold < offset:
        misses.append(f"the boost's threshold is {1e3 * threshold:.3g} mV at fb {where}, "
                      f"{1e3 * (offset - threshold):.2g} mV under the comparator's 3-sigma offset of "
                      f"{1e3 * offset:.3g} mV")
    if full["out"] <= chain.driver:
        misses.append(f"the boost's full current is {1e6 * full['out']:.3g} uA {where}, "
                      f"{1e6 * (chain.driver - full['out']):.2g} uA under the driver's {1e6 * chain.driver:.3g} uA "
                      f"at {1e3 * load:g} mA")
    figures["misses"] = misses
    return figures


# the check over the window's points

def boost_points():
    return [(name, temp, supply) for name in CORNERS for temp in TEMPS for supply in SUPPLIES]


def describe(point):
    name, temp, supply = point
    return f"{name}, {temp:g} C, {supply:g} V"


# figure, its limit, and the words and unit of each; a figure passes at or above its limit for the threshold and
# only above it for the full current, as boost() has it
CHECKS = (("threshold", "offset", "threshold at fb", "the comparator's 3-sigma offset", 1e3, "mV", False),
          ("full", "driver", "full current", "the driver's current at 1 mA", 1e6, "uA", True))


def survey(params, folder="build/tables"):
    return [(point, boost(params, *point, folder=folder)) for point in boost_points()]


def verdict(results):
    """The worst point of each check, taken as the least ratio of figure to limit, as (point, figure, limit);
    raises SizingError naming every point that misses."""
    if not results:
        raise SizingError("the boost was checked at no point")
    for point, figures in results:
        for figure, limit, *_ in CHECKS:
            for name in (figure, limit):
                value = figures.get(name)
                if not (isinstance(value, (int, float)) and math.isfinite(value)):
                    raise SizingError(f"the boost's {name} is {'missing' if value is None else repr(value)} "
                                      f"at {describe(point)}")
                if name == limit and not value > 0:
                    raise SizingError(f"the boost's {name} is {value:g} at {describe(point)}, not a limit")
    worst, misses = {}, []
    for figure, limit, label, limit_label, scale, unit, strict in CHECKS:
        ranked = sorted(results, key=lambda result: result[1][figure] / result[1][limit])
        point, figures = ranked[0]
        worst[figure] = (point, figures[figure], figures[limit])
        missed = [(point, figures) for point, figures in ranked
                  if (figures[figure] <= figures[limit] if strict else figures[figure] < figures[limit])]
        if missed:
            where = "; ".join(f"{scale * figures[figure]:.4g} {unit} against {scale * figures[limit]:.4g} {unit} "
                              f"at {describe(point)}" for point, figures in missed)
            misses.append(f"the boost's {label} is under {limit_label} at {len(missed)} of {len(results)} points: "
                          f"{where}")
    if misses:
        raise SizingError("; ".join(misses))
    return worst


def check(params, folder="build/tables"):
    """The boost's threshold and full current at every corner, temperature and supply of the window, as a
    refusal: the worst point of each, or SizingError naming the points that miss."""
    return verdict(survey(params, folder))


# sizing equations

def _round_up(value, step):
    return round(step * math.ceil(value / step - 1e-9), 6)


def _round_down(value, step):
    return round(step * math.floor(value / step + 1e-9), 6)


def _length_for(resistance, temp=27):
    """The res_high_po_0p69 length of a resistance at a temperature, which is affine in the length."""
    low, high = resistance_at(100.0, temp), resistance_at(1100.0, temp)
    return 100.0 + 1000.0 * (resistance - low) / (high - low)


def _side(capacitance):
    side = 1
    while mim_capacitance(side) < capacitance:
        side += 1
    return side


def pair_fingers(spec, folder):
    """The pairs of finger counts in the order that the equations try them. The least ratio is the one that
    holds the threshold at the pair's offset by itself, n kT/q ln(N_ref/N_fb) in weak inversion at the coldest
    temperature. Each pair keeps the pair's offset within its target, with MBOOSTFB at up to twice the fewest
    fingers that can, and the pairs run from the least ratio up, the fewer fingers first."""
    nmos = lookup.load(NMOS, "tt", folder)
    slope = 1 / max(nmos.curve(temp=min(TEMPS), l=spec.pair_length, vds=1.0, vsb=0.5)["gm_id"])
    ratio = math.exp(spec.pair_offset / slope)
    fewest = next((fb for fb in range(1, 65)
                   if pair_offset(spec.pair_length, fb, math.ceil(ratio * fb - 1e-9)) <= spec.pair_offset), None)
    if fewest is None:
        raise SizingError(f"no boost pair of up to 64 fingers a side at L = {spec.pair_length:g} um holds its "
                          f"offset within {1e3 * spec.pair_offset:g} mV")
    pairs = [(fb, ref) for fb in range(fewest, 2 * fewest + 1) for ref in range(fb + 1, spec.most_ratio * fb + 1)
             if ref >= ratio * fb - 1e-9 and pair_offset(spec.pair_length, fb, ref) <= spec.pair_offset]
    return sorted(pairs, key=lambda pair: (pair[1] / pair[0], sum(pair)))


def rest(spec, fb_fingers, mirror_length, folder):
    """The pair at rest at tt, 27 C and the typical supply, with the tail at its target. With fb at vref the
    mirror's copy of MBOOSTFB's current drives MBOOSTREF into triode, so the two sides carry half the tail each
    and MBOOSTFB sets the tail node."""
    nmos, pmos = load_tables("tt", folder)
    pair = cached_slab(nmos, 27, spec.pair_length)
    mirror = cached_slab(pmos, 27, mirror_length)
    half = spec.tail_current / 2
    drain = TYPICAL_SUPPLY - mirror.gate(half)
    bt = _converge(lambda bt: REFERENCE - pair.gate(half / fb_fingers, drain - bt, bt), REFERENCE / 3,
                   "tail of the boost pair at rest", "at tt, 27 C")
    return {"bt": bt, "fb": pair.point(REFERENCE - bt, drain - bt, bt)}


def tail_length(spec, bt):
    """RBOOSTTAIL for the tail current at rest, rounded up to its step."""
    return _round_up(_length_for(bt / spec.tail_current), spec.tail_step)


def lead_network(spec, fb_fingers, gate):
    """CBOOSTLEAD couples sense into bf by its share of the capacitance at bf, MBOOSTFB's gate and the half of
    RBOOSTLEAD's body at that end, and RBOOSTLEAD with it sets the lead's time constant at 27 C. The capacitance
    is solved with the resistor that it implies, then rounded up to a whole side, and the resistor is rounded up
    to its step."""
    share = spec.lead_coupling / (1 - spec.lead_coupling)

    def length(capacitance):
        return _length_for(spec.lead_time / capacitance)

    def short(capacitance):
        return share * (fb_fingers * gate + poly_capacitance(length(capacitance)) / 2) - capacitance

    try:
        capacitance = scipy.optimize.brentq(short, share * fb_fingers * gate, 1e-10, xtol=1e-17)
    except ValueError:
        raise SizingError(f"no lead capacitor up to 100 pF couples {spec.lead_coupling:g} of sense into bf") from None
    side = _side(capacitance)
    return side, _round_up(length(mim_capacitance(side)), spec.lead_step)


def out_width(params, spec, folder):
    """The width of MBOOSTOUT that sources the full current at full_margin over the driver's current with its
    gate switch_headroom above vss, at every point. At the least supply the out device, and not the switch,
    limits the full current, so the switch is left that much drain voltage to sink the out diode's current."""
    needed = []
    for point in boost_points():
        chain = Comparator(params, *point, folder, REFERENCE, BOOST_LOAD)
        finger = chain.out.current(chain.vin - spec.switch_headroom, chain.vin - chain.gate)
        needed.append(chain.out.width * spec.full_margin * chain.driver / finger)
    return _round_up(max(needed), spec.width_step)


def clamp_width(params, spec, folder):
    """The width of MBOOSTCLAMP that gives the full current at full_margin over the driver's current at every
    point: the narrowest that any point needs, rounded down to its step."""
    width = params["ea_boost_clamp_w"]
    for _ in range(8):
        trial = dict(params, ea_boost_clamp_w=width)
        needed = []
        for point in boost_points():
            chain = Comparator(trial, *point, folder, REFERENCE, BOOST_LOAD)
            needed.append(chain.clamp_width(spec.full_margin * chain.driver, chain.start()))
        new = _round_down(min(needed), spec.width_step)
        if new < LEAST_WIDTH:
            raise SizingError(f"MBOOSTCLAMP needs a width of {min(needed):.3g} um at L = {spec.clamp_length:g} um, "
                              f"under the kit's least of {LEAST_WIDTH:g} um, for a full current of "
                              f"{spec.full_margin:g} times the driver's")
        if abs(new - width) < spec.width_step / 2:
            return new
        width = new
    raise SizingError("the width of MBOOSTCLAMP did not settle")


def margin(params, point, folder):
    """The threshold over the comparator's offset at one point."""
    chain = Comparator(params, *point, folder, REFERENCE, BOOST_LOAD)
    start = chain.start()
    return start["threshold"] / math.hypot(*chain.offsets(start))


def least_margin(params, folder):
    """The least threshold over the comparator's offset at the points of the window, and its point."""
    return min((margin(params, point, folder), point) for point in boost_points())


def keeper_width(params, spec, folder):
    """The least width of MBOOSTLOAD, from the specification's up, at which the threshold at every point is at
    least threshold_margin times the comparator's offset. A wider keeper must be overcome by more of the clamp's
    current, so the boost starts at a larger imbalance of the pair."""
    width = spec.keeper_width
    for _ in range(10):
        least, point = least_margin(dict(params, ea_boost_load_w=width), folder)
        if least >= spec.threshold_margin:
            return width

        def short(candidate):
            return margin(dict(params, ea_boost_load_w=candidate), point, folder) - spec.threshold_margin

        try:
            width = _round_up(scipy.optimize.brentq(short, width, 20 * width, xtol=1e-3), spec.width_step)
        except ValueError:
            raise SizingError(f"no keeper up to {20 * width:g} um wide holds the boost's threshold at "
                              f"{spec.threshold_margin:g} times the comparator's offset at {describe(point)}") \
                from None
    raise SizingError("the keeper's width did not settle")


def rest_reach(params, folder):
    """How many sigma of the error amplifier's and the comparator's offsets the boost's start lies from rest,
    at the operating point of dibsize/offset.py."""
    from . import offset

    return offset.boost_reach(params, offset.amplifier_shares(params, folder), folder)["sigmas"]


def size_pair(sizes, fb, ref, spec, folder):
    """Every size of the boost for a pair of finger counts."""
    longest = float(max(lookup.load(PMOS, "tt", folder).device.lengths))
    params = {
        "ea_boost_pair_l": spec.pair_length, "ea_boost_fb_fingers": fb, "ea_boost_ref_fingers": ref,
        "ea_boost_mirror_l": spec.mirror_length, "ea_boost_clamp_w": LEAST_WIDTH,
        "ea_boost_clamp_l": spec.clamp_length, "ea_boost_switch_l": spec.switch_length,
        "ea_boost_load_w": spec.keeper_width, "ea_boost_load_l": longest, "ea_boost_out_l": spec.out_length,
        "ea_boost_outdiode_w": LEAST_WIDTH, "ea_boost_out_w": LEAST_WIDTH,
    }
    at_rest = rest(spec, fb, spec.mirror_length, folder)
    params["ea_boost_tail_l"] = tail_length(spec, at_rest["bt"])
    side, params["ea_boost_lead_l"] = lead_network(spec, fb, at_rest["fb"]["cgg"])
    params["ea_boost_lead_side"] = float(side)
    params["ea_boost_out_w"] = out_width(dict(sizes, **params), spec, folder)
    params["ea_boost_outdiode_w"] = max(LEAST_WIDTH, _round_up(params["ea_boost_out_w"] / spec.out_ratio,
                                                               spec.width_step))

    # the keeper and the clamp trade against each other, so each is sized again until both settle
    for _ in range(8):
        before = dict(params)
        params["ea_boost_load_w"] = keeper_width(dict(sizes, **params), spec, folder)
        params["ea_boost_clamp_w"] = clamp_width(dict(sizes, **params), spec, folder)
        if params == before:
            return {name: params[name] for name in BOOST_PARAMETERS}
    raise SizingError(f"the boost's keeper and clamp did not settle with {fb} and {ref} fingers")


def equations(sizes, spec=Specification(), folder="build/tables"):
    """Every size of the boost from the error amplifier's and the output stage's sizes, which set the driver's
    current at 1 mA and the pass gate, and the error amplifier's offset, which the threshold must clear at rest:
    the sizes of the first pair of finger counts whose start lies rest_sigmas of the error amplifier's and the
    comparator's offsets from rest."""
    reaches = []
    for fb, ref in pair_fingers(spec, folder):
        params = size_pair(sizes, fb, ref, spec, folder)
        reach = rest_reach(dict(sizes, **params), folder)
        if reach >= spec.rest_sigmas:
            return params
        reaches.append(f"{fb} and {ref} fingers {reach:.3g} sigma")
    raise SizingError(f"no boost pair starts {spec.rest_sigmas:g} sigma of the offsets from rest: "
                      f"{'; '.join(reaches)}")
