import json
import math
from functools import lru_cache
from pathlib import Path

import numpy as np
import pandas as pd
from scipy.interpolate import RegularGridInterpolator

from . import tables
from .tables import TableError

QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "vth", "vdsat", "gm_id", "id_w", "gm_gds", "ft")
# these span decades along vgs and are interpolated on a log scale
LOGARITHMIC = frozenset({"id", "gm", "gds", "gmb", "id_w", "ft"})
NOISE_QUANTITIES = ("gamma", "flicker_1hz", "flicker_1khz")


def _axis_check(name, value, axis):
    low, high = float(axis[0]), float(axis[-1])
    if not math.isfinite(value):
        raise TableError(f"{name} = {value!r} is not a number")
    if not low - 1e-9 <= value <= high + 1e-9:
        raise TableError(f"{name} = {value:g} is outside the table's grid, {low:g} to {high:g}")
    return min(max(value, low), high)


def _strong_side_end(gm_id):
    """Index of the first local maximum of gm/ID, counted from the highest vgs."""
    end = 0
    while end + 1 < len(gm_id) and gm_id[end + 1] >= gm_id[end]:
        end += 1
    return end


def strong_inversion_crossing(vgs, gm_id, target):
    """The vgs at which gm_id falls through target on the strong-inversion side of the curve.

    Walking down from the highest vgs, gm/ID rises until its first local maximum; only that
    segment is searched, so a hump in moderate inversion never gives a weak-inversion answer.
    """
    vgs = np.asarray(vgs, dtype=float)
    gm_id = np.asarray(gm_id, dtype=float)
    if vgs.shape != gm_id.shape or vgs.ndim != 1 or len(vgs) < 2:
        raise TableError("the gm/ID curve needs two or more points of vgs and gm/ID")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(gm_id))):
        raise TableError("the gm/ID curve holds a value that is not a number")
    order = np.argsort(vgs)[::-1]
    vgs, gm_id = vgs[order], gm_id[order]
    if np.any(np.diff(vgs) == 0):
        raise TableError("the gm/ID curve holds one vgs twice")
    end = _strong_side_end(gm_id)
    reach = gm_id[end]
    if target > reach:
        raise TableError(f"gm/ID = {target:g} is above {reach:g}, the largest that this row reaches on its "
                         f"strong-inversion side (at vgs = {vgs[end]:g} V)")
    if target < gm_id[0]:
        raise TableError(f"gm/ID = {target:g} is below {gm_id[0]:g}, the least in the table (at vgs = {vgs[0]:g} V)")
    for index in range(end):
        high, low = gm_id[index], gm_id[index + 1]
        if high <= target <= low:
            share = 0.0 if low == high else (target - high) / (low - high)
            return float(vgs[index] + share * (vgs[index + 1] - vgs[index]))
    return float(vgs[end])


class Table:
    def __init__(self, device, corner, folder="build/tables"):
        self.device = tables.device(device)
        self.corner = tables.corner_name(corner)
        path = tables.table_path(folder, device, corner)
        sidecar = tables.sidecar_path(folder, device, corner)
        for needed in (path, sidecar, tables.noise_path(folder, device, corner)):
            if not needed.is_file():
                raise TableError(f"{needed}: table file not found; run dibsize tables --device {device} "
                                 f"--corner {corner}")
        try:
            self.sidecar = json.loads(sidecar.read_text())
        except json.JSONDecodeError as error:
            raise TableError(f"{sidecar}: {error}") from None
        if self.sidecar.get("format") != tables.FORMAT or self.sidecar.get("device") != device:
            raise TableError(f"{sidecar}: not a format {tables.FORMAT} table of {device}")
        frame = _read(path, tables.COLUMNS)
        self.temps = tuple(float(t) for t in tables.TEMPS)
        self.lengths = np.array(self.device.lengths, dtype=float)
        self.vgs = np.array(self.device.vgs, dtype=float)
        self.vds = np.array(self.device.vds, dtype=float)
        self.vsb = np.array(self.device.vsb, dtype=float)
        self._grids = {}
        for temp in self.temps:
            part = frame[frame["temp"] == temp]
            self._grids[temp] = self._grid(path, temp, part)
        self._noise = self._noise_grid(tables.noise_path(folder, device, corner))

    def _grid(self, path, temp, part):
        shape = (len(self.lengths), len(self.vgs), len(self.vds), len(self.vsb))
        if len(part) != math.prod(shape):
            raise TableError(f"{path}: {len(part)} rows at {temp:g} C, {math.prod(shape)} expected")
        part = part.sort_values(["l", "vgs", "vds", "vsb"])
        for column, axis in (("l", self.lengths), ("vgs", self.vgs), ("vds", self.vds), ("vsb", self.vsb)):
            if not np.allclose(np.unique(part[column].to_numpy()), axis, atol=1e-6):
                raise TableError(f"{path}: the {column} column at {temp:g} C is not the grid of "
                                 f"{self.device.name}")
        values = part[list(QUANTITIES)].to_numpy().reshape(shape + (len(QUANTITIES),))
        for index, quantity in enumerate(QUANTITIES):
            if quantity in LOGARITHMIC:
                if np.any(values[..., index] <= 0):
                    raise TableError(f"{path}: {quantity} is not positive everywhere at {temp:g} C")
                values[..., index] = np.log(values[..., index])
        axes = (self.vgs, self.vds, self.vsb)
        return [RegularGridInterpolator(axes, values[index], method="linear", bounds_error=True)
                for index in range(len(self.lengths))]

    def _noise_grid(self, path):
        frame = _read(path, tables.NOISE_COLUMNS)
        grids = {}
        for temp in self.temps:
            for length in self.lengths:
                part = frame[(frame["temp"] == temp) & np.isclose(frame["l"], length)].sort_values("vgs")
                if len(part) != len(self.device.noise_vgs):
                    raise TableError(f"{path}: {len(part)} noise rows at {temp:g} C and L = {length:g} um, "
                                     f"{len(self.device.noise_vgs)} expected")
                grids[(temp, float(length))] = part
        return grids

    def _temp(self, temp):
        for known in self.temps:
            if abs(temp - known) < 1e-9:
                return known
        raise TableError(f"temp = {temp:g} C is not a table temperature; the tables hold "
                         f"{', '.join(f'{t:g}' for t in self.temps)} C")

    def _length(self, l):
        for index, known in enumerate(self.lengths):
            if math.isfinite(l) and abs(l - known) < 1e-9:
                return index
        raise TableError(f"l = {l:g} um is not a table length; the kit's models are binned in L, so lengths are "
                         f"not interpolated and l must be one of {', '.join(f'{x:g}' for x in self.lengths)} um")

    def _point(self, vgs, vds, vsb):
        return (_axis_check("vgs", vgs, self.vgs), _axis_check("vds", vds, self.vds),
                _axis_check("vsb", vsb, self.vsb))

    def _evaluate(self, grid, gate, drain, bias):
        # vsb has three grid values, too few for a straight line across the body effect, so the
        # slices are joined by the parabola through all three (1.4 % and 2.7 % off at the check points
        # midway between 0 and 0.5 V, against 9 % and 4 % for a straight line)
        gate = np.atleast_1d(gate)
        result = 0
        for index, weight in enumerate(parabola_weights(bias, self.vsb)):
            points = np.column_stack([gate, np.full(len(gate), drain), np.full(len(gate), self.vsb[index])])
            result = result + weight * grid(points)
        return result

    def at(self, *, temp, l, vgs, vds, vsb=0.0):
        grid = self._grids[self._temp(temp)][self._length(l)]
        gate, drain, bias = self._point(vgs, vds, vsb)
        return _unpack(self._evaluate(grid, gate, drain, bias)[0])

    def grid(self, *, temp, l):
        """The table of one length at one temperature, indexed by vgs, vds, vsb and QUANTITIES in that order,
        with the LOGARITHMIC quantities as natural logarithms; a read-only view, not a copy."""
        values = self._grids[self._temp(temp)][self._length(l)].values.view()
        values.flags.writeable = False
        return values

    def curve(self, *, temp, l, vds, vsb=0.0):
        grid = self._grids[self._temp(temp)][self._length(l)]
        _, drain, bias = self._point(self.vgs[0], vds, vsb)
        values = self._evaluate(grid, self.vgs, drain, bias)
        curve = {"vgs": self.vgs.copy()}
        for index, quantity in enumerate(QUANTITIES):
            column = values[:, index]
            curve[quantity] = np.exp(column) if quantity in LOGARITHMIC else column
        return curve

    def at_gm_id(self, gm_id, *, temp, l, vds, vsb=0.0):
        curve = self.curve(temp=temp, l=l, vds=vds, vsb=vsb)
        try:
            gate = strong_inversion_crossing(curve["vgs"], curve["gm_id"], gm_id)
        except TableError as error:
            raise TableError(f"{self.device.name} {self.corner} at {temp:g} C, L = {l:g} um, vds = {vds:g} V, "
                             f"vsb = {vsb:g} V: {error}") from None
        point = self.at(temp=temp, l=l, vgs=gate, vds=vds, vsb=vsb)
        point["vgs"] = gate
        point["gm_id"] = gm_id
        return point

    def noise_at_current(self, *, temp, l, current):
        """Drain current noise of one finger at a drain current, from the noise sweep, in A^2/Hz."""
        part = self._noise[(self._temp(temp), float(self.lengths[self._length(l)]))].sort_values("id")
        currents = np.log(part["id"].to_numpy())
        position = math.log(current) if current > 0 else -math.inf
        if not currents[0] <= position <= currents[-1]:
            raise TableError(f"a finger current of {current:.3g} A is outside the noise sweep of "
                             f"{self.device.name}, {part['id'].iloc[0]:.3g} to {part['id'].iloc[-1]:.3g} A")
        return {quantity: float(np.interp(position, currents, part[quantity]))
                for quantity in ("sid_white", "flicker_1hz", "flicker_1khz")}

    def noise_reach(self, *, temp, l):
        """The largest gm/ID of the noise sweep on its strong-inversion side."""
        part = self._noise[(self._temp(temp), float(self.lengths[self._length(l)]))]
        gm_id = part.sort_values("vgs", ascending=False)["gm_id"].to_numpy()
        return float(gm_id[_strong_side_end(gm_id)])

    def noise(self, *, temp, l, gm_id):
        part = self._noise[(self._temp(temp), float(self.lengths[self._length(l)]))]
        try:
            gate = strong_inversion_crossing(part["vgs"].to_numpy(), part["gm_id"].to_numpy(), gm_id)
        except TableError as error:
            raise TableError(f"{self.device.name} {self.corner} noise at {temp:g} C, L = {l:g} um: {error}") from None
        return {quantity: float(np.interp(gate, part["vgs"], part[quantity])) for quantity in NOISE_QUANTITIES}


def parabola_weights(value, axis):
    if len(axis) != 3:
        raise TableError(f"the vsb axis has {len(axis)} values, three expected")
    weights = []
    for index in range(3):
        weight = 1.0
        for other in range(3):
            if other != index:
                weight *= (value - axis[other]) / (axis[index] - axis[other])
        weights.append(weight)
    return weights


def _unpack(values):
    result = {}
    for index, quantity in enumerate(QUANTITIES):
        value = float(values[index])
        result[quantity] = math.exp(value) if quantity in LOGARITHMIC else value
    return result


def _read(path, columns):
    try:
        frame = pd.read_csv(path, dtype=float)
    except (ValueError, OSError, EOFError, pd.errors.ParserError, pd.errors.EmptyDataError) as error:
        raise TableError(f"{path}: cannot be read: {error}") from None
    if tuple(frame.columns) != tuple(columns):
        raise TableError(f"{path}: columns are {', '.join(frame.columns)}, expected {', '.join(columns)}")
    if not np.all(np.isfinite(frame.to_numpy())):
        raise TableError(f"{path}: a value is missing or not a number")
    return frame


@lru_cache(maxsize=32)
def load(device, corner, folder="build/tables"):
    return Table(device, corner, str(Path(folder)))
