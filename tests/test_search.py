import math
import re
from dataclasses import replace

import pytest

from dibsize import search
from dibsize.cli import main
from dibsize.lna import SizingError
from dibsize.operating_point import BOOST_PARAMETERS, ERROR_AMPLIFIER_PARAMETERS, LOADS, Point
from dibsize.params import ParamError, read_params
from dibsize.search import Sample
from dibsize.window import Specification

SPEC = Specification()
ENTRIES = search.WINDOW + search.REFUSALS
SIGMA_POINT = Point("tt", 27, 3.3, 100e-6)


def passing():
    """Synthetic samples that meet every entry with room: vout at both supplies and both loads of one corner,
    and each other figure once."""
    samples = []
    for supply in (2.5, 5.0):
        for load in (LOADS[0], LOADS[-1]):
            point = Point("tt", 125, supply, load)
            samples += [Sample("vout", point, 1.8), Sample("pm_least_deg", point, 75.0), Sample("iq_ua", point, 20.0),
                        Sample("psrr_1k_db", point, 65.0), Sample("local_damping", point, 0.8)]
            if supply == 2.5:
                samples.append(Sample("headroom", point, 2.0))
    return samples + [Sample("fault_pm_deg", Point("tt", 27, 3.3, LOADS[0]), 20.0),
                      Sample("amplifier_sigma_mv", SIGMA_POINT, 3.0), Sample("load_mc_mv_per_ma", SIGMA_POINT, 1.0),
                      Sample("boost_full_ratio", Point("fs", -40, 5.0, 1e-3), 1.5),
                      Sample("boost_threshold_ratio", Point("fs", -40, 5.0, 1e-3), 2.0)]


def figure(entry, value, corner):
    """Samples that give the entry this value at a point of the corner, and no other figure."""
    if entry.key == "line_mv_per_v":
        low = Point(corner, -40, 2.5, LOADS[0])
        return [Sample("vout", low, 1.8), Sample("vout", replace(low, supply=5.0), 1.8 + value * 2.5e-3)]
    if entry.key == "load_mv_per_ma":
        light = Point(corner, -40, 5.0, LOADS[0])
        return [Sample("vout", light, 1.8), Sample("vout", replace(light, load=LOADS[-1]), 1.8 - value * 0.99e-3)]
    if entry.key == "iq_ua":
        return [Sample("iq_ua", Point(corner, 125, 5.0, LOADS[0]), value)]
    return [Sample(entry.key, Point(corner, -40, 2.5, LOADS[-1]), value)]


def at_margin(entry, margin):
    """The value of the entry's figure at this margin, inside its limit when positive."""
    bound = entry.limit(SPEC)
    return bound + margin * abs(bound - entry.origin) * (1 if entry.least else -1)


# the window

def test_synthetic_samples_meet_the_window():
    result = search.verdict(passing(), SPEC)
    assert result.passed and result.margin > 0.4
    assert set(result.least) == set(ENTRIES)


@pytest.mark.parametrize("entry", ENTRIES, ids=lambda entry: entry.label)
def test_just_past_each_limit_is_refused_and_just_inside_passes(entry):
    inside = search.verdict(passing() + figure(entry, at_margin(entry, 1e-6), "ss"), SPEC)
    assert inside.passed
    assert inside.least[entry][1] == pytest.approx(1e-6, rel=1e-3)
    past = search.verdict(passing() + figure(entry, at_margin(entry, -1e-6), "ss"), SPEC)
    failures = past.refusals if entry in search.REFUSALS else past.misses
    assert not past.passed and len(failures) == 1 and len(past.misses + past.refusals) == 1
    assert failures[0].startswith(f"the {entry.label} is ")
    assert str(past.least[entry][0].where).startswith("ss")


def test_quiescent_current_is_held_at_125_c_and_10_ua_only():
    entry = next(entry for entry in ENTRIES if entry.key == "iq_ua")
    far = 2 * entry.limit(SPEC)
    others = [Sample("iq_ua", Point("ss", 27, 5.0, LOADS[0]), far),
              Sample("iq_ua", Point("ss", 125, 5.0, LOADS[-1]), far)]
    assert search.verdict(passing() + others, SPEC).passed
    assert not search.verdict(passing() + figure(entry, far, "ss"), SPEC).passed


@pytest.mark.parametrize("entry", ENTRIES, ids=lambda entry: entry.label)
@pytest.mark.parametrize("worse, better", [(0.2, 0.3), (-0.3, -0.2)])
def test_worst_point_in_either_order(entry, worse, better):
    extra = figure(entry, at_margin(entry, worse), "ss") + figure(entry, at_margin(entry, better), "sf")
    for samples in (passing() + extra, (passing() + extra)[::-1]):
        sample, margin = search.verdict(samples, SPEC).least[entry]
        assert str(sample.where).startswith("ss")
        assert margin == pytest.approx(worse, rel=1e-6)


def test_figure_that_is_not_a_number_fails():
    samples = passing()
    samples[3] = replace(samples[3], value=math.nan)
    with pytest.raises(SizingError, match=f"psrr_1k_db is not a number at {re.escape(str(samples[3].where))}"):
        search.verdict(samples, SPEC)


def test_entry_without_a_figure_fails_a_whole_window_only():
    samples = [sample for sample in passing() if sample.key != "boost_full_ratio"]
    with pytest.raises(SizingError, match="boost's full current over the driver's was not evaluated"):
        search.verdict(samples, SPEC)
    partial = search.verdict(samples, SPEC, complete=False)
    assert partial.passed and len(partial.least) == len(ENTRIES) - 1


# the draw

def test_same_seed_and_count_give_the_same_draw():
    assert search.draw(7, 40) == search.draw(7, 40)
    assert search.draw(7, 40) != search.draw(8, 40)


@pytest.mark.parametrize("count", [1, 7, 60])
def test_draw_never_exceeds_its_count(count):
    assert 1 <= len(search.draw(3, count)) <= count
    assert len(search.draw(3, count, {"mirror_ratio": (20.0, 60.0)})) <= 2


def test_row_added_at_the_end_leaves_the_draw_of_the_others():
    wider = dict(search.GRID, level_share=(0.5, 1.0))
    for short, long in zip(search.draw(5, 30), search.draw(5, 30, wider)):
        assert {name: long[name] for name in short} == short


def test_count_under_one_fails():
    with pytest.raises(SizingError, match="count of at least one"):
        search.draw(1, 0)


@pytest.mark.parametrize("grid, message", [
    ({"bias_curent": (1e-6,)}, "no field of the Specification"),
    ({"bias_current": ()}, "not a tuple"),
    ({"bias_current": [1e-6, 2e-6]}, "not a tuple"),
    ({"bias_current": (1e-6, "2e-6")}, "not a finite number"),
    ({"bias_current": (math.nan,)}, "not a finite number"),
    ({"bias_current": (True,)}, "not a finite number"),
    ({"bias_current": (1e-6, 1e-6)}, "repeats a value"),
    ({"phase_margin": (40.0,)}, "a limit of the window"),
    ({"bias_current": (0.7e-6, 1e-6)}, "does not hold the Specification's"),
])
def test_garbled_grid_row_fails(grid, message):
    with pytest.raises(SizingError, match=message):
        search.draw(1, 5, dict(search.GRID, **grid))


# inputs

def test_boost_sizes_missing_from_the_include_fail(root, tmp_path):
    path = tmp_path / "ldo_erroramp_params.spice"
    text = (root / search.COMMITTED_INCLUDE).read_text()
    path.write_text("".join(line for line in text.splitlines(keepends=True) if "ea_boost_out_w" not in line))
    with pytest.raises(SizingError, match="has no ea_boost_out_w"):
        search.committed_boost_sizes(path)
    path.write_text(text.replace(".param ea_boost_out_w = ", ".param ea_boost_out_w "))
    with pytest.raises(ParamError, match="not a '.param name = value' line"):
        search.committed_boost_sizes(path)


def test_size_ldo_needs_the_search_seed_and_counts(capsys):
    assert main(["size", "ldo", "--seed", "1", "--count", "5"]) == 2
    assert "needs --seed, --count and --full-count" in capsys.readouterr().err
    assert main(["size", "lna", "--seed", "1"]) == 2
    assert "no window search" in capsys.readouterr().err


# the include

def test_include_names_the_search_and_holds_both_sections(root, tmp_path):
    sizes = {name: value for name, value in read_params(root / "tests" / "cases" / "erroramp_draft.spice").items()
             if name in ERROR_AMPLIFIER_PARAMETERS}
    boost = search.committed_boost_sizes(root / search.COMMITTED_INCLUDE)
    chosen = search.Candidate(12, {}, dict(reversed(list(sizes.items()))), boost=boost)
    outcome = search.Outcome(5, 40, 3, [chosen], chosen=chosen)
    path = tmp_path / "ldo_erroramp_params.spice"
    text = search.include_text(outcome)
    path.write_text(text)
    assert "--seed 5 --count 40 --full-count 3" in text.splitlines()[1]
    assert list(read_params(path)) == list(ERROR_AMPLIFIER_PARAMETERS) + list(BOOST_PARAMETERS)
    assert read_params(path) == {**sizes, **boost}


# the search on the loop model

@pytest.fixture(scope="module")
def empty_search(root, folder, tmp_path_factory):
    """A search whose window is out of reach: 89 degrees of phase margin."""
    out = tmp_path_factory.mktemp("size")
    stale = out / "ldo_erroramp_params.spice"
    stale.write_text("* an include of an earlier run\n")
    params = read_params(root / "xschem" / "ldo_params.spice")
    boost = search.committed_boost_sizes(root / search.COMMITTED_INCLUDE)
    code = search.size_error_amplifier(params, 1, 16, 1, str(out), folder, 7e-3, replace(SPEC, phase_margin=89.0),
                                       boost_sizes=boost)
    return code, out


def test_search_that_finds_nothing_fails_and_writes_no_include(empty_search):
    code, out = empty_search
    assert code == 1
    assert not (out / "ldo_erroramp_params.spice").exists()
    report = (out / "ldo_erroramp_search.txt").read_text()
    assert "the phase margin is " in report and "under 89 degrees" in report


def test_search_never_exceeds_its_counts(empty_search):
    _, out = empty_search
    first = (out / "ldo_erroramp_search.txt").read_text().splitlines()[0]
    screened, judged = (int(value) for value in re.search(r"(\d+) screened .* (\d+) judged", first).groups())
    assert screened <= 16 and judged <= 1


def test_drawn_error_amplifier_meets_the_window(drawn, folder):
    samples = [sample for item in search.full_probes() for sample in search.probe(drawn, item, SPEC, folder)]
    result = search.verdict(samples, SPEC)
    assert result.passed, result.misses + result.refusals


def test_candidates_that_tie_on_their_least_margin_rank_on_the_next():
    phase, psrr = (next(entry for entry in ENTRIES if entry.key == key) for key in ("pm_least_deg", "psrr_1k_db"))
    tied = passing() + figure(phase, at_margin(phase, -0.2), "ss")
    first, second = search.Candidate(0, {}), search.Candidate(1, {})
    first.verdict = search.verdict(tied, SPEC)
    second.verdict = search.verdict(tied + figure(psrr, at_margin(psrr, 0.05), "sf"), SPEC)
    assert first.verdict.margin == pytest.approx(second.verdict.margin)
    for order in ([first, second], [second, first]):
        assert min(order, key=search.priority) is first
