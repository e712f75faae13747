import cmath
import math

import pytest

from dibsize import bandgap, bandgap_psrr, models, regulator
from dibsize.compare import Row
from dibsize.lna import SizingError
from dibsize.loop import Network
from dibsize.operating_point import Point, operating_point
from dibsize.params import read_params
from dibsize.tables import TableError

POINT = ("tt", 27, 2.5)


@pytest.fixture(scope="module")
def params(root):
    return read_params(root / "xschem" / "ldo_params.spice")


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return str(tmp_path_factory.mktemp("bandgap_psrr"))


@pytest.fixture(scope="module")
def curve(work):
    return bandgap.pnp_curves("tt", work)[27.0]


@pytest.fixture(scope="module")
def operating(params, curve, folder):
    return bandgap_psrr.operating_point(params, *POINT, curve, folder)


# reading the tables past their reach

@pytest.fixture(scope="module")
def sink(folder):
    nmos, _ = models.load_tables("tt", folder)
    return bandgap_psrr.Device(nmos, 27, 8.0, 5)


def test_device_on_the_grid_is_the_table(sink):
    for vsb in (0.0, 0.5, 1.0):
        assert sink.current(0.9, 1.0, vsb) == pytest.approx(5 * sink.slab.current(0.9, 1.0, vsb), rel=1e-9)


def test_triode_current_joins_the_table_at_its_least_vds(sink):
    least = bandgap_psrr.LEAST_DRAIN
    assert sink.current(0.88, least - 1e-7, 0.11) == pytest.approx(sink.current(0.88, least, 0.11), rel=1e-4)
    assert 0 < sink.current(0.88, 1e-4, 0.11) < sink.current(0.88, 1e-3, 0.11) < sink.current(0.88, 0.03, 0.11)


def test_triode_channel_is_a_resistor_near_zero_vds(sink):
    # deep in triode the current is the channel conductance times vds
    state = sink.state(1.0, 1e-3, 0.0)
    assert sink.current(1.0, 1e-3, 0.0) == pytest.approx(state["gds"] * 1e-3, rel=0.02)
    assert state["cgs"] == state["cgd"]


def test_device_without_a_drain_voltage_fails(sink):
    with pytest.raises(SizingError, match="without a drain voltage"):
        sink.current(0.9, 0.0, 0.1)


def test_forward_body_bias_fails(sink):
    with pytest.raises(SizingError, match="not a reverse bias"):
        sink.current(0.9, 1.0, -0.1)


# the prediction

def test_sink_path_against_hand_calculation(params, curve, operating, folder):
    # At 2.5 V the follower's sink lies in triode, and its gate capacitances carry the ripple of the cascode
    # gate and of its own source into the load's diode node. The loop reads that current over the pair's gm as
    # an offset, which the core's offset gain carries to vref through the filter. The other paths take about
    # a fifth of it off.
    temp = POINT[1]
    states = {item.name: item.device.state(item.vgs, item.vds, item.vsb) for item in operating.transistors}
    follower, sink = states["MFOLLOWER"], states["MFOLLOWERSINK"]
    source = models.resistance_at(params["bg_load_source_l"], temp)
    nf_per_gc = sink["gds"] / (sink["gds"] + sink["gm"] + sink["gmb"] + 1 / source)
    gc = follower["gm"] / (follower["gm"] + follower["gmb"] + nf_per_gc / source)
    r1, r2, r3 = (models.resistance_at(params[name], temp) for name in ("bg_r1_l", "bg_r2_l", "bg_r3_l"))
    gain = r3 * (bandgap.core(curve, r1, r2, r2, offset=1e-4) - bandgap.core(curve, r1, r2, r2, offset=-1e-4)) / 2e-4
    omega = 2 * math.pi * 1e3
    injected = 1j * omega * (sink["cgd"] + sink["cgs"] * nf_per_gc) * gc
    filtered = 1 / (1 + 1j * omega * models.resistance_at(params["bg_filter_l"], temp, 0.35) *
                    params["bg_filter_cap_units"] * models.mim_capacitance(params["bg_filter_cap_w"]))
    hand = gain * injected / states["MPAIRA"]["gm"] * filtered

    ratio = bandgap_psrr.Network(operating).ripple([1e3])[0] / hand
    assert 0.7 < ratio.real < 1.0
    assert abs(ratio.imag) < 0.15
    assert gain == pytest.approx(-12.2, abs=0.5)
    assert gc == pytest.approx(abs(bandgap_psrr.Network(operating).ripple([1e3], "gc")[0]), rel=0.02)


def test_ripple_at_low_frequency_is_real(operating):
    ripple = bandgap_psrr.Network(operating).ripple([1.0])[0]
    assert abs(ripple.imag) < 0.05 * abs(ripple)


def test_psrr_row_is_held_within_a_factor_of_1_3():
    limit = bandgap.DB_TOLERANCE
    assert limit == pytest.approx(2.279, abs=1e-3)
    for error, ok in ((limit - 0.01, True), (limit + 0.01, False), (-limit + 0.01, True), (-limit - 0.01, False)):
        assert Row("psrr_1k_db@tt 27 C 2.5 V", "dB", 57.08 + error, 57.08, limit, kind="db").ok is ok


@pytest.mark.parametrize("name", ["bg_filter_l", "bg_load_fingers", "bg_comp_cap_units"])
def test_missing_size_fails(params, curve, folder, name):
    partial = {key: value for key, value in params.items() if key != name}
    with pytest.raises(SizingError, match=f"the include has no {name}"):
        bandgap_psrr.psrr_db(partial, *POINT, curve, folder)


@pytest.mark.parametrize("value", [-5, 0, math.nan])
def test_garbled_size_fails(params, curve, folder, value):
    with pytest.raises(SizingError, match="bg_pair_fingers a value that is not a size"):
        bandgap_psrr.psrr_db(dict(params, bg_pair_fingers=value), *POINT, curve, folder)


def test_missing_tables_fail(params, curve, tmp_path):
    with pytest.raises(TableError, match="table file not found"):
        bandgap_psrr.psrr_db(params, *POINT, curve, str(tmp_path))


# the comparison

def spec_folder(tmp_path, psrr_line):
    spec = tmp_path / "spec"
    log = spec / "bandgap" / "tt_temp_27_vdd_2.5" / "run.log"
    log.parent.mkdir(parents=True)
    lines = ["vref = 1.1997", "iq_ua = 6.33", "noise_1k_nv = 2305", "drift_mv = 5.64"]
    log.write_text("\n".join(lines + ([psrr_line] if psrr_line else [])) + "\n")
    (spec / "values.csv").write_text("row,where,value,unit,item\nbg_vref,tt temp=27 vdd=2.5,1.1997,V,schematic\n")
    return spec


@pytest.mark.parametrize("line, message", [
    (None, "the bandgap bench printed no psrr_1k_db at tt 27 C 2.5 V"),
    ("psrr_1k_db = garbled", "figure psrr_1k_db is not a number"),
])
def test_comparison_without_a_readable_psrr_fails(params, folder, work, tmp_path, line, message):
    with pytest.raises(SizingError, match=message):
        bandgap.comparison_rows(params, spec_folder(tmp_path, line), folder, work)


# the regulator with the bandgap's ripple on vref

@pytest.fixture(scope="module")
def regulator_network(drawn, folder):
    return Network(operating_point(drawn, Point("ss", -40, 2.5, 10e-6), folder, 1.195))


def test_vref_reaches_vout_through_the_divider_gain(regulator_network):
    # at 1 kHz the loop gain is over 60 dB, so vout follows vref times 1 + Rtop / Rbottom
    through = regulator_network.closed([1e3], {"vref": 1.0})[0]
    assert abs(through) == pytest.approx(1.5, rel=0.02)
    assert abs(cmath.phase(through)) < math.radians(5)


def test_reference_ripple_adds_to_the_supply_path(drawn, folder, regulator_network):
    # a ripple on vref in phase with vout's own adds to it through the divider's gain, and one in opposite phase
    # takes from it
    quiet = regulator_network.closed([1e3], {"vin": 1.0})[0]
    ripple = quiet / 3
    for level, expected in ((0.0, abs(quiet)), (ripple, 1.5 * abs(quiet)), (-ripple, 0.5 * abs(quiet))):
        figure = regulator.predict(drawn, "ss", -40, 2.5, folder, 1.195, loads=(10e-6, 1e-3),
                                   reference_ripple=level)["psrr_1k_db"][0]
        assert 10 ** (-figure / 20) == pytest.approx(expected, rel=0.03)
