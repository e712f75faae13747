import functools
import math
from dataclasses import dataclass

import numpy as np

from . import bandgap
from .lna import SizingError
from .loop import Stamps
from .models import cached_slab, corner, load_tables, mim_capacitance, poly_capacitance, resistance_at
from .tables import TableError

# devices of the cascode follower and the hold that the include does not size
FOLLOWER_LENGTH = 1.0
FOLLOWER_FINGERS = 1
HOLD_FINGERS = 1
RATIO = bandgap.Specification().ratio

# the tables' least vds, and the vds at which a device below it reads its saturated currents
LEAST_DRAIN = 0.1
SATURATED = 0.5
STEP = 1e-4

PARAMETERS = ("bg_mirror_l", "bg_mirror_fingers", "bg_cascode_l", "bg_source_l", "bg_pair_l", "bg_pair_fingers",
              "bg_load_l", "bg_load_fingers", "bg_load_source_l", "bg_r1_l", "bg_r2_l", "bg_r3_l", "bg_comp_cap_w",
              "bg_comp_cap_units", "bg_filter_l", "bg_filter_cap_w", "bg_filter_cap_units")


def sizes(params):
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise SizingError(f"the include has no {', '.join(missing)}")
    values = {name: float(params[name]) for name in PARAMETERS}
    bad = [name for name, value in values.items() if not math.isfinite(value) or value <= 0]
    if bad:
        raise SizingError(f"the include gives {', '.join(bad)} a value that is not a size")
    return values


_solve = functools.partial(bandgap.bisect, count=50, what="the bandgap's operating point")


# device reading

class Device:
    """One table length at one corner and temperature, times its fingers. At a vsb between the table's values
    the device is read at the two values around it, each with the gate moved by the threshold's shift along a
    square-root body effect fitted to the table's thresholds, and the two readings are weighted by distance;
    past the largest vsb it is read there with the shift. Below a vds of 0.1 V the device is taken as symmetric,
    its current the forward current from the source less the reverse current from the drain, each read in
    saturation."""

    def __init__(self, table, temp, length, fingers):
        try:
            self.slab = cached_slab(table, temp, length)
        except TableError as error:
            raise SizingError(str(error)) from None
        self.fingers = fingers
        self.bodies = [float(value) for value in self.slab.vsb]
        self.potential, self.gamma = self._body_effect()

    def _body_effect(self):
        """Surface potential and body factor of vth = vth0 + gamma (sqrt(potential + vsb) - sqrt(potential))
        through the table's thresholds at its three vsb values, read at vgs = vds = 1 V; they move by under
        0.2 mV with vgs and vds at the lengths of the bandgap."""
        low, middle, high = self.bodies
        try:
            levels = [self.slab.point(1.0, 1.0, value)["vth"] for value in self.bodies]
        except TableError as error:
            raise SizingError(str(error)) from None
        first, second = levels[1] - levels[0], levels[2] - levels[1]
        if not 0 < second < first:
            raise SizingError(f"{self.slab.name}: the threshold does not rise along a square root of vsb "
                              f"({', '.join(f'{level:.4g}' for level in levels)} V)")

        def ratio(potential):
            return (math.sqrt(potential + high) - math.sqrt(potential + middle)) / \
                (math.sqrt(potential + middle) - math.sqrt(potential + low))

        bottom, top = 1e-3, 1e3
        for _ in range(60):
            potential = math.sqrt(bottom * top)
            if ratio(potential) < second / first:
                bottom = potential
            else:
                top = potential
        return potential, second / (math.sqrt(potential + high) - math.sqrt(potential + middle))

    def readings(self, vsb):
        """The table's vsb values to read at, their weights and the gate's shift at each."""
        if not (math.isfinite(vsb) and vsb >= 0):
            raise SizingError(f"{self.slab.name}: vsb = {vsb:.4g} V is not a reverse bias")
        index = min(sum(value <= vsb for value in self.bodies) - 1, len(self.bodies) - 2)
        low, high = self.bodies[index], self.bodies[index + 1]
        share = min((vsb - low) / (high - low), 1.0)
        return [(weight, base, self.gamma * (math.sqrt(self.potential + vsb) - math.sqrt(self.potential + base)))
                for weight, base in ((1 - share, low), (share, high)) if weight > 0]

    def body_slope(self, vsb):
        return self.gamma / (2 * math.sqrt(self.potential + vsb))

    def _read(self, vgs, vds, vsb):
        """ln of one finger's current in the table's reach of vds."""
        return sum(weight * math.log(self.slab.current(vgs - shift, vds, base))
                   for weight, base, shift in self.readings(vsb))

    def _finger(self, vgs, vds, vsb):
        if not vds > 0:
            raise SizingError(f"{self.slab.name}: vds = {vds:.4g} V leaves the device without a drain voltage")
        if vds >= LEAST_DRAIN:
            return math.exp(self._read(vgs, vds, vsb))

        def symmetric(drain):
            return math.exp(self._read(vgs, SATURATED, vsb)) - math.exp(self._read(vgs - drain, SATURATED,
                                                                                  vsb + drain))

        return math.exp(self._read(vgs, LEAST_DRAIN, vsb)) * symmetric(vds) / symmetric(LEAST_DRAIN)

    def current(self, vgs, vds, vsb=0.0):
        try:
            return self.fingers * self._finger(vgs, vds, vsb)
        except TableError as error:
            raise SizingError(str(error)) from None

    def gate(self, current, vds=None, vsb=0.0):
        """VGS at a current, at vds or as a diode when vds is None: the table's own answer at the nearest vsb,
        moved by the threshold's shift and then corrected by secant steps on the current."""
        if not (current > 0 and math.isfinite(current)):
            raise SizingError(f"{self.slab.name}: no gate voltage for a current of {current!r} A")
        weight, base, shift = max(self.readings(vsb))
        try:
            level = self.slab.gate(current / self.fingers, vds if vds is None else max(vds, LEAST_DRAIN),
                                   base) + shift
        except TableError as error:
            raise SizingError(str(error)) from None

        def miss_at(gate):
            return math.log(self.current(gate, gate if vds is None else vds, vsb) / current)

        previous, miss_previous = level + 0.01, miss_at(level + 0.01)
        for _ in range(30):
            miss = miss_at(level)
            if abs(miss) < 1e-9:
                return level
            if miss == miss_previous:
                break
            level, previous, miss_previous = level - miss * (level - previous) / (miss - miss_previous), level, miss
        raise SizingError(f"{self.slab.name}: no gate voltage found for {current:.3g} A")

    def drain(self, current, vgs, vsb, top):
        """VDS at which the device carries current, up to top."""
        if self.current(vgs, top, vsb) <= current:
            raise SizingError(f"{self.slab.name}: {current:.3g} A is more than the device carries at "
                              f"vgs = {vgs:.3g} V")
        low, high = 0.0, top
        for _ in range(50):
            middle = 0.5 * (low + high)
            if middle > 0 and self.current(vgs, middle, vsb) < current:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def state(self, vgs, vds, vsb=0.0):
        """Conductances, capacitances and substrate-current slopes of all fingers. Below vds = 0.1 V the
        conductances are differences of the symmetric current, and the gate's channel capacitance at 0.1 V is
        split evenly between source and drain."""
        names = ("gm", "gds", "cgg", "cgs", "cgd", "cdd")
        read = dict.fromkeys(names + ("gm_sub", "gds_sub"), 0.0)
        try:
            for weight, base, shift in self.readings(vsb):
                gate = vgs - shift
                point = self.slab.point(gate, max(vds, LEAST_DRAIN), base)
                for name in names:
                    read[name] += weight * point[name]
                if vds >= LEAST_DRAIN and self.slab.substrate(gate, vds, base, point) > 1e-9 * point["id"]:
                    slopes = self.slab.substrate_slopes(gate, vds, base)
                    read["gm_sub"] += weight * slopes[0]
                    read["gds_sub"] += weight * slopes[1]
            if vds < LEAST_DRAIN:
                step = min(STEP, vds / 2)
                read["gm"] = (self._finger(vgs + STEP, vds, vsb) - self._finger(vgs - STEP, vds, vsb)) / (2 * STEP)
                read["gds"] = (self._finger(vgs, vds + step, vsb) - self._finger(vgs, vds - step, vsb)) / (2 * step)
                read["cgs"] = read["cgd"] = 0.5 * (read["cgs"] + read["cgd"])
        except TableError as error:
            raise SizingError(str(error)) from None
        values = {"gm": read["gm"], "gds": read["gds"], "gmb": read["gm"] * self.body_slope(vsb),
                  "cgs": read["cgs"], "cgd": read["cgd"], "cgb": max(read["cgg"] - read["cgs"] - read["cgd"], 0.0),
                  "junction": max(read["cdd"] - read["cgd"], 0.0), "gm_sub": read["gm_sub"],
                  "gds_sub": read["gds_sub"]}
        state = {name: value * self.fingers for name, value in values.items()}
        if not all(math.isfinite(value) for value in state.values()):
            raise SizingError(f"{self.slab.name}: a small-signal value is not a number at vgs = {vgs:.3g} V, "
                              f"vds = {vds:.3g} V, vsb = {vsb:.3g} V")
        return state


# operating point

@dataclass(frozen=True)
class Element:
    name: str
    device: Device
    drain: str
    gate: str
    source: str
    body: str
    vgs: float
    vds: float
    vsb: float


@dataclass
class Operating:
    corner: str
    temp: float
    supply: float
    nodes: dict
    currents: dict
    transistors: list
    resistors: list
    capacitors: list
    conductances: list

    def __str__(self):
        return f"{self.corner}, {self.temp:g} C, {self.supply:g} V"


def _settle(update, start, count=60, tolerance=1e-8):
    value = start
    for _ in range(count):
        new = update(value)
        if abs(new - value) < tolerance:
            return new
        value = new
    raise SizingError(f"the bandgap's operating point did not settle ({value:.6g} V, then {new:.6g} V)")


def pnp_conductance(curve, current):
    """dI/dVBE of a pnp at an emitter current, from the slope of its characterised VBE."""
    rise = bandgap.vbe(curve, current * math.exp(0.005)) - bandgap.vbe(curve, current * math.exp(-0.005))
    if not rise > 0:
        raise SizingError(f"the pnp's VBE does not rise with its current at {current:.3g} A")
    return current * 0.01 / rise


def operating_point(params, corner_name, temp, supply, curve, folder="build/tables"):
    size = sizes(params)
    process, passive = corner(corner_name)
    nmos, pmos = load_tables(process, folder)
    vin = supply

    def resistor(length, width=0.69):
        return resistance_at(length, temp, width, passive)

    source, sink_source = resistor(size["bg_source_l"]), resistor(size["bg_load_source_l"])
    r1, r2, r3 = resistor(size["bg_r1_l"]), resistor(size["bg_r2_l"]), resistor(size["bg_r3_l"])
    mirror_fingers, load_fingers = round(size["bg_mirror_fingers"]), round(size["bg_load_fingers"])
    mirror = Device(pmos, temp, size["bg_mirror_l"], mirror_fingers)
    hold = Device(pmos, temp, size["bg_mirror_l"], HOLD_FINGERS)
    cascode = Device(pmos, temp, size["bg_cascode_l"], mirror_fingers)
    pair = Device(pmos, temp, size["bg_pair_l"], round(size["bg_pair_fingers"]))
    load = Device(nmos, temp, size["bg_load_l"], load_fingers)
    stage = Device(nmos, temp, size["bg_load_l"], 2 * load_fingers)
    follower = Device(nmos, temp, FOLLOWER_LENGTH, FOLLOWER_FINGERS)

    # core, the mirrors and their diode
    current = bandgap.core(curve, r1, r2, r2)
    a = _solve(lambda level: level / r2 + bandgap._pnp_current(curve, level) - current, 0.0, 1.2)
    pnp = current - a / r2
    e2 = a - pnp * r1
    vbg = current * r3
    sources = vin - current * source
    g = sources - mirror.gate(current, None, vin - sources)

    # op amp: tail with the hold's pull-up on its source, pair, load and second stage
    def tail_source(tail):
        def balance(level):
            drawn = mirror.current(level - g, level - tail, vin - level) + \
                hold.current(level - g, level, vin - level)
            return drawn - (vin - level) / source
        return _solve(balance, max(g + 0.2, tail + 1e-3), vin)

    def tail_step(tail):
        s4 = tail_source(tail)
        half = mirror.current(s4 - g, s4 - tail, vin - s4) / 2
        n1 = half * sink_source
        x = n1 + load.gate(half, None, n1)
        return a + pair.gate(half, tail - x, 0.0)

    tail = _settle(tail_step, a + 1.0)
    s4 = tail_source(tail)
    tail_current = mirror.current(s4 - g, s4 - tail, vin - s4)
    half = tail_current / 2
    n1 = half * sink_source
    x = n1 + load.gate(half, None, n1)
    nx = current * sink_source / 2
    y = nx + stage.gate(current, g - nx, nx)

    # cascode follower and its sink, which is sized like the load and lies in triode at the least supply
    sink = Device(nmos, temp, size["bg_load_l"], load_fingers)

    def follower_source(through):
        return _settle(lambda level: g - follower.gate(through, vin - level, max(level, 0.0)), g - 1.0)

    def sink_drain(through):
        nf = through * sink_source
        return nf + sink.drain(through, x - nf, nf, vin - nf)

    top = _solve(lambda level: sink.current(x - level * sink_source, vin - level * sink_source,
                                             level * sink_source) - level, 0.0, 0.5 * x / sink_source)
    through = math.exp(_solve(lambda level: follower_source(math.exp(level)) - sink_drain(math.exp(level)),
                               math.log(top * 1e-3), math.log(top * 0.999)))
    gc = follower_source(through)
    nf = through * sink_source

    # cascodes
    def cascode_source(drain):
        return _settle(lambda level: gc + cascode.gate(current, level - drain, vin - level),
                       max(gc + 1.0, drain + 0.2))

    d1, d2, d3 = cascode_source(a), cascode_source(a), cascode_source(vbg)
    nodes = {"vin": vin, "vss": 0.0, "g": g, "gc": gc, "x": x, "y": y, "nf": nf, "n1": n1, "n2": n1, "nx": nx,
             "a": a, "b": a, "e2": e2, "tail": tail, "d1": d1, "d2": d2, "d3": d3, "vbg": vbg, "vref": vbg,
             "s1": sources, "s2": sources, "s3": sources, "s4": s4, "sd": sources}

    def element(name, device, drain, gate, source_node, body, polarity):
        v = {key: polarity * value for key, value in nodes.items()}
        return Element(name, device, drain, gate, source_node, body, v[gate] - v[source_node],
                       v[drain] - v[source_node], v[source_node] - v[body])

    transistors = [element(*item) for item in (
        ("MMIRRORA", mirror, "d1", "g", "s1", "vin", -1), ("MMIRRORB", mirror, "d2", "g", "s2", "vin", -1),
        ("MMIRROROUT", mirror, "d3", "g", "s3", "vin", -1), ("MMIRRORTAIL", mirror, "tail", "g", "s4", "vin", -1),
        ("MMIRRORDIODE", mirror, "g", "g", "sd", "vin", -1),
        ("MCASCODEA", cascode, "a", "gc", "d1", "vin", -1), ("MCASCODEB", cascode, "b", "gc", "d2", "vin", -1),
        ("MCASCODEOUT", cascode, "vbg", "gc", "d3", "vin", -1),
        ("MFOLLOWER", follower, "vin", "g", "gc", "vss", 1), ("MFOLLOWERSINK", sink, "gc", "x", "nf", "vss", 1),
        ("MPAIRA", pair, "x", "a", "tail", "tail", -1), ("MPAIRB", pair, "y", "b", "tail", "tail", -1),
        ("MLOADA", load, "x", "x", "n1", "vss", 1), ("MLOADB", load, "y", "x", "n2", "vss", 1),
        ("MSECONDSTAGE", stage, "g", "y", "nx", "vss", 1))]
    # The detector holds hold within a few millivolts of ground, so the hold's pull-up is drawn with its
    # drain on vss.
    transistors.append(Element("MHOLD", hold, "vss", "g", "s4", "vin", s4 - g, s4, vin - s4))

    lengths = {"source": (size["bg_source_l"], 0.69), "sink": (size["bg_load_source_l"], 0.69),
               "r1": (size["bg_r1_l"], 0.69), "r2": (size["bg_r2_l"], 0.69), "r3": (size["bg_r3_l"], 0.69),
               "filter": (size["bg_filter_l"], 0.35)}
    placed = (("vin", "s1", "source"), ("vin", "s2", "source"), ("vin", "s3", "source"), ("vin", "s4", "source"),
              ("vin", "sd", "source"), ("nf", "vss", "sink"), ("n1", "vss", "sink"), ("n2", "vss", "sink"),
              ("nx", "vss", "sink"), ("nx", "vss", "sink"), ("b", "e2", "r1"), ("a", "vss", "r2"),
              ("b", "vss", "r2"), ("vbg", "vss", "r3"), ("vbg", "vref", "filter"))
    resistors, capacitors = [], []
    for first, second, name in placed:
        length, width = lengths[name]
        resistors.append((first, second, resistor(length, width)))
        # the body's capacitance to the substrate, half at each end
        body = poly_capacitance(length, width, passive) / 2
        capacitors += [(first, "vss", body), (second, "vss", body)]
    capacitors += [
        ("y", "vss", size["bg_comp_cap_units"] * mim_capacitance(size["bg_comp_cap_w"], level=passive)),
        ("vref", "vss", size["bg_filter_cap_units"] * mim_capacitance(size["bg_filter_cap_w"], level=passive))]
    conductances = [("a", "vss", pnp_conductance(curve, pnp)),
                    ("e2", "vss", RATIO * pnp_conductance(curve, pnp / RATIO))]
    currents = {"branch": current, "tail": tail_current, "follower": through}
    return Operating(corner_name, temp, supply, nodes, currents, transistors, resistors, capacitors, conductances)


# small-signal network

class Network(Stamps):
    """Conductance and capacitance matrices of the linearised cell over its nodes."""

    def __init__(self, operating):
        self.operating = operating
        self.nodes = list(operating.nodes)
        self.index = {name: position for position, name in enumerate(self.nodes)}
        count = len(self.nodes)
        self.conductance = np.zeros((count, count))
        self.capacitance = np.zeros((count, count))
        for item in operating.transistors:
            state = item.device.state(item.vgs, item.vds, item.vsb)
            drain, gate, source, body = item.drain, item.gate, item.source, item.body
            self._conductances(drain, gate, source, body, state)
            self._branch(self.capacitance, gate, source, state["cgs"])
            self._branch(self.capacitance, gate, drain, state["cgd"])
            self._branch(self.capacitance, gate, body, state["cgb"])
            self._branch(self.capacitance, drain, body, state["junction"])
            self._branch(self.capacitance, source, body, state["junction"])
        for first, second, value in operating.resistors:
            self._branch(self.conductance, first, second, 1 / value)
        for first, second, value in operating.conductances:
            self._branch(self.conductance, first, second, value)
        for first, second, value in operating.capacitors:
            self._branch(self.capacitance, first, second, value)

    def ripple(self, frequencies, node="vref"):
        """The node's ripple over vin's, complex, at each frequency."""
        free = [name for name in self.nodes if name not in ("vin", "vss")]
        rows = [self.index[name] for name in free]
        column = self.index["vin"]
        s = 2j * np.pi * np.asarray(frequencies, dtype=float)
        matrix = self.conductance[np.ix_(rows, rows)] + s[:, None, None] * self.capacitance[np.ix_(rows, rows)]
        drive = -(self.conductance[rows, column] + s[:, None] * self.capacitance[rows, column])
        solution = np.linalg.solve(matrix, drive[..., None])[..., 0]
        values = solution[:, free.index(node)]
        if not np.all(np.isfinite(values)):
            raise SizingError(f"the bandgap's ripple is not a number at {self.operating}")
        return values


# predictions

def ripple(params, corner_name, temp, supply, curve, folder="build/tables", frequencies=(1e3,)):
    """vref's ripple over vin's, complex, through the cell and its filter."""
    return Network(operating_point(params, corner_name, temp, supply, curve, folder)).ripple(frequencies)


def psrr_db(params, corner_name, temp, supply, curve, folder="build/tables"):
    return -20 * math.log10(abs(ripple(params, corner_name, temp, supply, curve, folder)[0]))
