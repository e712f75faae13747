import shutil
import subprocess
import sys
from dataclasses import replace

import pytest

from dibsize import ldo, spice, tables
from dibsize.lna import SizingError
from dibsize.params import ParamError, read_params
from dibsize.tables import TableError


@pytest.fixture(scope="module")
def sections(folder):
    return ldo.size(folder=folder)


def flat(sections):
    return {name: value for _, values in sections for name, value in values.items()}


# the output stage

def test_equations_give_the_drawn_output_stage(sections):
    values = flat(sections)
    assert (values["pass_fingers"], values["divider_top_l"], values["divider_bottom_l"]) == (60, 44, 44)
    assert (values["cout_columns"], values["cout_rows"]) == (8, 7)


def test_command_writes_the_include(root, folder, tmp_path, sections):
    # The window search of the error amplifier may find nothing with so few candidates; it then fails and
    # leaves no include of its own, while the output stage's include is written either way.
    out = tmp_path / "size"
    command = [sys.executable, "-m", "dibsize", "size", "ldo", "--tables", folder, "--out", str(out), "--seed", "1",
               "--count", "2", "--full-count", "1"]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    assert result.returncode in (0, 1), result.stderr
    assert result.stdout.splitlines()[0] == f"wrote {out / 'ldo_params.spice'}"
    assert read_params(out / "ldo_params.spice") == flat(sections)
    assert (out / "ldo_erroramp_params.spice").exists() == (result.returncode == 0)


def test_garbled_committed_include_fails(root, tmp_path):
    path = tmp_path / "ldo_params.spice"
    text = (root / "xschem" / "ldo_params.spice").read_text()
    path.write_text(text.replace(".param pass_fingers = 60", ".param pass_fingers 60"))
    with pytest.raises(ParamError, match=r"ldo_params.spice:\d+: not a '.param name = value' line"):
        read_params(path)


def test_missing_committed_include_fails(tmp_path):
    with pytest.raises(ParamError, match="parameter include not found"):
        read_params(tmp_path / "xschem" / "ldo_params.spice")


# pass device

def test_finger_current_holds_to_ngspice(root, folder, tmp_path):
    spec = ldo.Specification()
    finger = spice.run(root / "tests" / "cases" / "pass_finger.spice", tmp_path, ["finger_ma"],
                       corner=spec.pass_corner, temp=spec.pass_temp, params={"vdd": spec.supply})
    assert ldo.finger_current(spec, folder) == pytest.approx(finger["finger_ma"] * 1e-3, rel=0.03)


def test_fingers_fill_whole_rows():
    finger = 35e-6
    assert ldo.pass_fingers(60 * finger / 1.4, 0.4, finger) == 60
    assert ldo.pass_fingers(60.01 * finger / 1.4, 0.4, finger) == 80
    assert ldo.pass_fingers(40.01 * finger / 1.4, 0.4, finger) == 60


def test_floor_one_finger_past_the_rows_gives_a_fourth_row(folder):
    spec = ldo.Specification()
    finger = ldo.finger_current(spec, folder)
    floor = 60.5 * finger / (1 + spec.pass_margin)
    _, values = ldo.pass_device(replace(spec, pass_floor=floor), folder)
    assert values["pass_fingers"] == 80


# feedback divider

def test_unit_length_rounds_up_to_the_step():
    assert ldo.unit_length(5000) == 44
    assert ldo.unit_length(ldo.unit_resistance(44)) == 44
    assert ldo.unit_length(ldo.unit_resistance(44.01)) == 46


def test_short_units_take_the_floor():
    assert ldo.unit_length(ldo.unit_resistance(30)) == ldo.UNIT_FLOOR
    assert ldo.unit_length(ldo.unit_resistance(40.01)) == 42


def test_divider_current_stays_within_its_budget(sections):
    values = flat(sections)
    chain = ldo.TOP_UNITS * ldo.unit_resistance(values["divider_top_l"]) + \
        ldo.BOTTOM_UNITS * ldo.unit_resistance(values["divider_bottom_l"])
    assert 1.8 / chain <= 20e-6


def test_ratio_other_than_the_drawn_units_is_refused(folder):
    with pytest.raises(SizingError, match="drawn as 6 units over 12"):
        ldo.size(ldo.Specification(reference=1.25), folder=folder)


# output capacitor

@pytest.mark.parametrize("units, array", [(55, (8, 7)), (56, (8, 7)), (57, (8, 8)), (49, (7, 7)), (50, (8, 7)),
                                          (1, (1, 1))])
def test_squarest_array(units, array):
    assert ldo.capacitor_array(units) == array


def test_capacitance_needing_57_units_gives_a_bigger_array(folder):
    spec = replace(ldo.Specification(), capacitance=56.5 * ldo.unit_capacitance())
    _, values = ldo.output_capacitor(spec, folder)
    assert (values["cout_columns"], values["cout_rows"]) == (8, 8)


def test_unit_capacitance():
    assert ldo.unit_capacitance() == pytest.approx(1.8228e-12, rel=1e-9)
    assert ldo.unit_capacitance(30, 20) == pytest.approx(1.219e-12, rel=1e-9)


# tables

def test_sizing_without_tables_fails(tmp_path):
    with pytest.raises(TableError, match="table file not found"):
        ldo.size(folder=str(tmp_path))


def test_sizing_with_one_table_missing_fails(folder, tmp_path):
    target = tmp_path / "tables" / ldo.PASS_DEVICE
    target.mkdir(parents=True)
    for path in (tables.table_path, tables.sidecar_path):
        shutil.copy(path(folder, ldo.PASS_DEVICE, "sf"), path(target.parent, ldo.PASS_DEVICE, "sf"))
    with pytest.raises(TableError, match=r"sf\.noise\.csv\.gz: table file not found"):
        ldo.size(folder=str(tmp_path / "tables"))


def test_sizing_at_an_unknown_corner_fails(folder):
    with pytest.raises(TableError, match="unknown corner 'nokit'"):
        ldo.size(ldo.Specification(pass_corner="nokit"), folder=folder)
