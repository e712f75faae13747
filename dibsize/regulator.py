import math
from pathlib import Path

from . import bandgap, bandgap_psrr, spice
from .lna import SizingError
from .loop import Network, predict_point
from .models import corner
from .operating_point import LOADS, REFERENCE, SUPPLIES, TYPICAL_SUPPLY, Point, operating_point

# predictions at a point of the benches

def _reference_at(reference, supply):
    return reference(supply) if callable(reference) else reference


def predict(params, corner="tt", temp=27, supply=TYPICAL_SUPPLY, folder="build/tables", reference=REFERENCE,
            loads=LOADS, reference_ripple=0.0):
    """Every figure of the dc and ac benches at one corner, temperature and supply, for each load. reference is
    Vref in volts, or a function of vin when the bandgap's own line regulation is to be counted. reference_ripple
    is vref's ripple over vin's at 1 kHz, complex, with which vref is driven beside vin for the supply rejection
    at 1 kHz; at 0 vref is quiet."""
    figures = {"corner": corner, "temp": temp, "supply": supply, "loads": list(loads)}
    per_load = []
    for load in loads:
        point = Point(corner, temp, supply, load)
        values, operating = predict_point(params, point, folder, _reference_at(reference, supply))
        if reference_ripple:
            network = Network(operating)
            ripple = network.closed([1e3], {"vin": 1.0})[0] + \
                reference_ripple * network.closed([1e3], {"vref": 1.0})[0]
            values["psrr_1k_db"] = -20 * math.log10(abs(ripple))
        ends = [operating_point(params, Point(corner, temp, level, load), folder, _reference_at(reference, level))
                for level in SUPPLIES]
        values["line_mv_per_v"] = 1e3 * abs(ends[1].vout - ends[0].vout) / (SUPPLIES[1] - SUPPLIES[0])
        per_load.append(values)
    for name in per_load[0]:
        figures[name] = [float(values[name]) for values in per_load]
    light, heavy = per_load[0], per_load[-1]
    figures["load_mv_per_ma"] = 1e3 * abs(heavy["vout"] - light["vout"]) / ((loads[-1] - loads[0]) * 1e3)
    return figures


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


def comparison_rows(params, spec_folder="build/signoff/ldo/spec", folder="build/tables", work="build/predict",
                    curves=None):
    """curves holds the pnp characterisations by corner, and those run here are added to it."""
    from .compare import Row

    values = bandgap.values_csv(spec_folder)
    curves = {} if curves is None else curves
    rows = []
    for corner_name, temp, vdd in POINTS:
        where = f"{corner_name} {temp:g} C {vdd:g} V"
        process = corner(corner_name)[0]
        if process not in curves:
            curves[process] = bandgap.pnp_curves(process, work)
        ripple = bandgap_psrr.ripple(params, corner_name, temp, vdd, curves[process][float(temp)], folder)[0]
        predicted = predict(params, corner_name, temp, vdd, folder, reference_line(values, corner_name, temp),
                            reference_ripple=ripple)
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
