import math
from dataclasses import asdict, dataclass

from . import lookup
from .tables import BOLTZMANN, KELVIN, TableError

DEVICE = "nfet_01v8"
FINGER_WIDTH = 2.0


class SizingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Specification:
    supply: float = 1.8
    current: float = 3e-6
    reference: float = 6e-6
    load: float = 40e3
    common_mode: float = 0.9
    bench_load: float = 1e-12
    gain_tolerance_db: float = 1.5
    tolerance: float = 0.25


# A Programmable CMOS Transceiver for Structural Health Monitoring, section II.B, 0.5 um; comparison only
PAPER = {"gain_db": 21.6, "bw_hz": 4.3e6, "noise_nv": 21.0}

# res_xhigh_po_1p41 at tt and 27 C, from the kit's scalable model
LOAD_WIDTH = 1.41
SHEET_OHM = 2000.0
HEAD_OHM = 188.2
LENGTH_LOSS = 0.0592
WIDTH_LOSS = 0.056
FOX_POLY_F_PER_UM2 = 1.06e-16
HEAD_LENGTH = 2.08

PAIR_GM_ID = 22.0
TAIL_GM_ID = 12.0
TAIL_LENGTH = 4.0
FLICKER_SHARE = 0.05
FT_OVER_BANDWIDTH = 10.0


def load_length(resistance):
    width = LOAD_WIDTH - WIDTH_LOSS
    head = HEAD_OHM / (width + LOAD_WIDTH)
    return round((resistance - 2 * head) * width / SHEET_OHM + LENGTH_LOSS, 2)


def load_resistance(length):
    width = LOAD_WIDTH - WIDTH_LOSS
    return 2 * HEAD_OHM / (width + LOAD_WIDTH) + SHEET_OHM * (length - LENGTH_LOSS) / width


def load_capacitance(length):
    return (LOAD_WIDTH - WIDTH_LOSS) * (length + HEAD_LENGTH) * FOX_POLY_F_PER_UM2


def fingers_for(current, point):
    return max(1, round(current / (point["id_w"] * FINGER_WIDTH)))


def _solve(function, low, high, target, count=60):
    # bisection on a rising function, within the table's grid
    f_low, f_high = function(low) - target, function(high) - target
    if f_low > 0 or f_high < 0:
        raise SizingError(f"no solution between {low:g} and {high:g}")
    for _ in range(count):
        middle = 0.5 * (low + high)
        if function(middle) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def flicker_corner(flicker_1hz, flicker_1khz, level):
    """The frequency at which flicker noise, 1/f^ef through its 1 Hz and 1 kHz densities, falls to level.

    A corner under 1 kHz is returned as 1 kHz, the lowest frequency that the LNA bench searches.
    """
    if flicker_1khz <= level:
        return 1e3
    if flicker_1hz <= flicker_1khz:
        raise SizingError("the flicker density of the table does not fall from 1 Hz to 1 kHz")
    slope = math.log10(flicker_1hz / flicker_1khz) / 3
    return 1e3 * (flicker_1khz / level) ** (1 / slope)


def size(spec=Specification(), corner="tt", temp=27, folder="build/tables"):
    """Input pair at a gm/ID near the weak-inversion limit, with the longest length whose fT clears the bandwidth.

    A longer pair lowers the flicker corner, but its gate capacitance lowers fT, and once fT nears the
    bandwidth the drain-gate transcapacitance puts a right-half-plane zero inside the band.
    """
    table = lookup.load(DEVICE, corner, folder)
    output = spec.supply - spec.current * spec.load
    guess_source = spec.common_mode - 0.65
    bandwidth = 1 / (2 * math.pi * spec.load * (spec.bench_load + load_capacitance(load_length(spec.load)) / 2))
    chosen = None
    for length in table.device.lengths:
        try:
            point = table.at_gm_id(PAIR_GM_ID, temp=temp, l=length, vds=output - guess_source, vsb=guess_source)
        except TableError:
            continue
        if point["ft"] >= FT_OVER_BANDWIDTH * bandwidth:
            chosen = (length, point)
    if chosen is None:
        raise SizingError(f"no length of the {DEVICE} table gives an fT of {FT_OVER_BANDWIDTH:g} times the "
                          f"{bandwidth:.3g} Hz bandwidth at gm/ID = {PAIR_GM_ID:g}")
    length, point = chosen
    tail = table.at_gm_id(TAIL_GM_ID, temp=temp, l=TAIL_LENGTH, vds=0.6)
    tail_fingers = fingers_for(spec.reference, tail)
    return {
        "lna_w_finger": FINGER_WIDTH,
        "lna_l": length,
        "lna_fingers": fingers_for(spec.current, point),
        "lna_tail_l": TAIL_LENGTH,
        "lna_tail_fingers": tail_fingers,
        "lna_ref_fingers": tail_fingers,
        "lna_load_w": LOAD_WIDTH,
        "lna_load_l": load_length(spec.load),
    }


def operating_point(params, spec=Specification(), corner="tt", temp=27, folder="build/tables"):
    table = lookup.load(DEVICE, corner, folder)

    def current(fingers, length, gate, drain, body):
        return fingers * table.at(temp=temp, l=length, vgs=gate, vds=drain, vsb=body)["id"]

    # reference diode at the bench current
    reference_gate = _solve(lambda gate: current(params["lna_ref_fingers"], params["lna_tail_l"], gate,
                                                 max(gate, table.vds[0]), 0.0),
                            0.3, 1.2, spec.reference)

    # tail, pair and loads, iterated on the tail node
    resistance = load_resistance(params["lna_load_l"])
    source = spec.common_mode - 0.65
    for _ in range(30):
        tail_current = current(params["lna_tail_fingers"], params["lna_tail_l"], reference_gate, source, 0.0)
        output = spec.supply - resistance * tail_current / 2
        gate = _solve(lambda vgs: current(params["lna_fingers"], params["lna_l"], vgs,
                                          output - (spec.common_mode - vgs), spec.common_mode - vgs),
                      0.3, spec.common_mode, tail_current / 2)
        new_source = spec.common_mode - gate
        if abs(new_source - source) < 1e-6:
            break
        source = 0.5 * (source + new_source)
    pair = table.at(temp=temp, l=params["lna_l"], vgs=gate, vds=output - source, vsb=source)
    fingers = params["lna_fingers"]
    return {
        "reference_gate": reference_gate, "tail_current": tail_current, "source": source, "output": output,
        "gate": gate, "drain_current": fingers * pair["id"], "gm": fingers * pair["gm"],
        "gds": fingers * pair["gds"], "cdd": fingers * pair["cdd"], "cgd": fingers * pair["cgd"],
        "cgs": fingers * pair["cgs"], "gm_id": pair["gm"] / pair["id"], "resistance": resistance,
        "resistor_capacitance": load_capacitance(params["lna_load_l"]),
    }


def noise_psd(gm, gamma, temp=27):
    return 8 * BOLTZMANN * (temp + KELVIN) * gamma / gm


def load_noise_psd(gm, resistance, temp=27):
    return 8 * BOLTZMANN * (temp + KELVIN) / (gm ** 2 * resistance)


def predict(params, spec=Specification(), corner="tt", temp=27, folder="build/tables"):
    point = operating_point(params, spec, corner, temp, folder)
    table = lookup.load(DEVICE, corner, folder)
    noise = table.noise(temp=temp, l=params["lna_l"], gm_id=point["gm_id"])
    gamma = noise["gamma"]
    white_per_gm = 4 * BOLTZMANN * (temp + KELVIN) * gamma
    output_resistance = 1 / (1 / point["resistance"] + point["gds"])
    capacitance = spec.bench_load + point["cdd"] + point["resistor_capacitance"] / 2
    gain = point["gm"] * output_resistance
    return {
        "corner": corner, "temp": temp,
        "id_ua": point["drain_current"] * 1e6,
        "gain_db": 20 * math.log10(gain),
        "bw_hz": 1 / (2 * math.pi * output_resistance * capacitance),
        "noise_psd": noise_psd(point["gm"], gamma, temp),
        "load_noise_psd": load_noise_psd(point["gm"], point["resistance"], temp),
        "gamma": gamma,
        "flicker_corner_hz": flicker_corner(noise["flicker_1hz"], noise["flicker_1khz"],
                                            FLICKER_SHARE * white_per_gm * point["gm"] / params["lna_fingers"]),
        "gm_us": point["gm"] * 1e6,
        "gm_id": point["gm_id"],
        "output_capacitance_ff": capacitance * 1e15,
        "output_resistance_ohm": output_resistance,
        "specification": asdict(spec),
    }


PARAM_ORDER = (
    ("input pair, nfet_01v8", ("lna_w_finger", "lna_l", "lna_fingers")),
    ("tail mirror, the reference at the tail's length", ("lna_tail_l", "lna_tail_fingers", "lna_ref_fingers")),
    ("loads, res_xhigh_po_1p41", ("lna_load_w", "lna_load_l")),
)


def include_text(params):
    lines = ["* LNA parameter include, read by the xschem schematic",
             "* generated by dibsize size lna from the gm/ID tables (doc/lna.rst, section Sizing); do not edit"]
    for label, names in PARAM_ORDER:
        lines += ["", f"* {label}"]
        lines += [f".param {name} = {params[name]:g}" for name in names]
    return "\n".join(lines) + "\n"


FIGURES = ("gain_db", "bw_hz", "noise_psd", "spot_hz", "flicker_share", "id_ua", "gm_us", "gds_us", "cgs_ff",
           "cgd_ff", "cdd_ff", "rload_ohm", "cload_ff")
SECOND_GAIN_DB = 0.5
SECOND_BANDWIDTH = 0.1


def comparison_rows(prediction, simulated, spec=Specification()):
    from .compare import Row

    noise_nv = math.sqrt(simulated["noise_psd"]) * 1e9
    rows = [
        Row("gain", "dB", prediction["gain_db"], simulated["gain_db"], spec.gain_tolerance_db, "db",
            f"{PAPER['gain_db']:g} dB"),
        Row("bandwidth", "Hz", prediction["bw_hz"], simulated["bw_hz"], spec.tolerance, "ratio",
            f"{PAPER['bw_hz'] / 1e6:g} MHz"),
        Row("noise", "V^2/Hz", prediction["noise_psd"], simulated["noise_psd"], spec.tolerance, "ratio",
            f"{PAPER['noise_nv']:g} nV/rtHz against {noise_nv:.1f} here"),
    ]

    # second checks on the bench's own operating point
    resistance = 1 / (1 / simulated["rload_ohm"] + simulated["gds_us"] * 1e-6)
    gain = 20 * math.log10(simulated["gm_us"] * 1e-6 * resistance)
    capacitance = spec.bench_load + (simulated["cdd_ff"] + simulated["cload_ff"] / 2) * 1e-15
    rows += [
        Row("gain_from_op", "dB", gain, simulated["gain_db"], SECOND_GAIN_DB, "db"),
        Row("bandwidth_from_op", "Hz", prediction["bw_hz"], 1 / (2 * math.pi * resistance * capacitance),
            SECOND_BANDWIDTH, "ratio"),
    ]
    return rows


def spot_misses(simulated):
    if not simulated["flicker_share"] < FLICKER_SHARE:
        return [f"MISS spot: flicker adds {100 * simulated['flicker_share']:.1f} % at {simulated['spot_hz']:g} Hz, "
                f"the highest frequency of the noise sweep, so no spot frequency holds the white noise alone"]
    return []
