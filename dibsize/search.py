import heapq
import math
import multiprocessing
import sys
from dataclasses import dataclass, field, fields, replace
from pathlib import Path

import numpy as np

from . import erroramp, ldo, offset
from .boost import BOOST_LOAD, boost, boost_points
from .boost import equations as boost_equations
from .lna import SizingError
from .loop import predict_point
from .models import CORNERS, corner, load_tables
from .operating_point import BOOST_PARAMETERS, ERROR_AMPLIFIER_PARAMETERS, LOADS, SUPPLIES, TYPICAL_SUPPLY, Point
from .params import ParamError, check_range, read_params
from .tables import TableError
from .window import Specification, headroom, window_points

# Each row names a field of the Specification and the values that a candidate may take; a field that the
# sizing equations gain is drawn by adding its row here.
GRID = {
    "bias_current": (0.5e-6, 0.55e-6, 0.6e-6, 0.7e-6),
    "pair_current": (0.75e-6, 1.0e-6, 1.25e-6, 1.4e-6, 1.5e-6, 1.6e-6),
    "cascode_current": (1.5e-6, 2.0e-6, 2.2e-6, 2.5e-6, 3.0e-6),
    "mirror_ratio": (15.0, 20.0, 25.0, 30.0),
    "miller_unity_gain": (90e3, 95e3, 100e3, 105e3, 110e3, 125e3, 150e3),
    "nodea_damping": (0.5, 0.55, 0.58, 0.6, 0.62, 0.64, 0.66, 0.7),
    "bleed_current": (0.3e-6, 0.4e-6, 0.45e-6, 0.5e-6, 0.6e-6, 0.7e-6, 1.0e-6),
    "pair_offset": (0.8e-3, 1.0e-3, 1.3e-3),
    "pair_length": (1.0, 2.0),
    "cascode_length": (2.0, 3.0, 4.0, 6.0),
    "load_length": (6.0, 8.0),
    "stage_length": (1.5, 2.0, 3.0),
    "mirror_length": (1.0, 2.0),
    "replica_gain": (1.5, 1.75, 2.0, 2.25, 2.5, 3.0, 4.0),
    "replica_length": (1.0, 1.5, 2.0, 3.0),
    "replica_fingers": (4, 5, 6, 7, 8, 10, 12, 16),
    "casbias_width": (0.42, 0.6, 1.0),
    "sink_gm_id": (12.8, 14.0, 16.0),
    "cascode_gm_id": (16.6, 18.0, 20.0),
    "stage_gm_id": (12.0, 14.8),
    "mirror_gm_id": (10.0, 16.6),
}

WORKERS = 2

# The screening counts the committed include's boost in the quiescent current; a candidate judged in full has its
# own boost from the boost's equations.
COMMITTED_INCLUDE = "xschem/ldo_erroramp_params.spice"


def committed_boost_sizes(path=COMMITTED_INCLUDE):
    params = read_params(path)
    missing = [name for name in BOOST_PARAMETERS if name not in params]
    if missing:
        raise SizingError(f"{path} has no {', '.join(missing)}, which the boost's full-current check needs")
    return {name: params[name] for name in BOOST_PARAMETERS}


# the draw

def check_grid(grid, spec=Specification()):
    """A row must name a sizing field of the Specification and give it distinct finite numbers, among them the
    Specification's own value."""
    names = {item.name for item in fields(spec)}
    bounds = {entry.bound for entry in WINDOW + REFUSALS if isinstance(entry.bound, str)}
    for name, values in grid.items():
        if name not in names:
            raise SizingError(f"the search's grid has a row {name!r}, which is no field of the Specification")
        if name in bounds:
            raise SizingError(f"the search's grid draws {name}, a limit of the window")
        if not isinstance(values, tuple) or not values:
            raise SizingError(f"the search's grid row {name} is not a tuple of values: {values!r}")
        for value in values:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SizingError(f"the search's grid row {name} holds {value!r}, which is not a finite number")
        if len(set(values)) != len(values):
            raise SizingError(f"the search's grid row {name} repeats a value: {values!r}")
        if getattr(spec, name) not in values:
            raise SizingError(f"the search's grid row {name} does not hold the Specification's {getattr(spec, name)!r}")


def draw(seed, count, grid=GRID, spec=Specification()):
    """count candidates, each a value of every row, drawn row by row so that a row added at the end leaves the
    earlier rows' draw as it was; a repeated candidate is kept once."""
    check_grid(grid, spec)
    if count < 1:
        raise SizingError(f"the search needs a count of at least one candidate, not {count}")
    generator = np.random.default_rng(seed)
    columns = {name: generator.integers(len(values), size=count) for name, values in grid.items()}
    candidates, seen = [], set()
    for row in range(count):
        choice = tuple((name, values[columns[name][row]]) for name, values in grid.items())
        if choice not in seen:
            seen.add(choice)
            candidates.append(dict(choice))
    return candidates


# the window

@dataclass(frozen=True)
class Sample:
    key: str
    where: object
    value: float
    detail: str = ""
    probes: tuple = ()


@dataclass(frozen=True)
class Entry:
    label: str
    key: str
    bound: object
    least: bool
    unit: str = ""
    origin: float = 0.0
    at: object = None

    def limit(self, spec):
        return getattr(spec, self.bound) if isinstance(self.bound, str) else self.bound

    def margin(self, value, spec):
        """The figure's distance inside its limit over the limit's distance from origin."""
        bound = self.limit(spec)
        span = abs(bound - self.origin)
        return (value - bound) / span if self.least else (bound - value) / span


def hot_and_light(where):
    return isinstance(where, Point) and where.temp == 125 and where.load == LOADS[0]


WINDOW = (
    Entry("least vout", "vout", "vout_low", True, " V", origin=ldo.Specification().output),
    Entry("greatest vout", "vout", "vout_high", False, " V", origin=ldo.Specification().output),
    Entry("line regulation", "line_mv_per_v", "line_mv_per_v", False, " mV/V"),
    Entry("load regulation", "load_mv_per_ma", "load_mv_per_ma", False, " mV/mA"),
    Entry("headroom at the least supply over its limit", "headroom", 1.0, True),
    Entry("phase margin", "pm_least_deg", "phase_margin", True, " degrees"),
    Entry("quiescent current at 125 C and 10 uA", "iq_ua", "iq_ua", False, " uA", at=hot_and_light),
    Entry("PSRR at 1 kHz", "psrr_1k_db", "psrr_1k_db", True, " dB"),
    Entry("phase margin with Cc cut to a quarter", "fault_pm_deg", "fault_margin", False, " degrees"),
    Entry("error amplifier's share of sigma(vout)", "amplifier_sigma_mv", "amplifier_sigma_mv", False, " mV"),
    Entry("load regulation over mismatch", "load_mc_mv_per_ma", "load_mc_mv_per_ma", False, " mV/mA"),
)
REFUSALS = (
    Entry("damping factor of the local pole pair", "local_damping", "damping", True),
    Entry("boost's full current over the driver's", "boost_full_ratio", 1.0, True),
    Entry("boost's threshold over the comparator's offset", "boost_threshold_ratio", 1.0, True),
)


@dataclass
class Verdict:
    least: dict
    misses: list
    refusals: list

    @property
    def margin(self):
        return min((margin for _, margin in self.least.values()), default=math.inf)

    @property
    def ranking(self):
        """The margins from the least up; candidates that tie on their least are ranked on the next."""
        return tuple(sorted(margin for _, margin in self.least.values()))

    @property
    def passed(self):
        return not self.misses and not self.refusals


def regulation(samples):
    """Line regulation between the two supplies and load regulation between the least and the greatest load,
    from vout at each end, as the dc bench takes them."""
    levels = {sample.where: sample for sample in samples if sample.key == "vout" and isinstance(sample.where, Point)}
    derived = []
    low, high = min(SUPPLIES), max(SUPPLIES)
    for point, sample in levels.items():
        if point.supply == low:
            other = levels.get(replace(point, supply=high))
            if other:
                where = f"{point.corner}, {point.temp:g} C, {low:g} to {high:g} V, {point.load * 1e6:g} uA"
                derived.append(Sample("line_mv_per_v", where, 1e3 * abs(other.value - sample.value) / (high - low),
                                      probes=sample.probes + other.probes))
        if point.load == LOADS[0]:
            other = levels.get(replace(point, load=LOADS[-1]))
            if other:
                where = (f"{point.corner}, {point.temp:g} C, {point.supply:g} V, {LOADS[0] * 1e6:g} to "
                         f"{LOADS[-1] * 1e6:g} uA")
                derived.append(Sample("load_mv_per_ma", where,
                                      1e3 * abs(other.value - sample.value) / ((LOADS[-1] - LOADS[0]) * 1e3),
                                      probes=sample.probes + other.probes))
    return derived


def verdict(samples, spec=Specification(), complete=True):
    """The least figure of each entry of the window and of the refusals, with its point and margin.

    The window holds the binding and project rows of signoff/ldo.toml that the loop model predicts, at the
    corners' points and the typical point and at every load: vout, line and load regulation, the headroom at the
    least supply, and the phase margin, the quiescent current at 125 C and the PSRR at 1 kHz to the layout's
    guard bands. It also holds the phase margin of the compensation fault and the error amplifier's share of
    sigma(vout). The damping of the local pole pair and the boost's full current refuse a candidate. The start-up
    rows, the step rows, ringing and load_regulation_mc are not held, because the model does not predict them.
    The bandgap's rows belong to its own sizing, and the output stage's rows do not depend on the error amplifier.

    A partial verdict (complete False) judges the entries that the samples reach, and a complete one fails an
    entry that no sample reaches."""
    samples = list(samples) + regulation(samples)
    for sample in samples:
        if not math.isfinite(sample.value):
            raise SizingError(f"the figure {sample.key} is not a number at {sample.where}")
    least, misses, refusals = {}, [], []
    for entries, failures in ((WINDOW, misses), (REFUSALS, refusals)):
        for entry in entries:
            reached = [sample for sample in samples
                       if sample.key == entry.key and (entry.at is None or entry.at(sample.where))]
            if not reached:
                if complete:
                    raise SizingError(f"the window's {entry.label} was not evaluated")
                continue
            worst = min(reached, key=lambda sample: entry.margin(sample.value, spec))
            margin = entry.margin(worst.value, spec)
            least[entry] = (worst, margin)
            if margin < 0:
                side = "under" if entry.least else "over"
                detail = f" ({worst.detail})" if worst.detail else ""
                failures.append(f"the {entry.label} is {worst.value:.4g}{entry.unit} at {worst.where}{detail}, "
                                f"{side} {entry.limit(spec):.4g}{entry.unit}")
    return Verdict(least, misses, refusals)


# probes of a candidate

SCREEN_PROBES = (
    ("loop", Point("ff_rc_low", -40, 5.0, 10e-6)),
    ("loop", Point("ff_rc_low", 27, 5.0, 10e-6)),
    ("loop", Point("ff_rc_low", 125, 5.0, 10e-6)),
    ("loop", Point("ff_rc_low", 125, 2.5, 10e-6)),
    ("loop", Point("fs", 125, 5.0, 10e-6)),
    ("loop", Point("fs", 125, 5.0, 1e-3)),
    ("loop", Point("ss_rc_high", 125, 5.0, 1e-3)),
    ("loop", Point("ss_rc_high", 125, 2.5, 1e-3)),
    ("loop", Point("ss", -40, 2.5, 1e-3)),
    ("sigma",),
    ("spread",),
)


def typical_points():
    return [Point("tt", 27, TYPICAL_SUPPLY, load) for load in LOADS]


def full_probes():
    probes = [("loop", point) for point in window_points() + typical_points()]
    probes += [("boost", Point(*point, BOOST_LOAD)) for point in boost_points()]
    return probes + [("fault",), ("sigma",), ("spread",)]


def loop_samples(params, point, spec, folder):
    figures, operating = predict_point(params, point, folder, spec.reference)
    probes = (("loop", point),)
    samples = [Sample(key, point, float(figures[key]), probes=probes)
               for key in ("vout", "pm_least_deg", "iq_ua", "psrr_1k_db", "local_damping", "replica_loop")]
    if point.supply == min(SUPPLIES):
        margins = headroom(operating, spec)
        for _, name, margin, _ in margins:
            if not math.isfinite(margin):
                raise SizingError(f"the headroom of {name} is not a number at {point}")
        if not all(limit > 0 for _, _, _, limit in margins):
            raise SizingError("the headroom limits of the Specification must be positive")
        label, name, margin, limit = min(margins, key=lambda entry: entry[2] / entry[3])
        samples.append(Sample("headroom", point, margin / limit,
                              f"{label}, {name} {1e3 * margin:.0f} mV past saturation against {1e3 * limit:.0f} mV",
                              probes))
    return samples


def fault_samples(params, spec, folder):
    """The least phase margin over the loads at the typical point with Cc cut to a quarter, as
    window.fault_margin takes it."""
    margins = [(predict_point(params, point, folder, spec.reference, compensation=0.25)[0]["pm_deg"], point)
               for point in typical_points()]
    margin, point = min(margins, key=lambda item: item[0])
    return [Sample("fault_pm_deg", point, float(margin), probes=(("fault",),))]


def sigma_samples(params, folder):
    values = offset.amplifier_shares(params, folder)
    name, largest = offset.largest_first(values)[0]
    return [Sample("amplifier_sigma_mv", offset.POINT, 1e3 * offset.total(values),
                   f"largest share {name}, {1e3 * largest:.3g} mV", (("sigma",),))]


def spread_samples(params, spec, folder):
    """Load regulation at the typical point plus load_mc_sigmas times its predicted sigma over mismatch."""
    shares = offset.load_regulation_shares(params, folder)
    name, largest = offset.largest_first(shares)[0]
    levels = [predict_point(params, point, folder, spec.reference)[0]["vout"] for point in typical_points()]
    systematic = 1e3 * abs(levels[-1] - levels[0]) / ((LOADS[-1] - LOADS[0]) * 1e3)
    sigma = offset.total(shares)
    return [Sample("load_mc_mv_per_ma", offset.POINT, systematic + spec.load_mc_sigmas * sigma,
                   f"{systematic:.3g} mV/mA and sigma {sigma:.3g} mV/mA, largest share {name}, {largest:.3g} mV/mA",
                   (("spread",),))]


def boost_samples(params, point, spec, folder):
    figures = boost(params, point.corner, point.temp, point.supply, folder, spec.reference, load=point.load)
    probes = (("boost", point),)
    return [Sample("boost_full_ratio", point, figures["full"] / figures["driver"],
                   f"{1e6 * figures['full']:.3g} uA against {1e6 * figures['driver']:.3g} uA", probes),
            Sample("boost_threshold_ratio", point, figures["threshold"] / figures["offset"],
                   f"{1e3 * figures['threshold']:.3g} mV against {1e3 * figures['offset']:.3g} mV", probes)]


def probe(params, item, spec, folder):
    kind = item[0]
    if kind == "loop":
        return loop_samples(params, item[1], spec, folder)
    if kind == "boost":
        return boost_samples(params, item[1], spec, folder)
    if kind == "fault":
        return fault_samples(params, spec, folder)
    if kind == "sigma":
        return sigma_samples(params, folder)
    if kind == "spread":
        return spread_samples(params, spec, folder)
    raise SizingError(f"no probe of the window is called {kind!r}")


# candidates

@dataclass
class Candidate:
    index: int
    draw: dict
    sizes: dict = None
    samples: list = field(default_factory=list)
    probed: set = field(default_factory=set)
    reason: str = None
    refused_at: tuple = None
    verdict: Verdict = None
    judged: bool = False
    boost: dict = None


def candidate_sizes(spec, stage, folder):
    sizes = erroramp.equations(spec, stage, folder)
    for name, value in sizes.items():
        try:
            check_range(name, value)
        except ParamError as error:
            raise SizingError(f"the equations give a size out of the kit's range: {error}") from None
    return sizes


_context = {}


def _start(spec, stage, boost_sizes, folder):
    _context.update(spec=spec, stage=stage, boost=boost_sizes, folder=folder)


def _params(candidate):
    return {**_context["stage"], **candidate.sizes, **(candidate.boost or _context["boost"])}


def _run(candidate, probes):
    """Samples of the given probes, or the reason that refuses the candidate and the probe that gave it."""
    spec, folder = _context["spec"], _context["folder"]
    samples, item = [], None
    try:
        if candidate.sizes is None:
            candidate.sizes = candidate_sizes(replace(spec, **candidate.draw), _context["stage"], folder)
        params = _params(candidate)
        for item in probes:
            samples += probe(params, item, spec, folder)
    except (SizingError, TableError) as error:
        return candidate.sizes, samples, str(error), item
    return candidate.sizes, samples, None, None


def _screen(job):
    candidate, probes = job
    candidate.sizes, samples, candidate.reason, candidate.refused_at = _run(candidate, probes)
    candidate.samples, candidate.probed = samples, set(probes)
    return candidate


def _chunk(job):
    candidate, probes = job
    return _run(candidate, probes)


def probe_many(pool, candidate, probes, spec, pieces):
    """Probe one candidate at many points across the pool, adding to its samples and judging it again."""
    probes = [item for item in probes if item not in candidate.probed]
    if probes and candidate.reason is None:
        size = max(1, math.ceil(len(probes) / pieces))
        jobs = [(candidate, probes[start:start + size]) for start in range(0, len(probes), size)]
        for _, samples, reason, item in pool.map(_chunk, jobs):
            candidate.samples += samples
            if candidate.reason is None and reason is not None:
                candidate.reason, candidate.refused_at = reason, item
        candidate.probed.update(probes)
    judge(candidate, spec)


def judge(candidate, spec, complete=False):
    """The candidate's verdict on its samples so far; a figure that is not a number refuses it."""
    if candidate.reason is None:
        try:
            candidate.verdict = verdict(candidate.samples, spec, complete)
        except SizingError as error:
            candidate.reason = str(error)


def priority(candidate):
    """The queue's key, least for the best candidate."""
    return tuple(-margin for margin in candidate.verdict.ranking)


@dataclass
class Outcome:
    seed: int
    count: int
    full_count: int
    candidates: list
    chosen: Candidate = None
    best: Candidate = None

    @property
    def screened(self):
        return len(self.candidates)

    @property
    def judged(self):
        return sum(candidate.judged for candidate in self.candidates)


def neighbours(draw_, grid):
    """The draws that move one row of draw_ to the next value of its grid, down or up."""
    result = []
    for name, values in grid.items():
        index = values.index(draw_[name])
        for step in (-1, 1):
            if 0 <= index + step < len(values):
                result.append(dict(draw_, **{name: values[index + step]}))
    return result


def refine(pool, outcome, screen, spec, grid, refine_count):
    """Hill climbs on the grid from the screened candidates, best first: each steps to its best neighbour while
    that one is better, and the climbs stop when refine_count neighbours have been screened in all. Every
    neighbour joins the candidates that may be judged in full."""
    candidates = outcome.candidates
    seen = {tuple(sorted(candidate.draw.items())) for candidate in candidates}
    starts = sorted((candidate for candidate in candidates if candidate.reason is None and candidate.verdict),
                    key=priority)
    left = refine_count
    for current in starts:
        while left > 0:
            fresh = []
            for choice in neighbours(current.draw, grid):
                key = tuple(sorted(choice.items()))
                if key not in seen and len(fresh) < left:
                    seen.add(key)
                    fresh.append(Candidate(len(candidates) + len(fresh), choice))
            if not fresh:
                break
            left -= len(fresh)
            screened = pool.map(_screen, [(candidate, screen) for candidate in fresh])
            for candidate in screened:
                judge(candidate, spec)
            candidates.extend(screened)
            better = [candidate for candidate in screened if candidate.reason is None and candidate.verdict]
            if not better or priority(min(better, key=priority)) >= priority(current):
                break
            current = min(better, key=priority)
        if left <= 0:
            break


def search(stage, seed, count, full_count, spec=Specification(), grid=GRID, folder="build/tables",
           boost_sizes=None, workers=WORKERS, refine_count=0):
    """Screen count drawn candidates at SCREEN_PROBES, step from the best of them to better neighbours on the
    grid for at most refine_count more, then judge the best of all over the whole window, in order of their least
    margin, until one passes or full_count have been judged."""
    if full_count < 1:
        raise SizingError(f"the search needs a full count of at least one candidate, not {full_count}")
    boost_sizes = committed_boost_sizes() if boost_sizes is None else boost_sizes
    # The Specification's own values are the first candidate, then the draw's.
    targets = {name: getattr(spec, name) for name in grid}
    choices = [targets] + [choice for choice in draw(seed, count, grid, spec) if choice != targets]
    candidates = [Candidate(index, choice) for index, choice in enumerate(choices[:count])]
    outcome = Outcome(seed, count, full_count, candidates)
    screen = list(SCREEN_PROBES)

    # The pool's workers are forked after the tables are read, so that they share them.
    for process in sorted({corner(name)[0] for name in CORNERS}):
        load_tables(process, folder)
    with multiprocessing.get_context("fork").Pool(workers, _start, (spec, stage, boost_sizes, folder)) as pool:

        # screening
        jobs = [(candidate, screen) for candidate in candidates]
        chunk = max(1, len(jobs) // (8 * workers))
        candidates[:] = pool.map(_screen, jobs, chunksize=chunk)
        outcome.candidates = candidates
        for candidate in candidates:
            judge(candidate, spec)
        refine(pool, outcome, screen, spec, grid, refine_count)

        # Before a candidate is judged in full, it is probed where the candidates judged before it missed, and
        # goes back into the queue at its new margin; margins only fall as probes are added, so the candidate
        # judged is always the best of what is known.
        queue = [(priority(candidate), candidate.index, candidate) for candidate in candidates
                 if candidate.reason is None]
        heapq.heapify(queue)
        while queue and outcome.judged < full_count:
            _, _, candidate = heapq.heappop(queue)
            if any(item not in candidate.probed for item in screen):
                probe_many(pool, candidate, screen, spec, 4 * workers)
                if candidate.reason is None:
                    heapq.heappush(queue, (priority(candidate), candidate.index, candidate))
                continue
            # The boost is sized from the candidate's own sizes before it is judged in full; the screening used
            # the committed boost, because its equations take about 10 s.
            try:
                candidate.boost = boost_equations({**stage, **candidate.sizes}, folder=folder)
            except (SizingError, TableError) as error:
                candidate.reason, candidate.judged = f"the boost's equations: {error}", True
                continue
            probe_many(pool, candidate, full_probes(), spec, 4 * workers)
            candidate.judged = True
            judge(candidate, spec, complete=True)
            if candidate.reason is not None:
                if candidate.refused_at is not None and candidate.refused_at not in screen:
                    screen.append(candidate.refused_at)
                continue
            if outcome.best is None or candidate.verdict.ranking > outcome.best.verdict.ranking:
                outcome.best = candidate
            if candidate.verdict.passed:
                outcome.chosen = candidate
                break
            for worst, margin in candidate.verdict.least.values():
                if margin < 0:
                    screen += [item for item in worst.probes if item not in screen]
    if outcome.best is None:
        screened = [candidate for candidate in candidates if candidate.verdict is not None]
        if screened:
            outcome.best = min(screened, key=lambda candidate: (priority(candidate), candidate.index))
    return outcome


# the include and the report

def include_text(outcome):
    header = ("* error amplifier include, read by the xschem schematic ldo_erroramp",
              f"* generated by dibsize size ldo --seed {outcome.seed} --count {outcome.count} --full-count "
              f"{outcome.full_count} (doc/ldo.rst, section Window search); do not edit")
    chosen = outcome.chosen
    sections = [(f"error amplifier, bias generator and pass driver, candidate {chosen.index} of the window search",
                 {name: chosen.sizes[name] for name in ERROR_AMPLIFIER_PARAMETERS}),
                ("boost of the pass gate, from its sizing equations on the chosen candidate",
                 {name: chosen.boost[name] for name in BOOST_PARAMETERS})]
    return ldo.include_text(sections, header)


def figures_text(candidate, spec, bandgap_sigma):
    lines = [f"candidate {candidate.index}: " + ", ".join(f"{name} = {value:g}"
                                                         for name, value in candidate.draw.items())]
    if candidate.reason is not None:
        return lines + [f"  refused: {candidate.reason}"]
    scope = "whole window" if candidate.judged else "screening points only"
    lines.append(f"  least figure of each entry ({scope}), least margin {candidate.verdict.margin:.3g}:")
    for entry, (sample, margin) in candidate.verdict.least.items():
        side = "at least" if entry.least else "at most"
        detail = f" ({sample.detail})" if sample.detail else ""
        lines.append(f"  - {entry.label}: {sample.value:.4g}{entry.unit} at {sample.where}{detail}, {side} "
                     f"{entry.limit(spec):.4g}{entry.unit}, margin {margin:.3g}")
    sigma = [sample for sample in candidate.samples if sample.key == "amplifier_sigma_mv"]
    if sigma:
        amplifier = sigma[0].value
        lines.append(f"  sigma(vout) at {sigma[0].where}: error amplifier {amplifier:.3g} mV, bandgap "
                     f"{1e3 * bandgap_sigma:.3g} mV, total {math.hypot(amplifier, 1e3 * bandgap_sigma):.3g} mV")
    return lines


def report_text(outcome, spec, bandgap_sigma):
    refused = [candidate for candidate in outcome.candidates if candidate.reason is not None]
    lines = [f"window search of the error amplifier: seed {outcome.seed}, count {outcome.count}, "
             f"{outcome.screened} screened ({len(refused)} refused), {outcome.judged} judged over the whole window "
             f"(full count {outcome.full_count})"]
    if outcome.chosen:
        lines += ["chosen:"] + figures_text(outcome.chosen, spec, bandgap_sigma)
    elif outcome.best:
        lines += ["no candidate meets the window; the best:"] + figures_text(outcome.best, spec, bandgap_sigma)
        lines += ["  misses:"] + [f"  - {line}" for line in outcome.best.verdict.misses + outcome.best.verdict.refusals]
    else:
        lines.append("no candidate reached the window; every one was refused")
    return "\n".join(lines) + "\n"


def candidates_text(outcome, spec, bandgap_sigma):
    lines = []
    for candidate in outcome.candidates:
        lines += figures_text(candidate, spec, bandgap_sigma)
    return "\n".join(lines) + "\n"


def size_error_amplifier(params, seed, count, full_count, out, folder, bandgap_sigma, spec=Specification(),
                         grid=GRID, boost_sizes=None, refine_count=0):
    """Run the search on the sized output stage and bandgap, print its report, and write the error
    amplifier's include when a candidate meets the window; 1 when none does, with no include left behind."""
    target = Path(out) / "ldo_erroramp_params.spice"
    target.unlink(missing_ok=True)
    boost_sizes = committed_boost_sizes() if boost_sizes is None else boost_sizes
    stage = {name: value for name, value in params.items() if not name.startswith("bg_")}
    outcome = search(stage, seed, count, full_count, spec, grid, folder, boost_sizes, refine_count=refine_count)
    report = Path(out) / "ldo_erroramp_search.txt"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(report_text(outcome, spec, bandgap_sigma) + "\n" +
                      candidates_text(outcome, spec, bandgap_sigma))
    print(report_text(outcome, spec, bandgap_sigma), end="")
    print(f"wrote {report}")
    if outcome.chosen is None:
        print(f"dibsize: no candidate of the window search meets the window, so {target} is not written",
              file=sys.stderr)
        return 1
    target.write_text(include_text(outcome))
    print(f"wrote {target}")
    return 0
