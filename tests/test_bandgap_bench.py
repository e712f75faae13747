import math
import re
import shutil
from pathlib import Path

import pytest

from dibsize import bandgap, lookup, spice
from dibsize.lna import SizingError
from dibsize.params import read_params
from dibsize.tables import BOLTZMANN, KELVIN, TableError

FIGURES = ["vref", "iq_ua", "psrr_1k_db", "noise_1k_nv", "loop_pm_deg", "loop_ugf_hz", "drift_mv"]
TIE = re.compile(r"^RLOOPTIE\s+y\s+stage_gate\s", re.IGNORECASE)


@pytest.fixture(scope="module")
def bench(root, tmp_path_factory):
    deck = root / "build" / "benches" / "bandgap.spice"
    if not deck.is_file():
        pytest.fail("build/benches/bandgap.spice is missing: run make netlist first")
    return spice.run(deck, tmp_path_factory.mktemp("bandgap"), FIGURES, params={"vdd": 2.5})


@pytest.fixture(scope="module")
def params(root):
    return read_params(root / "xschem" / "ldo_params.spice")


# second checks of the bench's own figures, tt, 27 C, 2.5 V

def test_psrr_against_a_ripple_transient(bench, root, tmp_path):
    ripple = spice.run(root / "tests" / "cases" / "bandgap_ripple.spice", tmp_path, ["ripple_psrr_db"],
                       params={"vdd": 2.5})
    assert bench["psrr_1k_db"] == pytest.approx(ripple["ripple_psrr_db"], abs=1.0)


def test_noise_against_the_filter_and_its_resistor(bench, params, root, tmp_path):
    noise = spice.run(root / "tests" / "cases" / "bandgap_noise.spice", tmp_path, ["vref_nv", "vbg_nv"],
                      params={"vdd": 2.5})
    resistance = bandgap.resistance(params["bg_filter_l"], 0.35)
    capacitance = params["bg_filter_cap_units"] * bandgap.CAP_UNIT_F
    filtered = 1 / abs(1 + 2j * math.pi * 1e3 * resistance * capacitance)
    resistor_nv = math.sqrt(4 * BOLTZMANN * (27 + KELVIN) * resistance) * 1e9
    expected = filtered * math.hypot(noise["vbg_nv"], resistor_nv)
    assert bench["noise_1k_nv"] == pytest.approx(noise["vref_nv"], rel=1e-6)
    assert bench["noise_1k_nv"] == pytest.approx(expected, rel=0.05)


def test_supply_current_against_the_branch_currents(bench, params):
    branch = bench["vref"] / bandgap.resistance_at(params["bg_r3_l"], 27)
    assert bench["iq_ua"] == pytest.approx(bandgap.BRANCHES * branch * 1e6, rel=0.1)


# the loop broken by an inductor and a capacitor where the bench's probe crosses the tie

def loop_break(case, netlist, folder):
    """Copy the cell without its tie, and the loop-break deck beside it, and run the deck."""
    case, netlist = Path(case), Path(netlist)
    for path in (case, netlist):
        if not path.is_file():
            raise spice.SpiceError(f"{path}: not found")
    lines = netlist.read_text().splitlines()
    kept = [line for line in lines if not TIE.match(line)]
    if len(lines) - len(kept) != 1:
        raise spice.SpiceError(f"{netlist}: {len(lines) - len(kept)} ties RLOOPTIE from y to stage_gate, 1 expected")
    (folder / "ldo_bandgap_open.spice").write_text(spice.absolute_includes("\n".join(kept), netlist.parent))
    shutil.copy(case, folder / case.name)
    return spice.run(folder / case.name, folder / "run", ["break_pm_deg", "break_ugf_hz"], params={"vdd": 2.5})


def test_loop_gain_against_a_loop_broken_at_the_tie(bench, root, tmp_path):
    broken = loop_break(root / "tests" / "cases" / "bandgap_loop_break.spice",
                        root / "build" / "netlist" / "ldo_bandgap.spice", tmp_path)
    assert bench["loop_pm_deg"] == pytest.approx(broken["break_pm_deg"], abs=3.0)
    assert bench["loop_ugf_hz"] == pytest.approx(broken["break_ugf_hz"], rel=0.1)


def test_missing_loop_break_deck_fails(root, tmp_path):
    with pytest.raises(spice.SpiceError, match="not found"):
        loop_break(tmp_path / "bandgap_loop_break.spice", root / "build" / "netlist" / "ldo_bandgap.spice", tmp_path)


def test_missing_cell_netlist_fails(root, tmp_path):
    with pytest.raises(spice.SpiceError, match="not found"):
        loop_break(root / "tests" / "cases" / "bandgap_loop_break.spice", tmp_path / "ldo_bandgap.spice", tmp_path)


def test_cell_without_the_tie_fails(root, tmp_path):
    netlist = tmp_path / "ldo_bandgap.spice"
    netlist.write_text(".subckt ldo_bandgap vin vss vref hold\nRSTRAY y stage_gate 1\n.ends\n")
    with pytest.raises(spice.SpiceError, match="0 ties"):
        loop_break(root / "tests" / "cases" / "bandgap_loop_break.spice", netlist, tmp_path)


def test_bench_without_the_loop_figure_fails():
    output = "vref = 1.2\niq_ua = 6.3\npsrr_1k_db = 57\nnoise_1k_nv = 2305\nloop_ugf_hz = 5.7e4\ndrift_mv = 5.6\n"
    with pytest.raises(spice.SpiceError, match="figures not printed: loop_pm_deg"):
        spice.parse_figures(output, FIGURES)


# the core equations

def ideal_curve(saturation, temp=27):
    thermal = bandgap.thermal_voltage(temp)
    return [(current, thermal * math.log(current / saturation)) for current in bandgap.PNP_CURRENTS]


def test_core_without_r2_gives_the_ptat_current():
    # with R2 open the core is a Brokaw pair: I R1 = VT ln 8
    curve = ideal_curve(1e-17)
    current = bandgap.core(curve, 50e3, 1e15, 1e15)
    assert current == pytest.approx(bandgap.thermal_voltage(27) * math.log(8) / 50e3, rel=1e-3)


def test_core_offset_moves_the_current_by_offset_over_r1():
    curve = ideal_curve(1e-17)
    plain = bandgap.core(curve, 50e3, 1e15, 1e15)
    shifted = bandgap.core(curve, 50e3, 1e15, 1e15, offset=1e-3)
    assert plain - shifted == pytest.approx(1e-3 / 50e3, rel=0.02)


def test_vbe_follows_the_end_slopes():
    curve = ideal_curve(1e-17)
    thermal = bandgap.thermal_voltage(27)
    assert bandgap.vbe(curve, 1e-12) == pytest.approx(thermal * math.log(1e-12 / 1e-17), rel=1e-9)
    with pytest.raises(SizingError):
        bandgap.vbe(curve, 0.0)


# reading the sign-off run

def test_missing_values_fail(tmp_path):
    with pytest.raises(SizingError, match="values are missing"):
        bandgap.values_csv(tmp_path)


def test_garbled_values_fail(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nbg_vref,tt temp=27 vdd=2.5,1.2x,V,schematic\n")
    with pytest.raises(SizingError, match="is not a number"):
        bandgap.values_csv(tmp_path)


def test_quoted_values_are_read(tmp_path):
    (tmp_path / "values.csv").write_text('row,where,value,unit,netlist\nbg_vref_sigma,"tt, sigma of 30 samples",'
                                         '0.0054,V,schematic\n')
    assert bandgap.values_csv(tmp_path) == {("bg_vref_sigma", "tt, sigma of 30 samples"): 0.0054}


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(SizingError, match="no run log"):
        bandgap.bench_figures(tmp_path, "bandgap", "tt", 27, 2.5)


def test_garbled_run_log_fails(tmp_path):
    folder = tmp_path / "bandgap" / "tt_temp_27_vdd_2.5"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("vref = 1.2.0\n")
    with pytest.raises(SizingError, match="not a number"):
        bandgap.bench_figures(tmp_path, "bandgap", "tt", 27, 2.5)


def test_pnp_noise_at_an_unknown_corner_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="unknown corner 'nokit'"):
        bandgap.pnp_noise("nokit", 27, 0.5e-6, 0.5e-6, 8, tmp_path)


def test_noise_reach_of_the_pair_table(folder):
    table = lookup.load(bandgap.PMOS, "tt", folder)
    reach = table.noise_reach(temp=27, l=8)
    assert table.noise(temp=27, l=8, gm_id=reach)["gamma"] > 0
    with pytest.raises(TableError, match="largest that this row reaches"):
        table.noise(temp=27, l=8, gm_id=reach * 1.01)


def test_noise_at_a_current_outside_the_sweep_fails(folder):
    table = lookup.load(bandgap.PMOS, "tt", folder)
    assert table.noise_at_current(temp=27, l=8, current=1e-8)["sid_white"] > 0
    with pytest.raises(TableError, match="outside the noise sweep"):
        table.noise_at_current(temp=27, l=8, current=1.0)


# start-up time, ss, -40 C, 2.5 V

def test_startup_against_the_startup_bench(root, params, folder, tmp_path):
    deck = root / "build" / "benches" / "bandgap_startup.spice"
    if not deck.is_file():
        pytest.fail("build/benches/bandgap_startup.spice is missing: run make netlist first")
    bench = spice.run(deck, tmp_path / "bench", ["startup_us"], corner="ss", temp=-40, params={"vdd": 2.5})
    reference = bandgap.predict_point(params, bandgap.pnp_curves("ss", tmp_path), -40)["vref"]
    predicted = bandgap.predict_startup(params, "ss", -40, reference, folder, tmp_path)
    assert predicted == pytest.approx(bench["startup_us"], rel=0.1)


def test_startup_filter_against_the_kit_passives(params, folder, tmp_path):
    from dibsize import transient

    rise = transient.startup(params, "tt", 27, 1.2, folder, tmp_path)
    capacitance = params["bg_filter_cap_units"] * 2e-15 * (params["bg_filter_cap_w"] + 0.15) ** 2
    filter_resistance = bandgap.resistance_at(params["bg_filter_l"], 27, 0.35)
    r3 = bandgap.resistance_at(params["bg_r3_l"], 27)
    assert rise.filter_held == pytest.approx(filter_resistance * capacitance, rel=1e-3)
    assert rise.filter_running == pytest.approx((filter_resistance + r3) * capacitance, rel=1e-3)


def test_startup_without_the_filter_fails(params, folder, tmp_path):
    partial = {name: value for name, value in params.items() if name != "bg_filter_l"}
    with pytest.raises(SizingError, match="no bg_filter_l"):
        bandgap.predict_startup(partial, "ss", -40, 1.2, folder, tmp_path)


def test_startup_bench_without_its_figure_fails():
    with pytest.raises(SizingError, match="bandgap_startup bench printed no startup_us"):
        bandgap.figure({"vref_startup": 1.2}, "startup_us", "bandgap_startup", "ss -40 C 2.5 V")
