import math
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp, trapezoid
from scipy.optimize import brentq, root

from . import bandgap, lookup, loop, models, regulator, spice
from .boost import boost_sizes
from .lna import SizingError
from .operating_point import LENGTHS, REFERENCE, Point, operating_point
from .tables import BOLTZMANN, KELVIN

NMOS = "nfet_g5v0d10v5"
PMOS = "pfet_g5v0d10v5"
RATIO = bandgap.Specification().ratio

# the start-up bench: vin ramps from 0 V in 10 us, vout is read 300 us after the ramp, and the start-up time
# ends where vout last lies 1 % from that reading
RAMP = 10e-6
READ = 310e-6
SETTLED = 0.01

# the bandgap's detector and hold pull-up as the schematic draws them
DETECTOR_LENGTH = 8.0
DETECTOR_FINGERS = 1
PULL_UP_FINGERS = 1
# drain bias at which the detector and the op amp's devices are read, where their currents barely move with it
DETECTOR_DRAIN = 1.0
PAIR_DRAIN = 1.0


def _gate(table, temp, length, current, vds):
    """VGS at which one finger of a table device conducts current at vds, log-linear along the table."""
    curve = table.curve(temp=temp, l=length, vds=vds)
    levels = np.log(curve["id"])
    target = math.log(current) if current > 0 else -math.inf
    if not levels[0] < target < levels[-1] or np.any(np.diff(levels) <= 0):
        raise SizingError(f"{table.device.name} at {temp:g} C, L = {length:g} um: a finger current of "
                          f"{current:.3g} A is outside the table at vds = {vds:g} V")
    return float(np.interp(target, levels, curve["vgs"]))


def pnp_currents(curve, r1, r2, current):
    """Emitter currents of Q1 and of the array of Q2 when each branch of the core carries current."""
    single = brentq(lambda pnp: bandgap.vbe(curve, pnp) / r2 + pnp - current, current * 1e-12, current)
    array = brentq(lambda pnp: bandgap.vbe(curve, pnp / RATIO) + pnp * r1 - (current - pnp) * r2,
                   current * 1e-12, current)
    return single, array


def core_imbalance(curve, r1, r2, current):
    """V(a) - V(b) of the bandgap core when both branches carry current: positive below the operating point,
    where the op amp turns the core towards more current."""
    single, array = pnp_currents(curve, r1, r2, current)
    return bandgap.vbe(curve, single) - (current - array) * r2


def core_current(curve, r1, r2, offset=0.0):
    """Branch current of the core with the op amp's offset, at the root next to the centred operating point:
    far below it the core's equations meet their second, resistive solution, which the start-up leaves behind."""
    centred = bandgap.core(curve, r1, r2, r2)
    low, high = centred / 1.5, 2 * centred
    ends = [core_imbalance(curve, r1, r2, current) - offset for current in (low, high)]
    if not (ends[0] > 0 > ends[1]):
        raise SizingError(f"the bandgap core has no operating point with an offset of {offset * 1e3:.3g} mV "
                          f"between {low * 1e6:.3g} uA and {high * 1e6:.3g} uA")
    return brentq(lambda current: core_imbalance(curve, r1, r2, current) - offset, low, high, xtol=1e-15)


@lru_cache(maxsize=16)
def pnp_curves(process, work):
    return bandgap.pnp_curves(process, work)


@dataclass(frozen=True)
class Startup:
    """The reference through the start-up: held at the detector's threshold from the end of the ramp, then
    released to the bandgap's own level."""
    final: float
    hold: float
    release: float
    filter_held: float
    filter_running: float
    tail_charge: float
    slew_current: float
    slew: float

    def level(self, time):
        """Vref at a time from the start of the ramp."""
        if time <= RAMP:
            return 0.0
        if time <= self.release:
            return self.hold * (1 - math.exp(-(time - RAMP) / self.filter_held))
        start = self.level(self.release)
        return self.final - (self.final - start) * math.exp(-(time - self.release) / self.filter_running)

    def settling(self, read=READ, share=SETTLED):
        """The last time at which vref, and so vout, lies a share away from its value at read."""
        target = (1 - share) * self.level(read)
        if not self.level(RAMP) < target < self.level(read):
            raise SizingError(f"the reference does not pass {target:.4g} V before {read * 1e6:g} us")
        return brentq(lambda time: self.level(time) - target, RAMP, read, xtol=1e-10)


def startup(params, corner, temp, reference, folder="build/tables", work="build/predict/transient"):
    """The reference's start-up at one corner and temperature, towards reference volts."""
    process, passive = models.corner(corner)
    nmos = lookup.load(NMOS, process, folder)
    pmos = lookup.load(PMOS, process, folder)
    curve = pnp_curves(process, str(work))[float(temp)]
    r1, r2, r3 = (models.resistance_at(params[name], temp, level=passive)
                  for name in ("bg_r1_l", "bg_r2_l", "bg_r3_l"))
    filter_resistance = models.resistance_at(params["bg_filter_l"], temp, 0.35, passive)
    filter_capacitance = params["bg_filter_cap_units"] * models.mim_capacitance(params["bg_filter_cap_w"],
                                                                                   level=passive)

    # The hold loop keeps the unfiltered reference where the detector sinks the pull-up's current, a copy of
    # one mirror finger of the branch current that the reference itself sets through R3.
    hold = 0.8
    for _ in range(6):
        branch = hold / r3
        pull_up = branch * PULL_UP_FINGERS / params["bg_mirror_fingers"]
        hold = _gate(nmos, temp, DETECTOR_LENGTH, pull_up / DETECTOR_FINGERS, DETECTOR_DRAIN)

    # The pair's gates rise with the core and carry the tail with them through the gate's capacitance to source
    # and body, which both sit on the tail, so the tail current charges that capacitance across the VSG alone.
    fingers = params["bg_pair_fingers"]
    pair_vsg = _gate(pmos, temp, params["bg_pair_l"], branch / 2 / fingers, PAIR_DRAIN)
    pair = pmos.at(temp=temp, l=params["bg_pair_l"], vgs=pair_vsg, vds=PAIR_DRAIN)
    tail_charge = 2 * fingers * (pair["cgg"] - pair["cgd"]) * pair_vsg / branch

    # then the core's imbalance at the held current steers part of the tail into the compensation node, which
    # slews up to where the second stage takes the mirror gate from the start-up pull
    imbalance = core_imbalance(curve, r1, r2, branch)
    if not imbalance > 0:
        raise SizingError(f"the bandgap core is balanced at its held current of {branch * 1e6:.3g} uA at "
                          f"{corner}, {temp:g} C, so the op amp does not take it out of the hold")
    width = bandgap.FINGER_WIDTH * fingers
    gm_id = bandgap.gm_id_at_density(pmos, params["bg_pair_l"], branch / 2 / width, PAIR_DRAIN, temp=temp)
    slew_current = branch * math.tanh(gm_id * imbalance / 2)
    running = reference / r3
    stage_fingers = 2 * params["bg_load_fingers"]
    stage_vgs = _gate(nmos, temp, params["bg_load_l"], running / stage_fingers, PAIR_DRAIN)
    stage = nmos.at(temp=temp, l=params["bg_load_l"], vgs=stage_vgs, vds=PAIR_DRAIN)
    degeneration = models.resistance_at(params["bg_load_source_l"], temp, level=passive) / 2
    compensation = (params["bg_comp_cap_units"] * models.mim_capacitance(params["bg_comp_cap_w"], level=passive) +
                    stage_fingers * stage["cgg"])
    slew = compensation * (stage_vgs + running * degeneration) / slew_current

    return Startup(final=reference, hold=hold, release=RAMP + tail_charge + slew,
                   filter_held=filter_resistance * filter_capacitance,
                   filter_running=(filter_resistance + r3) * filter_capacitance,
                   tail_charge=tail_charge, slew_current=slew_current, slew=slew)


# load and supply steps

# the step bench: each edge takes 1 us, the first at 5 us and the second at 65 us, and the run ends at 125 us
STEP_START = 5e-6
STEP_EDGE = 1e-6
STEP_BACK = 65e-6
STEP_END = 125e-6
STEP_LOADS = (10e-6, 1e-3)
LINE_SUPPLIES = (2.5, 5.0)
# settle_us counts to the last time that vout lies 18 mV from its mean over the last 5 us at 1 mA
SETTLE_BAND = 18e-3
HEAVY_WINDOW = (60e-6, 65e-6)
FINAL_WINDOW = (120e-6, 125e-6)
STEP_GRID = 10e-9


def edge(time, start, low, high):
    """A level that moves from low to high in one edge from start, and back in one edge from STEP_BACK."""
    if time <= start:
        return low
    if time < start + STEP_EDGE:
        return low + (high - low) * (time - start) / STEP_EDGE
    if time <= STEP_BACK:
        return high
    if time < STEP_BACK + STEP_EDGE:
        return high + (low - high) * (time - STEP_BACK) / STEP_EDGE
    return low


def edge_slope(time, start, low, high):
    if start < time < start + STEP_EDGE:
        return (high - low) / STEP_EDGE
    if STEP_BACK < time < STEP_BACK + STEP_EDGE:
        return (low - high) / STEP_EDGE
    return 0.0


class Devices:
    """Channel currents of a set of devices of the operating point at once, from drain to source for each one's
    polarity, interpolated as models.Slab.point interpolates them. A device driven past the table's grid during
    a step is taken at its edge: off below vgs = 0, linear in vds under the least vds, and with the body effect
    of models.BODY_REACH above it, where the cascodes that reach it are off."""

    def __init__(self, items):
        first = items[0].slab
        for item in items:
            if not all(np.array_equal(getattr(item.slab, axis), getattr(first, axis))
                       for axis in ("vgs", "vds", "vsb")):
                raise SizingError(f"{item.name}: its table's grid is not that of {items[0].name}")
        self.vgs, self.vds, self.vsb = (np.asarray(getattr(first, axis), dtype=float) for axis in ("vgs", "vds", "vsb"))
        self.logarithm = np.stack([item.slab.values[..., models.ID] for item in items])
        self.multiplier = np.array([item.multiplier for item in items])
        self.count = np.arange(len(items))

    @staticmethod
    def _cell(axis, value):
        index = np.clip(np.searchsorted(axis, value) - 1, 0, len(axis) - 2)
        share = np.clip((value - axis[index]) / (axis[index + 1] - axis[index]), 0.0, 1.0)
        return index, share

    def __call__(self, vgs, vds, vsb):
        gate = np.clip(vgs, self.vgs[0], self.vgs[-1])
        drain = np.clip(vds, self.vds[0], self.vds[-1])
        body = np.clip(vsb, self.vsb[0], models.BODY_REACH)
        row, across = self._cell(self.vgs, gate)
        column, down = self._cell(self.vds, drain)
        low, middle, high = self.vsb
        weights = ((body - middle) * (body - high) / ((low - middle) * (low - high)),
                   (body - low) * (body - high) / ((middle - low) * (middle - high)),
                   (body - low) * (body - middle) / ((high - low) * (high - middle)))
        mixed = 0.0
        for rows, row_share in ((row, 1 - across), (row + 1, across)):
            for columns, column_share in ((column, 1 - down), (column + 1, down)):
                for slice_index, weight in enumerate(weights):
                    mixed = mixed + row_share * column_share * weight * \
                        self.logarithm[self.count, rows, columns, slice_index]
        linear = np.clip(vds / self.vds[0], 0.0, 1.0)
        return self.multiplier * np.exp(mixed) * linear


# the boost of the pass gate

BOOST_NODES = ("bf", "bt", "bd", "bo", "bg")
# each device as ldo_erroramp.sch draws it: its table, length, fingers and finger width, each a number or a
# parameter, and drain, gate, source and body
BOOST_DEVICES = (
    ("MBOOSTFB", NMOS, "ea_boost_pair_l", "ea_boost_fb_fingers", models.FINGER_WIDTH, "bd", "bf", "bt", "vss"),
    ("MBOOSTREF", NMOS, "ea_boost_pair_l", "ea_boost_ref_fingers", models.FINGER_WIDTH, "bo", "vref", "bt", "vss"),
    ("MBOOSTDIODE", PMOS, "ea_boost_mirror_l", 1, models.FINGER_WIDTH, "bd", "bd", "vin", "vin"),
    ("MBOOSTMIRROR", PMOS, "ea_boost_mirror_l", 1, models.FINGER_WIDTH, "bo", "bd", "vin", "vin"),
    ("MBOOSTCLAMP", NMOS, "ea_boost_clamp_l", 1, "ea_boost_clamp_w", "bo", "bo", "vss", "vss"),
    ("MBOOSTSWITCH", NMOS, "ea_boost_switch_l", 1, models.FINGER_WIDTH, "bg", "bo", "vss", "vss"),
    ("MBOOSTLOAD", PMOS, "ea_boost_load_l", 1, "ea_boost_load_w", "bg", "vss", "vin", "vin"),
    ("MBOOSTOUTDIODE", PMOS, "ea_boost_out_l", 1, "ea_boost_outdiode_w", "bg", "bg", "vin", "vin"),
    ("MBOOSTOUT", PMOS, "ea_boost_out_l", 1, "ea_boost_out_w", "gate", "bg", "vin", "vin"),
)
# the residue that the boost's rest may leave at any of its nodes
BOOST_REST = 1e-12


@dataclass(frozen=True)
class Part:
    name: str
    slab: models.Slab = field(repr=False)
    multiplier: float
    drain: str
    gate: str
    source: str
    body: str


@dataclass(frozen=True)
class Boost:
    """The boost's devices, and its capacitors and resistors as (first node, second node, value)."""
    transistors: tuple
    capacitors: tuple
    resistors: tuple


def boost(params, point, folder="build/tables"):
    """The boost as drawn at one corner and temperature."""
    size = boost_sizes(params)
    process, passive = models.corner(point.corner)
    tables = {NMOS: lookup.load(NMOS, process, folder), PMOS: lookup.load(PMOS, process, folder)}

    def value(entry):
        return size[entry] if isinstance(entry, str) else float(entry)

    transistors = []
    for name, device, length, fingers, width, drain, gate, source, body in BOOST_DEVICES:
        slab = models.Slab(tables[device], point.temp, size[length])
        transistors.append(Part(name, slab, value(fingers) * value(width) / slab.width, drain, gate, source, body))
    lead_poly = models.poly_capacitance(size["ea_boost_lead_l"], level=passive)
    tail_poly = models.poly_capacitance(size["ea_boost_tail_l"], level=passive)
    capacitors = (("bf", "sense", models.mim_capacitance(size["ea_boost_lead_side"], level=passive)),
                  ("bf", "vss", lead_poly / 2), ("fb", "vss", lead_poly / 2), ("bt", "vss", tail_poly / 2))
    resistors = (("bf", "fb", models.resistance_at(size["ea_boost_lead_l"], point.temp, level=passive)),
                 ("bt", "vss", models.resistance_at(size["ea_boost_tail_l"], point.temp, level=passive)))
    return Boost(tuple(transistors), capacitors, resistors)


def _stamp(matrix, first, second, value):
    matrix[first, first] += value
    matrix[second, second] += value
    matrix[first, second] -= value
    matrix[second, first] -= value


class Circuit:
    """Every node of the error amplifier, the boost and the output stage through a step of load or supply, with
    each device's channel current from the tables at its bias and the capacitances of the small-signal network at
    the operating point. Vref is held: the filter keeps the bandgap's own response to a supply step to a few
    millivolts."""

    def __init__(self, operating, boost):
        self.operating = operating
        self.groups = ([(name,) for name in loop.NODES if name not in ("vout", "sense")] + [("vout", "sense")] +
                       [(name,) for name in BOOST_NODES])
        position = {name: index for index, group in enumerate(self.groups) for name in group}
        self.held = len(self.groups)
        position.update({name: self.held + index for index, name in enumerate(loop.SOURCES)})
        self.position = position
        self.output = position["vout"]
        items = list(operating.transistors) + list(boost.transistors)
        self.devices = Devices(items)
        self.sign = np.array([-1.0 if "pfet" in item.slab.name else 1.0 for item in items])
        self.terminals = np.array([[position[item.drain], position[item.gate], position[item.source],
                                    position[item.body]] for item in items]).T
        resistors = list(operating.resistors) + list(boost.resistors)
        self.resistors = np.array([[position[first], position[second]] for first, second, _ in resistors]).T
        self.conductance = np.array([1 / value for _, _, value in resistors])
        self.rest = np.zeros(len(self.groups))
        self.start = self._boost_rest(np.array([operating.nodes[group[0]] for group in self.groups[:-len(BOOST_NODES)]]
                                               + self._boost_guess()))
        self.capacitance, self.supply_drive = self._capacitance(loop.Network(operating), items, boost.capacitors)
        # The channel currents leave residues of the operating point, at most about a microampere at vout, where
        # the pass device's substrate current is, which are held as constant currents so that the circuit starts at
        # rest.
        self.rest = self.currents(self.start, operating.nodes["vin"], operating.point.load)

    def _boost_guess(self):
        nodes = self.operating.nodes
        return [nodes["fb"], nodes["tail"], nodes["vin"] - 1.0, nodes["tail"] + 0.05, nodes["vin"] - 0.01]

    def _boost_rest(self, state):
        """The operating point with the boost's nodes at rest, the amplifier's nodes held."""
        first = self.held - len(BOOST_NODES)
        vin, load = self.operating.nodes["vin"], self.operating.point.load

        def microamperes(levels):
            trial = state.copy()
            trial[first:] = levels
            return 1e6 * self.currents(trial, vin, load)[first:]

        # Newton's steps from the guess stall where a device is off and its current flat, so the nodes first
        # settle for a millisecond on a picofarad each, which takes them near the rest; time runs in microseconds.
        settled = solve_ivp(lambda time, levels: microamperes(levels), (0.0, 1e3), state[first:], method="BDF",
                            rtol=1e-9, atol=1e-9)
        result = root(microamperes, settled.y[:, -1], method="lm")
        worst = 1e-6 * float(np.max(np.abs(microamperes(result.x))))
        if not (settled.success and result.success and worst < BOOST_REST):
            raise SizingError(f"the boost has no rest at {self.operating.point}: {worst:.3g} A are left at one of "
                              f"its nodes")
        state = state.copy()
        state[first:] = result.x
        return state

    def _capacitance(self, network, items, capacitors):
        """The network's capacitance with the boost's devices at their rest and its capacitors, over the node
        groups, and the drive of vin's slope into each group."""
        names = loop.NODES + BOOST_NODES + loop.SOURCES
        index = {name: position for position, name in enumerate(names)}
        full = np.zeros((len(names), len(names)))
        kept = [index[name] for name in loop.NODES + loop.SOURCES]
        full[np.ix_(kept, kept)] = network.capacitance
        levels = {name: self.start[self.position[name]] for name in loop.NODES + BOOST_NODES}
        levels.update({"vin": self.operating.nodes["vin"], "vref": self.operating.nodes["vref"], "vss": 0.0})
        # MBOOSTREF and the keeper rest below the grid's least vds, and take their capacitances at its edge
        for item in items[len(self.operating.transistors):]:
            sign = -1.0 if "pfet" in item.slab.name else 1.0
            drain, source = item.drain, item.source
            if sign * (levels[drain] - levels[source]) < 0:
                drain, source = source, drain
            slab = item.slab
            state = slab.point(float(np.clip(sign * (levels[item.gate] - levels[source]), slab.vgs[0], slab.vgs[-1])),
                               float(np.clip(sign * (levels[drain] - levels[source]), slab.vds[0], slab.vds[-1])),
                               float(np.clip(sign * (levels[source] - levels[item.body]), slab.vsb[0],
                                             models.BODY_REACH)))
            cgs, cgd, cgg, cdd = (item.multiplier * state[name] for name in ("cgs", "cgd", "cgg", "cdd"))
            junction = max(cdd - cgd, 0.0)
            gate, drain, source, body = (index[name] for name in (item.gate, drain, source, item.body))
            _stamp(full, gate, source, cgs)
            _stamp(full, gate, drain, cgd)
            _stamp(full, gate, body, max(cgg - cgs - cgd, 0.0))
            _stamp(full, drain, body, junction)
            _stamp(full, source, body, junction)
        for first, second, value in capacitors:
            _stamp(full, index[first], index[second], value)
        tie = np.zeros((len(names), len(self.groups)))
        for column, group in enumerate(self.groups):
            for name in group:
                tie[index[name], column] = 1.0
        return tie.T @ full @ tie, -tie.T @ full[:, index["vin"]]

    def currents(self, state, vin, load):
        """The current into each node group."""
        held = {"vin": vin, "vref": self.operating.nodes["vref"], "vss": 0.0}
        levels = np.concatenate([state, [held[name] for name in loop.SOURCES]])
        drain, gate, source, body = (levels[index] for index in self.terminals)
        sign = self.sign
        # a device whose drain falls below its source conducts the other way
        reverse = sign * (drain - source) < 0
        drain, source = np.where(reverse, source, drain), np.where(reverse, drain, source)
        current = sign * np.where(reverse, -1.0, 1.0) * self.devices(sign * (gate - source), sign * (drain - source),
                                                                      sign * (source - body))
        flowing = np.zeros(len(levels))
        np.add.at(flowing, self.terminals[0], -current)
        np.add.at(flowing, self.terminals[2], current)
        through = (levels[self.resistors[0]] - levels[self.resistors[1]]) * self.conductance
        np.add.at(flowing, self.resistors[0], -through)
        np.add.at(flowing, self.resistors[1], through)
        flowing[self.output] -= load
        return flowing[:self.held] - self.rest

    def run(self, load, supply, until=STEP_END):
        """Every node group on the bench's 10 ns grid, indexed as groups; load is a function of time, and supply a
        pair of functions, vin and its slope."""
        capacitance = self.capacitance

        def slope(time, state):
            drive = self.currents(state, supply[0](time), load(time)) + self.supply_drive * supply[1](time)
            return np.linalg.solve(capacitance, drive)

        # the edges are taken in short steps and the stretches between them in whatever steps the solver needs
        state = self.start.copy()
        times = np.arange(0.0, until + STEP_GRID / 2, STEP_GRID)
        states = np.repeat(state[:, None], len(times), axis=1)
        marks = [mark for mark in (STEP_START, STEP_START + STEP_EDGE, STEP_BACK, STEP_BACK + STEP_EDGE)
                 if mark < until] + [until]
        for begin, end in zip(marks[:-1], marks[1:]):
            inside = (times >= begin) & (times <= end)
            result = solve_ivp(slope, (begin, end), state, method="BDF", rtol=1e-5, atol=1e-6, dense_output=True,
                               max_step=(STEP_EDGE / 20 if begin in (STEP_START, STEP_BACK) else np.inf))
            if not result.success or not np.all(np.isfinite(result.y)):
                raise SizingError(f"the step model did not run through at {self.operating.point}: "
                                  f"{result.message}")
            states[:, inside] = result.sol(times[inside])
            state = result.y[:, -1]
        return times, states


def _window_mean(times, values, window):
    inside = (times >= window[0] - 1e-12) & (times <= window[1] + 1e-12)
    return float(np.mean(values[inside]))


def load_step(params, corner, temp, supply, folder="build/tables", reference=REFERENCE):
    """undershoot_mv, overshoot_mv and settle_us of the bench's load step at one point."""
    light, heavy = STEP_LOADS
    point = Point(corner, temp, supply, light)
    drawn = boost(params, point, folder)
    model = Circuit(operating_point(params, point, folder, reference), drawn)
    times, states = model.run(lambda time: edge(time, STEP_START, light, heavy),
                              (lambda time: supply, lambda time: 0.0))
    vout = states[model.output]
    before = vout[0]
    during = (times >= STEP_START) & (times <= STEP_BACK)
    after = times >= STEP_BACK
    settled = _window_mean(times, vout, HEAVY_WINDOW)
    final = _window_mean(times, vout, FINAL_WINDOW)
    outside = during & (np.abs(vout - settled) > SETTLE_BAND)
    return {"undershoot_mv": 1e3 * (before - vout[during].min()),
            "overshoot_mv": 1e3 * (vout[after].max() - final),
            "settle_us": 1e6 * (times[outside].max() - STEP_START) if outside.any() else 0.0}


def line_step(params, corner, temp, folder="build/tables", reference=REFERENCE):
    """line_step_mv: the largest excursion of vout from its operating point while vin steps from 2.5 V to 5.0 V
    and back, at either load."""
    low, high = LINE_SUPPLIES
    excursions = []
    for load in STEP_LOADS:
        point = Point(corner, temp, low, load)
        drawn = boost(params, point, folder)
        model = Circuit(operating_point(params, point, folder, reference), drawn)
        _, states = model.run(lambda time: load, (lambda time: edge(time, STEP_START, low, high),
                                                  lambda time: edge_slope(time, STEP_START, low, high)))
        vout = states[model.output]
        excursions.append(1e3 * float(np.max(np.abs(vout - vout[0]))))
    return max(excursions)


# output noise

# the noise bench's band and its 50 points a decade
NOISE_BAND = (10.0, 100e3)
NOISE_PER_DECADE = 50
# the bench reads the bandgap's share at vref through the divider's gain
DIVIDER_GAIN = 1.5
# characterised points of the pnp noise, which the spectrum is interpolated between on a log scale
PNP_NOISE_PER_DECADE = 10
PNP_NOISE = re.compile(r"^\s*([0-9.eE+-]+)\s+([0-9.eE+-]+)\s*$")

# the hold switches are off and carry no noise
SWITCHES = ("MSTART", "MHOLD")


def noise_frequencies():
    low, high = (math.log10(value) for value in NOISE_BAND)
    return np.logspace(low, high, round((high - low) * NOISE_PER_DECADE) + 1)


def flicker(finger, frequencies):
    """Flicker part of a finger's drain noise, A^2/Hz, along the slope between its values at 1 Hz and 1 kHz."""
    if not (finger["flicker_1hz"] > 0 and finger["flicker_1khz"] > 0):
        return np.zeros(len(frequencies))
    slope = math.log10(finger["flicker_1hz"] / finger["flicker_1khz"]) / 3
    return finger["flicker_1hz"] * np.asarray(frequencies) ** -slope


def pnp_spectra(process, temp, single, array, ratio, work):
    """Noise voltage density across Q1 and across the array of Q2, each at its own emitter current, from 10 Hz to
    100 kHz, V/rtHz."""
    folder = Path(work) / f"pnpspectrum-{process}-{temp:g}"
    folder.mkdir(parents=True, exist_ok=True)
    low, high = NOISE_BAND
    lines = ["* pnp noise spectra", spice.header(process, temp).rstrip(),
             f"ione 0 one dc {single:.6g} ac 1", "xone 0 0 one sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1",
             f"iarray 0 array dc {array:.6g} ac 1",
             f"xarray 0 0 array sky130_fd_pr__pnp_05v5_W3p40L3p40 m={ratio}", ".control"]
    for name, source in (("one", "ione"), ("array", "iarray")):
        lines += [f"noise v({name}) {source} dec {PNP_NOISE_PER_DECADE} {low:g} {high:g}", "setplot noise1",
                  f"wrdata {name}.txt onoise_spectrum", "destroy all"]
    lines += [".endc", ".end"]
    for name in ("one", "array"):
        (folder / f"{name}.txt").unlink(missing_ok=True)
    try:
        spice.batch(folder, "\n".join(lines) + "\n", "spectra.sp")
    except spice.SpiceError as error:
        raise SizingError(f"the pnp noise run failed: {error}") from None
    spectra = []
    for name in ("one", "array"):
        path = folder / f"{name}.txt"
        rows = [PNP_NOISE.match(line) for line in path.read_text().splitlines()] if path.is_file() else []
        if not rows or not all(rows):
            raise SizingError(f"{path}: the pnp noise run wrote no spectrum of two columns")
        points = np.array([[float(value) for value in row.groups()] for row in rows])
        if not np.all(np.isfinite(points)) or np.any(points <= 0):
            raise SizingError(f"{path}: a noise density that is not a positive number")
        spectra.append(points)
    return spectra


def reference_noise(params, corner, temp, frequencies, folder="build/tables", work="build/predict/transient"):
    """Noise density of vref, V^2/Hz: the bandgap core's PNPs, op amp pair and R1 through its offset gain, and R3,
    all behind R3 into the filter, with the filter resistor's own noise."""
    process, passive = models.corner(corner)
    pmos = lookup.load(PMOS, process, folder)
    curve = pnp_curves(process, str(work))[float(temp)]
    r1, r2, r3 = (models.resistance_at(params[name], temp, level=passive)
                  for name in ("bg_r1_l", "bg_r2_l", "bg_r3_l"))
    current = bandgap.core(curve, r1, r2, r2)
    one, many = pnp_spectra(process, temp, *pnp_currents(curve, r1, r2, current), RATIO, work)
    logarithm = np.log(frequencies)

    def density(points):
        return np.exp(2 * np.interp(logarithm, np.log(points[:, 0]), np.log(points[:, 1])))

    gain = abs(bandgap.core(curve, r1, r2, r2, offset=1e-4) - bandgap.core(curve, r1, r2, r2, offset=-1e-4)) * \
        r3 / 2e-4
    thermal = 4 * BOLTZMANN * (temp + KELVIN)
    fingers = params["bg_pair_fingers"]
    gm = current / 2 * bandgap.gm_id_at_density(pmos, params["bg_pair_l"],
                                                 current / 2 / (bandgap.FINGER_WIDTH * fingers), 1.0, temp=temp)
    finger = pmos.noise_at_current(temp=temp, l=params["bg_pair_l"], current=current / 2 / fingers)
    pair = 2 * fingers * (finger["sid_white"] + flicker(finger, frequencies)) / gm ** 2
    unfiltered = gain ** 2 * (density(one) + density(many) + pair + thermal * r1) + thermal * r3
    resistance = models.resistance_at(params["bg_filter_l"], temp, 0.35, passive)
    capacitance = params["bg_filter_cap_units"] * models.mim_capacitance(params["bg_filter_cap_w"],
                                                                            level=passive)
    response = 1 / np.abs(1 + 2j * np.pi * np.asarray(frequencies) * (r3 + resistance) * capacitance) ** 2
    return response * (unfiltered + thermal * resistance)


def amplifier_noise(params, operating, frequencies, folder="build/tables"):
    """Noise density at vout, V^2/Hz, of each device and resistor of the amplifier and the divider, by name, and
    the closed loop's gain from vref to vout, each through the network with sense joined to vout."""
    point = operating.point
    process, _ = models.corner(point.corner)
    tables = {NMOS: lookup.load(NMOS, process, folder), PMOS: lookup.load(PMOS, process, folder)}
    network = loop.Network(operating)
    groups = [(name,) for name in loop.NODES if name not in ("vout", "sense")] + [("vout", "sense")]
    conductance, capacitance, drive_g, drive_c = network.reduced(groups, {"vref": 1.0})
    position = {name: index for index, group in enumerate(groups) for name in group}
    thermal = 4 * BOLTZMANN * (point.temp + KELVIN)
    frequencies = np.asarray(frequencies, dtype=float)

    names, injections, spectra = [], [], []

    def inject(name, first, second, spectrum):
        column = np.zeros(len(groups))
        for node, sign in ((first, 1.0), (second, -1.0)):
            if node in position:
                column[position[node]] += sign
        names.append(name)
        injections.append(column)
        spectra.append(spectrum)

    for item in operating.transistors:
        if item.name in SWITCHES:
            continue
        if item.name not in LENGTHS:
            raise SizingError(f"{item.name} has no length in the noise model")
        device = PMOS if "pfet" in item.slab.name else NMOS
        current = item.state()["id"] / item.multiplier
        length = LENGTHS[item.name]
        length = params[length] if isinstance(length, str) else length
        finger = tables[device].noise_at_current(temp=point.temp, l=length, current=current)
        inject(item.name, item.drain, item.source,
               item.multiplier * (finger["sid_white"] + flicker(finger, frequencies)))
    for first, second, value in operating.resistors:
        inject(f"{first}-{second}", first, second, np.full(len(frequencies), thermal / value))

    columns = np.array(injections).T
    transfers = np.zeros((len(names), len(frequencies)))
    gains = np.zeros(len(frequencies))
    for index, frequency in enumerate(frequencies):
        s = 2j * np.pi * frequency
        drive = (drive_g + s * drive_c)[:, None]
        solution = np.linalg.solve(conductance + s * capacitance, np.hstack([columns, drive]))
        transfers[:, index] = np.abs(solution[-1, :-1]) ** 2
        gains[index] = abs(solution[-1, -1])
    return {name: transfer * spectrum for name, transfer, spectrum in zip(names, transfers, spectra)}, gains


def integrated(frequencies, density):
    return float(math.sqrt(trapezoid(density, frequencies)))


def output_noise(params, corner, temp, supply, folder="build/tables", reference=REFERENCE,
                 work="build/predict/transient", loads=STEP_LOADS):
    """vn_uvrms at each load and bandgap_uvrms of the noise bench at one point."""
    frequencies = noise_frequencies()
    at_reference = reference_noise(params, corner, temp, frequencies, folder, work)
    figures = {"vn_uvrms": [], "bandgap_uvrms": 1e6 * DIVIDER_GAIN * integrated(frequencies, at_reference)}
    for load in loads:
        operating = operating_point(params, Point(corner, temp, supply, load), folder, reference)
        shares, gains = amplifier_noise(params, operating, frequencies, folder)
        total = sum(shares.values()) + gains ** 2 * at_reference
        figures["vn_uvrms"].append(1e6 * integrated(frequencies, total))
    return figures


# comparison with the sign-off run

# The sign-off run holds these benches only at -40 C and 125 C and at 2.5 V and 5.0 V, so the typical corner is
# taken at 125 C and 2.5 V, the crossing of temperature and supply that the two extremes leave out.
POINTS = (("tt", 125, 2.5), ("ss", -40, 2.5), ("ff", 125, 5.0))
# the bandgap op amp's offset of 4 sigma in the start-up bench, V(a) - V(b) of the core for the run that shifts
# the delvto of its input device down (low) and up (high)
STARTUP_OFFSETS = {"vout_offset_low": -1.45e-3, "vout_offset_high": 1.45e-3}
STARTUP_FIGURES = {"vout_settled": STEP_LOADS, "vout_peak": STEP_LOADS, "startup_us": STEP_LOADS,
                   "vout_offset_low": (STEP_LOADS[0],), "vout_offset_high": (STEP_LOADS[0],)}
# The step bench's vout_peak is the light load's level plus the overshoot, or a peak of the supply steps, and
# not a figure of its own, so it is not held here.
STEP_FIGURES = {"undershoot_mv": (None,), "overshoot_mv": (None,), "settle_us": (None,), "line_step_mv": (None,)}
NOISE_FIGURES = {"vn_uvrms": STEP_LOADS, "bandgap_uvrms": (None,)}
UNITS = {"vout_settled": "V", "vout_peak": "V", "startup_us": "us", "vout_offset_low": "V",
         "vout_offset_high": "V", "undershoot_mv": "mV", "overshoot_mv": "mV", "settle_us": "us",
         "line_step_mv": "mV", "vn_uvrms": "uV", "bandgap_uvrms": "uV"}
LEVELS = ("vout_settled", "vout_peak", "vout_offset_low", "vout_offset_high")
# a measure that finds a maximum also prints where it found it
WHERE = re.compile(r"\s+at=\s*\S+\s*$")


def level_at(reference, supply):
    """Vref at a supply, from a level in volts or a function of vin."""
    return reference(supply) if callable(reference) else reference


def bench_values(spec_folder, bench, corner, temp, vdd, figures):
    """The figures that one bench printed at one point of the sign-off run, each as a list in the order printed."""
    folder = Path(spec_folder) / bench / regulator.run_folder(corner, temp, vdd)
    logs = sorted(folder.glob("*.log"))
    if not logs:
        raise SizingError(f"{folder}: no run log of the sign-off run; run make signoff first")
    text = "\n".join(WHERE.sub("", line) for log in logs for line in log.read_text(errors="replace").splitlines())
    counts = {name: len(loads) for name, loads in figures.items()}
    try:
        return spice.parse_figures(text, list(figures), counts)
    except spice.SpiceError as error:
        raise SizingError(f"{folder}: {error}") from None


def predict_startup(params, corner, temp, supply, folder="build/tables", reference=REFERENCE,
                    work="build/predict/transient"):
    """Every figure of the start-up bench at one point. Vout approaches its level from below once the hold lets
    go, so its peak is its level at the reading."""
    level = level_at(reference, supply)
    process, passive = models.corner(corner)
    reference_rise = startup(params, corner, temp, level, folder, work)
    share = reference_rise.level(READ) / level
    curve = pnp_curves(process, str(work))[float(temp)]
    r1, r2 = (models.resistance_at(params[name], temp, level=passive) for name in ("bg_r1_l", "bg_r2_l"))
    centred = core_current(curve, r1, r2)

    def vout(load, vref):
        return operating_point(params, Point(corner, temp, supply, load), folder, vref).vout

    figures = {"vout_settled": [vout(load, share * level) for load in STEP_LOADS]}
    figures["vout_peak"] = list(figures["vout_settled"])
    figures["startup_us"] = [1e6 * reference_rise.settling()] * len(STEP_LOADS)
    for name, offset in STARTUP_OFFSETS.items():
        moved = core_current(curve, r1, r2, offset) / centred
        figures[name] = [vout(STEP_LOADS[0], share * level * moved)]
    return figures


def predict_steps(params, corner, temp, supply, folder="build/tables", reference=REFERENCE):
    """Every figure of the step bench at one point: the load step at the run's supply, and the supply steps from
    2.5 V to 5.0 V with the reference at its level there."""
    figures = load_step(params, corner, temp, supply, folder, level_at(reference, supply))
    figures["line_step_mv"] = line_step(params, corner, temp, folder, level_at(reference, LINE_SUPPLIES[0]))
    return {name: figures[name] for name in STEP_FIGURES}


def comparison_rows(params, spec_folder="build/signoff/ldo/spec", folder="build/tables",
                    work="build/predict/transient"):
    from .compare import Row

    values = bandgap.values_csv(spec_folder)
    rows = []
    for corner_name, temp, vdd in POINTS:
        where = f"{corner_name} {temp:g} C {vdd:g} V"
        reference = regulator.reference_line(values, corner_name, temp)
        for bench, figures, predict in (
                ("startup", STARTUP_FIGURES, lambda: predict_startup(params, corner_name, temp, vdd, folder,
                                                                     reference, work)),
                ("step", STEP_FIGURES, lambda: predict_steps(params, corner_name, temp, vdd, folder, reference)),
                ("noise", NOISE_FIGURES, lambda: output_noise(params, corner_name, temp, vdd, folder,
                                                              reference(vdd), work))):
            simulated = bench_values(spec_folder, bench, corner_name, temp, vdd, figures)
            predicted = predict()
            for name, loads in figures.items():
                model = predicted[name] if isinstance(predicted[name], list) else [predicted[name]]
                for load, value, figure in zip(loads, model, simulated[name], strict=True):
                    label = f"{name}@{where}" + ("" if load is None else f" {load * 1e6:g} uA")
                    tolerance = regulator.VOUT_TOLERANCE if name in LEVELS else regulator.RATIO_TOLERANCE
                    rows.append(Row(label, UNITS[name], float(value), float(figure), tolerance))
    return rows
