import os
import re
import shutil
import subprocess
from pathlib import Path

from .params import NUMBER


class SpiceError(RuntimeError):
    pass


CORNERS = ("tt", "ss", "ff", "sf", "fs")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^(\.include\s+)(\S+)\s*$", re.IGNORECASE)
ERRORS = re.compile(r"^\s*(error|fatal)\b|could not find|no such (vector|file)|simulation interrupted", re.IGNORECASE)

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""


def kit_library(pdk_root=None, pdk=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    pdk = pdk or os.environ.get("PDK", "sky130A")
    library = Path(pdk_root) / pdk / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise SpiceError(f"{library}: kit model library not found (check PDK_ROOT and PDK)")
    return library


def header(corner="tt", temp=27, params=None):
    if corner not in CORNERS:
        raise SpiceError(f"unknown corner {corner!r}; the kit has {', '.join(CORNERS)}")
    lines = [f".lib {kit_library()} {corner}", f".temp {temp:g}"]
    for name, value in (params or {}).items():
        lines.append(f".param {name}={value:g}")
    return "\n".join(lines) + "\n"


def absolute_includes(text, folder):
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match.group(2)):
            line = match.group(1) + str((Path(folder) / match.group(2)).resolve())
        lines.append(line)
    return "\n".join(lines) + "\n"


def times(count):
    return {1: "once", 2: "twice"}.get(count, f"{count} times")


def parse_figures(output, names, counts=None):
    """A name in counts must be printed that many times, and its values come back as a list in the order printed."""
    counts = {name.lower(): count for name, count in (counts or {}).items()}
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1).lower() in names:
            name, text = match.group(1).lower(), match.group(2)
            if not NUMBER.match(text):
                raise SpiceError(f"figure {name} is not a number: {text!r}")
            found.setdefault(name, []).append(float(text))
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"figures not printed: {', '.join(missing)}")
    for name, values in found.items():
        expected = counts.get(name, 1)
        if len(values) != expected:
            raise SpiceError(f"figure {name} is printed {times(len(values))}, not {times(expected)}")
    return {name: values if name in counts else values[0] for name, values in found.items()}


def batch(folder, text, name, timeout=900):
    """Run one deck in batch ngspice in its own folder, on one thread, and return what it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, env=environment, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice on {folder / name} did not finish in {timeout} s") from None
    output = result.stdout + result.stderr
    log = folder / (Path(name).stem + ".log")
    log.write_text(output)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited {result.returncode}; see {log}")
    bad = [line for line in output.splitlines() if ERRORS.search(line)]
    if bad:
        raise SpiceError(f"ngspice reported: {bad[0].strip()}; see {log}")
    return output


def run(deck, folder, names, corner="tt", temp=27, params=None, counts=None):
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    deck = Path(deck)
    if not deck.is_file():
        raise SpiceError(f"{deck}: deck not found")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    title, _, body = deck.read_text().partition("\n")
    text = title + "\n" + header(corner, temp, params) + absolute_includes(body, deck.parent)
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited {result.returncode}; see {folder / 'run.log'}")
    bad = [line for line in output.splitlines() if ERRORS.search(line)]
    if bad:
        raise SpiceError(f"ngspice reported: {bad[0].strip()}")
    return parse_figures(output, [name.lower() for name in names], counts)
