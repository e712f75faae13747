import math
from dataclasses import replace

import numpy as np
import scipy.linalg

from .lna import SizingError
from .operating_point import REFERENCE, operating_point

# small-signal network

NODES = ("o", "r", "od", "ot", "nbf", "nb", "rs", "cas", "pc", "pl", "a", "ad", "la", "ld", "k", "kd", "tail", "c",
         "gate", "vout", "sense", "fb")
SOURCES = ("vin", "vref", "vss")
BIAS_NODES = ("o", "r", "od", "ot", "nbf")
# the ac bench's band, 10 Hz to 100 MHz, with 1 kHz and 1 MHz on the grid
FREQUENCIES = np.logspace(1, 8, 7 * 20 + 1)
REFINEMENT = 64


class Stamps:
    """Branches and controlled sources stamped into the conductance and capacitance matrices over self.index."""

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

    def _conductances(self, drain, gate, source, body, state):
        """A transistor's transconductances, output conductance and substrate current's slopes."""
        self._controlled(drain, source, gate, source, state["gm"])
        self._controlled(drain, source, body, source, state["gmb"])
        self._branch(self.conductance, drain, source, state["gds"])
        self._controlled(drain, body, gate, source, state["gm_sub"])
        self._controlled(drain, body, drain, source, state["gds_sub"])


class Network(Stamps):
    """Conductance and capacitance matrices of the linearised amplifier over its nodes and three sources."""

    def __init__(self, operating, probes=(), transistors=None):
        self.point = operating.point
        self._loop = None
        names = NODES + SOURCES + tuple(probes)
        self.index = {name: position for position, name in enumerate(names)}
        self.conductance = np.zeros((len(names), len(names)))
        self.capacitance = np.zeros((len(names), len(names)))
        for transistor in operating.transistors if transistors is None else transistors:
            self._transistor(transistor)
        for first, second, value in operating.capacitors:
            self._branch(self.capacitance, first, second, value)
        for first, second, value in operating.resistors:
            self._branch(self.conductance, first, second, 1 / value)

    def _transistor(self, item):
        state = item.state()
        if not all(math.isfinite(value) for value in state.values()):
            raise SizingError(f"{item.name} has a table value that is not a number at {self.point}")
        drain, gate, source, body = item.drain, item.gate, item.source, item.body
        self._conductances(drain, gate, source, body, state)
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


def replica_loop_gain(operating):
    """Gain at dc of the loop that the replica closes inside the amplifier (pass gate, replica, tail and sinks,
    node A, stage two, pass gate), with fb held so that the main loop is open: the pass gate's move for a unit
    move of the replica's gate alone. A positive figure is positive feedback, and 1 would latch."""
    transistors = [replace(item, gate="probe") if item.name == "MREPLICA" else item for item in operating.transistors]
    network = Network(operating, probes=("probe",), transistors=transistors)
    groups = [(name,) for name in NODES if name not in ("vout", "sense", "fb")] + [("vout", "sense")]
    conductance, _, drive, _ = network.reduced(groups, {"probe": 1.0})
    solution = np.linalg.solve(conductance, drive)
    return float(solution[groups.index(("gate",))])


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
        "local_hz": local_hz, "local_damping": damping, "replica_loop": replica_loop_gain(operating),
    })
    return figures, operating
