import gzip
import shutil
from dataclasses import replace

import numpy as np
import pytest

from dibsize import lookup, tablecheck, tables
from dibsize.tables import TableError


@pytest.fixture(scope="module")
def checks(folder, tmp_path_factory):
    pairs = tuple((name, "tt") for name in tables.DEVICES)
    return tablecheck.check_many(pairs, folder, tmp_path_factory.mktemp("check"), jobs=4)


@pytest.fixture(scope="module")
def small():
    return replace(tables.DEVICES["nfet_01v8"], lengths=(0.15, 1), vgs_max=0.02, vds=(0.8,), vsb=(0, 0.3, 0.6),
                   noise_vgs=(0.5, 0.7))


def copy_table(folder, tmp_path, name="nfet_01v8", corner="tt"):
    target = tmp_path / "tables"
    (target / name).mkdir(parents=True)
    for path in (tables.table_path, tables.noise_path, tables.sidecar_path):
        shutil.copy(path(folder, name, corner), path(target, name, corner))
    return target


def rewrite(path, change):
    with gzip.open(path, "rt") as handle:
        lines = handle.read().splitlines()
    with gzip.open(path, "wt") as handle:
        handle.write("\n".join(change(lines)) + "\n")


# one point of each table against separate ngspice runs

@pytest.mark.parametrize("name", list(tables.DEVICES))
def test_table_point_holds_to_ngspice(checks, name):
    comparisons = checks[(name, "tt")]
    assert {c.name for c in comparisons} >= {"id", "gm", "gds", "fingers", "cgg", "cgd", "cdd", "ft", "gamma"}
    assert all(c.ok for c in comparisons), "\n".join(c.line() for c in comparisons)


@pytest.mark.parametrize("name", ["pfet_01v8", "pfet_g5v0d10v5"])
def test_pfet_current_is_stored_in_the_conducting_sense(checks, folder, name):
    row, _ = tablecheck.table_row(name, "tt", folder)
    assert row["id"] > 0 and row["gm"] > 0 and row["gds"] > 0
    measured = next(c for c in checks[(name, "tt")] if c.name == "id")
    assert measured.measured > 0 and measured.ok


@pytest.mark.parametrize("table, measured, ok", [
    (1.0099, 1.0, True), (1.0101, 1.0, False), (0.9901, 1.0, True), (0.9899, 1.0, False)])
def test_comparison_limit(table, measured, ok):
    assert tablecheck.Comparison("id", table, measured, 0.01).ok is ok


def test_comparison_of_nothing_fails():
    assert not tablecheck.Comparison("cgd", 1e-15, 0.0, 0.02).ok
    assert not tablecheck.Comparison("cgd", float("nan"), 1e-15, 0.02).ok


def test_check_output_missing_a_figure_fails():
    output = "\n".join(f"check_{name} = 1.0" for name in tablecheck.MEASURED if name != "cdd")
    with pytest.raises(TableError, match="not printed: cdd"):
        tablecheck.parse(output)


@pytest.mark.parametrize("text", ["nan", "1.0fF", "-"])
def test_check_output_garbled_fails(text):
    output = "\n".join(f"check_{name} = 1.0" for name in tablecheck.MEASURED)
    output = output.replace("check_cgg = 1.0", f"check_cgg = {text}")
    with pytest.raises(TableError):
        tablecheck.parse(output)


def test_check_of_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="table file not found"):
        tablecheck.check("nfet_01v8", "tt", tmp_path, tmp_path / "run")


# sweep and noise output

def sweep_text(dev, width):
    lines = []
    for _ in range(len(tables.TEMPS) * len(dev.vsb) * len(dev.vds)):
        lines.append(" ".join(["v-sweep"] + [f"p{index}" for index in range(width - 1)]))
        for gate in dev.vgs:
            lines.append(" ".join([f"{gate:g}"] + ["1e-06"] * (width - 1)))
    return lines


def sweep_output(dev):
    return "\n".join(f"sweep {t} {b} {d}" for t in tables.TEMPS for b in dev.vsb for d in dev.vds)


def test_sweep_output_is_read(small, tmp_path):
    width = 1 + len(small.lengths) * len(tables.OPERATING)
    (tmp_path / "sweep.txt").write_text("\n".join(sweep_text(small, width)) + "\n")
    rows = tables.parse_sweeps(small, sweep_output(small), tmp_path / "sweep.txt")
    assert rows.shape == (len(tables.TEMPS) * 3 * 2 * 3, len(tables.COLUMNS))


@pytest.mark.parametrize("damage", ["number", "short", "columns"])
def test_garbled_sweep_output_fails(small, tmp_path, damage):
    width = 1 + len(small.lengths) * len(tables.OPERATING)
    lines = sweep_text(small, width)
    if damage == "number":
        lines[5] = lines[5].replace("1e-06", "1e-0x", 1)
    elif damage == "short":
        lines = lines[:-1]
    else:
        lines[0] = lines[0] + " extra"
    (tmp_path / "sweep.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError):
        tables.parse_sweeps(small, sweep_output(small), tmp_path / "sweep.txt")


def test_missing_sweep_fails(small, tmp_path):
    width = 1 + len(small.lengths) * len(tables.OPERATING)
    (tmp_path / "sweep.txt").write_text("\n".join(sweep_text(small, width)) + "\n")
    output = "\n".join(sweep_output(small).splitlines()[:-1])
    with pytest.raises(TableError, match="sweeps ran"):
        tables.parse_sweeps(small, output, tmp_path / "sweep.txt")


def noise_output(small):
    lines = []
    for temp in tables.TEMPS:
        for gate in small.noise_vgs:
            for index in range(len(small.lengths)):
                lines.append(f"operating {temp} {gate} {index} 1e-06 2e-05")
                lines.append(f"density {temp} {gate} {index} 3e-11 4e-12 2e-12")
    return lines


def test_noise_output_gives_gamma(small):
    rows = tables.parse_noise(small, "\n".join(noise_output(small)))
    white, _, _ = tables.split_noise(3e-11 ** 2, 4e-12 ** 2, 2e-12 ** 2)
    gamma = rows[0, tables.NOISE_COLUMNS.index("gamma")]
    assert gamma == pytest.approx(white / (4 * tables.BOLTZMANN * (-40 + tables.KELVIN) * 2e-5), rel=1e-9)


def test_noise_split_takes_out_a_slow_flicker_slope():
    white, slope, flicker = 1e-24, 0.85, 1e-18
    values = [white + flicker * frequency ** -slope for frequency in (1, 1e3, 1e9)]
    found = tables.split_noise(*values)
    assert found[0] == pytest.approx(white, rel=1e-4)
    assert found[1] == pytest.approx(flicker, rel=1e-4)
    assert found[2] == pytest.approx(flicker * 1e3 ** -slope, rel=1e-3)
    assert values[2] > 1.01 * white


def test_noise_split_without_flicker():
    assert tables.split_noise(1e-24, 1e-24, 1e-24) == (1e-24, 0.0, 0.0)


@pytest.mark.parametrize("damage", ["number", "missing", "twice"])
def test_garbled_noise_output_fails(small, damage):
    lines = noise_output(small)
    if damage == "number":
        lines[1] = lines[1].replace("2e-12", "2e-1z")
    elif damage == "missing":
        lines = lines[:-1]
    else:
        lines.append(lines[0])
    with pytest.raises(TableError):
        tables.parse_noise(small, "\n".join(lines))


# lookups

def test_lookup_at_a_grid_point_is_the_row(folder):
    row, _ = tablecheck.table_row("nfet_01v8", "tt", folder)
    point = lookup.load("nfet_01v8", "tt", folder).at(temp=27, l=0.15, vgs=0.7, vds=0.8, vsb=0.3)
    for quantity in ("id", "gm", "gds", "cgg", "cgd", "cdd", "ft"):
        assert point[quantity] == pytest.approx(row[quantity], rel=1e-6)


@pytest.mark.parametrize("where, message", [
    ({"vgs": 1.801}, "vgs = 1.801 is outside"), ({"vgs": -0.001}, "vgs = -0.001 is outside"),
    ({"vds": 0.099}, "vds = 0.099 is outside"), ({"vds": 1.801}, "vds = 1.801 is outside"),
    ({"vsb": 0.601}, "vsb = 0.601 is outside"), ({"vsb": -0.001}, "vsb = -0.001 is outside"),
    ({"l": 0.149}, "not a table length"), ({"l": 8.001}, "not a table length"),
    ({"temp": 28}, "not a table temperature"), ({"vgs": float("nan")}, "not a number")])
def test_lookup_off_the_grid_fails(folder, where, message):
    table = lookup.load("nfet_01v8", "tt", folder)
    point = dict(temp=27, l=0.15, vgs=0.7, vds=0.8, vsb=0.0) | where
    with pytest.raises(TableError, match=message):
        table.at(**point)


def test_lookup_on_the_grid_edges_holds(folder):
    table = lookup.load("nfet_01v8", "tt", folder)
    assert table.at(temp=125, l=8, vgs=1.8, vds=1.8, vsb=0.6)["id"] > 0
    assert table.at(temp=-40, l=0.15, vgs=0.0, vds=0.1, vsb=0.0)["id"] > 0


def test_unknown_device_and_corner_fail(folder):
    with pytest.raises(TableError, match="unknown device 'nokit'"):
        lookup.Table("nokit", "tt", folder)
    with pytest.raises(TableError, match="unknown corner 'nokit'"):
        lookup.Table("nfet_01v8", "nokit", folder)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="table file not found"):
        lookup.Table("nfet_01v8", "tt", tmp_path)


def with_nan_gm_id(line):
    fields = line.split(",")
    fields[tables.COLUMNS.index("gm_id")] = "nan"
    return ",".join(fields)


@pytest.mark.parametrize("damage", ["number", "blank", "short", "header", "nan"])
def test_garbled_table_fails(folder, tmp_path, damage):
    target = copy_table(folder, tmp_path)
    changes = {
        "number": lambda lines: lines[:100] + [lines[100].replace(",", ",abc", 1)] + lines[101:],
        "blank": lambda lines: lines[:100] + [",".join(lines[100].split(",")[:5]) + ",,,"] + lines[101:],
        "short": lambda lines: lines[:-50],
        "header": lambda lines: [lines[0].replace("gds", "gdx")] + lines[1:],
        "nan": lambda lines: lines[:100] + [with_nan_gm_id(lines[100])] + lines[101:],
    }
    rewrite(tables.table_path(target, "nfet_01v8", "tt"), changes[damage])
    with pytest.raises(TableError):
        lookup.Table("nfet_01v8", "tt", target)


def test_garbled_noise_table_fails(folder, tmp_path):
    target = copy_table(folder, tmp_path)
    rewrite(tables.noise_path(target, "nfet_01v8", "tt"), lambda lines: lines[:-3])
    with pytest.raises(TableError, match="noise rows"):
        lookup.Table("nfet_01v8", "tt", target)


def test_missing_sidecar_fails(folder, tmp_path):
    target = copy_table(folder, tmp_path)
    tables.sidecar_path(target, "nfet_01v8", "tt").unlink()
    with pytest.raises(TableError, match="table file not found"):
        lookup.Table("nfet_01v8", "tt", target)


# the strong-inversion crossing

HUMP_VGS = np.array([0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9])
HUMP_GM_ID = np.array([16.0, 14.0, 13.0, 14.5, 15.5, 12.0, 8.0, 5.0])


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_crossing_takes_the_strong_inversion_side_in_either_order(order):
    vgs = lookup.strong_inversion_crossing(HUMP_VGS[order], HUMP_GM_ID[order], 14.0)
    assert vgs == pytest.approx(0.6 + 0.1 * (14.0 - 15.5) / (12.0 - 15.5))


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_crossing_above_the_strong_side_reach_fails(order):
    with pytest.raises(TableError, match="above 15.5"):
        lookup.strong_inversion_crossing(HUMP_VGS[order], HUMP_GM_ID[order], 15.6)


def test_crossing_below_the_least_fails():
    with pytest.raises(TableError, match="below 5"):
        lookup.strong_inversion_crossing(HUMP_VGS, HUMP_GM_ID, 4.9)


def test_crossing_of_a_garbled_curve_fails():
    with pytest.raises(TableError):
        lookup.strong_inversion_crossing(HUMP_VGS, np.where(HUMP_GM_ID > 15, np.nan, HUMP_GM_ID), 10)
    with pytest.raises(TableError):
        lookup.strong_inversion_crossing(HUMP_VGS[:3], HUMP_GM_ID, 10)


def test_pfet_01v8_hump_takes_the_strong_inversion_crossing(folder):
    table = lookup.load("pfet_01v8", "tt", folder)
    curve = table.curve(temp=27, l=0.15, vds=0.9)
    above = np.sign(curve["gm_id"] - 15)
    crossings = curve["vgs"][1:][above[1:] != above[:-1]]
    assert len(crossings) == 3, "the hump of the pfet_01v8 curve is no longer in the table"
    point = table.at_gm_id(15, temp=27, l=0.15, vds=0.9)
    assert point["vgs"] > crossings[-2] and point["vgs"] == pytest.approx(crossings[-1], abs=0.011)
    assert point["gm"] / point["id"] == pytest.approx(15, rel=0.01)


def test_gm_id_past_the_reach_fails(folder):
    table = lookup.load("nfet_01v8", "tt", folder)
    with pytest.raises(TableError, match="largest that this row reaches"):
        table.at_gm_id(60, temp=27, l=0.5, vds=0.9)


def test_noise_lookup(folder):
    table = lookup.load("nfet_01v8", "tt", folder)
    noise = table.noise(temp=27, l=0.5, gm_id=15)
    assert 0.3 < noise["gamma"] < 3 and noise["flicker_1hz"] > 0
