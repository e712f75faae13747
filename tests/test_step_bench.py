import math
import re

import numpy as np
import pytest

from dibsize import ldo, spice
from dibsize.params import read_params

from benches import built, control_block

SUPPLY = {"vdd": 3.3}
STEP_FIGURES = ["undershoot_mv", "settle_us", "vout_after_release", "line_dip_mv"]
LOAD_STEP_MA = 0.99
EDGE_S = 1e-6
STEP_START_S = 5e-6
RELEASE_S = 65e-6
FALL_S = 65e-6
END_S = 125e-6
BAND_V = 0.018
LINE_DIP_LIMIT_MV = 150
# the load step's plot is named on this line of the bench, after its figures are printed
LOAD_PLOT = "set load_plot = $curplot"


@pytest.fixture(scope="module")
def step(root, tmp_path_factory):
    deck = built(root, "build/benches/step.spice")
    text = deck.read_text()
    if text.count(LOAD_PLOT) != 1:
        pytest.fail(f"{deck} does not name the load step's plot once with '{LOAD_PLOT}'")
    folder = tmp_path_factory.mktemp("step")
    copy = folder / "step_waveform.spice"
    copy.write_text(spice.absolute_includes(text.replace(LOAD_PLOT, "wrdata load_step.txt v(vout)\n" + LOAD_PLOT),
                                            deck.parent))
    figures = spice.run(copy, folder / "run", STEP_FIGURES, params=SUPPLY)
    return figures, folder / "run" / "load_step.txt"


@pytest.fixture(scope="module")
def supply_step(root, tmp_path_factory):
    built(root, "build/netlist/ldo.spice")
    folder = tmp_path_factory.mktemp("supply_step")
    spice.run(root / "tests" / "cases" / "supply_step_heavy.spice", folder, [], params=SUPPLY)
    return waveform(folder / "supply_step_heavy.txt")


@pytest.fixture(scope="module")
def control(root):
    return control_block(built(root, "build/benches/step.spice"))


@pytest.fixture(scope="module")
def ac(root, tmp_path_factory):
    return spice.run(built(root, "build/benches/ac.spice"), tmp_path_factory.mktemp("ac"), ["ugf_hz"],
                     params=SUPPLY, counts={"ugf_hz": 3})


def waveform(path):
    if not path.is_file():
        pytest.fail(f"{path} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        pytest.fail(f"{path} is garbled: {error}")
    if data.shape[1] != 2 or len(data) < 1000:
        pytest.fail(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, not time and vout")
    if not np.isfinite(data).all():
        pytest.fail(f"{path} holds a value that is not finite")
    time, vout = data.T
    if np.any(np.diff(time) < 0) or time[0] > 0 or time[-1] < END_S * (1 - 1e-6):
        pytest.fail(f"{path} does not run in order from 0 to {END_S * 1e6:g} us")
    return time, vout


def window_mean(time, vout, start, stop):
    inside = (time >= start) & (time <= stop)
    return np.trapezoid(vout[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def band_exit(time, vout, final, start, stop):
    """The time at which vout last leaves the band about final, interpolated between the samples on either side."""
    inside = np.flatnonzero((time >= start) & (time <= stop))
    error = np.abs(vout[inside] - final) - BAND_V
    outside = np.flatnonzero(error > 0)
    if len(outside) == 0:
        return start
    last = inside[outside[-1]]
    if last + 1 > inside[-1]:
        pytest.fail("vout is still outside the band at the end of the 1 mA hold")
    before, after = np.abs(vout[last] - final) - BAND_V, np.abs(vout[last + 1] - final) - BAND_V
    return time[last] + (time[last + 1] - time[last]) * before / (before - after)


def least_after_release(time, vout):
    return vout[(time >= RELEASE_S) & (time <= END_S)].min()


def line_dip_mv(time, vout):
    before = np.interp(FALL_S, time, vout)
    return (before - min(before, vout[time >= FALL_S].min())) * 1e3


def formula_line_dip_mv(root, folder, control, light_dip, heavy_dip):
    """The bench's control block on the formula deck of tests/cases, with the dips after the fall of vin in volts."""
    title, _, body = (root / "tests" / "cases" / "line_dip_formula.spice").read_text().partition("\n")
    if body.count(".end\n") != 1:
        pytest.fail("tests/cases/line_dip_formula.spice does not end with one .end line")
    # the last .param overrides the deck's default
    body = body.replace(".end\n", f".param light_dip={light_dip!r} heavy_dip={heavy_dip!r}\n{control}.end\n")
    output = spice.batch(folder, title + "\n" + body, "line_dip_formula.spice")
    return spice.parse_figures(output, ["line_dip_mv"])["line_dip_mv"]


def garbled(path, name, printed):
    """The bench's output with its one line of the figure name replaced."""
    output = (path.parent / "run.log").read_text()
    line = re.compile(rf"^{name} = .*$", re.MULTILINE)
    if len(line.findall(output)) != 1:
        pytest.fail(f"{path.parent / 'run.log'} does not print {name} once")
    return line.sub(printed, output)


# second checks of the step bench, tt, 27 C, 3.3 V

def test_settling_against_the_written_waveform(step):
    figures, path = step
    time, vout = waveform(path)
    heavy = window_mean(time, vout, RELEASE_S - 5e-6, RELEASE_S)
    exit_s = band_exit(time, vout, heavy, STEP_START_S, RELEASE_S)
    assert figures["settle_us"] == pytest.approx((exit_s - STEP_START_S) * 1e6, abs=0.05)


def test_dip_after_release_against_the_written_waveform(step):
    figures, path = step
    time, vout = waveform(path)
    assert figures["vout_after_release"] == pytest.approx(least_after_release(time, vout), abs=1e-4)


def test_undershoot_against_the_charge_before_the_loop_reacts(step, ac, root):
    # Below its unity-gain frequency the closed loop leaves vout the impedance 1 / (C wu), so Cout gives up
    # the charge I / wu. A ramp of the load over a time tr hands the loop the share (1 - exp(-wu tr)) / (wu tr).
    figures, _ = step
    params = read_params(root / "xschem" / "ldo_params.spice")
    cout = params["cout_columns"] * params["cout_rows"] * ldo.unit_capacitance(params["cout_w"], params["cout_l"])
    wu = 2 * math.pi * ac["ugf_hz"][2]
    share = (1 - math.exp(-wu * EDGE_S)) / (wu * EDGE_S)
    undershoot_mv = LOAD_STEP_MA * 1e-3 / (wu * cout) * (1 - share) * 1e3
    assert figures["undershoot_mv"] == pytest.approx(undershoot_mv, rel=0.3)


# At tt, 27 C, 3.3 V the fall of vin dips vout most at 1 mA, so the bench's figure is the 1 mA dip.
def test_line_dip_against_the_supply_step_at_1_ma(step, supply_step):
    figures, _ = step
    assert figures["line_dip_mv"] == pytest.approx(line_dip_mv(*supply_step), rel=0.02)


# reading of the dip after the release

@pytest.mark.parametrize("printed", ["", "vout_after_release = nan", "vout_after_release = 1.78V"])
def test_dip_after_release_missing_or_garbled_fails(step, printed):
    _, path = step
    with pytest.raises(spice.SpiceError, match="vout_after_release"):
        spice.parse_figures(garbled(path, "vout_after_release", printed), STEP_FIGURES)


@pytest.mark.parametrize("step_dip, release_dip", [(1.0, 1.7), (1.7, 1.0)])
def test_least_after_release_leaves_out_the_load_step(step_dip, release_dip):
    time = np.linspace(0, END_S, 12501)
    vout = np.full_like(time, 1.8)
    vout[np.searchsorted(time, 30e-6)] = step_dip
    vout[np.searchsorted(time, RELEASE_S) - 1] = 0.5
    vout[np.searchsorted(time, 90e-6)] = release_dip
    assert least_after_release(time, vout) == release_dip


# reading of the dip on the fall of vin

@pytest.mark.parametrize("printed", ["", "line_dip_mv = nan", "line_dip_mv = 612mV",
                                     "line_dip_mv = 612.0\nline_dip_mv = 35.0"])
def test_line_dip_missing_or_garbled_fails(step, printed):
    _, path = step
    with pytest.raises(spice.SpiceError, match="line_dip_mv"):
        spice.parse_figures(garbled(path, "line_dip_mv", printed), STEP_FIGURES)


# The formula deck rises by 20 mV with vin and dips by 300 mV at 30 us, so a dip taken from the operating point
# or over the whole run reads otherwise. The greater dip is at 10 uA in the first case and at 1 mA in the second,
# each just past the row's limit against the other just inside it, and both lie inside it in the third.
@pytest.mark.parametrize("light_dip, heavy_dip", [(0.151, 0.149), (0.149, 0.151), (0.149, 0.148)])
def test_line_dip_takes_the_greater_load_from_vout_at_the_fall(root, tmp_path, control, light_dip, heavy_dip):
    greater = max(light_dip, heavy_dip) * 1e3
    figure = formula_line_dip_mv(root, tmp_path, control, light_dip, heavy_dip)
    assert figure == pytest.approx(greater, abs=0.01)
    assert (figure > LINE_DIP_LIMIT_MV) == (greater > LINE_DIP_LIMIT_MV)


@pytest.mark.parametrize("rise_dip, fall_dip", [(1.0, 1.7), (1.7, 1.0)])
def test_line_dip_leaves_out_the_rise(rise_dip, fall_dip):
    time = np.linspace(0, END_S, 12501)
    vout = np.where(time > 6e-6, 1.82, 1.8)
    vout[np.searchsorted(time, 30e-6)] = rise_dip
    vout[np.searchsorted(time, 90e-6)] = fall_dip
    assert line_dip_mv(time, vout) == pytest.approx((1.82 - fall_dip) * 1e3, abs=1e-9)


@pytest.mark.parametrize("content", [None, "0 1.8\n1e-9 garbled\n", "0 1.8 3.3\n1e-9 1.8 3.3\n"])
def test_missing_or_garbled_waveform_fails(tmp_path, content):
    path = tmp_path / "vout.txt"
    if content is not None:
        path.write_text(content)
    with pytest.raises(pytest.fail.Exception):
        waveform(path)
