import re

import numpy as np
import pytest

from dibsize import spice

from benches import built, control_block

FIGURE = "vout_after_fall"
LOADS = ("10u", "1m")
FALL_END_S = 66e-6
READ_AFTER_S = 1e-3
LOW_V, HIGH_V = 1.746, 1.854
# the loop of the bench writes each load's waveform on this line, after the reading
READING = "print vout_after_fall"


@pytest.fixture(scope="module")
def fall(root, tmp_path_factory):
    deck = built(root, "build/benches/fall.spice")
    text = deck.read_text()
    if text.count(READING) != 1:
        pytest.fail(f"{deck} does not print {FIGURE} on one line '{READING}'")
    folder = tmp_path_factory.mktemp("fall")
    copy = folder / "fall_waveform.spice"
    copy.write_text(spice.absolute_includes(text.replace(READING, READING + "\n  wrdata fall_$load v(vin) v(vout)"),
                                            deck.parent))
    figures = spice.run(copy, folder / "run", [FIGURE], params={"vdd": 2.5}, counts={FIGURE: 2})
    return figures[FIGURE], folder / "run"


def waveform(path):
    if not path.is_file():
        pytest.fail(f"{path} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        pytest.fail(f"{path} is garbled: {error}")
    if data.shape[1] != 4 or len(data) < 1000 or not np.isfinite(data).all():
        pytest.fail(f"{path} does not hold time, vin and vout as finite numbers")
    time, vin, _, vout = data.T
    return time, vin, vout


def fall_end(time, vin):
    """The first time after the peak of vin at which it is back at its starting value."""
    top = int(np.argmax(vin))
    back = np.flatnonzero(vin[top:] <= vin[0] + 1e-6)
    if vin[top] < vin[0] + 1 or len(back) == 0:
        pytest.fail("vin does not rise by a volt and fall back")
    return time[top + back[0]]


def formula_readings(root, folder, control, light_drop, heavy_drop):
    title, _, body = (root / "tests" / "cases" / "fall_formula.spice").read_text().partition("\n")
    if body.count(".end\n") != 1:
        pytest.fail("tests/cases/fall_formula.spice does not end with one .end line")
    # the last .param overrides the deck's default
    body = body.replace(".end\n", f".param light_drop={light_drop!r} heavy_drop={heavy_drop!r}\n{control}.end\n")
    output = spice.batch(folder, title + "\n" + body, "fall_formula.spice")
    return spice.parse_figures(output, [FIGURE], {FIGURE: 2})[FIGURE]


# second check on the regulator, tt, 27 C, 2.5 V

def test_reading_against_the_written_waveform(fall):
    figures, folder = fall
    for load, figure in zip(LOADS, figures):
        time, vin, vout = waveform(folder / f"fall_{load}")
        end = fall_end(time, vin)
        assert end == pytest.approx(FALL_END_S, abs=1e-8)
        assert np.interp(end + READ_AFTER_S, time, vin) == pytest.approx(2.5, abs=1e-6)
        assert figure == pytest.approx(np.interp(end + READ_AFTER_S, time, vout), abs=1e-4)


# The formula deck holds vout at 1.8 V but for a notch 0.4 us wide at 1066 us, so a reading from the start of
# the fall, from the rise, or at the other load reads 1.8 V. Each case has one load just past a limit of the row
# and the other just inside it, in both orders.
@pytest.mark.parametrize("light_drop, heavy_drop", [(0.055, 0.053), (0.053, 0.055), (-0.055, -0.053),
                                                    (-0.053, -0.055)])
def test_reading_takes_each_load_at_1_ms_after_the_fall(root, tmp_path, light_drop, heavy_drop):
    control = control_block(built(root, "build/benches/fall.spice"))
    readings = formula_readings(root, tmp_path, control, light_drop, heavy_drop)
    assert readings == pytest.approx([1.8 - light_drop, 1.8 - heavy_drop], abs=1e-5)
    outside = [not LOW_V <= value <= HIGH_V for value in readings]
    assert outside == [abs(light_drop) > 0.054, abs(heavy_drop) > 0.054]


@pytest.mark.parametrize("printed", ["", "vout_after_fall = nan", "vout_after_fall = 1.80V",
                                     "vout_after_fall = 1.80\nvout_after_fall = 1.79\nvout_after_fall = 1.78"])
def test_reading_missing_or_garbled_fails(fall, printed):
    _, folder = fall
    output = (folder / "run.log").read_text()
    line = re.compile(rf"^{FIGURE} = .*$", re.MULTILINE)
    if len(line.findall(output)) != 2:
        pytest.fail(f"{folder / 'run.log'} does not print {FIGURE} twice")
    with pytest.raises(spice.SpiceError, match=FIGURE):
        spice.parse_figures(line.sub(printed, output, count=1), [FIGURE], {FIGURE: 2})


@pytest.mark.parametrize("content", [None, "0 2.5 0 1.8\n1e-9 garbled\n", "0 2.5 0\n1e-9 2.5 0\n"])
def test_missing_or_garbled_waveform_fails(tmp_path, content):
    path = tmp_path / "fall_1m"
    if content is not None:
        path.write_text(content)
    with pytest.raises(pytest.fail.Exception):
        waveform(path)
