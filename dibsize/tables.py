import gzip
import io
import json
import math
import os
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spice

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
TEMPS = (-40, 27, 125)
FORMAT = 1


class TableError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    polarity: int
    width: float
    lengths: tuple
    vgs_max: float
    vgs_step: float
    vds: tuple
    vsb: tuple
    noise_vgs: tuple
    noise_vds: float

    @property
    def model(self):
        return f"sky130_fd_pr__{self.name}"

    @property
    def vgs(self):
        count = int(round(self.vgs_max / self.vgs_step))
        return tuple(round(step * self.vgs_step, 6) for step in range(count + 1))

    def geometry(self, fingers=1):
        # drain and source areas as the kit's xschem symbols write them
        width = self.width * fingers
        drain = int((fingers + 1) / 2)
        source = int((fingers + 2) / 2)
        return (f"w={width:g} nf={fingers} ad={drain * self.width * 0.29:g} as={source * self.width * 0.29:g} "
                f"pd={2 * drain * (self.width + 0.29):g} ps={2 * source * (self.width + 0.29):g} "
                f"nrd={0.29 / width:g} nrs={0.29 / width:g}")


def _range(start, stop, step):
    count = int(round((stop - start) / step))
    return tuple(round(start + index * step, 6) for index in range(count + 1))


DEVICES = {
    "nfet_g5v0d10v5": Device("nfet_g5v0d10v5", 1, 5.0, (0.5, 0.6, 0.8, 1, 1.5, 2, 3, 4, 6, 8), 5.0, 0.025,
                             (0.1, 0.25, 0.5, 1.0, 2.0, 3.3, 5.0), (0, 0.5, 1.0), _range(0.2, 3.0, 0.1), 1.5),
    "pfet_g5v0d10v5": Device("pfet_g5v0d10v5", -1, 5.0, (0.5, 0.6, 0.8, 1, 1.5, 2, 3, 4, 6, 8), 5.0, 0.025,
                             (0.1, 0.25, 0.5, 1.0, 2.0, 3.3, 5.0), (0, 0.5, 1.0), _range(0.2, 3.0, 0.1), 1.5),
    "nfet_01v8": Device("nfet_01v8", 1, 2.0, (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 4, 8), 1.8, 0.01,
                        (0.1, 0.2, 0.4, 0.8, 1.2, 1.8), (0, 0.3, 0.6), _range(0.2, 1.8, 0.05), 0.9),
    "pfet_01v8": Device("pfet_01v8", -1, 2.0, (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 4, 8), 1.8, 0.01,
                        (0.1, 0.2, 0.4, 0.8, 1.2, 1.8), (0, 0.3, 0.6), _range(0.2, 1.8, 0.05), 0.9),
}

# the files that the blocks read; tables-all builds every device at every corner
BLOCK_SET = tuple((name, corner) for name in ("nfet_g5v0d10v5", "pfet_g5v0d10v5") for corner in spice.CORNERS) + \
    (("nfet_01v8", "tt"), ("pfet_01v8", "tt"))
ALL_SET = tuple((name, corner) for name in DEVICES for corner in spice.CORNERS)

OPERATING = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd", "cgso", "cgdo", "cgbo", "capbd", "vth", "vdsat")
COLUMNS = ("temp", "l", "vgs", "vds", "vsb", "id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "vth", "vdsat",
           "gm_id", "id_w", "gm_gds", "ft")
NOISE_COLUMNS = ("temp", "l", "vgs", "vds", "vsb", "id", "gm", "gm_id", "sid_white", "gamma", "flicker_1hz",
                 "flicker_1khz")
NOISE_WHITE_HZ = 1e9

UNITS = {
    "temp": "C", "l": "um", "vgs": "V", "vds": "V", "vsb": "V", "id": "A", "gm": "S", "gds": "S", "gmb": "S",
    "cgg": "F", "cgs": "F", "cgd": "F", "cdd": "F", "vth": "V", "vdsat": "V", "gm_id": "1/V", "id_w": "A/um",
    "gm_gds": "", "ft": "Hz", "sid_white": "A^2/Hz", "gamma": "", "flicker_1hz": "A^2/Hz",
    "flicker_1khz": "A^2/Hz",
}

DEFINITIONS = {
    "sign": "voltages are magnitudes referred to the source: vgs is VGS of an nfet and VSG of a pfet, vds is VDS "
            "or VSD, vsb is VSB or VBS; id is the drain current flowing in the conducting sense (into the nfet "
            "drain, out of the pfet drain), so id, gm, gds and gmb are positive; vth and vdsat are magnitudes",
    "capacitance": "cgg = cgg + cgso + cgdo + cgbo, cgs = cgso - dQg/dVs, cgd = cgdo - dQg/dVd and "
                   "cdd = dQd/dVd + cgdo + capbd, where cgg, dQg/dVs, dQg/dVd and dQd/dVd are the BSIM4 "
                   "intrinsic operating-point values that ngspice reports and the rest are its overlap and "
                   "junction values, so each is the capacitance that an .ac run sees at that terminal",
    "ft": "gm / (2 pi cgg) with the total cgg",
    "geometry": "one finger of the table width, with ad, as, pd, ps, nrd and nrs as the kit's xschem symbols write them",
    "gamma": "Sid / (4 k T gm), Sid from ngspice .noise of one device at 1 GHz with gate, drain, source and "
             "body on ideal sources",
    "flicker_1hz": "Sid at 1 Hz less the white part, A^2/Hz",
    "flicker_1khz": "Sid at 1 kHz less the white part, A^2/Hz; the kit's flicker falls more slowly than 1/f, "
                    "so the two columns give its slope",
}


def device(name):
    if name not in DEVICES:
        raise TableError(f"unknown device {name!r}; the tables have {', '.join(DEVICES)}")
    return DEVICES[name]


def corner_name(corner):
    if corner not in spice.CORNERS:
        raise TableError(f"unknown corner {corner!r}; the tables have {', '.join(spice.CORNERS)}")
    return corner


def table_path(folder, name, corner):
    return Path(folder) / name / f"{corner}.csv.gz"


def noise_path(folder, name, corner):
    return Path(folder) / name / f"{corner}.noise.csv.gz"


def sidecar_path(folder, name, corner):
    return Path(folder) / name / f"{corner}.json"


def _probe(instance, model, quantity):
    return f"@m.{instance}.m{model}[{quantity}]"


def _number(value):
    return f"{value:g}"


def sweep_deck(dev, corner, data_file):
    sign = dev.polarity
    lines = [f"* {dev.name} {corner} sweep", spice.header(corner).rstrip(),
             "vg g 0 0", "vd d 0 0", "vb b 0 0"]
    for index, length in enumerate(dev.lengths):
        lines.append(f"xl{index} d g 0 b {dev.model} l={_number(length)} {dev.geometry()}")
    probes = [_probe(f"xl{index}", dev.model, quantity)
              for index in range(len(dev.lengths)) for quantity in OPERATING]
    lines += [".control", "set wr_vecnames", "set wr_singlescale", "set appendwrite"]
    for start in range(0, len(probes), 8):
        lines.append("save " + " ".join(probes[start:start + 8]))
    lines.append("foreach temperature " + " ".join(_number(t) for t in TEMPS))
    lines.append("option temp = $temperature")
    lines.append("foreach bias " + " ".join(_number(v) for v in dev.vsb))
    lines.append(f"alter vb dc = {-sign} * $bias")
    lines.append("foreach drain " + " ".join(_number(v) for v in dev.vds))
    lines.append(f"alter vd dc = {sign} * $drain")
    lines.append(f"dc vg 0 {_number(sign * dev.vgs_max)} {_number(sign * dev.vgs_step)}")
    lines.append("echo sweep $temperature $bias $drain")
    lines.append(f"wrdata {data_file} " + " ".join(probes))
    lines += ["destroy", "end", "end", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(dev, corner):
    sign = dev.polarity
    lines = [f"* {dev.name} {corner} noise", spice.header(corner).rstrip(),
             "vg g 0 dc 0 ac 1", "vb b 0 0"]
    for index, length in enumerate(dev.lengths):
        lines += [f"vd{index} d{index} 0 {_number(sign * dev.noise_vds)}",
                  f"xl{index} d{index} g 0 b {dev.model} l={_number(length)} {dev.geometry()}",
                  f"h{index} out{index} 0 vd{index} 1"]
    lines.append(".control")
    lines.append("foreach temperature " + " ".join(_number(t) for t in TEMPS))
    lines.append("option temp = $temperature")
    lines.append("foreach gate " + " ".join(_number(v) for v in dev.noise_vgs))
    lines.append(f"alter vg dc = {sign} * $gate")
    lines.append("op")
    for index in range(len(dev.lengths)):
        lines.append(f"let id{index} = {_probe(f'xl{index}', dev.model, 'id')}")
        lines.append(f"let gm{index} = {_probe(f'xl{index}', dev.model, 'gm')}")
    for index in range(len(dev.lengths)):
        lines.append(f"echo operating $temperature $gate {index} $&id{index} $&gm{index}")
    for index in range(len(dev.lengths)):
        lines += [f"noise v(out{index}) vg dec 1 1 {NOISE_WHITE_HZ:g}",
                  "setplot previous",
                  "let low = onoise_spectrum[0]", "let middle = onoise_spectrum[3]", "let high = onoise_spectrum[9]",
                  f"echo density $temperature $gate {index} $&low $&middle $&high",
                  "destroy all"]
    lines += ["end", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _ngspice(folder, deck_text, name, timeout):
    try:
        return spice.batch(folder, deck_text, name, timeout)
    except spice.SpiceError as error:
        raise TableError(str(error)) from None


def _float(text, where):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise TableError(f"{where}: not a finite number: {text!r}")
    return value


def parse_sweeps(dev, output, data_file):
    order = []
    for line in output.splitlines():
        words = line.split()
        if words[:1] == ["sweep"]:
            if len(words) != 4:
                raise TableError(f"garbled sweep line: {line!r}")
            order.append(tuple(_float(word, "sweep line") for word in words[1:]))
    expected = len(TEMPS) * len(dev.vsb) * len(dev.vds)
    if len(order) != expected:
        raise TableError(f"{len(order)} sweeps ran, {expected} expected")
    text = Path(data_file).read_text().splitlines()
    block = len(dev.vgs) + 1
    if len(text) != expected * block:
        raise TableError(f"{data_file}: {len(text)} lines, {expected * block} expected")
    width = 1 + len(dev.lengths) * len(OPERATING)
    headers = text[::block]
    for number, header in enumerate(headers):
        if len(header.split()) != width:
            raise TableError(f"{data_file}: sweep {number} has {len(header.split())} columns, {width} expected")
    body = [line for number, line in enumerate(text) if number % block]
    try:
        values = np.array(" ".join(body).split(), dtype=float)
    except ValueError as error:
        raise TableError(f"{data_file}: {error}") from None
    if values.size != expected * len(dev.vgs) * width:
        raise TableError(f"{data_file}: {values.size} numbers, {expected * len(dev.vgs) * width} expected")
    if not np.all(np.isfinite(values)):
        raise TableError(f"{data_file}: a value is not finite")
    values = values.reshape(expected, len(dev.vgs), width)
    rows = []
    for number, (temp, bias, drain) in enumerate(order):
        gate = np.abs(values[number, :, 0])
        if not np.allclose(gate, dev.vgs, atol=1e-6):
            raise TableError(f"{data_file}: sweep {number} has gate voltages off the grid")
        for index, length in enumerate(dev.lengths):
            part = values[number, :, 1 + index * len(OPERATING):1 + (index + 1) * len(OPERATING)]
            rows.append(_derive(dev, part, temp, length, gate, drain, bias))
    return np.vstack(rows)


def _derive(dev, part, temp, length, gate, drain, bias):
    value = dict(zip(OPERATING, part.T))
    # ngspice's BSIM4 reports id in the conducting sense for both polarities
    current = value["id"]
    cgg = value["cgg"] + value["cgso"] + value["cgdo"] + value["cgbo"]
    cgs = value["cgso"] - value["cgs"]
    cgd = value["cgdo"] - value["cgd"]
    cdd = value["cdd"] + value["cgdo"] + value["capbd"]
    count = len(gate)
    with np.errstate(divide="ignore", invalid="ignore"):
        gm_id = np.where(current > 0, value["gm"] / current, np.nan)
        gm_gds = value["gm"] / value["gds"]
        ft = value["gm"] / (2 * math.pi * cgg)
    return np.column_stack([
        np.full(count, temp), np.full(count, length), gate, np.full(count, drain), np.full(count, bias),
        current, value["gm"], value["gds"], value["gmbs"], cgg, cgs, cgd, cdd,
        np.abs(value["vth"]), np.abs(value["vdsat"]), gm_id, current / dev.width, gm_gds, ft])


def split_noise(low, middle, high):
    """White and flicker parts of Sid from its values at 1 Hz, 1 kHz and 1 GHz.

    The kit's flicker noise falls as 1/f^ef with ef near 0.85, so at 1 GHz it can still be 1 % of the
    white part; its slope is fitted from the two low points and its share at 1 GHz taken out.
    """
    white = high
    for _ in range(20):
        flicker, flicker_khz = low - white, middle - white
        if flicker <= 0 or flicker_khz <= 0:
            break
        slope = math.log10(flicker / flicker_khz) / 3
        white = high - flicker * NOISE_WHITE_HZ ** -slope
    return white, low - white, middle - white


def parse_noise(dev, output):
    operating, density = {}, {}
    for line in output.splitlines():
        words = line.split()
        if words[:1] in (["operating"], ["density"]):
            if len(words) != (6 if words[0] == "operating" else 7) or not words[3].isdigit():
                raise TableError(f"garbled noise line: {line!r}")
            key = (_float(words[1], "noise line"), _float(words[2], "noise line"), int(words[3]))
            target = operating if words[0] == "operating" else density
            if key in target:
                raise TableError(f"noise point {key} printed twice")
            target[key] = tuple(_float(word, "noise line") for word in words[4:])
    expected = len(TEMPS) * len(dev.noise_vgs) * len(dev.lengths)
    if len(operating) != expected or set(operating) != set(density):
        raise TableError(f"noise sweep gave {len(operating)} operating points and {len(density)} densities, "
                         f"{expected} expected")
    rows = []
    for (temp, gate, index), (current, gm) in sorted(operating.items()):
        white, flicker, flicker_khz = split_noise(*(value ** 2 for value in density[(temp, gate, index)]))
        gamma = white / (4 * BOLTZMANN * (temp + KELVIN) * gm)
        rows.append((temp, dev.lengths[index], gate, dev.noise_vds, 0.0, current, gm,
                     gm / current if current > 0 else math.nan, white, gamma, flicker, flicker_khz))
    return np.array(rows)


def _write_csv(path, columns, data):
    buffer = io.StringIO()
    buffer.write(",".join(columns) + "\n")
    np.savetxt(buffer, data, delimiter=",", fmt="%.7g")
    temporary = path.with_name(path.name + ".tmp")
    with gzip.open(temporary, "wt", compresslevel=6) as handle:
        handle.write(buffer.getvalue())
    temporary.replace(path)


def ngspice_version():
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip(" *")
    raise TableError("ngspice -v printed no version")


def build(name, corner, folder, work, timeout=1800):
    dev = device(name)
    corner_name(corner)
    started = time.monotonic()
    run = Path(work) / f"{name}-{corner}"
    data_file = "sweep.txt"
    (run / data_file).unlink(missing_ok=True)
    output = _ngspice(run, sweep_deck(dev, corner, data_file), "sweep.sp", timeout)
    sweeps = parse_sweeps(dev, output, run / data_file)
    noise = parse_noise(dev, _ngspice(run, noise_deck(dev, corner), "noise.sp", timeout))
    target = table_path(folder, name, corner)
    target.parent.mkdir(parents=True, exist_ok=True)
    _write_csv(target, COLUMNS, sweeps)
    _write_csv(noise_path(folder, name, corner), NOISE_COLUMNS, noise)
    sidecar = {
        "format": FORMAT, "device": name, "model": dev.model, "corner": corner,
        "kit": str(spice.kit_library()), "ngspice": ngspice_version(),
        "width_um": dev.width, "fingers": 1, "temps": list(TEMPS), "lengths_um": list(dev.lengths),
        "vgs": {"start": 0, "stop": dev.vgs_max, "step": dev.vgs_step}, "vds": list(dev.vds), "vsb": list(dev.vsb),
        "noise": {"vgs": list(dev.noise_vgs), "vds": dev.noise_vds, "vsb": 0, "white_hz": NOISE_WHITE_HZ,
                  "file": noise_path(folder, name, corner).name},
        "columns": {column: UNITS[column] for column in COLUMNS},
        "noise_columns": {column: UNITS[column] for column in NOISE_COLUMNS},
        "definitions": DEFINITIONS, "rows": int(len(sweeps)), "seconds": round(time.monotonic() - started, 1),
    }
    sidecar_path(folder, name, corner).write_text(json.dumps(sidecar, indent=1) + "\n")
    (run / data_file).unlink()
    return sidecar


def build_many(pairs, folder, work, jobs=None):
    jobs = jobs or os.cpu_count() or 1
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [(pair, pool.submit(build, pair[0], pair[1], folder, work)) for pair in pairs]
        results, failures = [], []
        for pair, future in futures:
            try:
                results.append(future.result())
            except (TableError, spice.SpiceError) as error:
                failures.append(f"{pair[0]} {pair[1]}: {error}")
    if failures:
        raise TableError("; ".join(failures))
    return results
