import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import pandas as pd

from . import lookup, spice, tables
from .tables import BOLTZMANN, KELVIN, TableError

FREQUENCY = 1e6

# one bias point a device, on the grid of the sweep and of the noise sweep
POINTS = {
    "nfet_g5v0d10v5": {"l": 1, "vgs": 1.5, "vds": 2.0, "vsb": 0.5, "noise_vgs": 1.5},
    "pfet_g5v0d10v5": {"l": 1, "vgs": 1.5, "vds": 2.0, "vsb": 0.5, "noise_vgs": 1.5},
    "nfet_01v8": {"l": 0.15, "vgs": 0.7, "vds": 0.8, "vsb": 0.3, "noise_vgs": 0.7},
    "pfet_01v8": {"l": 0.15, "vgs": 0.7, "vds": 0.8, "vsb": 0.3, "noise_vgs": 0.7},
}

# one point a device between the grid lines of vgs, vds and vsb, for the interpolation
BETWEEN = {
    "nfet_g5v0d10v5": {"l": 1.5, "vgs": 1.2125, "vds": 1.5, "vsb": 0.25},
    "pfet_g5v0d10v5": {"l": 1.5, "vgs": 1.2125, "vds": 1.5, "vsb": 0.25},
    "nfet_01v8": {"l": 0.35, "vgs": 0.655, "vds": 0.6, "vsb": 0.15},
    "pfet_01v8": {"l": 0.35, "vgs": 0.655, "vds": 0.6, "vsb": 0.15},
}

# the terminal gm and gds of an .ac run sit below the model's own values by the drop across the kit's
# extrinsic source and drain resistance (0.5 % to 0.9 % at the check points), hence their wider tolerance
TOLERANCES = {"id": 0.01, "gm": 0.01, "gds": 0.01, "fingers": 0.005, "cgg": 0.02, "cgd": 0.02, "cdd": 0.02,
              "ft": 0.02, "gamma": 0.02, "gm_terminal": 0.02, "gds_terminal": 0.02,
              "id_between": 0.03, "gm_between": 0.03}

MEASURED = ("id", "gm", "gds", "id_between", "gm_between", "id_four", "cgg", "gm_terminal", "cgd", "cdd", "gds_terminal",
            "noise_white", "noise_middle", "noise_low", "noise_gm")
LINE = re.compile(r"^\s*check_(\w+)\s*=\s*(\S+)\s*$")


@dataclass(frozen=True)
class Comparison:
    name: str
    table: float
    measured: float
    tolerance: float

    @property
    def error(self):
        return abs(self.table - self.measured) / abs(self.measured)

    @property
    def ok(self):
        return math.isfinite(self.table) and math.isfinite(self.measured) and self.measured != 0 \
            and self.error <= self.tolerance

    def line(self):
        verdict = "pass" if self.ok else "FAIL"
        return (f"{verdict} {self.name:12s} table {self.table:.5g}  ngspice {self.measured:.5g}  "
                f"error {100 * self.error:.2f} % (limit {100 * self.tolerance:g} %)")


def deck(name, corner, temp=27):
    dev = tables.device(name)
    point = POINTS[name]
    between = BETWEEN[name]
    sign = dev.polarity
    length = f"l={point['l']:g}"
    lines = [f"* {name} {corner} table check", spice.header(corner, temp).rstrip(),
             ".options reltol=1e-7 abstol=1e-18 vntol=1e-12",
             f"vg g 0 dc {sign * point['vgs']:g} ac 0",
             f"vd d 0 dc {sign * point['vds']:g} ac 0",
             f"vb b 0 {-sign * point['vsb']:g}",
             f"xone d g 0 b {dev.model} {length} {dev.geometry()}",
             f"vgfour gfour 0 {sign * point['vgs']:g}",
             f"vdfour dfour 0 {sign * point['vds']:g}",
             f"xfour dfour gfour 0 b {dev.model} {length} {dev.geometry(4)}",
             f"vgnoise gnoise 0 dc {sign * point['noise_vgs']:g} ac 1",
             f"vdnoise dnoise 0 {sign * dev.noise_vds:g}",
             f"xnoise dnoise gnoise 0 0 {dev.model} {length} {dev.geometry()}",
             "hnoise out 0 vdnoise 1",
             f"vgbetween gbetween 0 {sign * between['vgs']:g}",
             f"vdbetween dbetween 0 {sign * between['vds']:g}",
             f"vbbetween bbetween 0 {-sign * between['vsb']:g}",
             f"xbetween dbetween gbetween 0 bbetween {dev.model} l={between['l']:g} {dev.geometry()}",
             ".control",
             "op",
             f"let check_id = {-sign} * i(vd)",
             f"let check_id_four = {-sign} * i(vdfour)",
             f"let check_gm = @m.xone.m{dev.model}[gm]",
             f"let check_gds = @m.xone.m{dev.model}[gds]",
             f"let check_noise_gm = @m.xnoise.m{dev.model}[gm]",
             f"let check_id_between = {-sign} * i(vdbetween)",
             f"let check_gm_between = @m.xbetween.m{dev.model}[gm]",
             "print check_id check_id_four check_gm check_gds check_noise_gm check_id_between check_gm_between"]
    omega = 2 * math.pi * FREQUENCY
    lines += ["alter vg ac = 1",
              f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              f"let check_cgg = imag(-i(vg)) / {omega:.10g}",
              "let check_gm_terminal = real(-i(vd))",
              "print check_cgg check_gm_terminal",
              "alter vg ac = 0", "alter vd ac = 1",
              f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              f"let check_cgd = imag(i(vg)) / {omega:.10g}",
              f"let check_cdd = imag(-i(vd)) / {omega:.10g}",
              "let check_gds_terminal = real(-i(vd))",
              "print check_cgd check_cdd check_gds_terminal",
              f"noise v(out) vgnoise dec 1 1 {tables.NOISE_WHITE_HZ:g}",
              "setplot previous",
              "let check_noise_low = onoise_spectrum[0] ^ 2",
              "let check_noise_middle = onoise_spectrum[3] ^ 2",
              "let check_noise_white = onoise_spectrum[9] ^ 2",
              "print check_noise_low check_noise_middle check_noise_white",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(output):
    found = {}
    for line in output.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        value = tables._float(text, f"check figure {name}")
        if name in found:
            raise TableError(f"check figure {name} is printed twice")
        found[name] = value
    missing = [name for name in MEASURED if name not in found]
    if missing:
        raise TableError(f"check figures not printed: {', '.join(missing)}")
    return found


def table_row(name, corner, folder, temp=27):
    point = POINTS[name]
    frame = pd.read_csv(tables.table_path(folder, name, corner))
    selected = frame[(frame["temp"] == temp) & (abs(frame["l"] - point["l"]) < 1e-9) &
                     (abs(frame["vgs"] - point["vgs"]) < 1e-9) & (abs(frame["vds"] - point["vds"]) < 1e-9) &
                     (abs(frame["vsb"] - point["vsb"]) < 1e-9)]
    if len(selected) != 1:
        raise TableError(f"{name} {corner}: {len(selected)} table rows at the check point, one expected")
    noise = pd.read_csv(tables.noise_path(folder, name, corner))
    noise_row = noise[(noise["temp"] == temp) & (abs(noise["l"] - point["l"]) < 1e-9) &
                      (abs(noise["vgs"] - point["noise_vgs"]) < 1e-9)]
    if len(noise_row) != 1:
        raise TableError(f"{name} {corner}: {len(noise_row)} noise rows at the check point, one expected")
    return selected.iloc[0].to_dict(), noise_row.iloc[0].to_dict()


def compare(row, noise_row, between, measured, temp=27):
    white, _, _ = tables.split_noise(measured["noise_low"], measured["noise_middle"], measured["noise_white"])
    gamma = white / (4 * BOLTZMANN * (temp + KELVIN) * measured["noise_gm"])
    return [
        Comparison("id", row["id"], measured["id"], TOLERANCES["id"]),
        Comparison("gm", row["gm"], measured["gm"], TOLERANCES["gm"]),
        Comparison("gds", row["gds"], measured["gds"], TOLERANCES["gds"]),
        Comparison("gm_terminal", row["gm"], measured["gm_terminal"], TOLERANCES["gm_terminal"]),
        Comparison("gds_terminal", row["gds"], measured["gds_terminal"], TOLERANCES["gds_terminal"]),
        Comparison("fingers", 4 * row["id"], measured["id_four"], TOLERANCES["fingers"]),
        Comparison("cgg", row["cgg"], measured["cgg"], TOLERANCES["cgg"]),
        Comparison("cgd", row["cgd"], measured["cgd"], TOLERANCES["cgd"]),
        Comparison("cdd", row["cdd"], measured["cdd"], TOLERANCES["cdd"]),
        Comparison("ft", row["ft"], row["gm"] / (2 * math.pi * measured["cgg"]), TOLERANCES["ft"]),
        Comparison("gamma", noise_row["gamma"], gamma, TOLERANCES["gamma"]),
        Comparison("id_between", between["id"], measured["id_between"], TOLERANCES["id_between"]),
        Comparison("gm_between", between["gm"], measured["gm_between"], TOLERANCES["gm_between"]),
    ]


def check(name, corner, folder, work):
    tables.device(name)
    tables.corner_name(corner)
    for path in (tables.table_path(folder, name, corner), tables.noise_path(folder, name, corner)):
        if not Path(path).is_file():
            raise TableError(f"{path}: table file not found")
    run = Path(work) / f"check-{name}-{corner}"
    output = tables._ngspice(run, deck(name, corner), "check.sp", timeout=600)
    row, noise_row = table_row(name, corner, folder)
    between = lookup.Table(name, corner, folder).at(temp=27, **BETWEEN[name])
    return compare(row, noise_row, between, parse(output))


def check_many(pairs, folder, work, jobs=None):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pair: pool.submit(check, pair[0], pair[1], folder, work) for pair in pairs}
        return {pair: future.result() for pair, future in futures.items()}
