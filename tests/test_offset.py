import math
import re

import pytest

from dibsize import bandgap, offset, spice
from dibsize.cli import main
from dibsize.compare import Row
from dibsize.operating_point import Transistor
from dibsize.lna import SizingError
from dibsize.params import ParamError, read_params

SHIFTS = ("pair_shift_mv", "load_shift_mv", "sink_shift_mv", "restored_mv")


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("offset")


@pytest.fixture(scope="module")
def values(drawn, folder, work):
    return offset.predict(drawn, folder, str(work))


@pytest.fixture(scope="module")
def operating(drawn, folder):
    return offset.operating_point(drawn, offset.POINT, folder)


def device(operating, name):
    return next(item for item in operating.transistors if item.name == name)


# the kit's figures

def test_threshold_sigma_is_the_kits_figure_over_the_root_of_the_area(drawn, operating):
    size = offset.sizes(drawn)
    # the committed include: 8 pair fingers at 2 um, 13 load fingers at 8 um, 9 sink fingers at 8 um, 5 um each
    assert offset.threshold_sigma(device(operating, "MPAIRFB"), size) == pytest.approx(8.2e-3 / math.sqrt(40 * 2))
    assert offset.threshold_sigma(device(operating, "MLOADA"), size) == pytest.approx(12.0e-3 / math.sqrt(65 * 8))
    assert offset.threshold_sigma(device(operating, "MEXTRAA"), size) == pytest.approx(8.2e-3 / math.sqrt(45 * 8))


def test_transistor_without_a_known_length_fails(drawn, operating):
    stranger = Transistor("MSTRANGER", device(operating, "MTAIL").slab, 1, "tail", "nb", "vss", "vss", 0.9, 0.4)
    with pytest.raises(SizingError, match="no gate length is known for MSTRANGER"):
        offset.threshold_sigma(stranger, offset.sizes(drawn))


def test_divider_against_hand_calculation(drawn):
    # 44 um units of res_high_po_2p85: 325 ohm/sq body over 2.849 um, a 345.8 ohm um head over 3.005 um
    body = 325.0 * (44 + 0.247) / 2.849
    head = 345.8312 / (2.849 + 0.1558)
    unit = math.hypot(body * 0.0206 / math.sqrt(2.85 * 44), head * 0.063 / math.sqrt(2.85)) / (body + head)
    expected = 1.8 / 3 * unit * math.sqrt(1 / 6 + 1 / 12)
    assert offset.divider_sigma(offset.sizes(drawn), 1.8) == pytest.approx(expected, rel=1e-6)


# the shares

def test_bandgap_share_is_its_vref_sigma_times_the_divider_gain(drawn, folder, work, values):
    curve = bandgap.pnp_curves("tt", work)[27.0]
    vref = bandgap.sigma(bandgap.sigma_shares(drawn, curve, folder))
    assert values["bandgap"] == pytest.approx(1.5 * vref, rel=1e-3)


def test_gm_ratios_against_the_dc_network(drawn, operating, values):
    through = offset.network_shares(operating, offset.sizes(drawn))
    for row, names in (("input pair", offset.PAIR), ("load mirror", offset.LOAD), ("extra sinks", offset.SINKS)):
        assert math.hypot(*(through[name] for name in names)) == pytest.approx(values[row], rel=0.03)


def test_cascodes_and_the_rest_stay_under_1_percent(values):
    whole = offset.total(values)
    for row in ("load cascodes", "pair cascodes", "other transistors"):
        assert values[row] < 0.01 * whole


def test_boost_stays_off_at_rest(drawn, folder, values):
    reach = offset.boost_reach(drawn, values, folder)
    assert reach["sigmas"] > 4
    assert reach["vout_at_start"] < 1e-5


@pytest.mark.parametrize("shares", [{"pair": 3e-3, "load": 4e-3}, {"load": 4e-3, "pair": 3e-3}])
def test_total_is_the_root_of_the_sum_of_squares(shares):
    assert offset.total(shares) == pytest.approx(5e-3)


@pytest.mark.parametrize("shares", [{"pair": 3e-3, "load": 4e-3}, {"load": 4e-3, "pair": 3e-3}])
def test_largest_first_in_either_order(shares):
    assert [name for name, _ in offset.largest_first(shares)] == ["load", "pair"]


def test_missing_parameter_fails(drawn, folder, work):
    params = {name: value for name, value in drawn.items() if name != "ea_load_l"}
    with pytest.raises(SizingError, match="the include has no ea_load_l"):
        offset.predict(params, folder, str(work))


def test_garbled_include_fails(root, tmp_path):
    path = tmp_path / "ldo_erroramp_params.spice"
    text = (root / "xschem" / "ldo_erroramp_params.spice").read_text()
    path.write_text(re.sub(r"\.param ea_extra_fingers = \d+", ".param ea_extra_fingers = five", text))
    with pytest.raises(ParamError, match="not a number: 'five'"):
        read_params(path)


# second simulation: one device's threshold raised by its sigma at a time

@pytest.fixture(scope="module")
def raised(root, drawn, operating, tmp_path_factory):
    if not (root / "build" / "netlist" / "ldo.spice").is_file():
        pytest.fail("build/netlist/ldo.spice is missing: run make netlist first")
    size = offset.sizes(drawn)
    steps = {f"{name}_step": offset.threshold_sigma(device(operating, part), size)
             for name, part in (("pair", "MPAIRFB"), ("load", "MLOADA"), ("sink", "MEXTRAA"))}
    return spice.run(root / "tests" / "cases" / "offset_delvto.spice", tmp_path_factory.mktemp("delvto"), SHIFTS,
                     params=steps)


@pytest.mark.parametrize("row, shift", [("input pair", "pair_shift_mv"), ("load mirror", "load_shift_mv"),
                                        ("extra sinks", "sink_shift_mv")])
def test_one_device_at_its_sigma_against_ngspice(values, raised, row, shift):
    assert abs(raised[shift]) == pytest.approx(1e3 * values[row] / math.sqrt(2), rel=0.1)


def test_load_regulation_share_against_ngspice(root, drawn, operating, folder, tmp_path):
    step = offset.threshold_sigma(device(operating, "MLOADA"), offset.sizes(drawn))
    figures = spice.run(root / "tests" / "cases" / "load_regulation_delvto.spice", tmp_path, ["regulation_change"],
                        params={"load_step": step})
    predicted = offset.load_regulation_shares(drawn, folder)["MLOADA"]
    assert abs(figures["regulation_change"]) == pytest.approx(predicted, rel=0.15)


def test_delvto_is_put_back(raised):
    assert abs(raised["restored_mv"]) < 1e-6


# comparison with the sign-off run

def spec_folder(tmp_path, levels):
    folder = tmp_path / "spec"
    folder.mkdir(exist_ok=True)
    rows = ["row,where,value,unit,netlist", "vout,tt temp=27 vdd=3.3,1.8,V,schematic"]
    rows += [f'{offset.MC_ROW},"tt, 3sigma of 30 samples",{level},V,schematic' for level in levels]
    (folder / "values.csv").write_text("\n".join(rows) + "\n")
    return folder


@pytest.mark.parametrize("levels", [(1.77, 1.83), (1.83, 1.77)])
def test_measured_sigma_is_the_spread_over_six_in_either_order(tmp_path, levels):
    assert offset.measured_sigma(spec_folder(tmp_path, levels)) == pytest.approx(0.01)


@pytest.mark.parametrize("levels, message", [
    ((1.77,), "vout_mc_3sigma has 1 values, two expected"),
    ((1.77, "garbled"), "'garbled' is not a number"),
])
def test_sign_off_row_that_is_short_or_garbled_fails(tmp_path, levels, message):
    with pytest.raises(SizingError, match=message):
        offset.measured_sigma(spec_folder(tmp_path, levels))


def load_folder(tmp_path, samples, typical=0.1):
    folder = tmp_path / "spec"
    folder.mkdir(exist_ok=True)
    rows = ["row,where,value,unit,netlist", f"{offset.LOAD_TYPICAL_ROW},tt temp=27 vdd=3.3,{typical},mV/mA,schematic"]
    rows += [f"{offset.LOAD_MC_ROW},tt sample {index},{value},mV/mA,schematic"
             for index, value in enumerate(samples, start=1)]
    (folder / "values.csv").write_text("\n".join(rows) + "\n")
    return folder


def test_measured_load_sigma_against_hand_calculation(tmp_path):
    samples = [0.1 + 0.5 * (-1) ** index for index in range(30)]
    expected = math.sqrt(sum(value ** 2 for value in samples) / 30 - 0.1 ** 2)
    assert offset.measured_load_sigma(load_folder(tmp_path, samples)) == pytest.approx(expected)
    assert expected == pytest.approx(0.5, rel=0.05)


@pytest.mark.parametrize("samples, message", [
    ([0.5] * 29, "has 29 values, 30 expected"),
    ([0.5] * 29 + ["garbled"], "'garbled' is not a number"),
    ([0.1] * 30, "scatter no more than"),
])
def test_load_samples_that_are_short_garbled_or_flat_fail(tmp_path, samples, message):
    with pytest.raises(SizingError, match=message):
        offset.measured_load_sigma(load_folder(tmp_path, samples))


def test_sign_off_run_that_is_missing_fails(tmp_path):
    with pytest.raises(SizingError, match="values are missing"):
        offset.measured_sigma(tmp_path)


@pytest.mark.parametrize("ratio, ok", [(1.29, True), (1.31, False), (0.71, True), (0.69, False)])
def test_row_just_either_side_of_its_limit(tmp_path, values, ratio, ok):
    measured = offset.total(values) / ratio
    (row,) = offset.comparison_rows(values, spec_folder(tmp_path, (1.8 - 3 * measured, 1.8 + 3 * measured)))
    assert row.name == "sigma_vout_mv@tt 27 C 3.3 V"
    assert row.predicted == pytest.approx(1e3 * offset.total(values))
    assert row.ok == ok


def test_compare_command_holds_the_row_pending(root, folder, tmp_path, capsys, monkeypatch):
    from dibsize import regulator, transient

    for module in (bandgap, regulator, transient):
        monkeypatch.setattr(module, "comparison_rows", lambda *args, **kwargs: [])
    monkeypatch.setattr(offset, "note", lambda *args, **kwargs: "")
    monkeypatch.setattr(offset, "predict", lambda *args, **kwargs: {})
    monkeypatch.setattr(offset, "load_regulation_shares", lambda *args, **kwargs: {})
    missed = [Row("sigma_vout_mv@tt 27 C 3.3 V", "mV", 13.0, 9.48, 0.3)]
    monkeypatch.setattr(offset, "comparison_rows", lambda *args, **kwargs: missed)
    arguments = ["compare", "ldo", "--tables", folder, "--out", str(tmp_path / "out"),
                 "--pending", str(tmp_path / "pending"), "--spec", str(tmp_path)]

    (tmp_path / "pending").write_text("# none\n")
    assert main(arguments) == 1
    assert "MISS sigma_vout_mv@tt 27 C 3.3 V: +37.1 % against 30 %" in capsys.readouterr().out

    (tmp_path / "pending").write_text("predict:ldo:sigma_vout_mv  30 samples\n")
    assert main(arguments) == 0
    assert "open sigma_vout_mv@tt 27 C 3.3 V" in capsys.readouterr().out
