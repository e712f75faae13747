import bisect
import math
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np
import scipy.linalg
import scipy.optimize

from . import bandgap, ldo, lookup, spice
from .lna import SizingError
from .tables import TableError

NMOS = "nfet_g5v0d10v5"
PMOS = "pfet_g5v0d10v5"
FINGER_WIDTH = 5.0
REFERENCE = 1.2

# Passive corners of the kit (continuous/parameters_res_*.spice and parameters_cap_*.spice), which the sign-off
# run swaps into ss and ff: res_high_po's body sheet and head factor, cap_mim_m3_1's capacitance per um^2 and
# the growth of each side in um, and the poly-to-substrate factor.
RESISTOR_CORNERS = {"typical": (1.0, 1.0), "high": (370.0 / 325.0, 1.125), "low": (277.0 / 325.0, 0.875)}
MIM_CORNERS = {"typical": (2.0e-15, 0.15), "high": (2.23e-15, 0.245), "low": (1.78e-15, 0.055)}
POLY_CORNERS = {"typical": 1.0, "high": 1.19, "low": 0.81}
CORNERS = {"tt": ("tt", "typical"), "ss": ("ss", "typical"), "ff": ("ff", "typical"), "sf": ("sf", "typical"),
           "fs": ("fs", "typical"), "ss_rc_high": ("ss", "high"), "ff_rc_low": ("ff", "low")}

# res_high_po body over field oxide, half at each end of a unit (continuous/models_capacitors.spice)
POLY_F_PER_UM2 = 0.106e-15
POLY_HEAD_LENGTH = 2.08

# the bandgap's supply current at the schematic, 5.9 to 6.7 uA over the sign-off corners (its bg_iq row)
BANDGAP_CURRENT = 6.3e-6

# Impact ionisation, which the tables do not hold: isub / id = a (vds - vdsat) exp(-b / (vds - vdsat)), the
# BSIM4 form, with a in 1/V and b in V for one 5 um finger of each table length. Fitted to ngspice's isub at
# tt and 27 C over vgs 0.7 to 1.8 V and vds 2.5 to 5 V, within 17 % at worst; the other corners and
# temperatures move a and b by under 5 %. The pfet bin that holds L = 2 um has almost none.
SUBSTRATE = {
    (NMOS, 0.5): (42.49, 37.13), (NMOS, 0.6): (32.82, 37.08), (NMOS, 0.8): (22.5, 37.02),
    (NMOS, 1.0): (17.17, 29.6), (NMOS, 1.5): (10.65, 29.54), (NMOS, 2.0): (7.709, 29.51),
    (NMOS, 3.0): (5.225, 27.47), (NMOS, 4.0): (3.943, 26.49), (NMOS, 6.0): (2.043, 24.0),
    (NMOS, 8.0): (1.322, 22.79),
    (PMOS, 0.5): (171.9, 39.47), (PMOS, 0.6): (34.98, 45.56), (PMOS, 0.8): (46.57, 46.91),
    (PMOS, 1.0): (75.6, 50.24), (PMOS, 1.5): (15.73, 18.26), (PMOS, 2.0): (5.365e-05, 3.002),
    (PMOS, 3.0): (5.169, 26.07), (PMOS, 4.0): (5.629, 37.31), (PMOS, 6.0): (6.967, 37.95),
    (PMOS, 8.0): (6.376, 38.24),
}
SUBSTRATE_STEP = 5e-3

# devices of the bias generator and the hold that the include does not size
OTA_FINGERS = 1
START_LENGTH = 8.0
HOLD_LENGTH = 1.0

# The cascode sources reach 1.04 V at ff and 125 C, past the tables' largest vsb of 1 V, so the parabola
# through the three vsb values is followed out to this bias, where the body effect is still smooth.
BODY_REACH = 1.25

@dataclass(frozen=True)
class Specification:
    reference: float = 1.2
    bias_current: float = 0.98e-6
    bias_gm_id: float = 9.0
    sink_gm_id: float = 12.8
    bias_capacitance: float = 0.8e-12
    ota_length: float = 4.0
    casbias_width: float = 1.0
    pair_current: float = 0.97e-6
    pair_length: float = 2.0
    pair_offset: float = 1.3e-3
    cascode_current: float = 2.93e-6
    cascode_length: float = 2.0
    cascode_gm_id: float = 16.6
    load_length: float = 4.0
    load_gm_id: float = 13.2
    load_bias_gm_id: float = 12.1
    load_cascode_length: float = 1.0
    load_cascode_drop: float = 0.278
    miller_unity_gain: float = 150e3
    comp_side: float = 25.0
    nodea_side: float = 30.0
    nodea_damping: float = 0.395
    damping_load: float = 1e-3
    stage_length: float = 2.0
    stage_gm_id: float = 14.8
    mirror_length: float = 2.0
    mirror_gm_id: float = 16.6
    bleed_current: float = 0.98e-6
    mirror_ratio: float = 20.0
    light_load: float = 10e-6
    phase_margin: float = 55.0
    gain_1k_db: float = 49.0
    damping: float = 0.5
    fault_margin: float = 40.0
    common_mode_margin: float = 0.1
    saturation_margin: float = 0.05


LOADS = (10e-6, 100e-6, 1e-3)
TEMPS = (-40, 27, 125)
SUPPLIES = (2.5, 5.0)
TYPICAL_SUPPLY = 3.3
WINDOW_CORNERS = tuple(CORNERS)

PARAMETERS = (
    "ea_bias_l", "ea_bias_mirror_l", "ea_bias_fingers", "ea_bias_cap_side", "ea_ota_l", "ea_unit_l",
    "ea_diode_fingers", "ea_casbias_w", "ea_casbias_l", "ea_tail_fingers", "ea_pair_l", "ea_pair_fingers",
    "ea_cascode_l", "ea_cascode_fingers", "ea_load_l", "ea_load_fingers", "ea_load_cascode_l",
    "ea_load_cascode_fingers", "ea_load_bias_fingers", "ea_load_bias_l", "ea_extra_fingers", "ea_comp_side",
    "ea_comp_units", "ea_nodea_side", "ea_nodea_units", "ea_stage_l", "ea_stage_fingers", "ea_mirror_l",
    "ea_mirror_fingers", "ea_bleed_fingers", "ea_driver_fingers", "pass_w_finger", "pass_l", "pass_fingers",
    "divider_top_l", "divider_bottom_l", "cout_w", "cout_l", "cout_columns", "cout_rows",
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


def corner(name):
    if name not in CORNERS:
        raise SizingError(f"unknown corner {name!r}; the window has {', '.join(CORNERS)}")
    return CORNERS[name]


def mim_capacitance(width, length=None, level="typical"):
    area, growth = MIM_CORNERS[level]
    return area * (width + growth) * ((width if length is None else length) + growth)


def resistance_at(length, temp, width=0.69, level="typical"):
    """res_high_po at a temperature and a passive corner, whose sheet moves the body and not the heads."""
    sheet, heads = RESISTOR_CORNERS[level]
    head = bandgap.HEAD_OHM_UM / (bandgap.resistor_width(width) + bandgap.HEAD_WIDTH_GAIN)
    return (bandgap.resistance_at(length, temp, width) - head) * sheet + head * heads


def poly_capacitance(length, width=0.69, level="typical"):
    return POLY_F_PER_UM2 * POLY_CORNERS[level] * bandgap.resistor_width(width) * (length + POLY_HEAD_LENGTH)


# table evaluation

ID = lookup.QUANTITIES.index("id")
LOGARITHMIC = np.array([quantity in lookup.LOGARITHMIC for quantity in lookup.QUANTITIES])


class Slab:
    """One device length at one corner and temperature, evaluated as lookup.Table.at does, only faster:
    linear in vgs and vds and along the parabola through the three vsb values."""

    def __init__(self, table, temp, length):
        self.name = f"{table.device.name} {table.corner} at {temp:g} C, L = {length:g} um"
        self.width = table.device.width
        self.values = table.grid(temp=temp, l=length)
        self.vgs, self.vds, self.vsb = table.vgs, table.vds, table.vsb
        self._axes = {"vgs": self.vgs.tolist(), "vds": self.vds.tolist(), "vsb": self.vsb.tolist()}
        if len(self.vsb) != 3:
            raise TableError(f"{self.name}: the vsb axis has {len(self.vsb)} values, three expected")
        key = (table.device.name, float(length))
        if key not in SUBSTRATE:
            raise SizingError(f"no substrate current fit for {table.device.name} at L = {length:g} um")
        self.impact, self.barrier = SUBSTRATE[key]

        # the current of a diode, vds = vgs, along vgs for each vsb slice
        drains = np.clip(self.vgs, self.vds[0], self.vds[-1])
        columns = np.clip(np.searchsorted(self.vds, drains) - 1, 0, len(self.vds) - 2)
        down = ((drains - self.vds[columns]) / (self.vds[columns + 1] - self.vds[columns]))[:, None]
        rows = np.arange(len(self.vgs))
        self._id = np.ascontiguousarray(self.values[..., ID])
        self._diode = (1 - down) * self._id[rows, columns] + down * self._id[rows, columns + 1]

    def _cell(self, name, value):
        axis = self._axes[name]
        if not (math.isfinite(value) and axis[0] - 1e-9 <= value <= axis[-1] + 1e-9):
            raise TableError(f"{self.name}: {name} = {value:.4g} V is outside the table's grid, "
                             f"{axis[0]:g} to {axis[-1]:g} V")
        index = min(max(bisect.bisect_left(axis, value) - 1, 0), len(axis) - 2)
        share = (value - axis[index]) / (axis[index + 1] - axis[index])
        return index, min(max(share, 0.0), 1.0)

    def _body(self, vsb):
        if not (math.isfinite(vsb) and self.vsb[0] - 1e-9 <= vsb <= BODY_REACH):
            raise TableError(f"{self.name}: vsb = {vsb:.4g} V is outside {self.vsb[0]:g} to {BODY_REACH:g} V")
        low, middle, high = self._axes["vsb"]
        value = max(vsb, low)
        return ((value - middle) * (value - high) / ((low - middle) * (low - high)),
                (value - low) * (value - high) / ((middle - low) * (middle - high)),
                (value - low) * (value - middle) / ((high - low) * (high - middle)))

    def point(self, vgs, vds, vsb=0.0):
        row, across = self._cell("vgs", vgs)
        column, down = self._cell("vds", vds)
        corners = ((1 - across) * (1 - down), (1 - across) * down, across * (1 - down), across * down)
        bodies = self._body(vsb)
        weights = np.array([corner * body for corner in corners for body in bodies])
        mixed = weights @ self.values[row:row + 2, column:column + 2].reshape(len(weights), -1)
        mixed[LOGARITHMIC] = np.exp(mixed[LOGARITHMIC])
        return dict(zip(lookup.QUANTITIES, mixed.tolist()))

    def current(self, vgs, vds, vsb=0.0):
        return self.point(vgs, vds, vsb)["id"]

    def substrate(self, vgs, vds, vsb=0.0, point=None):
        """Impact-ionisation current of one finger, from drain to body."""
        point = point or self.point(vgs, vds, vsb)
        excess = vds - point["vdsat"]
        if excess <= 0:
            return 0.0
        return point["id"] * self.impact * excess * math.exp(-self.barrier / excess)

    def substrate_slopes(self, vgs, vds, vsb=0.0):
        """Derivatives of the substrate current against vgs and vds, by differences inside the grid."""
        low, high = max(vgs - SUBSTRATE_STEP, self.vgs[0]), min(vgs + SUBSTRATE_STEP, self.vgs[-1])
        gate = (self.substrate(high, vds, vsb) - self.substrate(low, vds, vsb)) / (high - low)
        low, high = max(vds - SUBSTRATE_STEP, self.vds[0]), min(vds + SUBSTRATE_STEP, self.vds[-1])
        drain = (self.substrate(vgs, high, vsb) - self.substrate(vgs, low, vsb)) / (high - low)
        return gate, drain

    def gate(self, current, vds=None, vsb=0.0):
        """VGS at which one finger conducts current at vds, or as a diode (vds = vgs) when vds is None."""
        weights = np.array(self._body(vsb))
        if vds is None:
            levels = self._diode @ weights
        else:
            column, down = self._cell("vds", vds)
            levels = self._id[:, column:column + 2] @ weights @ np.array([1 - down, down])
        if not (current > 0 and math.isfinite(current)):
            raise SizingError(f"{self.name}: no gate voltage for a finger current of {current!r} A")
        target = math.log(current)
        below = np.flatnonzero(levels < target)
        if not below.size or below[-1] == len(levels) - 1:
            where = "the least" if not below.size else "the most"
            raise SizingError(f"{self.name}: a finger current of {current:.3g} A is past {where} that the table "
                              f"holds at vds = {'vgs' if vds is None else f'{vds:.3g} V'}")
        index = below[-1]
        share = (target - levels[index]) / (levels[index + 1] - levels[index])
        return float(self.vgs[index] + share * (self.vgs[index + 1] - self.vgs[index]))


@lru_cache(maxsize=1024)
def _slab(table, temp, length):
    return Slab(table, temp, length)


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


def _tables(process, folder):
    return lookup.load(NMOS, process, folder), lookup.load(PMOS, process, folder)


def operating_point(params, point, folder="build/tables", reference=REFERENCE, compensation=1.0):
    """Every node voltage and branch current at one point, solved device by device from the tables."""
    size = sizes(params)
    process, passive = corner(point.corner)
    nmos, pmos = _tables(process, folder)
    temp, vin = point.temp, point.supply

    def slab(table, name):
        return _slab(table, temp, size[name])

    unit, pair, cascode, casbias, mirror, ota = (slab(nmos, name) for name in (
        "ea_unit_l", "ea_pair_l", "ea_cascode_l", "ea_casbias_l", "ea_mirror_l", "ea_ota_l"))
    bias, load, load_cascode, stage, output, ota_load = (slab(pmos, name) for name in (
        "ea_bias_mirror_l", "ea_load_l", "ea_load_cascode_l", "ea_stage_l", "pass_l", "ea_ota_l"))
    hold, start = _slab(nmos, temp, HOLD_LENGTH), _slab(nmos, temp, START_LENGTH)
    output_scale = size["pass_w_finger"] / output.width
    casbias_scale = size["ea_casbias_w"] / casbias.width

    top = ldo.TOP_UNITS * resistance_at(size["divider_top_l"], temp, ldo.DIVIDER_WIDTH, passive)
    bottom = ldo.BOTTOM_UNITS * resistance_at(size["divider_bottom_l"], temp, ldo.DIVIDER_WIDTH, passive)
    bias_resistance = resistance_at(size["ea_bias_l"], temp, level=passive)
    i_bias = reference / bias_resistance
    level_resistance = resistance_at(size["ea_load_bias_l"], temp, level=passive)
    clamped = []

    def across(value, name):
        if value < unit.vds[0]:
            clamped.append(name)
            return unit.vds[0]
        return value

    def positive(value, name):
        if not value > 0:
            raise SizingError(f"{name} carries no current ({value:.3g} A) at {point}")
        return value

    def drawn(device, fingers, vgs, vds, vsb=0.0):
        """Channel and substrate current of a device, which its drain carries together."""
        state = device.point(vgs, vds, vsb)
        return fingers * (state["id"] + device.substrate(vgs, vds, vsb, state))

    def substrate(device, fingers, vgs, vds, vsb=0.0):
        return fingers * device.substrate(vgs, vds, vsb)

    # copies of MBIAS, whose drain the bias loop holds at vref, and of the NMOS bias diode
    vsg_bias = bias.gate(i_bias / size["ea_bias_fingers"], vin - reference)

    def copy(drain, name):
        return drawn(bias, size["ea_bias_fingers"], vsg_bias, across(vin - drain, name))

    nb = 1.0
    for _ in range(4):
        nb = unit.gate(copy(nb, "MBIASCOPY") / size["ea_diode_fingers"])

    # the bias loop's OTA, whose offset is left out, so that r sits at vref
    ota_tail = 0.3
    for _ in range(4):
        i_ota = drawn(unit, OTA_FINGERS, nb, across(ota_tail, "MOTATAIL"))
        ota_tail = reference - ota.gate(i_ota / 2 / OTA_FINGERS, across(vin - vsg_bias - ota_tail, "MOTAREF"),
                                        max(ota_tail, 0.0))
    ota_mirror = vin - ota_load.gate(i_ota / 2 / OTA_FINGERS)

    def sink(fingers, drain, name):
        return drawn(unit, fingers, nb, across(drain, name)) if fingers else 0.0

    # gate bias of the PMOS load's cascodes: a copy of the bias current through a diode and a resistor
    level = vin - 1.4
    for _ in range(3):
        i_level = sink(size["ea_diode_fingers"], level, "MCASCODELOADSINK")
        level_diode = vin - load.gate(i_level / size["ea_load_bias_fingers"])
        level = level_diode - i_level * level_resistance

    def chain(vout):
        """Output stage, pass driver and stage two, each drain's current holding the substrate current that
        it also draws."""
        lost = {"pass": 0.0, "out": 0.0, "stage": 0.0}
        for _ in range(2):
            i_divider = vout / (top + bottom)
            i_pass = point.load + i_divider
            vsd_pass = across(vin - vout, "MPASS")
            vsg_pass = output.gate((i_pass - lost["pass"]) / size["pass_fingers"] / output_scale, vsd_pass)
            lost["pass"] = substrate(output, size["pass_fingers"] * output_scale, vsg_pass, vsd_pass)
            i_driver = drawn(output, size["ea_driver_fingers"] * output_scale, vsg_pass, vsg_pass)
            c = mirror.gate((i_driver - lost["out"]) / size["ea_mirror_fingers"], vin - vsg_pass)
            lost["out"] = substrate(mirror, size["ea_mirror_fingers"], c, vin - vsg_pass)
            i_bleed = sink(size["ea_bleed_fingers"], c, "MBLEED")
            i_stage = drawn(mirror, size["ea_mirror_fingers"], c, across(c, "MMIRRORDIODE")) + i_bleed
            vsd_stage = across(vin - c, "MSTAGETWO")
            vsg_stage = stage.gate((i_stage - lost["stage"]) / size["ea_stage_fingers"], vsd_stage)
            lost["stage"] = substrate(stage, size["ea_stage_fingers"], vsg_stage, vsd_stage)
        return {"vout": vout, "divider": i_divider, "pass": i_pass, "driver": i_driver, "bleed": i_bleed,
                "stage": i_stage, "gate": vin - vsg_pass, "c": c, "a": vin - vsg_stage}

    nodes = {"vout": reference * (top + bottom) / bottom, "tail": 0.4, "k": 0.7, "kd": 0.7, "cas": 1.5,
             "ad": vin - 1.3, "la": vin - 0.4, "ld": vin - 0.4, "fb": reference}
    impact = {"a": 0.0, "d": 0.0}
    output_stage = chain(nodes["vout"])
    i_d = i_a = None
    for _ in range(60):
        before = dict(nodes)
        clamped.clear()
        if abs(output_stage["vout"] - nodes["vout"]) > CHAIN_STEP:
            output_stage = chain(nodes["vout"])
        nodes["a"] = output_stage["a"]

        # stage one: the tail less the cascode bias feeds the pair, and the extra sinks feed the cascodes
        i_casbias = positive(copy(nodes["cas"], "MCASCOPY"), "MCASCOPY")
        i_tail = sink(size["ea_tail_fingers"], nodes["tail"], "MTAIL")
        i_pair = positive(i_tail - i_casbias, "the input pair")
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
            pair_a / size["ea_pair_fingers"], across(nodes["k"] - nodes["tail"], "MPAIRREF"), max(nodes["tail"], 0.0)))
        nodes["fb"] = tail + pair.gate(pair_d / size["ea_pair_fingers"], across(nodes["kd"] - tail, "MPAIRFB"),
                                       max(tail, 0.0))
        nodes["cas"] = tail + casbias.gate(i_casbias / casbias_scale, vsb=max(tail, 0.0))
        for name, current, drain, side in (("k", i_a, "a", "a"), ("kd", i_d, "ad", "d")):
            vds = across(nodes[drain] - nodes[name], "MCASCODE")
            impact[side] = substrate(cascode, size["ea_cascode_fingers"], nodes["cas"] - nodes[name], vds,
                                   max(nodes[name], 0.0))
            nodes[name] = settle(nodes[name], nodes["cas"] - cascode.gate(current / size["ea_cascode_fingers"], vds,
                                                                          max(nodes[name], 0.0)))
        nodes["vout"] = nodes["fb"] * (top + bottom) / bottom
        if all(abs(nodes[name] - before.get(name, math.inf)) < 1e-6 for name in nodes):
            break
    else:
        raise SizingError(f"the operating point did not converge at {point}")

    nodes.update({"gate": output_stage["gate"], "c": output_stage["c"], "pc": level, "pl": level_diode})
    nodes.update({"sense": nodes["vout"], "vin": vin, "vref": reference, "vss": 0.0, "nb": nb, "o": vin - vsg_bias,
                  "r": reference, "ot": ota_tail, "od": ota_mirror})
    transistors = [
        Transistor("MBIAS", bias, size["ea_bias_fingers"], "r", "o", "vin", "vin", vsg_bias, vin - reference),
        Transistor("MOTAREF", ota, OTA_FINGERS, "o", "vref", "ot", "vss", reference - ota_tail, nodes["o"] - ota_tail,
                   ota_tail),
        Transistor("MOTASENSE", ota, OTA_FINGERS, "od", "r", "ot", "vss", reference - ota_tail, ota_mirror - ota_tail,
                   ota_tail),
        Transistor("MOTALOADDIODE", ota_load, OTA_FINGERS, "od", "od", "vin", "vin", vin - ota_mirror,
                   vin - ota_mirror),
        Transistor("MOTALOAD", ota_load, OTA_FINGERS, "o", "od", "vin", "vin", vin - ota_mirror, vin - nodes["o"]),
        Transistor("MOTATAIL", unit, OTA_FINGERS, "ot", "nb", "vss", "vss", nb, ota_tail),
        Transistor("MSTART", start, 1, "o", "vss", "vss", "vss", 0.0, nodes["o"]),
        Transistor("MBIASDIODE", unit, size["ea_diode_fingers"], "nb", "nb", "vss", "vss", nb, nb),
        Transistor("MBIASCOPY", bias, size["ea_bias_fingers"], "nb", "o", "vin", "vin", vsg_bias, vin - nb),
        Transistor("MCASCOPY", bias, size["ea_bias_fingers"], "cas", "o", "vin", "vin", vsg_bias, vin - nodes["cas"]),
        Transistor("MCASBIAS", casbias, casbias_scale, "cas", "cas", "tail", "vss", nodes["cas"] - nodes["tail"],
                   nodes["cas"] - nodes["tail"], nodes["tail"]),
        Transistor("MTAIL", unit, size["ea_tail_fingers"], "tail", "nb", "vss", "vss", nb, nodes["tail"]),
        Transistor("MPAIRFB", pair, size["ea_pair_fingers"], "kd", "fb", "tail", "vss", nodes["fb"] - nodes["tail"],
                   nodes["kd"] - nodes["tail"], nodes["tail"]),
        Transistor("MPAIRREF", pair, size["ea_pair_fingers"], "k", "vref", "tail", "vss", reference - nodes["tail"],
                   nodes["k"] - nodes["tail"], nodes["tail"]),
        Transistor("MCASCODEDIODE", cascode, size["ea_cascode_fingers"], "ad", "cas", "kd", "vss",
                   nodes["cas"] - nodes["kd"], nodes["ad"] - nodes["kd"], nodes["kd"]),
        Transistor("MCASCODEA", cascode, size["ea_cascode_fingers"], "a", "cas", "k", "vss", nodes["cas"] - nodes["k"],
                   nodes["a"] - nodes["k"], nodes["k"]),
        Transistor("MCASCODELOADSINK", unit, size["ea_diode_fingers"], "pc", "nb", "vss", "vss", nb, nodes["pc"]),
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
        Transistor("MMIRRORDIODE", mirror, size["ea_mirror_fingers"], "c", "c", "vss", "vss", nodes["c"], nodes["c"]),
        Transistor("MMIRROROUT", mirror, size["ea_mirror_fingers"], "gate", "c", "vss", "vss", nodes["c"],
                   nodes["gate"]),
        Transistor("MDRIVER", output, size["ea_driver_fingers"] * output_scale, "gate", "gate", "vin", "vin",
                   vin - nodes["gate"], vin - nodes["gate"]),
        Transistor("MHOLD", hold, 1, "c", "vss", "vss", "vss", 0.0, nodes["c"]),
        Transistor("MPASS", output, size["pass_fingers"] * output_scale, "vout", "gate", "vin", "vin",
                   vin - nodes["gate"], vin - nodes["vout"]),
    ]
    for name, fingers, drain in (("MEXTRAD", size["ea_extra_fingers"], "kd"),
                                 ("MEXTRAA", size["ea_extra_fingers"], "k"), ("MBLEED", size["ea_bleed_fingers"], "c")):
        if fingers:
            transistors.append(Transistor(name, unit, fingers, drain, "nb", "vss", "vss", nb, nodes[drain]))
    low = [item.name for item in transistors if item.vds < unit.vds[0]]
    if low or clamped:
        raise SizingError(f"{', '.join(sorted(set(low + clamped)))} leave the tables' grid with under "
                          f"{unit.vds[0]:g} V across at {point}")

    top_cap = ldo.TOP_UNITS * poly_capacitance(size["divider_top_l"], ldo.DIVIDER_WIDTH, passive)
    bottom_cap = ldo.BOTTOM_UNITS * poly_capacitance(size["divider_bottom_l"], ldo.DIVIDER_WIDTH, passive)
    level_cap = poly_capacitance(size["ea_load_bias_l"], level=passive)
    bias_cap = poly_capacitance(size["ea_bias_l"], level=passive)
    capacitors = [
        ("o", "r", mim_capacitance(size["ea_bias_cap_side"], level=passive)),
        ("r", "vss", bias_cap / 2),
        ("sense", "k", compensation * size["ea_comp_units"] * mim_capacitance(size["ea_comp_side"], level=passive)),
        ("a", "vin", size["ea_nodea_units"] * mim_capacitance(size["ea_nodea_side"], level=passive)),
        ("vout", "vss", size["cout_columns"] * size["cout_rows"] *
         mim_capacitance(size["cout_w"], size["cout_l"], passive)),
        ("sense", "vss", top_cap / 2),
        ("fb", "vss", (top_cap + bottom_cap) / 2),
        ("pc", "vss", level_cap / 2),
        ("pl", "vss", level_cap / 2),
    ]
    resistors = [("sense", "fb", top), ("fb", "vss", bottom), ("pc", "pl", level_resistance),
                 ("r", "vss", bias_resistance)]
    i_nb = copy(nb, "MBIASCOPY")
    currents = {
        "bias": i_bias, "nb": i_nb, "casbias": i_casbias, "ota": i_ota, "level": i_level, "tail": i_tail,
        "pair": i_pair, "pair_a": pair_a, "pair_d": pair_d, "cascode_a": i_a, "cascode_d": i_d,
        "substrate_a": impact["a"], "substrate_d": impact["d"], "bandgap": BANDGAP_CURRENT,
    }
    currents.update({name: output_stage[name] for name in ("stage", "bleed", "driver", "pass", "divider")})
    # boost comparator, whose tail node sits within tens of millivolts of the pair's tail
    boost = 0.0
    if boost_drawn(params):
        boost = nodes["tail"] / resistance_at(params["ea_boost_tail_l"], temp, level=passive)
    currents["quiescent"] = (currents["bandgap"] + i_bias + i_nb + i_casbias + i_ota + i_level + i_a + impact["a"] +
                             i_d + impact["d"] + currents["stage"] + currents["driver"] + currents["divider"] + boost)
    currents["offset"] = nodes["fb"] - reference
    return Operating(point, nodes, currents, transistors, capacitors, resistors)


# small-signal network

NODES = ("o", "r", "od", "ot", "nb", "cas", "pc", "pl", "a", "ad", "la", "ld", "k", "kd", "tail", "c", "gate", "vout",
         "sense", "fb")
SOURCES = ("vin", "vref", "vss")
BIAS_NODES = ("o", "r", "od", "ot", "nb")
# the ac bench's band, 10 Hz to 100 MHz, with 1 kHz and 1 MHz on the grid
FREQUENCIES = np.logspace(1, 8, 7 * 20 + 1)
REFINEMENT = 64


class Network:
    """Conductance and capacitance matrices of the linearised amplifier over its nodes and three sources."""

    def __init__(self, operating):
        self.point = operating.point
        self._loop = None
        names = NODES + SOURCES
        self.index = {name: position for position, name in enumerate(names)}
        self.conductance = np.zeros((len(names), len(names)))
        self.capacitance = np.zeros((len(names), len(names)))
        for transistor in operating.transistors:
            self._transistor(transistor)
        for first, second, value in operating.capacitors:
            self._branch(self.capacitance, first, second, value)
        for first, second, value in operating.resistors:
            self._branch(self.conductance, first, second, 1 / value)

    def _branch(self, matrix, first, second, value):
        i, j = self.index[first], self.index[second]
        matrix[i, i] += value
        matrix[j, j] += value
        matrix[i, j] -= value
        matrix[j, i] -= value

    def _controlled(self, out, back, plus, minus, value):
        o, b, p, m = (self.index[name] for name in (out, back, plus, minus))
        self.conductance[o, p] += value
        self.conductance[o, m] -= value
        self.conductance[b, p] -= value
        self.conductance[b, m] += value

    def _transistor(self, item):
        state = item.state()
        if not all(math.isfinite(value) for value in state.values()):
            raise SizingError(f"{item.name} has a table value that is not a number at {self.point}")
        drain, gate, source, body = item.drain, item.gate, item.source, item.body
        self._controlled(drain, source, gate, source, state["gm"])
        self._controlled(drain, source, body, source, state["gmb"])
        self._branch(self.conductance, drain, source, state["gds"])
        self._controlled(drain, body, gate, source, state["gm_sub"])
        self._controlled(drain, body, drain, source, state["gds_sub"])
        # The tables hold no source junction, so it is taken equal to the drain junction of the same
        # geometry; intrinsic remainders that come out slightly negative are dropped.
        junction = max(state["cdd"] - state["cgd"], 0.0)
        self._branch(self.capacitance, gate, source, state["cgs"])
        self._branch(self.capacitance, gate, drain, state["cgd"])
        self._branch(self.capacitance, gate, body, max(state["cgg"] - state["cgs"] - state["cgd"], 0.0))
        self._branch(self.capacitance, drain, body, junction)
        self._branch(self.capacitance, source, body, junction)

    def reduced(self, groups, levels):
        """Matrices over groups of tied nodes, and the drive of the sources at the given ac levels."""
        tie = np.zeros((len(self.index), len(groups)))
        for column, group in enumerate(groups):
            for name in group:
                tie[self.index[name], column] = 1.0
        drive = np.zeros(len(self.index))
        for name, level in levels.items():
            drive[self.index[name]] = level
        return (tie.T @ self.conductance @ tie, tie.T @ self.capacitance @ tie,
                -tie.T @ self.conductance @ drive, -tie.T @ self.capacitance @ drive)

    def loop_gain(self, frequencies):
        """Loop gain by a voltage and a current injection between vout and sense, combined as the
        ac bench combines them: T = (Tv Ti - 1) / (Tv + Ti + 2)."""
        if self._loop is None:
            conductance, capacitance, _, _ = self.reduced([(name,) for name in NODES], {})
            count = len(NODES)
            incidence = np.zeros(count)
            incidence[NODES.index("sense")], incidence[NODES.index("vout")] = 1.0, -1.0
            g = np.zeros((count + 1, count + 1))
            c = np.zeros((count + 1, count + 1))
            g[:count, :count], c[:count, :count] = conductance, capacitance
            g[:count, count] = g[count, :count] = incidence
            self._loop = g, c
        g, c = self._loop
        count = len(NODES)
        sense, vout = NODES.index("sense"), NODES.index("vout")
        drive = np.zeros((count + 1, 2))
        drive[count, 0] = 1.0
        drive[sense, 1] = 1.0
        s = 2j * np.pi * np.asarray(frequencies, dtype=float)
        solution = np.linalg.solve(g + s[:, None, None] * c, np.broadcast_to(drive, (len(s), count + 1, 2)))
        voltage = -solution[:, vout, 0] / solution[:, sense, 0]
        through = solution[:, count, 1]
        current = through / (1 - through)
        return (voltage * current - 1) / (voltage + current + 2)

    def closed(self, frequencies, levels):
        """vout with sense joined to it, for sources at the given ac levels."""
        groups = [(name,) for name in NODES if name not in ("vout", "sense")] + [("vout", "sense")]
        conductance, capacitance, drive_g, drive_c = self.reduced(groups, levels)
        s = 2j * np.pi * np.asarray(frequencies, dtype=float)
        solution = np.linalg.solve(conductance + s[:, None, None] * capacitance,
                                   (drive_g + s[:, None] * drive_c)[..., None])
        return solution[:, -1, 0]

    def output_impedance(self, frequencies):
        """vout for a unit current drawn from it, with sense joined to it."""
        groups = [(name,) for name in NODES if name not in ("vout", "sense")] + [("vout", "sense")]
        conductance, capacitance, _, _ = self.reduced(groups, {})
        drive = np.zeros(len(groups))
        drive[-1] = 1.0
        s = 2j * np.pi * np.asarray(frequencies, dtype=float)
        solution = np.linalg.solve(conductance + s[:, None, None] * capacitance,
                                   np.broadcast_to(drive, (len(s), len(groups)))[..., None])
        return solution[:, -1, 0]

    def local_poles(self):
        """Poles of the loop through Cc, the cascode, node A, stage two and the pass device: sense joined to
        vout, and fb and the bias generator held, so that only that loop is closed."""
        held = ("vout", "sense", "fb") + BIAS_NODES
        groups = [(name,) for name in NODES if name not in held] + [("vout", "sense")]
        conductance, capacitance, _, _ = self.reduced(groups, {})
        return _finite_poles(scipy.linalg.eigvals(conductance, -capacitance))


def _finite_poles(values):
    return values[np.isfinite(values) & (np.abs(values) < 2 * np.pi * 1e12)]


def least_damped(poles):
    """Frequency and damping factor of the least damped complex pair, or (nan, 1.0) when every pole is real."""
    pairs = [pole for pole in poles if pole.imag > 1e-6 * abs(pole)]
    if not pairs:
        return math.nan, 1.0
    pole = min(pairs, key=lambda value: -value.real / abs(value))
    return abs(pole) / (2 * math.pi), -pole.real / abs(pole)


# loop figures

def _crossings(levels, falling=False):
    changes = np.sign(levels[:-1]) != np.sign(levels[1:])
    if falling:
        changes &= levels[1:] < levels[:-1]
    return np.nonzero(changes)[0]


def _between(network, low, high, start_phase):
    """Loop gain on a dense log grid from low to high, with its phase unwrapped on from start_phase."""
    frequencies = np.logspace(math.log10(low), math.log10(high), REFINEMENT)
    gain = network.loop_gain(frequencies)
    phase = np.unwrap(np.concatenate([[start_phase], np.angle(gain)]))[1:]
    return frequencies, gain, phase


def _where(frequencies, levels, values):
    """The frequency where levels first cross zero on a dense grid, and values there, both interpolated."""
    index = _crossings(levels)
    index = int(index[0]) if index.size else len(levels) - 2
    share = levels[index] / (levels[index] - levels[index + 1])
    frequency = frequencies[index] * (frequencies[index + 1] / frequencies[index]) ** share
    return frequency, values[index] + share * (values[index + 1] - values[index])


def loop_figures(network):
    """Loop gain at 1 kHz, the first falling unity crossing and its phase margin, the least margin at any
    crossing, and the gain margin, on the ac bench's band; the phase is continuous from the lowest frequency."""
    point = network.point
    gain = network.loop_gain(FREQUENCIES)
    if not np.all(np.isfinite(gain)):
        raise SizingError(f"the loop gain is not a number at some frequency at {point}")
    phase = np.unwrap(np.angle(gain))
    if abs(phase[0]) > math.pi / 2:
        raise SizingError(f"the loop gain at {FREQUENCIES[0]:g} Hz has the phase of positive feedback at {point}")
    level = np.log(np.abs(gain))
    crossings = _crossings(level)
    if not _crossings(level, falling=True).size:
        raise SizingError(f"the loop gain does not fall through unity between {FREQUENCIES[0]:g} Hz and "
                          f"{FREQUENCIES[-1]:g} Hz at {point}")
    margins = []
    for index in crossings:
        frequencies, dense, dense_phase = _between(network, FREQUENCIES[index], FREQUENCIES[index + 1], phase[index])
        frequency, angle = _where(frequencies, np.log(np.abs(dense)), dense_phase)
        margins.append((frequency, 180 + math.degrees(angle), level[index + 1] < level[index]))
    first = next(margin for margin in margins if margin[2])
    under = _crossings(phase + math.pi)
    if under.size:
        index = under[0]
        frequencies, dense, dense_phase = _between(network, FREQUENCIES[index], FREQUENCIES[index + 1], phase[index])
        _, magnitude = _where(frequencies, dense_phase + math.pi, np.log(np.abs(dense)))
        gain_margin = -20 * magnitude / math.log(10)
    else:
        gain_margin = -20 * math.log10(abs(gain[-1]))
    return {"gain_1k_db": 20 * math.log10(abs(gain[np.argmin(np.abs(FREQUENCIES - 1e3))])), "ugf_hz": first[0],
            "pm_deg": first[1], "pm_least_deg": min(margin[1] for margin in margins), "gm_db": gain_margin}


def predict_point(params, point, folder="build/tables", reference=REFERENCE, compensation=1.0):
    """The loop, supply-rejection and operating figures at one point; compensation scales Cc."""
    operating = operating_point(params, point, folder, reference, compensation)
    network = Network(operating)
    figures = loop_figures(network)
    ripple = network.closed([1e3, 1e6], {"vin": 1.0})
    local_hz, damping = least_damped(network.local_poles())
    figures.update({
        "vout": operating.vout, "offset_mv": 1e3 * operating.currents["offset"],
        "iq_ua": 1e6 * operating.currents["quiescent"],
        "psrr_1k_db": -20 * math.log10(abs(ripple[0])), "psrr_1m_db": -20 * math.log10(abs(ripple[1])),
        "local_hz": local_hz, "local_damping": damping,
    })
    return figures, operating


# predictions at a point of the benches

def _reference_at(reference, supply):
    return reference(supply) if callable(reference) else reference


def predict(params, corner="tt", temp=27, supply=TYPICAL_SUPPLY, folder="build/tables", reference=REFERENCE,
            loads=LOADS):
    """Every figure of the dc and ac benches at one corner, temperature and supply, for each load. reference is
    Vref in volts, or a function of vin when the bandgap's own line regulation is to be counted. The reference
    path of the supply rejection is left out: the bandgap's ripple reaches vout through the divider's gain of 1.5
    and adds to the figures below with a phase that the model does not know."""
    figures = {"corner": corner, "temp": temp, "supply": supply, "loads": list(loads)}
    per_load = []
    for load in loads:
        point = Point(corner, temp, supply, load)
        values, operating = predict_point(params, point, folder, _reference_at(reference, supply))
        ends = [operating_point(params, Point(corner, temp, level, load), folder, _reference_at(reference, level))
                for level in SUPPLIES]
        values["line_mv_per_v"] = 1e3 * abs(ends[1].vout - ends[0].vout) / (SUPPLIES[1] - SUPPLIES[0])
        per_load.append(values)
    for name in per_load[0]:
        figures[name] = [float(values[name]) for values in per_load]
    light, heavy = per_load[0], per_load[-1]
    figures["load_mv_per_ma"] = 1e3 * abs(heavy["vout"] - light["vout"]) / ((loads[-1] - loads[0]) * 1e3)
    return figures


# the window of the loop over the sign-off corners, and the headroom at the least supply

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


WINDOW_FIGURES = (("phase margin", "pm_least_deg", "phase_margin", " degrees"),
                  ("loop gain at 1 kHz", "gain_1k_db", "gain_1k_db", " dB"),
                  ("damping factor of the local pole pair", "local_damping", "damping", ""))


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


def verdict(results, spec=Specification()):
    """The worst point and value of each window figure; raises SizingError naming the worst point of each
    figure that misses its limit."""
    for point, figures in results:
        for label, key, _, _ in WINDOW_FIGURES:
            if not math.isfinite(figures[key]):
                raise SizingError(f"the {label} is not a number at {point}")
    worst, misses = {}, []
    for label, key, limit_name, unit in WINDOW_FIGURES:
        point, figures = min(results, key=lambda result: result[1][key])
        limit = getattr(spec, limit_name)
        worst[key] = (point, figures[key])
        if figures[key] < limit:
            misses.append(f"the {label} is {figures[key]:.3g}{unit} at {point}, under {limit:g}{unit}")
    if misses:
        raise SizingError("the window is empty: " + "; ".join(misses))
    return worst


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


def window(params, spec=Specification(), folder="build/tables"):
    """The loop at every sign-off corner, temperature, supply and load, the headroom at the least supply, and
    the phase margin at the typical point with Cc cut to a quarter."""
    worst = verdict(survey(params, spec, folder), spec)
    worst["fault_pm_deg"] = fault_margin(params, spec, folder)
    return worst


# sizing equations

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
    diode = params["ea_diode_fingers"]

    # stage one: the tail feeds the cascode bias diode and the pair, and the extra sinks lift the cascodes'
    # current above the pair's; the pair's area is set by its offset
    params["ea_tail_fingers"] = round(diode * (1 + spec.pair_current / bias))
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

    # C_A from the local loop's two-pole estimate: a crossing at Cc G / (C_A Cout), with G the transconductance
    # from node A to vout, against the cascode source's pole gm_cascode / (Cc + C_k) gives a damping factor
    # of half the square root of their ratio, taken at the heaviest load, where the pair is least damped
    params.update({"ea_nodea_side": spec.nodea_side, "ea_nodea_units": 1})
    operating = operating_point(dict(stage, **params, **{BOOST_FLAG: 0}), Point("tt", 27, TYPICAL_SUPPLY, spec.damping_load), folder,
                                spec.reference)
    states = {item.name: item.state() for item in operating.transistors}
    capacitance = {(first, second): value for first, second, value in operating.capacitors}
    cc, cout = capacitance[("sense", "k")], capacitance[("vout", "vss")]
    node_k = states["MCASCODEA"]["cgs"] + states["MPAIRREF"]["cdd"] + states.get("MEXTRAA", {"cdd": 0.0})["cdd"]
    through = states["MSTAGETWO"]["gm"] * states["MPASS"]["gm"] / states["MDRIVER"]["gm"]
    cascode = states["MCASCODEA"]["gm"] + states["MCASCODEA"]["gmb"]
    node_a = 4 * spec.nodea_damping ** 2 * cc * (cc + node_k) * through / (cascode * cout)
    params["ea_nodea_units"] = max(1, math.ceil(node_a / mim_capacitance(spec.nodea_side) - 1e-9))
    return {name: params[name] for name in SECTION_ORDER}


SECTION_ORDER = (
    "ea_bias_l", "ea_bias_mirror_l", "ea_bias_fingers", "ea_bias_cap_side", "ea_ota_l", "ea_unit_l",
    "ea_diode_fingers", "ea_casbias_w", "ea_casbias_l", "ea_tail_fingers", "ea_pair_l", "ea_pair_fingers",
    "ea_cascode_l", "ea_cascode_fingers", "ea_load_l", "ea_load_fingers", "ea_load_cascode_l",
    "ea_load_cascode_fingers", "ea_load_bias_fingers", "ea_load_bias_l", "ea_extra_fingers", "ea_comp_side",
    "ea_comp_units", "ea_nodea_side", "ea_nodea_units", "ea_stage_l", "ea_stage_fingers", "ea_mirror_l",
    "ea_mirror_fingers", "ea_bleed_fingers", "ea_driver_fingers",
)


def section(spec, stage, folder):
    params = equations(spec, stage, folder)
    window(dict(stage, **params, **{BOOST_FLAG: 0}), spec, folder)
    return ("error amplifier, bias generator and pass driver, held to the loop window", params)


# boost of the pass gate on a load release

BOOST_PARAMETERS = (
    "ea_boost_lead_l", "ea_boost_lead_side", "ea_boost_pair_l", "ea_boost_fb_fingers", "ea_boost_ref_fingers",
    "ea_boost_tail_l", "ea_boost_mirror_l", "ea_boost_clamp_w", "ea_boost_clamp_l", "ea_boost_switch_l",
    "ea_boost_load_w", "ea_boost_load_l", "ea_boost_out_l", "ea_boost_outdiode_w", "ea_boost_out_w",
)
BOOST_WHOLE = ("ea_boost_fb_fingers", "ea_boost_ref_fingers")
BOOST_FLAG = "ea_boost_drawn"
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
    nmos, pmos = _tables(process, folder)
    vin, vref = supply, reference
    where = f"at {corner_name}, {temp:g} C, {supply:g} V"

    def slab(table, name):
        return _slab(table, temp, boost_size[name])

    pair, clamp, switch = (slab(nmos, name) for name in ("ea_boost_pair_l", "ea_boost_clamp_l", "ea_boost_switch_l"))
    mirror, keeper, out = (slab(pmos, name) for name in ("ea_boost_mirror_l", "ea_boost_load_l", "ea_boost_out_l"))
    driver = _slab(pmos, temp, size["pass_l"])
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


# comparison with the sign-off run

POINTS = (("tt", 27, TYPICAL_SUPPLY), ("ss", -40, 2.5), ("ff", 125, 5.0))
VOUT_TOLERANCE = 0.01
RATIO_TOLERANCE = 0.3
# a factor of 1.3 in magnitude, for the figures that the benches print in dB
DB_TOLERANCE = 20 * math.log10(1 + RATIO_TOLERANCE)
# each figure with the loads at which its bench prints it, in the order printed
DC_FIGURES = {"vout": (LOADS[0], LOADS[-1]), "line_mv_per_v": (LOADS[0], LOADS[-1]), "load_mv_per_ma": (None,),
              "iq_ua": (LOADS[0],)}
AC_FIGURES = {"pm_deg": LOADS, "ugf_hz": LOADS, "gain_1k_db": LOADS, "psrr_1k_db": (LOADS[0], LOADS[-1]),
              "psrr_1m_db": (LOADS[0], LOADS[-1])}
UNITS = {"vout": "V", "line_mv_per_v": "mV/V", "load_mv_per_ma": "mV/mA", "iq_ua": "uA", "pm_deg": "deg",
         "ugf_hz": "Hz", "gain_1k_db": "dB", "psrr_1k_db": "dB", "psrr_1m_db": "dB"}


def run_folder(corner, temp, vdd):
    """The sign-off run's folder name of a point; a corner's own temperature and supply get the bare name."""
    if temp == 27 and vdd == TYPICAL_SUPPLY:
        return corner
    return f"{corner}_temp_{temp:g}_vdd_{vdd:.1f}"


def bench_values(spec_folder, bench, corner, temp, vdd, figures):
    """The figures that one bench printed at one point of the sign-off run, each as a list in the order printed."""
    folder = Path(spec_folder) / bench / run_folder(corner, temp, vdd)
    logs = sorted(folder.glob("*.log"))
    if not logs:
        raise SizingError(f"{folder}: no run log of the sign-off run; run make signoff first")
    text = "\n".join(log.read_text(errors="replace") for log in logs)
    counts = {name: len(loads) for name, loads in figures.items()}
    try:
        return spice.parse_figures(text, list(figures), counts)
    except spice.SpiceError as error:
        raise SizingError(f"{folder}: {error}") from None


def reference_line(values, corner, temp):
    """Vref against vin from the bandgap rows of the sign-off run, straight between 2.5 and 5.0 V."""
    levels = [values.get(("bg_vref", f"{corner} temp={temp:g} vdd={supply:.1f}")) for supply in SUPPLIES]
    if None in levels:
        raise SizingError(f"the sign-off run's values hold no bg_vref at {corner}, {temp:g} C and both supplies")
    slope = (levels[1] - levels[0]) / (SUPPLIES[1] - SUPPLIES[0])
    return lambda supply: levels[0] + slope * (supply - SUPPLIES[0])


def _load_label(load):
    return "" if load is None else f" {load * 1e6:g} uA"


def comparison_rows(params, spec_folder="build/signoff/ldo/spec", folder="build/tables"):
    from .compare import Row

    values = bandgap.values_csv(spec_folder)
    rows = []
    for corner_name, temp, vdd in POINTS:
        where = f"{corner_name} {temp:g} C {vdd:g} V"
        predicted = predict(params, corner_name, temp, vdd, folder, reference_line(values, corner_name, temp))
        simulated = bench_values(spec_folder, "dc", corner_name, temp, vdd, DC_FIGURES)
        simulated.update(bench_values(spec_folder, "ac", corner_name, temp, vdd, AC_FIGURES))
        for name, loads in {**DC_FIGURES, **AC_FIGURES}.items():
            for load, measured in zip(loads, simulated[name]):
                model = predicted[name] if load is None else predicted[name][LOADS.index(load)]
                label = f"{name}@{where}{_load_label(load)}"
                if name == "vout":
                    rows.append(Row(label, UNITS[name], model, measured, VOUT_TOLERANCE))
                elif name.endswith("_db"):
                    rows.append(Row(label, UNITS[name], model, measured, DB_TOLERANCE, kind="db"))
                else:
                    rows.append(Row(label, UNITS[name], model, measured, RATIO_TOLERANCE))
    return rows
