import math
import re

import numpy as np
import pytest

from dibsize import ldo, spice
from dibsize.params import read_params

SUPPLY = {"vdd": 3.3}
STEP_FIGURES = ["undershoot_mv", "settle_us", "vout_after_release"]
LOAD_STEP_MA = 0.99
EDGE_S = 1e-6
STEP_START_S = 5e-6
RELEASE_S = 65e-6
END_S = 125e-6
BAND_V = 0.018
# the load step's plot is named on this line of the bench, after its figures are printed
LOAD_PLOT = "set load_plot = $curplot"


def built(root, path):
    if not (root / path).is_file():
        pytest.fail(f"{path} is missing: run make netlist first")
    return root / path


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
def ac(root, tmp_path_factory):
    return spice.run(built(root, "build/benches/ac.spice"), tmp_path_factory.mktemp("ac"), ["ugf_hz"],
                     params=SUPPLY, counts={"ugf_hz": 3})


def load_step_waveform(path):
    if not path.is_file():
        pytest.fail(f"{path} was not written by the step bench")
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


# second checks of the step bench, tt, 27 C, 3.3 V

def test_settling_against_the_written_waveform(step):
    figures, path = step
    time, vout = load_step_waveform(path)
    heavy = window_mean(time, vout, RELEASE_S - 5e-6, RELEASE_S)
    exit_s = band_exit(time, vout, heavy, STEP_START_S, RELEASE_S)
    assert figures["settle_us"] == pytest.approx((exit_s - STEP_START_S) * 1e6, abs=0.05)


def test_dip_after_release_against_the_written_waveform(step):
    figures, path = step
    time, vout = load_step_waveform(path)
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


# reading of the dip after the release

@pytest.mark.parametrize("printed", ["", "vout_after_release = nan", "vout_after_release = 1.78V"])
def test_dip_after_release_missing_or_garbled_fails(step, printed):
    _, path = step
    output = (path.parent / "run.log").read_text()
    line = re.compile(r"^vout_after_release = .*$", re.MULTILINE)
    if len(line.findall(output)) != 1:
        pytest.fail(f"{path.parent / 'run.log'} does not print vout_after_release once")
    with pytest.raises(spice.SpiceError, match="vout_after_release"):
        spice.parse_figures(line.sub(printed, output), STEP_FIGURES)


@pytest.mark.parametrize("step_dip, release_dip", [(1.0, 1.7), (1.7, 1.0)])
def test_least_after_release_leaves_out_the_load_step(step_dip, release_dip):
    time = np.linspace(0, END_S, 12501)
    vout = np.full_like(time, 1.8)
    vout[np.searchsorted(time, 30e-6)] = step_dip
    vout[np.searchsorted(time, RELEASE_S) - 1] = 0.5
    vout[np.searchsorted(time, 90e-6)] = release_dip
    assert least_after_release(time, vout) == release_dip
