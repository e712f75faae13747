import dataclasses
import math

import numpy as np
import pytest
from scipy.integrate import trapezoid

from dibsize import bandgap, models, offset, regulator, transient
from dibsize.cli import main
from dibsize.compare import Row
from dibsize.lna import SizingError
from dibsize.operating_point import SUPPLIES, Point, operating_point
from dibsize.tables import BOLTZMANN, KELVIN

LIGHT, HEAVY = transient.STEP_LOADS


@pytest.fixture(scope="module")
def params(drawn):
    return drawn


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return str(tmp_path_factory.mktemp("transient"))


@pytest.fixture(scope="module")
def rise(params, folder, work):
    return transient.startup(params, "tt", 27, 1.2, folder, work)


# start-up

def test_filter_settles_to_one_percent_in_its_time_constants():
    held = transient.Startup(final=1.2, hold=0.0, release=transient.RAMP, filter_held=40e-6, filter_running=48e-6,
                             tail_charge=0.0, slew_current=0.0, slew=0.0)
    late = transient.RAMP + 50 * held.filter_running
    assert held.settling(late, math.exp(-5)) == pytest.approx(transient.RAMP + 5 * held.filter_running, rel=1e-6)
    assert held.settling(late) == pytest.approx(transient.RAMP + math.log(100) * held.filter_running, rel=1e-6)


def test_reference_is_continuous_at_the_release():
    rise = transient.Startup(final=1.2, hold=0.78, release=60e-6, filter_held=40e-6, filter_running=48e-6,
                             tail_charge=0.0, slew_current=0.0, slew=0.0)
    held = 0.78 * (1 - math.exp(-(60e-6 - transient.RAMP) / 40e-6))
    assert rise.level(60e-6) == pytest.approx(held)
    assert rise.level(60e-6 + 1e-12) == pytest.approx(held, abs=1e-6)
    assert rise.level(60e-6 + 48e-6) == pytest.approx(1.2 - (1.2 - held) / math.e)


def test_settling_that_the_reading_does_not_reach_fails():
    rise = transient.Startup(final=1.2, hold=0.78, release=60e-6, filter_held=40e-6, filter_running=48e-6,
                             tail_charge=0.0, slew_current=0.0, slew=0.0)
    with pytest.raises(SizingError, match="does not pass"):
        rise.settling(read=transient.RAMP)


def test_filter_after_the_release_is_r3_and_the_filter_resistor(rise, params):
    resistance = bandgap.resistance(params["bg_filter_l"], 0.35) * (1 + bandgap.RESISTOR_TC1 * (27 - 30))
    r3 = bandgap.resistance(params["bg_r3_l"]) * (1 + bandgap.RESISTOR_TC1 * (27 - 30))
    capacitance = params["bg_filter_cap_units"] * bandgap.CAP_UNIT_F
    assert rise.filter_held == pytest.approx(resistance * capacitance, rel=0.01)
    assert rise.filter_running == pytest.approx((resistance + r3) * capacitance, rel=0.01)


def test_release_is_the_tail_charge_and_the_slew_of_the_compensation_node(rise, params):
    branch = rise.hold / models.resistance_at(params["bg_r3_l"], 27)
    compensation = params["bg_comp_cap_units"] * bandgap.CAP_UNIT_F
    assert rise.release == pytest.approx(transient.RAMP + rise.tail_charge + rise.slew)
    assert 0 < rise.slew_current < branch
    # the compensation node slews about one volt, to the second stage's gate and its source resistors' drop
    assert rise.slew == pytest.approx(compensation * 1.0 / rise.slew_current, rel=0.1)
    # the hand deck of doc/ldo.rst saw the hold let go 44 us to 84 us after the start of the ramp
    assert 44e-6 < rise.release < 84e-6


def test_held_reference_is_the_detector_threshold(rise):
    # doc/ldo.rst: the table puts the detector at 0.80 V at 0.12 uA; the pull-up carries 0.08 uA while held
    assert 0.74 < rise.hold < 0.80


def test_offset_moves_the_core_by_its_offset_gain(params, work):
    curve = transient.pnp_curves("tt", work)[27.0]
    r1, r2, r3 = (models.resistance_at(params[name], 27) for name in ("bg_r1_l", "bg_r2_l", "bg_r3_l"))
    centred = transient.core_current(curve, r1, r2)
    assert centred == pytest.approx(bandgap.core(curve, r1, r2, r2), rel=1e-6)
    assert abs(transient.core_imbalance(curve, r1, r2, centred)) < 1e-6
    gain = (bandgap.core(curve, r1, r2, r2, offset=-1e-4) - bandgap.core(curve, r1, r2, r2, offset=1e-4)) * r3 / 2e-4
    low, high = (transient.core_current(curve, r1, r2, offset) for offset in (-1.45e-3, 1.45e-3))
    assert (low - high) * r3 == pytest.approx(2 * 1.45e-3 * gain, rel=0.05)


def test_offset_past_the_core_fails(params, work):
    curve = transient.pnp_curves("tt", work)[27.0]
    r1, r2 = (models.resistance_at(params[name], 27) for name in ("bg_r1_l", "bg_r2_l"))
    with pytest.raises(SizingError, match="no operating point with an offset of 100 mV"):
        transient.core_current(curve, r1, r2, 0.1)


# load step

@pytest.fixture(scope="module")
def dip(params, folder):
    operating = operating_point(params, Point("tt", 27, 3.3, LIGHT), folder)
    circuit = transient.Circuit(operating, transient.boost(params, operating.point, folder))
    load = [transient.edge(time, transient.STEP_START, LIGHT, HEAVY) for time in np.arange(0, 20.001e-6, 10e-9)]
    times, states = circuit.run(lambda time: transient.edge(time, transient.STEP_START, LIGHT, HEAVY),
                                (lambda time: 3.3, lambda time: 0.0), until=20e-6)
    return operating, circuit, times, states, np.array(load)


def test_circuit_starts_at_rest(dip):
    _, circuit, _, states, _ = dip
    assert np.allclose(states[:, :400], circuit.start[:, None], atol=1e-6)
    assert np.max(np.abs(circuit.rest)) < 1e-7


# A listed miss: the drop 100 ns into the step is 14 % above the ramp on the output node's whole capacitance,
# against the test's 10 %, since Cc of 15 pF to the cascode source is part of that capacitance and the source moves.
@pytest.mark.xfail(strict=True, reason="the first 100 ns of the step fall 14 % further than the output node's capacitance gives")
def test_load_step_first_falls_on_the_output_capacitance(dip):
    _, circuit, times, states, _ = dip
    capacitance = circuit.capacitance[circuit.output, circuit.output]
    vout = states[circuit.output]
    for delay in (50e-9, 100e-9):
        index = np.argmin(np.abs(times - transient.STEP_START - delay))
        ramp = (HEAVY - LIGHT) / transient.STEP_EDGE * delay ** 2 / 2 / capacitance
        assert vout[0] - vout[index] == pytest.approx(ramp, rel=0.1)


def test_undershoot_is_the_charge_that_cout_gives_up_until_the_pass_device_catches_up(dip):
    operating, circuit, times, states, load = dip
    vout = states[circuit.output]
    after = times >= transient.STEP_START
    lowest = int(np.argmin(np.where(after, vout, np.inf)))
    passing = next(item for item in operating.transistors if item.name == "MPASS")
    gate = states[circuit.groups.index(("gate",))]
    current = np.array([passing.multiplier * passing.slab.current(3.3 - level, 3.3 - out)
                        for level, out in zip(gate, vout)])
    resistors = {(first, second): value for first, second, value in operating.resistors}
    divider = vout / (resistors[("sense", "fb")] + resistors[("fb", "vss")])
    window = after & (times <= times[lowest])
    given = trapezoid((load + divider - current)[window], times[window])
    assert circuit.capacitance[circuit.output] @ (states[:, 0] - states[:, lowest]) == pytest.approx(given, rel=0.01)
    # at the dip the pass device carries the load and the divider
    assert current[lowest] == pytest.approx(load[lowest] + divider[lowest], rel=0.01)
    # and the undershoot is I t / Cout with t the lag of the pass device behind the load, well under the edge
    capacitance = circuit.capacitance[circuit.output, circuit.output]
    lag = (vout[0] - vout[lowest]) * capacitance / (HEAVY - LIGHT)
    assert 20e-9 < lag < 0.5 * transient.STEP_EDGE


def test_devices_are_the_tables(dip):
    operating = dip[0]
    devices = transient.Devices(operating.transistors)
    generator = np.random.default_rng(1)
    for _ in range(20):
        vgs = generator.uniform(0.0, 5.0, len(operating.transistors))
        vds = generator.uniform(0.1, 5.0, len(operating.transistors))
        vsb = generator.uniform(0.0, 1.0, len(operating.transistors))
        expected = [item.multiplier * item.slab.current(*bias) for item, bias in zip(operating.transistors,
                                                                                       zip(vgs, vds, vsb))]
        assert devices(vgs, vds, vsb) == pytest.approx(expected, rel=1e-9)


def test_devices_past_the_grid_are_off_or_linear(dip):
    operating = dip[0]
    item = next(item for item in operating.transistors if item.name == "MPASS")
    devices = transient.Devices([item])
    at_least = devices(np.array([1.5]), np.array([item.slab.vds[0]]), np.array([0.0]))[0]
    assert devices(np.array([1.5]), np.array([item.slab.vds[0] / 4]), np.array([0.0]))[0] == \
        pytest.approx(at_least / 4)
    assert devices(np.array([1.5]), np.array([-0.2]), np.array([0.0]))[0] == 0.0
    assert devices(np.array([-1.0]), np.array([1.0]), np.array([0.0]))[0] == \
        pytest.approx(devices(np.array([0.0]), np.array([1.0]), np.array([0.0]))[0])


def test_boost_rests_off(dip, params):
    operating, circuit, _, states, _ = dip
    level = {name: states[circuit.position[name], 0] for name in transient.BOOST_NODES}
    assert level["bf"] == pytest.approx(operating.nodes["fb"], abs=1e-9)
    # the comparator's reference side holds bo under the switch's threshold, and the keeper holds bg at vin
    assert level["bo"] < level["bt"] + 0.2
    assert 3.3 - level["bg"] < 0.01


def test_boost_without_a_rest_fails(params, folder, monkeypatch):
    operating = operating_point(params, Point("tt", 27, 3.3, LIGHT), folder)
    monkeypatch.setattr(transient, "BOOST_REST", 0.0)
    with pytest.raises(SizingError, match="the boost has no rest at tt, 27 C, 3.3 V, 10 uA"):
        transient.Circuit(operating, transient.boost(params, operating.point, folder))


def release_peak(params, folder, kept):
    operating = operating_point(params, Point("tt", 27, 3.3, LIGHT), folder)
    boost = transient.boost(params, operating.point, folder)
    boost = dataclasses.replace(boost, transistors=tuple(item for item in boost.transistors if kept(item.name)))
    circuit = transient.Circuit(operating, boost)
    times, states = circuit.run(lambda time: transient.edge(time, transient.STEP_START, LIGHT, HEAVY),
                                (lambda time: 3.3, lambda time: 0.0), until=transient.STEP_BACK + 5e-6)
    vout = states[circuit.output]
    return 1e3 * (vout[times >= transient.STEP_BACK].max() - vout[0])


def test_boost_output_holds_the_release_peak(params, folder):
    drawn = release_peak(params, folder, lambda name: True)
    cut = release_peak(params, folder, lambda name: name != "MBOOSTOUT")
    # doc/ldo.rst: 1473 mV over vout at tt, 27 C without the boost, and vout_peak under 1.95 V with it
    assert drawn < 150 < 1000 < cut


@pytest.mark.parametrize("name, value, message", [
    ("ea_boost_out_w", None, "the include has no ea_boost_out_w"),
    ("ea_boost_lead_l", math.nan, "gives ea_boost_lead_l = nan, which is not a size"),
    ("ea_boost_clamp_w", 0.0, "gives ea_boost_clamp_w = 0, which is not a size"),
    ("ea_boost_ref_fingers", 2.5, "ea_boost_ref_fingers = 2.5, which is not a whole number"),
    ("ea_boost_tail_l", "3OO", "ea_boost_tail_l a value that is not a number: '3OO'"),
])
def test_missing_or_garbled_boost_size_fails(params, folder, name, value, message):
    changed = dict(params)
    if value is None:
        del changed[name]
    else:
        changed[name] = value
    with pytest.raises(SizingError, match=message):
        transient.load_step(changed, "tt", 27, 3.3, folder)


def test_edges_of_the_bench():
    assert transient.edge(transient.STEP_START + 0.5e-6, transient.STEP_START, 10e-6, 1e-3) == \
        pytest.approx(0.505e-3)
    assert transient.edge(30e-6, transient.STEP_START, 10e-6, 1e-3) == 1e-3
    assert transient.edge(transient.STEP_BACK + 0.25e-6, transient.STEP_START, 10e-6, 1e-3) == \
        pytest.approx(0.7525e-3)
    assert transient.edge(100e-6, transient.STEP_START, 10e-6, 1e-3) == 10e-6
    assert transient.edge_slope(transient.STEP_BACK + 0.5e-6, transient.STEP_START, 2.5, 5.0) == \
        pytest.approx(-2.5e6)


# noise

def test_white_noise_integrates_over_the_band():
    frequencies = transient.noise_frequencies()
    assert frequencies[0] == pytest.approx(10.0) and frequencies[-1] == pytest.approx(100e3)
    assert len(frequencies) == 4 * transient.NOISE_PER_DECADE + 1
    assert transient.integrated(frequencies, np.full(len(frequencies), 1e-16)) == \
        pytest.approx(math.sqrt(1e-16 * (100e3 - 10)))


def test_divider_noise_is_its_thermal_noise_through_the_noise_gain(params, folder):
    operating = operating_point(params, Point("tt", 27, 3.3, LIGHT), folder)
    shares, gains = transient.amplifier_noise(params, operating, [10.0, 1e3], folder)
    resistors = {(first, second): value for first, second, value in operating.resistors}
    top, bottom = resistors[("sense", "fb")], resistors[("fb", "vss")]
    thermal = 4 * BOLTZMANN * (27 + KELVIN)
    divider = shares["sense-fb"] + shares["fb-vss"]
    assert divider[0] == pytest.approx(thermal * top * bottom / (top + bottom) * (1 + top / bottom) ** 2, rel=0.01)
    assert gains[0] == pytest.approx(1 + top / bottom, rel=0.01)
    assert "MHOLD" not in shares and "MPAIRREF" in shares


def test_reference_noise_at_1_khz_against_the_bandgap_prediction(params, folder, work):
    density = transient.reference_noise(params, "tt", 27, [1e3], folder, work)[0]
    curve = transient.pnp_curves("tt", work)[27.0]
    expected = bandgap.predict_noise(params, "tt", 27, curve, folder, work)
    # this filter counts R3 in series with its resistor, which takes 2.4 % more at 1 kHz
    assert math.sqrt(density) * 1e9 == pytest.approx(expected, rel=0.05)


def test_flicker_falls_along_its_slope():
    finger = {"flicker_1hz": 1e-20, "flicker_1khz": 1e-23, "sid_white": 0.0}
    assert transient.flicker(finger, [10.0, 100.0]) == pytest.approx([1e-21, 1e-22])
    assert not transient.flicker({"flicker_1hz": 0.0, "flicker_1khz": 0.0}, [10.0]).any()


# comparison with the sign-off run

def spec_folder(tmp_path, figures, points=transient.POINTS):
    """A sign-off run of the three benches that prints the given figures at each point."""
    folder = tmp_path / "spec"
    rows = ["row,where,value,unit,netlist"]
    for corner, temp, vdd in points:
        for supply in SUPPLIES:
            rows.append(f"bg_vref,{corner} temp={temp:g} vdd={supply:.1f},1.2,V,schematic")
        for bench, lines in figures(corner, temp, vdd).items():
            log = folder / bench / regulator.run_folder(corner, temp, vdd) / "run.log"
            log.parent.mkdir(parents=True, exist_ok=True)
            log.write_text("\n".join(lines) + "\n")
    (folder / "values.csv").write_text("\n".join(rows) + "\n")
    return folder


def printed(values):
    lines = {"startup": [], "step": [], "noise": []}
    for bench, figures in (("startup", transient.STARTUP_FIGURES), ("step", transient.STEP_FIGURES),
                           ("noise", transient.NOISE_FIGURES)):
        for name in figures:
            for value in values[name]:
                suffix = "  at=  3.100000e-04" if name == "vout_peak" else ""
                lines[bench].append(f"{name}  =  {value:.9g}{suffix}")
    return lines


def fixed(corner, temp, vdd):
    return printed({"vout_settled": [1.79, 1.79], "vout_peak": [1.79, 1.79], "startup_us": [250, 250],
                    "vout_offset_low": [1.82], "vout_offset_high": [1.76], "undershoot_mv": [900],
                    "overshoot_mv": [1000], "settle_us": [9], "line_step_mv": [600], "vn_uvrms": [290, 290],
                    "bandgap_uvrms": [270]})


def test_measure_that_prints_its_position_is_read(tmp_path):
    folder = spec_folder(tmp_path, fixed)
    values = transient.bench_values(folder, "startup", "ss", -40, 2.5, transient.STARTUP_FIGURES)
    assert values["vout_peak"] == [1.79, 1.79]
    assert values["vout_offset_high"] == [1.76]


def test_comparison_without_a_run_log_fails(params, folder, work, tmp_path):
    spec = spec_folder(tmp_path, fixed)
    (spec / "startup" / "tt_temp_125_vdd_2.5" / "run.log").unlink()
    with pytest.raises(SizingError, match="startup/tt_temp_125_vdd_2.5: no run log"):
        transient.comparison_rows(params, spec, folder, work)


@pytest.mark.parametrize("line, message", [
    ("startup_us  =  garbled", "figure startup_us is not a number: 'garbled'"),
    ("vout_offset_low  =  1.8", "figure vout_offset_low is printed twice, not once"),
])
def test_comparison_with_a_garbled_run_log_fails(params, folder, work, tmp_path, line, message):
    spec = spec_folder(tmp_path, fixed)
    log = spec / "startup" / "tt_temp_125_vdd_2.5" / "run.log"
    kept = [entry for entry in log.read_text().splitlines() if not entry.startswith(line.partition(" ")[0])]
    extra = [line] if "garbled" in line else [line, line]
    log.write_text("\n".join(kept + extra) + "\n")
    with pytest.raises(SizingError, match=message):
        transient.comparison_rows(params, spec, folder, work)


def test_comparison_without_the_sign_off_values_fails(params, folder, work, tmp_path):
    with pytest.raises(SizingError, match="values are missing"):
        transient.comparison_rows(params, tmp_path, folder, work)


def test_comparison_rows_meet_their_own_predictions(params, folder, work, tmp_path, monkeypatch):
    point = ("tt", 125, 2.5)
    monkeypatch.setattr(transient, "POINTS", (point,))
    reference = 1.2
    predicted = transient.predict_startup(params, *point, folder, reference, work)
    predicted.update(transient.predict_steps(params, *point, folder, reference))
    predicted.update(transient.output_noise(params, *point, folder, reference, work))
    values = {name: value if isinstance(value, list) else [value] for name, value in predicted.items()}
    rows = transient.comparison_rows(params, spec_folder(tmp_path, lambda *where: printed(values), (point,)),
                                     folder, work)
    assert [row.name for row in rows[:3]] == ["vout_settled@tt 125 C 2.5 V 10 uA",
                                             "vout_settled@tt 125 C 2.5 V 1000 uA", "vout_peak@tt 125 C 2.5 V 10 uA"]
    assert len(rows) == 8 + 4 + 3
    assert all(row.ok for row in rows)
    assert next(row for row in rows if row.name.startswith("vout_offset_low")).tolerance == 0.01
    assert next(row for row in rows if row.name.startswith("undershoot_mv")).tolerance == 0.3


# the compare command

def compare_ldo(root, folder, tmp_path, pending):
    (tmp_path / "pending").write_text(pending)
    (tmp_path / "spec").mkdir(exist_ok=True)
    return main(["compare", "ldo", "--tables", folder, "--out", str(tmp_path / "out"),
                 "--pending", str(tmp_path / "pending"), "--spec", str(tmp_path / "spec")])


@pytest.fixture
def transient_only(monkeypatch):
    monkeypatch.setattr(bandgap, "comparison_rows", lambda *args, **kwargs: [])
    monkeypatch.setattr(regulator, "comparison_rows", lambda *args, **kwargs: [])
    monkeypatch.setattr(offset, "comparison_rows", lambda *args, **kwargs: [])
    monkeypatch.setattr(offset, "note", lambda *args, **kwargs: "")
    monkeypatch.setattr(offset, "predict", lambda *args, **kwargs: {})
    rows = [Row("startup_us@tt 125 C 2.5 V 10 uA", "us", 258.0, 259.2, 0.3),
            Row("line_step_mv@ss -40 C 2.5 V", "mV", 900.0, 492.4, 0.3)]
    monkeypatch.setattr(transient, "comparison_rows", lambda *args, **kwargs: rows)
    return rows


def test_compare_command_fails_on_a_transient_miss_unless_pending(root, folder, tmp_path, capsys, transient_only):
    assert compare_ldo(root, folder, tmp_path, "# none\n") == 1
    output = capsys.readouterr().out
    assert "ldo start-up, steps and noise" in output
    assert "MISS line_step_mv@ss -40 C 2.5 V: +82.8 % against 30 %" in output
    assert output.count("MISS") == 2
    assert "MISS line_step_mv@ss -40 C 2.5 V" in (tmp_path / "out" / "compare" / "ldo.md").read_text()

    assert compare_ldo(root, folder, tmp_path, "predict:ldo:line_step_mv  the bias generator's collapse\n") == 0
    assert "open line_step_mv@ss -40 C 2.5 V: +82.8 % against 30 % [the bias generator's collapse]" in \
        capsys.readouterr().out


def test_compare_command_asks_a_met_key_to_leave_pending(root, folder, tmp_path, capsys, transient_only):
    pending = "predict:ldo:line_step_mv  not yet\npredict:ldo:startup_us  not yet\n"
    assert compare_ldo(root, folder, tmp_path, pending) == 1
    assert "MISS predict:ldo:startup_us is met and must leave signoff/pending" in capsys.readouterr().out
