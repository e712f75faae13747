import math

import numpy as np
import pytest

from dibsize import spice

LIMIT = 0.3
HYSTERESIS = 0.05
LOADS = 3
SECTION = "* ringing after a 5 % load step"
BLOCKS = ("foreach", "while", "if", "repeat", "dowhile")


@pytest.fixture(scope="module")
def section(root):
    """The ringing section of the built ac bench, from its first comment to the end of its foreach loop."""
    deck = root / "build" / "benches" / "ac.spice"
    if not deck.is_file():
        pytest.fail(f"{deck} is missing: run make netlist first")
    lines = deck.read_text().splitlines()
    starts = [number for number, line in enumerate(lines) if line.strip() == SECTION]
    if len(starts) != 1:
        pytest.fail(f"{deck} holds '{SECTION}' {spice.times(len(starts))}, not once")
    depth = 0
    for number in range(starts[0] + 1, len(lines)):
        words = lines[number].split()
        word = words[0].lower() if words else ""
        if word == ".endc":
            break
        if depth == 0 and word in BLOCKS and word != "foreach":
            pytest.fail(f"the ringing section of {deck} opens a {word} block before its foreach loop")
        if word in BLOCKS:
            depth += 1
        elif word == "end":
            depth -= 1
            if depth == 0:
                return "\n".join(lines[starts[0]:number + 1]) + "\n"
    pytest.fail(f"the ringing section of {deck} has no end to its foreach loop")


def ringing(root, folder, case, section, zeta=None):
    """The figure that the bench's section prints on a deck of tests/cases, once for each load."""
    title, _, body = (root / "tests" / "cases" / case).read_text().partition("\n")
    if body.count(".end\n") != 1:
        pytest.fail(f"tests/cases/{case} does not end with one .end line")
    # the last .param overrides the deck's default
    if zeta is not None:
        body = body.replace(".end\n", f".param zeta={zeta!r}\n.end\n")
    text = title + "\n" + body.replace(".end\n", ".control\n" + section + ".endc\n.end\n")
    values = spice.parse_figures(spice.batch(folder, text, case), ["ringing"], {"ringing": LOADS})["ringing"]
    assert values == [values[0]] * LOADS
    return values[0]


# hand calculation on the decks' formulas, sampled every 1 ns

def sampled(vout):
    time = np.arange(0, 31e-6 + 0.5e-9, 1e-9)
    after = np.clip(time - 1e-6, 0, None)
    return time, np.where(time > 1e-6, vout(after), 1.8)


def hand_figures(time, vout):
    """The rebound and the swing of the bench, taken on the samples."""
    last = time >= 26e-6
    final = np.trapezoid(vout[last], time[last]) / (time[last][-1] - time[last][0])
    window = np.flatnonzero((time >= 1e-6) & (time <= 11e-6))
    start = window[np.argmin(vout[window])]
    dip = vout[start]
    rebound = abs(vout[start:].max() - final) / abs(final - dip)

    hysteresis = HYSTERESIS * abs(final - dip)
    peak, trough, found = dip, dip, False
    for level in vout[start:]:
        if found:
            trough = min(trough, level)
            if level > trough + hysteresis:
                break
        else:
            peak = max(peak, level)
            if level < peak - hysteresis:
                found, trough = True, level
    swing = (peak - trough) / (peak - dip) if found else 0.0
    return rebound, swing


def ring_on_slow_recovery(after):
    return 1.8 - (10e-3 * (np.exp(-after / 3e-6) - np.exp(-after / 50e-9))
                  + 4e-3 * np.exp(-after / 1e-6) * np.sin(2 * np.pi * 2.5e6 * after))


def overshoot_without_ring(after):
    return 1.8 + 5e-3 * np.exp(-after / 3e-6) - 20e-3 * np.exp(-after / 500e-9) + 15e-3 * np.exp(-after / 100e-9)


def ring_ratio(zeta):
    return math.exp(-math.pi * zeta / math.sqrt(1 - zeta * zeta))


# cases

# The rebound alone, the figure before the swing was added, reads 8e-5 on this deck.
def test_ring_on_slow_recovery_fails_the_row(root, tmp_path, section):
    assert ringing(root, tmp_path, "ring_on_slow_recovery.spice", section) > LIMIT


def test_clean_recovery_reads_near_zero(root, tmp_path, section):
    assert ringing(root, tmp_path, "clean_recovery.spice", section) < 0.01


@pytest.mark.parametrize("zeta, past", [(0.355, True), (0.361, False)])
def test_damped_ring_either_side_of_the_limit(root, tmp_path, section, zeta, past):
    hand = ring_ratio(zeta)
    assert (hand > LIMIT) == past
    figure = ringing(root, tmp_path, "damped_ring.spice", section, zeta)
    assert (figure > LIMIT) == past
    assert figure == pytest.approx(hand, abs=0.002)


# The swing is the greater figure on the first deck and the rebound on the second, and each straddles the limit
# against the other.
@pytest.mark.parametrize("case, vout, greater", [("ring_on_slow_recovery.spice", ring_on_slow_recovery, "swing"),
                                                 ("overshoot_without_ring.spice", overshoot_without_ring, "rebound")])
def test_figure_against_a_hand_calculation(root, tmp_path, section, case, vout, greater):
    rebound, swing = hand_figures(*sampled(vout))
    assert (swing > rebound) == (greater == "swing")
    assert min(rebound, swing) < LIMIT < max(rebound, swing)
    assert ringing(root, tmp_path, case, section) == pytest.approx(max(rebound, swing), abs=0.005)
