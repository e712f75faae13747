import bisect
import math
from functools import lru_cache

import numpy as np

from . import bandgap, lookup
from .lna import SizingError
from .tables import TableError

NMOS = "nfet_g5v0d10v5"
PMOS = "pfet_g5v0d10v5"
FINGER_WIDTH = 5.0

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

# The cascode sources reach 1.04 V at ff and 125 C, past the tables' largest vsb of 1 V, so the parabola
# through the three vsb values is followed out to this bias, where the body effect is still smooth.
BODY_REACH = 1.25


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
def cached_slab(table, temp, length):
    return Slab(table, temp, length)


def load_tables(process, folder):
    return lookup.load(NMOS, process, folder), lookup.load(PMOS, process, folder)
