import csv
import math
from pathlib import Path

import numpy as np

from . import ldo
from .bandgap import (HEAD_OHM_UM, HEAD_WIDTH_GAIN, LENGTH_GAIN, NMOS_MISMATCH, PMOS_MISMATCH, RESISTOR_MISMATCH,
                      SHEET_OHM, pnp_curves, resistor_width, sigma, sigma_shares)
from .boost import BOOST_START, OFFSET_SIGMAS, boost
from .loop import NODES, Network
from .models import NMOS, corner, resistance_at
from .operating_point import LENGTHS, LOADS, TYPICAL_SUPPLY, Point, operating_point, sizes
from .lna import SizingError

# The kit varies only delvto of pfet_g5v0d10v5 and nfet_g5v0d10v5 under mismatch, by the figures that bandgap.py
# holds over the square root of the gate area; its deltox and mulu0 terms are commented out, so there is no
# current-factor term. res_high_po varies its body sheet by RESISTOR_MISMATCH over the square root of the body
# area and its head by the figure below over the square root of the width (continuous/models_global.spice,
# sw_mm_sky130_fd_pr__res_generic_po_head, and continuous/models_resistors.spice).
HEAD_MISMATCH = 6.3e-2

POINT = Point("tt", 27, TYPICAL_SUPPLY, 100e-6)


PAIR = ("MPAIRFB", "MPAIRREF")
LOAD = ("MLOADDIODE", "MLOADA")
SINKS = ("MEXTRAD", "MEXTRAA")
CASCODES = {"load cascodes": ("MCASCODELOADD", "MCASCODELOADA"), "pair cascodes": ("MCASCODEDIODE", "MCASCODEA")}


def threshold_sigma(transistor, size):
    if transistor.name not in LENGTHS:
        raise SizingError(f"no gate length is known for {transistor.name}")
    length = LENGTHS[transistor.name]
    length = size[length] if isinstance(length, str) else length
    mismatch = NMOS_MISMATCH if transistor.slab.name.startswith(NMOS) else PMOS_MISMATCH
    return mismatch / math.sqrt(transistor.multiplier * transistor.slab.width * length)


def vout_per_current(network):
    """vout for a unit current into each node, with sense joined to vout and the sources held, at dc."""
    groups = [(name,) for name in NODES if name not in ("vout", "sense")] + [("vout", "sense")]
    conductance, _, _, _ = network.reduced(groups, {})
    unit = np.zeros(len(groups))
    unit[-1] = 1.0
    row = np.linalg.solve(conductance.T, unit)
    return {name: float(row[index]) for index, group in enumerate(groups) for name in group}


def divider_sigma(size, vout):
    """Sigma of vout from the divider's units: each unit's body and head vary apart, and vout moves by
    Rtop / (Rtop + Rbottom) of the relative change of Rtop / Rbottom."""
    width = ldo.DIVIDER_WIDTH
    effective = resistor_width(width)
    head = HEAD_OHM_UM / (effective + HEAD_WIDTH_GAIN)
    strings = []
    for units, length in ((ldo.TOP_UNITS, size["divider_top_l"]), (ldo.BOTTOM_UNITS, size["divider_bottom_l"])):
        body = SHEET_OHM * (length + LENGTH_GAIN) / effective
        unit = math.hypot(body * RESISTOR_MISMATCH / math.sqrt(width * length), head * HEAD_MISMATCH / math.sqrt(width))
        strings.append((units * (body + head), math.sqrt(units) * unit))
    (top, top_sigma), (bottom, bottom_sigma) = strings
    return vout * top / (top + bottom) * math.hypot(top_sigma / top, bottom_sigma / bottom)


def divider_gain(operating):
    resistors = {(first, second): value for first, second, value in operating.resistors}
    top, bottom = resistors[("sense", "fb")], resistors[("fb", "vss")]
    return (top + bottom) / bottom


def network_shares(operating, size):
    """Sigma of vout from each transistor's threshold through the dc network of the loop, in which a threshold
    shift is a current gm dVt from drain to source."""
    transfer = vout_per_current(Network(operating))
    values = {}
    for item in operating.transistors:
        move = transfer.get(item.source, 0.0) - transfer.get(item.drain, 0.0)
        values[item.name] = abs(move) * item.state()["gm"] * threshold_sigma(item, size)
    return values


def amplifier_shares(params, folder="build/tables"):
    """Sigma of vout that each mismatch source but the bandgap gives at POINT, in V. The pair's drains carry the
    load mirror's and the extra sinks' current errors, which refer to the input over gm_pair; the cascodes and
    every other transistor are followed through the dc network of the loop."""
    size = sizes(params)
    operating = operating_point(params, POINT, folder)
    devices = {item.name: item for item in operating.transistors}
    missing = [name for name in PAIR + LOAD + SINKS if name not in devices]
    if missing:
        raise SizingError(f"the operating point has no {', '.join(missing)}")
    states = {name: devices[name].state() for name in PAIR + LOAD + SINKS}
    gain = divider_gain(operating)
    gm_pair = 0.5 * sum(states[name]["gm"] for name in PAIR)

    def referred(names):
        return gain * math.sqrt(sum((threshold_sigma(devices[name], size) * states[name]["gm"] / gm_pair) ** 2
                                    for name in names))

    values = {
        "input pair": gain * math.sqrt(sum(threshold_sigma(devices[name], size) ** 2 for name in PAIR)),
        "load mirror": referred(LOAD),
        "extra sinks": referred(SINKS),
    }
    through = network_shares(operating, size)
    for row, names in CASCODES.items():
        values[row] = math.sqrt(sum(through[name] ** 2 for name in names))
    named = set(PAIR + LOAD + SINKS).union(*CASCODES.values())
    values["other transistors"] = math.sqrt(sum(value ** 2 for name, value in through.items() if name not in named))
    values["divider"] = divider_sigma(size, operating.vout)
    return values


def bandgap_share(params, curve, folder="build/tables"):
    """Sigma of vout from the bandgap at POINT, in V: its sigma of Vref times the divider's gain."""
    _, passive = corner(POINT.corner)
    top = ldo.TOP_UNITS * resistance_at(params["divider_top_l"], POINT.temp, ldo.DIVIDER_WIDTH, passive)
    bottom = ldo.BOTTOM_UNITS * resistance_at(params["divider_bottom_l"], POINT.temp, ldo.DIVIDER_WIDTH, passive)
    return (top + bottom) / bottom * sigma(sigma_shares(params, curve, folder))


def shares(params, curve, folder="build/tables"):
    """Sigma of vout that each mismatch source gives at POINT, in V."""
    return {"bandgap": bandgap_share(params, curve, folder), **amplifier_shares(params, folder)}


def load_regulation_shares(params, folder="build/tables", corner_name="tt", temp=27, supply=TYPICAL_SUPPLY):
    """Sigma of the load regulation, in V/A (mV/mA), that each transistor's threshold mismatch gives: its signed
    move of vout at the least and at the greatest load, each through the dc network of the loop at that load,
    and the difference over the loads' span. With a bias that follows the load a device's move changes with
    load (fourth review, F4). The bandgap and the divider move vout alike at every load and give none."""
    size = sizes(params)
    moves = {}
    for load in (LOADS[0], LOADS[-1]):
        operating = operating_point(params, Point(corner_name, temp, supply, load), folder)
        transfer = vout_per_current(Network(operating))
        for item in operating.transistors:
            move = transfer.get(item.source, 0.0) - transfer.get(item.drain, 0.0)
            moves.setdefault(item.name, []).append(move * item.state()["gm"] * threshold_sigma(item, size))
    span = LOADS[-1] - LOADS[0]
    return {name: abs(values[-1] - values[0]) / span for name, values in moves.items()}


def total(values):
    return math.sqrt(sum(value ** 2 for value in values.values()))


def largest_first(values):
    """The shares from the largest down; equal shares keep their order."""
    return sorted(values.items(), key=lambda item: -item[1])


def boost_reach(params, values, folder="build/tables"):
    """How far the boost stays from its start at rest: its threshold at fb over the sigma of fb - vref that the
    error amplifier's and the boost pair's mismatch give, and the move of vout that its start current would make
    through the pass gate."""
    operating = operating_point(params, POINT, folder)
    transfer = vout_per_current(Network(operating))
    figures = boost(params, POINT.corner, POINT.temp, POINT.supply, folder, load=POINT.load)
    amplifier = math.sqrt(sum(value ** 2 for name, value in values.items() if name not in ("bandgap", "divider")))
    spread = math.hypot(amplifier / divider_gain(operating), figures["offset"] / OFFSET_SIGMAS)
    return {"threshold": figures["threshold"], "spread": spread, "sigmas": figures["threshold"] / spread,
            "vout_at_start": abs(transfer["gate"]) * BOOST_START}


# comparison with the sign-off run

MC_ROW = "vout_mc_3sigma"
LOAD_MC_ROW = "load_regulation_mc"
LOAD_MC_SAMPLES = 30
LOAD_TYPICAL_ROW = "load_regulation_typical"
RATIO_TOLERANCE = 0.3


def measured_sigma(spec_folder):
    """Sigma of vout_mid from the sign-off row, whose two values are the mean less and plus 3 sigma."""
    path = Path(spec_folder) / "values.csv"
    if not path.is_file():
        raise SizingError(f"{path}: the sign-off run's values are missing; run make signoff first")
    levels = _row_values(path, MC_ROW)
    if len(levels) != 2:
        raise SizingError(f"{path}: {MC_ROW} has {len(levels)} values, two expected")
    return (max(levels) - min(levels)) / 6


def _row_values(path, row):
    values = []
    for number, fields in enumerate(list(csv.reader(path.read_text().splitlines()))[1:], start=2):
        if len(fields) != 5:
            raise SizingError(f"{path}:{number}: not a row of five fields")
        if fields[0] != row:
            continue
        try:
            values.append(float(fields[2]))
        except ValueError:
            raise SizingError(f"{path}:{number}: {fields[2]!r} is not a number") from None
    return values


def measured_load_sigma(spec_folder):
    """Sigma of the load regulation over the sign-off row's mismatch samples. The bench prints a magnitude, so
    sigma comes from the samples' mean square less the square of the typical point's figure (row
    load_regulation_typical), which a sample's figure scatters about."""
    path = Path(spec_folder) / "values.csv"
    if not path.is_file():
        raise SizingError(f"{path}: the sign-off run's values are missing; run make signoff first")
    samples = _row_values(path, LOAD_MC_ROW)
    if len(samples) != LOAD_MC_SAMPLES:
        raise SizingError(f"{path}: {LOAD_MC_ROW} has {len(samples)} values, {LOAD_MC_SAMPLES} expected")
    typical = _row_values(path, LOAD_TYPICAL_ROW)
    if len(typical) != 1:
        raise SizingError(f"{path}: {LOAD_TYPICAL_ROW} has {len(typical)} values, one expected")
    mean_square = sum(value ** 2 for value in samples) / len(samples)
    spread = mean_square - typical[0] ** 2
    if not spread > 1e-9 * mean_square:
        raise SizingError(f"{path}: the {LOAD_MC_ROW} samples scatter no more than the typical point's "
                          f"{typical[0]:.4g} mV/mA, so no sigma can be taken")
    return math.sqrt(spread)


def predict(params, folder="build/tables", work="build/predict"):
    curve = pnp_curves(POINT.corner, work)[float(POINT.temp)]
    return shares(params, curve, folder)


def comparison_rows(values, spec_folder="build/signoff/ldo/spec", load_shares=None):
    from .compare import Row

    measured = measured_sigma(spec_folder)
    where = f"{POINT.corner} {POINT.temp:g} C {POINT.supply:g} V"
    rows = [Row(f"sigma_vout_mv@{where}", "mV", 1e3 * total(values), 1e3 * measured, RATIO_TOLERANCE)]
    if load_shares is not None:
        rows.append(Row(f"sigma_load_mv_per_ma@{where}", "mV/mA", total(load_shares),
                        measured_load_sigma(spec_folder), RATIO_TOLERANCE))
    return rows


def note(params, values, folder="build/tables"):
    reach = boost_reach(params, values, folder)
    lines = [f"Shares of sigma(vout) at {POINT}, largest first:", ""]
    lines += [f"- {name}: {1e3 * value:.3g} mV" for name, value in largest_first(values)]
    lines += ["", f"Total {1e3 * total(values):.3g} mV. The boost starts {1e3 * reach['threshold']:.3g} mV above "
                  f"vref at fb, {reach['sigmas']:.2g} sigma of the error amplifier's and the boost pair's offsets, "
                  f"and its start current would move vout by {1e6 * reach['vout_at_start']:.2g} uV."]
    return "\n".join(lines) + "\n"
