import math
from dataclasses import dataclass

from . import ldo
from .lna import SizingError
from .models import Slab, cached_slab, corner, load_tables, mim_capacitance, poly_capacitance, resistance_at

REFERENCE = 1.2

# the bandgap's supply current at the schematic, 5.9 to 6.7 uA over the sign-off corners (its bg_iq row)
BANDGAP_CURRENT = 6.3e-6

# devices of the bias generator and the hold that the include does not size
OTA_FINGERS = 1
START_LENGTH = 8.0
HOLD_LENGTH = 1.0

# the sign-off run's loads, temperatures and supplies
LOADS = (10e-6, 100e-6, 1e-3)
TEMPS = (-40, 27, 125)
SUPPLIES = (2.5, 5.0)
TYPICAL_SUPPLY = 3.3

# the include's sizes

# the error amplifier's section of the include, in the order that dibsize size ldo writes it
ERROR_AMPLIFIER_PARAMETERS = (
    "ea_bias_l", "ea_bias_mirror_l", "ea_bias_fingers", "ea_bias_cap_side", "ea_start_l", "ea_start_w",
    "ea_ota_l", "ea_unit_l", "ea_diode_fingers", "ea_casbias_w", "ea_casbias_l", "ea_tail_fingers", "ea_pair_l",
    "ea_pair_fingers", "ea_cascode_l", "ea_cascode_fingers", "ea_load_l", "ea_load_fingers", "ea_load_cascode_l",
    "ea_load_cascode_fingers", "ea_load_bias_fingers", "ea_load_bias_l", "ea_extra_fingers", "ea_comp_side",
    "ea_comp_units", "ea_nodea_side", "ea_nodea_units", "ea_stage_l", "ea_stage_fingers", "ea_mirror_l",
    "ea_mirror_fingers", "ea_bleed_fingers", "ea_driver_fingers", "ea_replica_l", "ea_replica_fingers",
    "ea_replica_source_l", "ea_level_fingers",
)
PARAMETERS = ERROR_AMPLIFIER_PARAMETERS + (
    "pass_w_finger", "pass_l", "pass_fingers", "divider_top_l", "divider_bottom_l", "cout_w", "cout_l",
    "cout_columns", "cout_rows",
)


@dataclass(frozen=True)
class Point:
    corner: str
    temp: float
    supply: float
    load: float

    def __str__(self):
        return f"{self.corner}, {self.temp:g} C, {self.supply:g} V, {self.load * 1e6:g} uA"


def sizes(params):
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise SizingError(f"the include has no {', '.join(missing)}")
    values = {name: float(params[name]) for name in PARAMETERS}
    bad = [name for name, value in values.items() if not math.isfinite(value) or value < 0]
    if bad:
        raise SizingError(f"the include gives {', '.join(bad)} a value that is not a size")
    return values


# gate length of each transistor of the operating point, as an include parameter or in um
LENGTHS = {
    "MBIAS": "ea_bias_mirror_l", "MOTAREF": "ea_ota_l", "MOTASENSE": "ea_ota_l", "MOTALOADDIODE": "ea_ota_l",
    "MOTALOAD": "ea_ota_l", "MOTATAIL": "ea_unit_l", "MSTART": START_LENGTH, "MBIASDIODE": "ea_unit_l",
    "MBIASCOPY": "ea_bias_mirror_l", "MCASCOPY": "ea_bias_mirror_l", "MCASBIAS": "ea_casbias_l",
    "MTAIL": "ea_unit_l", "MPAIRFB": "ea_pair_l", "MPAIRREF": "ea_pair_l", "MCASCODEDIODE": "ea_cascode_l",
    "MCASCODEA": "ea_cascode_l", "MCASCODELOADSINK": "ea_unit_l", "MCASCODELOADDIODE": "ea_load_l",
    "MLOADDIODE": "ea_load_l", "MLOADA": "ea_load_l", "MCASCODELOADD": "ea_load_cascode_l",
    "MCASCODELOADA": "ea_load_cascode_l", "MSTAGETWO": "ea_stage_l", "MMIRRORDIODE": "ea_mirror_l",
    "MMIRROROUT": "ea_mirror_l", "MDRIVER": "pass_l", "MHOLD": HOLD_LENGTH, "MPASS": "pass_l",
    "MEXTRAD": "ea_unit_l", "MEXTRAA": "ea_unit_l", "MBLEED": "ea_unit_l", "MBIASFIXED": "ea_bias_mirror_l",
    "MFIXEDDIODE": "ea_unit_l", "MREPLICA": "ea_replica_l", "MCASSINK": "ea_unit_l", "MLEVELTRACK": "ea_unit_l",
}


BOOST_PARAMETERS = (
    "ea_boost_lead_l", "ea_boost_lead_side", "ea_boost_pair_l", "ea_boost_fb_fingers", "ea_boost_ref_fingers",
    "ea_boost_tail_l", "ea_boost_mirror_l", "ea_boost_clamp_w", "ea_boost_clamp_l", "ea_boost_switch_l",
    "ea_boost_load_w", "ea_boost_load_l", "ea_boost_out_l", "ea_boost_outdiode_w", "ea_boost_out_w",
)
BOOST_FLAG = "ea_boost_drawn"


def boost_drawn(params):
    """Whether the include draws the boost. An include without one says so with ea_boost_drawn = 0, so that a
    lost boost size fails here instead of leaving the boost's tail out of the quiescent current."""
    flag = params.get(BOOST_FLAG, 1)
    if flag not in (0, 1):
        raise SizingError(f"the include gives {BOOST_FLAG} = {flag!r}, which is neither 0 nor 1")
    if flag == 0:
        given = [name for name in BOOST_PARAMETERS if name in params]
        if given:
            raise SizingError(f"the include gives {BOOST_FLAG} = 0 and yet sizes the boost ({', '.join(given)})")
        return False
    missing = [name for name in BOOST_PARAMETERS if name not in params]
    if missing:
        raise SizingError(f"the include has no {', '.join(missing)}; an include without the boost says so with "
                          f".param {BOOST_FLAG} = 0")
    return True



# operating point

@dataclass
class Transistor:
    name: str
    slab: Slab
    multiplier: float
    drain: str
    gate: str
    source: str
    body: str
    vgs: float
    vds: float
    vsb: float = 0.0

    def state(self):
        values = self.slab.point(self.vgs, self.vds, self.vsb)
        values["isub"] = self.slab.substrate(self.vgs, self.vds, self.vsb, values)
        values["gm_sub"], values["gds_sub"] = (self.slab.substrate_slopes(self.vgs, self.vds, self.vsb)
                                               if values["isub"] > 1e-9 * values["id"] else (0.0, 0.0))
        for quantity in ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "isub", "gm_sub", "gds_sub"):
            values[quantity] *= self.multiplier
        return values


@dataclass
class Operating:
    point: Point
    nodes: dict
    currents: dict
    transistors: list
    capacitors: list
    resistors: list

    @property
    def vout(self):
        return self.nodes["vout"]


# A source that sits above its body moves back against its own update by the body effect, gmb / gm of about
# 0.3 to 0.5, so the pair's and the cascodes' sources take this share of each step, which settles them in a
# few passes instead of an alternating approach.
SETTLING = 0.73
# the output stage is solved again only when vout has moved this far, since it barely depends on vout
CHAIN_STEP = 1e-4


def settle(old, new):
    return old + SETTLING * (new - old)


class Cell:
    """The regulator's devices and passives at one point, and the biases that the steps of the operating point
    hand on to one another."""

    def __init__(self, params, point, folder, reference):
        self.size = size = sizes(params)
        self.point, self.reference = point, reference
        process, passive = corner(point.corner)
        nmos, pmos = load_tables(process, folder)
        temp = point.temp
        self.passive, self.temp, self.vin = passive, temp, point.supply

        def slab(table, name):
            return cached_slab(table, temp, size[name])

        self.unit, self.pair, self.cascode, self.casbias, self.mirror, self.ota = (slab(nmos, name) for name in (
            "ea_unit_l", "ea_pair_l", "ea_cascode_l", "ea_casbias_l", "ea_mirror_l", "ea_ota_l"))
        self.bias, self.load, self.load_cascode, self.stage, self.output, self.ota_load, self.replica = (
            slab(pmos, name) for name in (
                "ea_bias_mirror_l", "ea_load_l", "ea_load_cascode_l", "ea_stage_l", "pass_l", "ea_ota_l",
                "ea_replica_l"))
        self.hold, self.start = cached_slab(nmos, temp, HOLD_LENGTH), cached_slab(nmos, temp, START_LENGTH)
        self.output_scale = size["pass_w_finger"] / self.output.width
        self.replica_scale = size["ea_replica_fingers"] * size["pass_w_finger"] / self.replica.width
        self.casbias_scale = size["ea_casbias_w"] / self.casbias.width

        self.top = ldo.TOP_UNITS * resistance_at(size["divider_top_l"], temp, ldo.DIVIDER_WIDTH, passive)
        self.bottom = ldo.BOTTOM_UNITS * resistance_at(size["divider_bottom_l"], temp, ldo.DIVIDER_WIDTH, passive)
        self.bias_resistance = resistance_at(size["ea_bias_l"], temp, level=passive)
        self.i_bias = reference / self.bias_resistance
        self.level_resistance = resistance_at(size["ea_load_bias_l"], temp, level=passive)
        self.replica_resistance = resistance_at(size["ea_replica_source_l"], temp, level=passive)
        self.clamped = []

    # drain currents and the checks of each bias

    def across(self, value, name):
        if value < self.unit.vds[0]:
            self.clamped.append(name)
            return self.unit.vds[0]
        return value

    def positive(self, value, name):
        if not value > 0:
            raise SizingError(f"{name} carries no current ({value:.3g} A) at {self.point}")
        return value

    def drawn(self, device, fingers, vgs, vds, vsb=0.0):
        """Channel and substrate current of a device, which its drain carries together."""
        state = device.point(vgs, vds, vsb)
        return fingers * (state["id"] + device.substrate(vgs, vds, vsb, state))

    def substrate(self, device, fingers, vgs, vds, vsb=0.0):
        return fingers * device.substrate(vgs, vds, vsb)

    def copy(self, drain, name):
        """A copy of MBIAS, whose drain the bias loop holds at vref."""
        return self.drawn(self.bias, self.size["ea_bias_fingers"], self.vsg_bias, self.across(self.vin - drain, name))

    def sink(self, fingers, drain, name):
        """A copy of the load-following NMOS bias diode."""
        return self.drawn(self.unit, fingers, self.nb, self.across(drain, name)) if fingers else 0.0

    def fixed_sink(self, fingers, drain, name):
        """A copy of the fixed NMOS bias diode."""
        return self.drawn(self.unit, fingers, self.nbf, self.across(drain, name)) if fingers else 0.0

    def replica_current(self, gate, drain, name):
        """A replica of the pass device, whose gate is the pass gate, with a resistor from vin to its source and
        well, found by bisection on its current."""
        low, high = 0.0, max(self.vin - gate, 0.0) / self.replica_resistance
        clamped = len(self.clamped)
        for _ in range(50):
            current = 0.5 * (low + high)
            source = self.vin - current * self.replica_resistance
            drawn = self.drawn(self.replica, self.replica_scale, source - gate, self.across(source - drain, name))
            low, high = (current, high) if drawn > current else (low, current)
        del self.clamped[clamped:]
        current = 0.5 * (low + high)
        self.replica_source = self.vin - current * self.replica_resistance
        self.across(self.replica_source - drain, name)
        return current

    # the steps

    def bias_generator(self):
        """MBIAS with Vref across RBIAS, the fixed NMOS bias diode and the bias loop's OTA on it."""
        size, vin, reference = self.size, self.vin, self.reference
        unit, ota, ota_load = self.unit, self.ota, self.ota_load
        self.vsg_bias = self.bias.gate(self.i_bias / size["ea_bias_fingers"], vin - reference)

        # the fixed NMOS bias diode, fed by a copy of MBIAS
        nbf = 1.0
        for _ in range(4):
            nbf = unit.gate(self.copy(nbf, "MBIASFIXED") / size["ea_diode_fingers"])
        self.nbf = nbf

        # the bias loop's OTA, whose offset is left out, so that r sits at vref
        ota_tail = 0.3
        for _ in range(4):
            i_ota = self.drawn(unit, OTA_FINGERS, nbf, self.across(ota_tail, "MOTATAIL"))
            ota_tail = reference - ota.gate(i_ota / 2 / OTA_FINGERS,
                                            self.across(vin - self.vsg_bias - ota_tail, "MOTAREF"), max(ota_tail, 0.0))
        self.ota_tail, self.i_ota = ota_tail, i_ota
        self.ota_mirror = vin - ota_load.gate(i_ota / 2 / OTA_FINGERS)

    def adaptive_bias(self, gate):
        """The load-following bias: the NMOS bias diode takes a copy of MBIAS and a replica of the pass device,
        and the gate bias of the load's cascodes is a diode that carries a fixed copy through a resistor and a
        load-following sink beside it."""
        size, vin, unit, load = self.size, self.vin, self.unit, self.load
        nb = getattr(self, "nb", 1.0)
        for _ in range(4):
            i_nb = self.copy(nb, "MBIASCOPY") + self.replica_current(gate, nb, "MREPLICA")
            nb = unit.gate(i_nb / size["ea_diode_fingers"])
        self.nb, self.i_nb = nb, i_nb
        self.i_replica = self.replica_current(gate, nb, "MREPLICA")

        level = getattr(self, "level", vin - 1.4)
        level_diode = getattr(self, "level_diode", vin - 1.0)
        for _ in range(3):
            i_level = self.fixed_sink(size["ea_diode_fingers"], level, "MCASCODELOADSINK")
            i_track = self.sink(size["ea_level_fingers"], level_diode, "MLEVELTRACK")
            level_diode = vin - load.gate((i_level + i_track) / size["ea_load_bias_fingers"])
            level = level_diode - i_level * self.level_resistance
        self.level, self.i_level, self.i_track, self.level_diode = level, i_level, i_track, level_diode

    def cascode_bias(self, tail):
        """The cascode bias diode's gate, which sits on the tail: its current falls as the gate rises towards
        vin, which squeezes the copy that feeds it, so the gate is found by bisection rather than by a fixed-point
        step, which alternates there at low supply."""
        low, high = tail, self.vin - self.unit.vds[0]

        def excess(cas):
            current = self.copy(cas, "MCASCOPY")
            return tail + self.casbias.gate(current / self.casbias_scale, vsb=max(tail, 0.0)) - cas

        # the trials' clamps are not the point's; only the final gate's are kept
        clamped = len(self.clamped)
        if excess(high) > 0:
            raise SizingError(f"the cascode bias diode has no headroom under vin at {self.point}")
        for _ in range(40):
            middle = 0.5 * (low + high)
            low, high = (middle, high) if excess(middle) > 0 else (low, middle)
        del self.clamped[clamped:]
        return 0.5 * (low + high)

    def output_stage(self, vout):
        """Output stage, pass driver and stage two, each drain's current holding the substrate current that it
        also draws."""
        size, vin, across = self.size, self.vin, self.across
        output, mirror, stage = self.output, self.mirror, self.stage
        output_scale = self.output_scale
        lost = {"pass": 0.0, "out": 0.0, "stage": 0.0}
        for _ in range(2):
            i_divider = vout / (self.top + self.bottom)
            i_pass = self.point.load + i_divider
            vsd_pass = across(vin - vout, "MPASS")
            vsg_pass = output.gate((i_pass - lost["pass"]) / size["pass_fingers"] / output_scale, vsd_pass)
            lost["pass"] = self.substrate(output, size["pass_fingers"] * output_scale, vsg_pass, vsd_pass)
            i_driver = self.drawn(output, size["ea_driver_fingers"] * output_scale, vsg_pass, vsg_pass)
            c = mirror.gate((i_driver - lost["out"]) / size["ea_mirror_fingers"], vin - vsg_pass)
            lost["out"] = self.substrate(mirror, size["ea_mirror_fingers"], c, vin - vsg_pass)
            i_bleed = self.fixed_sink(size["ea_bleed_fingers"], c, "MBLEED")
            i_stage = self.drawn(mirror, size["ea_mirror_fingers"], c, across(c, "MMIRRORDIODE")) + i_bleed
            vsd_stage = across(vin - c, "MSTAGETWO")
            vsg_stage = stage.gate((i_stage - lost["stage"]) / size["ea_stage_fingers"], vsd_stage)
            lost["stage"] = self.substrate(stage, size["ea_stage_fingers"], vsg_stage, vsd_stage)
        return {"vout": vout, "divider": i_divider, "pass": i_pass, "driver": i_driver, "bleed": i_bleed,
                "stage": i_stage, "gate": vin - vsg_pass, "c": c, "a": vin - vsg_stage}

    def stage_one(self):
        """Stage one and the loop around it, with the output stage solved again as vout moves: the nodes that
        the loop sets, the output stage and stage one's branch currents."""
        size, vin, reference = self.size, self.vin, self.reference
        across, positive, sink, substrate = self.across, self.positive, self.sink, self.substrate
        pair, cascode, load, load_cascode = self.pair, self.cascode, self.load, self.load_cascode
        top, bottom = self.top, self.bottom

        nodes = {"vout": reference * (top + bottom) / bottom, "tail": 0.4, "k": 0.7, "kd": 0.7, "cas": 1.5,
                 "ad": vin - 1.3, "la": vin - 0.4, "ld": vin - 0.4, "fb": reference}
        impact = {"a": 0.0, "d": 0.0}
        output_stage = self.output_stage(nodes["vout"])
        i_d = i_a = None
        for _ in range(60):
            before = dict(nodes)
            self.clamped.clear()
            if abs(output_stage["vout"] - nodes["vout"]) > CHAIN_STEP:
                output_stage = self.output_stage(nodes["vout"])
            nodes["a"] = output_stage["a"]
            self.adaptive_bias(output_stage["gate"])
            level = self.level

            # The tail feeds the pair, and the extra sinks feed the cascodes, all from the load-following diode. The
            # cascode bias diode returns its fixed current through a fixed sink on the tail node, so that the pair's
            # share keeps its ratio to the sinks at every load.
            i_casbias = positive(self.copy(nodes["cas"], "MCASCOPY"), "MCASCOPY")
            i_tail = sink(size["ea_tail_fingers"], nodes["tail"], "MTAIL")
            i_return = self.fixed_sink(size["ea_diode_fingers"], nodes["tail"], "MCASSINK")
            i_pair = positive(i_tail + i_return - i_casbias, "the input pair")
            extra_a = sink(size["ea_extra_fingers"], nodes["k"], "MEXTRAA")
            extra_d = sink(size["ea_extra_fingers"], nodes["kd"], "MEXTRAD")
            if i_d is None:
                i_d = i_a = i_pair / 2 + extra_d

            # the cascoded PMOS load: its diode side, its node-A side and the ratio between them
            for name, drain, current in (("ld", "ad", i_d + impact["d"]), ("la", "a", i_a + impact["a"])):
                nodes[name] = settle(nodes[name], level + load_cascode.gate(
                    current / size["ea_load_cascode_fingers"], across(nodes[name] - nodes[drain], "MCASCODELOAD"),
                    max(vin - nodes[name], 0.0)))
            nodes["ad"] = vin - load.gate((i_d + impact["d"]) / size["ea_load_fingers"],
                                          across(vin - nodes["ld"], "MLOADDIODE"))
            vsg_load = vin - nodes["ad"]
            ratio = (load.current(vsg_load, across(vin - nodes["la"], "MLOADA")) /
                     load.current(vsg_load, across(vin - nodes["ld"], "MLOADDIODE")))

            # the pair splits so that node A's side takes what its load gives
            pair_d = positive((i_pair - ratio * (extra_d + impact["d"]) + extra_a + impact["a"]) / (1 + ratio),
                              "MPAIRFB")
            pair_a = positive(i_pair - pair_d, "MPAIRREF")
            i_d, i_a = pair_d + extra_d, pair_a + extra_a
            tail = nodes["tail"] = settle(nodes["tail"], reference - pair.gate(
                pair_a / size["ea_pair_fingers"], across(nodes["k"] - nodes["tail"], "MPAIRREF"),
                max(nodes["tail"], 0.0)))
            nodes["fb"] = tail + pair.gate(pair_d / size["ea_pair_fingers"], across(nodes["kd"] - tail, "MPAIRFB"),
                                           max(tail, 0.0))
            nodes["cas"] = self.cascode_bias(tail)
            for name, current, drain, side in (("k", i_a, "a", "a"), ("kd", i_d, "ad", "d")):
                vds = across(nodes[drain] - nodes[name], "MCASCODE")
                impact[side] = substrate(cascode, size["ea_cascode_fingers"], nodes["cas"] - nodes[name], vds,
                                         max(nodes[name], 0.0))
                nodes[name] = settle(nodes[name], nodes["cas"] - cascode.gate(
                    current / size["ea_cascode_fingers"], vds, max(nodes[name], 0.0)))
            nodes["vout"] = nodes["fb"] * (top + bottom) / bottom
            if all(abs(nodes[name] - before.get(name, math.inf)) < 1e-6 for name in nodes):
                break
        else:
            raise SizingError(f"the operating point did not converge at {self.point}")

        currents = {"casbias": i_casbias, "tail": i_tail, "pair": i_pair, "pair_a": pair_a, "pair_d": pair_d,
                    "cascode_a": i_a, "cascode_d": i_d, "substrate_a": impact["a"], "substrate_d": impact["d"]}
        return nodes, output_stage, currents

    def transistors(self, nodes):
        size, vin, reference = self.size, self.vin, self.reference
        unit, pair, cascode, casbias, mirror, ota = (self.unit, self.pair, self.cascode, self.casbias, self.mirror,
                                                     self.ota)
        bias, load, load_cascode, stage, output, ota_load = (self.bias, self.load, self.load_cascode, self.stage,
                                                             self.output, self.ota_load)
        nb, nbf, vsg_bias, ota_tail, ota_mirror = self.nb, self.nbf, self.vsg_bias, self.ota_tail, self.ota_mirror
        output_scale = self.output_scale
        transistors = [
            Transistor("MBIAS", bias, size["ea_bias_fingers"], "r", "o", "vin", "vin", vsg_bias, vin - reference),
            Transistor("MOTAREF", ota, OTA_FINGERS, "o", "vref", "ot", "vss", reference - ota_tail,
                       nodes["o"] - ota_tail, ota_tail),
            Transistor("MOTASENSE", ota, OTA_FINGERS, "od", "r", "ot", "vss", reference - ota_tail,
                       ota_mirror - ota_tail, ota_tail),
            Transistor("MOTALOADDIODE", ota_load, OTA_FINGERS, "od", "od", "vin", "vin", vin - ota_mirror,
                       vin - ota_mirror),
            Transistor("MOTALOAD", ota_load, OTA_FINGERS, "o", "od", "vin", "vin", vin - ota_mirror,
                       vin - nodes["o"]),
            Transistor("MOTATAIL", unit, OTA_FINGERS, "ot", "nbf", "vss", "vss", nbf, ota_tail),
            # The start-up devices MSTARTREF, MSTARTDIODE and MSTARTCOPY are left out: with r at vref they carry
            # no current, and their few femtofarads at nbf lie beside the diode MFIXEDDIODE.
            Transistor("MSTART", self.start, 1, "o", "vss", "vss", "vss", 0.0, nodes["o"]),
            Transistor("MBIASDIODE", unit, size["ea_diode_fingers"], "nb", "nb", "vss", "vss", nb, nb),
            Transistor("MBIASFIXED", bias, size["ea_bias_fingers"], "nbf", "o", "vin", "vin", vsg_bias, vin - nbf),
            Transistor("MFIXEDDIODE", unit, size["ea_diode_fingers"], "nbf", "nbf", "vss", "vss", nbf, nbf),
            Transistor("MREPLICA", self.replica, self.replica_scale, "nb", "gate", "rs", "rs",
                       nodes["rs"] - nodes["gate"], nodes["rs"] - nb),
            Transistor("MCASSINK", unit, size["ea_diode_fingers"], "tail", "nbf", "vss", "vss", nbf, nodes["tail"]),
            Transistor("MLEVELTRACK", unit, size["ea_level_fingers"], "pl", "nb", "vss", "vss", nb, nodes["pl"]),
            Transistor("MBIASCOPY", bias, size["ea_bias_fingers"], "nb", "o", "vin", "vin", vsg_bias, vin - nb),
            Transistor("MCASCOPY", bias, size["ea_bias_fingers"], "cas", "o", "vin", "vin", vsg_bias,
                       vin - nodes["cas"]),
            Transistor("MCASBIAS", casbias, self.casbias_scale, "cas", "cas", "tail", "vss",
                       nodes["cas"] - nodes["tail"], nodes["cas"] - nodes["tail"], nodes["tail"]),
            Transistor("MTAIL", unit, size["ea_tail_fingers"], "tail", "nb", "vss", "vss", nb, nodes["tail"]),
            Transistor("MPAIRFB", pair, size["ea_pair_fingers"], "kd", "fb", "tail", "vss",
                       nodes["fb"] - nodes["tail"], nodes["kd"] - nodes["tail"], nodes["tail"]),
            Transistor("MPAIRREF", pair, size["ea_pair_fingers"], "k", "vref", "tail", "vss",
                       reference - nodes["tail"], nodes["k"] - nodes["tail"], nodes["tail"]),
            Transistor("MCASCODEDIODE", cascode, size["ea_cascode_fingers"], "ad", "cas", "kd", "vss",
                       nodes["cas"] - nodes["kd"], nodes["ad"] - nodes["kd"], nodes["kd"]),
            Transistor("MCASCODEA", cascode, size["ea_cascode_fingers"], "a", "cas", "k", "vss",
                       nodes["cas"] - nodes["k"], nodes["a"] - nodes["k"], nodes["k"]),
            Transistor("MCASCODELOADSINK", unit, size["ea_diode_fingers"], "pc", "nbf", "vss", "vss", nbf,
                       nodes["pc"]),
            Transistor("MCASCODELOADDIODE", load, size["ea_load_bias_fingers"], "pl", "pl", "vin", "vin",
                       vin - nodes["pl"], vin - nodes["pl"]),
            Transistor("MLOADDIODE", load, size["ea_load_fingers"], "ld", "ad", "vin", "vin", vin - nodes["ad"],
                       vin - nodes["ld"]),
            Transistor("MLOADA", load, size["ea_load_fingers"], "la", "ad", "vin", "vin", vin - nodes["ad"],
                       vin - nodes["la"]),
            Transistor("MCASCODELOADD", load_cascode, size["ea_load_cascode_fingers"], "ad", "pc", "ld", "vin",
                       nodes["ld"] - nodes["pc"], nodes["ld"] - nodes["ad"], vin - nodes["ld"]),
            Transistor("MCASCODELOADA", load_cascode, size["ea_load_cascode_fingers"], "a", "pc", "la", "vin",
                       nodes["la"] - nodes["pc"], nodes["la"] - nodes["a"], vin - nodes["la"]),
            Transistor("MSTAGETWO", stage, size["ea_stage_fingers"], "c", "a", "vin", "vin", vin - nodes["a"],
                       vin - nodes["c"]),
            Transistor("MMIRRORDIODE", mirror, size["ea_mirror_fingers"], "c", "c", "vss", "vss", nodes["c"],
                       nodes["c"]),
            Transistor("MMIRROROUT", mirror, size["ea_mirror_fingers"], "gate", "c", "vss", "vss", nodes["c"],
                       nodes["gate"]),
            Transistor("MDRIVER", output, size["ea_driver_fingers"] * output_scale, "gate", "gate", "vin", "vin",
                       vin - nodes["gate"], vin - nodes["gate"]),
            Transistor("MHOLD", self.hold, 1, "c", "vss", "vss", "vss", 0.0, nodes["c"]),
            Transistor("MPASS", output, size["pass_fingers"] * output_scale, "vout", "gate", "vin", "vin",
                       vin - nodes["gate"], vin - nodes["vout"]),
        ]
        for name, fingers, drain, gate in (("MEXTRAD", size["ea_extra_fingers"], "kd", "nb"),
                                           ("MEXTRAA", size["ea_extra_fingers"], "k", "nb"),
                                           ("MBLEED", size["ea_bleed_fingers"], "c", "nbf")):
            if fingers:
                transistors.append(Transistor(name, unit, fingers, drain, gate, "vss", "vss", nodes[gate],
                                              nodes[drain]))
        return transistors

    def check_grid(self, transistors):
        """A device under the tables' least vds in the device list, or held up to it in the loop's last pass,
        fails the point."""
        low = [item.name for item in transistors if item.vds < self.unit.vds[0]]
        if low or self.clamped:
            raise SizingError(f"{', '.join(sorted(set(low + self.clamped)))} leave the tables' grid with under "
                              f"{self.unit.vds[0]:g} V across at {self.point}")

    def capacitors(self, compensation):
        size, passive = self.size, self.passive
        top = ldo.TOP_UNITS * poly_capacitance(size["divider_top_l"], ldo.DIVIDER_WIDTH, passive)
        bottom = ldo.BOTTOM_UNITS * poly_capacitance(size["divider_bottom_l"], ldo.DIVIDER_WIDTH, passive)
        level = poly_capacitance(size["ea_load_bias_l"], level=passive)
        bias = poly_capacitance(size["ea_bias_l"], level=passive)
        return [
            ("o", "r", mim_capacitance(size["ea_bias_cap_side"], level=passive)),
            ("r", "vss", bias / 2),
            ("sense", "k", compensation * size["ea_comp_units"] * mim_capacitance(size["ea_comp_side"],
                                                                                   level=passive)),
            ("a", "vin", size["ea_nodea_units"] * mim_capacitance(size["ea_nodea_side"], level=passive)),
            ("vout", "vss", size["cout_columns"] * size["cout_rows"] *
             mim_capacitance(size["cout_w"], size["cout_l"], passive)),
            ("sense", "vss", top / 2),
            ("fb", "vss", (top + bottom) / 2),
            ("pc", "vss", level / 2),
            ("pl", "vss", level / 2),
            ("rs", "vss", poly_capacitance(size["ea_replica_source_l"], level=passive) / 2),
        ]

    def resistors(self):
        return [("sense", "fb", self.top), ("fb", "vss", self.bottom), ("pc", "pl", self.level_resistance),
                ("r", "vss", self.bias_resistance), ("vin", "rs", self.replica_resistance)]

    def currents(self, params, nodes, output_stage, stage_one):
        """Every branch current, and the quiescent current that the supply gives them together."""
        i_fixed = self.copy(self.nbf, "MBIASFIXED")
        currents = {"bias": self.i_bias, "fixed": i_fixed, "nb": self.i_nb, "replica": self.i_replica,
                    "casbias": stage_one["casbias"], "ota": self.i_ota, "level": self.i_level + self.i_track}
        currents.update(stage_one)
        currents["bandgap"] = BANDGAP_CURRENT
        currents.update({name: output_stage[name] for name in ("stage", "bleed", "driver", "pass", "divider")})

        # boost comparator, whose tail node sits within tens of millivolts of the pair's tail
        boost = 0.0
        if boost_drawn(params):
            boost = nodes["tail"] / resistance_at(params["ea_boost_tail_l"], self.temp, level=self.passive)
        currents["quiescent"] = (currents["bandgap"] + self.i_bias + i_fixed + self.i_nb + currents["casbias"] +
                                 self.i_ota + currents["level"] + currents["cascode_a"] + currents["substrate_a"] +
                                 currents["cascode_d"] + currents["substrate_d"] + currents["stage"] +
                                 currents["driver"] + currents["divider"] + boost)
        currents["offset"] = nodes["fb"] - self.reference
        return currents


def operating_point(params, point, folder="build/tables", reference=REFERENCE, compensation=1.0):
    """Every node voltage and branch current at one point, solved device by device from the tables."""
    cell = Cell(params, point, folder, reference)
    cell.bias_generator()
    nodes, output_stage, stage_one = cell.stage_one()

    # the output stage's, the bias generator's and the sources' nodes
    nodes.update({"gate": output_stage["gate"], "c": output_stage["c"], "pc": cell.level, "pl": cell.level_diode,
                  "rs": cell.replica_source})
    nodes.update({"sense": nodes["vout"], "vin": cell.vin, "vref": reference, "vss": 0.0, "nb": cell.nb,
                  "nbf": cell.nbf,
                  "o": cell.vin - cell.vsg_bias, "r": reference, "ot": cell.ota_tail, "od": cell.ota_mirror})

    transistors = cell.transistors(nodes)
    cell.check_grid(transistors)
    capacitors, resistors = cell.capacitors(compensation), cell.resistors()
    currents = cell.currents(params, nodes, output_stage, stage_one)
    return Operating(point, nodes, currents, transistors, capacitors, resistors)
