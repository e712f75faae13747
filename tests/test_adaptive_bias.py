import math

import pytest

from dibsize import models, search, spice
from dibsize.lna import SizingError
from dibsize.operating_point import Cell, Point, operating_point

LIGHT = Point("tt", 27, 3.3, 10e-6)
HEAVY = Point("tt", 27, 3.3, 1e-3)


def currents(drawn, point, folder):
    return operating_point(drawn, point, folder).currents


def test_replica_current_meets_its_source_resistor(drawn, folder):
    operating = operating_point(drawn, HEAVY, folder)
    replica = {item.name: item for item in operating.transistors}["MREPLICA"]
    resistance = models.resistance_at(drawn["ea_replica_source_l"], 27)
    current = operating.currents["replica"]
    assert operating.nodes["rs"] == pytest.approx(3.3 - current * resistance, abs=1e-6)
    state = replica.state()
    assert state["id"] + state["isub"] == pytest.approx(current, rel=1e-4)


def test_replica_current_against_ngspice(drawn, folder, root, tmp_path):
    operating = operating_point(drawn, HEAVY, folder)
    figures = spice.run(root / "tests" / "cases" / "replica_finger.spice", tmp_path, ["replica_ua"],
                        params={"vdd": 3.3, "gate": operating.nodes["gate"], "drain": operating.nodes["nb"]})
    assert 1e6 * operating.currents["replica"] == pytest.approx(abs(figures["replica_ua"]), rel=0.1)


def test_pair_takes_the_tail_and_the_return_less_the_cascode_bias(drawn, folder):
    operating = operating_point(drawn, HEAVY, folder)
    states = {item.name: item.state() for item in operating.transistors}
    tail = states["MTAIL"]["id"] + states["MCASSINK"]["id"] - states["MCASBIAS"]["id"]
    assert operating.currents["pair_a"] + operating.currents["pair_d"] == pytest.approx(tail, rel=0.02)


def test_tail_and_sinks_follow_the_load_and_the_fixed_bias_does_not(drawn, folder):
    light, heavy = currents(drawn, LIGHT, folder), currents(drawn, HEAVY, folder)
    assert heavy["replica"] > 5 * light["replica"]
    assert heavy["nb"] - light["nb"] == pytest.approx(heavy["replica"] - light["replica"], rel=0.05)
    assert heavy["tail"] / light["tail"] == pytest.approx(heavy["nb"] / light["nb"], rel=0.05)
    assert heavy["cascode_a"] / light["cascode_a"] == pytest.approx(heavy["nb"] / light["nb"], rel=0.1)
    for name in ("fixed", "ota", "casbias", "bleed"):
        assert heavy[name] == pytest.approx(light[name], rel=0.02)


def test_pair_share_of_the_sinks_keeps_its_ratio_over_load(drawn, folder):
    light, heavy = currents(drawn, LIGHT, folder), currents(drawn, HEAVY, folder)

    def share(values):
        return values["pair"] / (values["cascode_a"] + values["cascode_d"])

    assert share(heavy) == pytest.approx(share(light), rel=0.05)


def test_cascode_bias_without_headroom_fails(drawn, folder):
    cell = Cell(drawn, Point("ss", -40, 2.5, 1e-3), folder, 1.2)
    cell.bias_generator()
    with pytest.raises(SizingError, match="no headroom"):
        cell.cascode_bias(1.2)


def test_replica_without_a_resistor_size_fails(drawn, folder):
    params = dict(drawn)
    del params["ea_replica_source_l"]
    with pytest.raises(SizingError, match="ea_replica_source_l"):
        operating_point(params, HEAVY, folder)


# the search's refinement

def test_neighbours_step_one_row_down_and_up():
    grid = {"first": (1.0, 2.0, 3.0), "second": (4.0, 5.0)}
    found = search.neighbours({"first": 2.0, "second": 4.0}, grid)
    assert found == [{"first": 1.0, "second": 4.0}, {"first": 3.0, "second": 4.0}, {"first": 2.0, "second": 5.0}]
    assert search.neighbours({"first": 3.0, "second": 5.0}, grid) == [{"first": 2.0, "second": 5.0},
                                                                       {"first": 3.0, "second": 4.0}]


class Pool:
    def __init__(self, margins):
        self.margins, self.calls = margins, []

    def map(self, function, jobs):
        self.calls.append(len(jobs))
        screened = []
        for candidate, _ in jobs:
            margin = self.margins(candidate.draw)
            candidate.samples = [search.Sample("pm_least_deg", "a point", 50.0 * (1 + margin))]
            screened.append(candidate)
        return screened


def outcome_from(draws, margins):
    candidates = []
    for index, choice in enumerate(draws):
        candidate = search.Candidate(index, choice)
        candidate.samples = [search.Sample("pm_least_deg", "a point", 50.0 * (1 + margins(choice)))]
        search.judge(candidate, search.Specification())
        candidates.append(candidate)
    return search.Outcome(1, len(draws), 1, candidates)


@pytest.mark.parametrize("start", [0.0, 4.0])
def test_refinement_climbs_to_the_best_neighbour_from_either_end(start):
    grid = {"level": (0.0, 1.0, 2.0, 3.0, 4.0)}

    def margins(choice):
        return -abs(choice["level"] - 2.0)

    outcome = outcome_from([{"level": start}], margins)
    search.refine(Pool(margins), outcome, [], search.Specification(), grid, 10)
    best = min((item for item in outcome.candidates if item.verdict), key=search.priority)
    assert best.draw == {"level": 2.0}


def test_refinement_stops_at_its_count():
    grid = {"level": tuple(float(value) for value in range(20))}
    pool = Pool(lambda choice: choice["level"] / 20)
    outcome = outcome_from([{"level": 0.0}], lambda choice: choice["level"] / 20)
    search.refine(pool, outcome, [], search.Specification(), grid, 3)
    assert sum(pool.calls) == 3
    assert len(outcome.candidates) == 4


def test_refinement_stops_where_no_neighbour_is_better():
    grid = {"level": (0.0, 1.0, 2.0)}
    pool = Pool(lambda choice: -abs(choice["level"] - 1.0))
    outcome = outcome_from([{"level": 1.0}], lambda choice: -abs(choice["level"] - 1.0))
    search.refine(pool, outcome, [], search.Specification(), grid, 10)
    assert pool.calls == [2]
