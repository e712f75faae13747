import re
import statistics
import sys
from pathlib import Path

from . import spice

NOMINAL = 1.8
WINDOW = (1.764, 1.836)
WORST = 5
SAMPLE = re.compile(r"_sample_(\d+)$")
COUNTS = {"vout": 2, "vout_mid": 1}
SERIES = (("vout_mid", 0, "vout_mid, 100 uA"), ("vout", 0, "vout, 10 uA"), ("vout", 1, "vout, 1 mA"))


class StudyError(RuntimeError):
    pass


def conditions(run):
    """The corner, supply and temperature from the title that signoff writes at the top of a run's deck."""
    deck = run / "run.sp"
    if not deck.is_file():
        raise StudyError(f"{deck}: no deck")
    title = deck.read_text(errors="replace").partition("\n")[0]
    if not title.startswith("* run at "):
        raise StudyError(f"{deck}: the title {title!r} names no conditions")
    return title.removeprefix("* run at ").strip()


def samples(folder, expected):
    """{sample: figures} from the run logs of a bench's mismatch samples, and the conditions they share."""
    folder = Path(folder)
    runs = sorted((int(match[1]), path) for path in folder.glob("*_sample_*") if (match := SAMPLE.search(path.name)))
    if len(runs) != expected:
        raise StudyError(f"{folder}: {len(runs)} sample runs, not {expected}")
    found, shared = {}, {conditions(path) for _, path in runs}
    if len(shared) != 1:
        raise StudyError(f"{folder}: the samples ran under {len(shared)} different conditions")
    for number, path in runs:
        log = path / "run.log"
        if not log.is_file():
            raise StudyError(f"{log}: no run log")
        text = log.read_text(errors="replace")
        if bad := [line for line in text.splitlines() if spice.ERRORS.search(line)]:
            raise StudyError(f"{log}: ngspice reported: {bad[0].strip()}")
        try:
            found[number] = spice.parse_figures(text, list(COUNTS), COUNTS)
        except spice.SpiceError as error:
            raise StudyError(f"{log}: {error}") from None
    return found, shared.pop()


def summary(found, where, source):
    lines = [f"{len(found)} mismatch samples of the dc bench at {where}, from {source}", "",
             f"{'figure':<18}{'mean V':>10}{'sigma mV':>10}{'-3 sigma V':>12}{'+3 sigma V':>12}"]
    worst, window = [], {}
    for name, index, label in SERIES:
        values = {number: figures[name][index] for number, figures in found.items()}
        mean, sigma = statistics.fmean(values.values()), statistics.stdev(values.values())
        window[label] = (mean - 3 * sigma, mean + 3 * sigma)
        lines.append(f"{label:<18}{mean:>10.4f}{sigma * 1e3:>10.2f}{mean - 3 * sigma:>12.4f}{mean + 3 * sigma:>12.4f}")
        ranked = sorted(values.items(), key=lambda item: -abs(item[1] - NOMINAL))[:WORST]
        worst += ["", f"farthest from {NOMINAL:g} V, {label}", f"{'sample':>8}{'value V':>10}{'offset mV':>11}"]
        worst += [f"{number:>8}{value:>10.4f}{(value - NOMINAL) * 1e3:>11.1f}" for number, value in ranked]
    low, high = window[SERIES[0][2]]
    inside = WINDOW[0] <= low and high <= WINDOW[1]
    verdict = (f"vout_mid lies {'within' if inside else 'outside'} the window of the row vout_mc_3sigma, "
               f"{WINDOW[0]:g} V to {WINDOW[1]:g} V, at 3 sigma")
    return "\n".join(lines + ["", verdict] + worst) + "\n"


def command(args):
    try:
        found, where = samples(args.folder, args.samples)
    except StudyError as error:
        print(f"dibsize: {error}", file=sys.stderr)
        return 1
    text = summary(found, where, args.folder)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(text, end="")
    return 0
