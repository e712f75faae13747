import math
import shutil
import subprocess
import sys

import pytest

from dibsize import compare, lna, params
from dibsize.compare import CompareError, Row
from dibsize.tables import TableError


@pytest.fixture(scope="module")
def bench(root):
    deck = root / "build" / "benches" / "lna.spice"
    if not deck.is_file():
        pytest.fail("build/benches/lna.spice is missing: run make netlist first")
    return deck


def run_compare(cwd, root, bench, out):
    command = [sys.executable, "-m", "dibsize", "compare", "lna", "--params", str(root / "xschem/lna_params.spice"),
               "--tables", str(root / "build/tables"), "--bench", str(bench), "--out", str(out),
               "--pending", str(root / "signoff/pending")]
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True)


# sizing

def test_load_length_gives_40_kohm():
    assert lna.load_length(40e3) == 27.05
    assert lna.load_resistance(27.05) == pytest.approx(40e3, rel=5e-4)


def test_sizing_picks_the_longest_pair_that_clears_the_bandwidth(folder):
    sized = lna.size(folder=folder)
    table = lna.lookup.load(lna.DEVICE, "tt", folder)
    lengths = list(table.device.lengths)
    longer = lengths[lengths.index(sized["lna_l"]) + 1]
    bandwidth = 1 / (2 * math.pi * 40e3 * (1e-12 + lna.load_capacitance(sized["lna_load_l"]) / 2))
    source = 0.9 - 0.65
    point = table.at_gm_id(lna.PAIR_GM_ID, temp=27, l=sized["lna_l"], vds=1.68 - source, vsb=source)
    beyond = table.at_gm_id(lna.PAIR_GM_ID, temp=27, l=longer, vds=1.68 - source, vsb=source)
    assert point["ft"] >= lna.FT_OVER_BANDWIDTH * bandwidth > beyond["ft"]


def test_sizing_writes_a_readable_include(folder, tmp_path):
    path = tmp_path / "lna_params.spice"
    path.write_text(lna.include_text(lna.size(folder=folder)))
    values = params.read_params(path)
    assert values["lna_fingers"] == int(values["lna_fingers"]) and values["lna_load_w"] == 1.41


def test_sizing_refuses_a_specification_that_no_size_meets(folder):
    with pytest.raises(lna.SizingError, match="no length"):
        lna.size(lna.Specification(bench_load=1e-9, load=4e6), folder=folder)


def test_sizing_without_tables_fails(tmp_path):
    with pytest.raises(TableError, match="table file not found"):
        lna.size(folder=str(tmp_path))


def test_sizing_at_an_unknown_corner_fails(folder):
    with pytest.raises(TableError, match="unknown corner 'nokit'"):
        lna.size(corner="nokit", folder=folder)


@pytest.mark.parametrize("slope", [0.8, 1.0])
def test_flicker_corner_follows_the_slope(slope):
    level, corner = 1e-24, 2e6
    flicker_1hz = level * corner ** slope
    assert lna.flicker_corner(flicker_1hz, flicker_1hz * 1e3 ** -slope, level) == pytest.approx(corner, rel=1e-9)


def test_flicker_corner_under_1_khz_is_1_khz():
    assert lna.flicker_corner(1e-22, 1e-25, 1e-24) == 1e3


def test_rising_flicker_fails():
    with pytest.raises(lna.SizingError):
        lna.flicker_corner(1e-22, 2e-22, 1e-24)


def test_noise_expression_against_hand_calculation():
    # 8kT gamma/gm at 300.15 K, gamma 1, gm 100 uS
    assert lna.noise_psd(100e-6, 1.0) == pytest.approx(8 * 1.380649e-23 * 300.15 / 100e-6, rel=1e-12)
    assert lna.load_noise_psd(100e-6, 40e3) == pytest.approx(8 * 1.380649e-23 * 300.15 / (1e-8 * 40e3), rel=1e-12)


# comparison rows

@pytest.mark.parametrize("predicted, simulated, ok", [
    (1.2499, 1.0, True), (1.2501, 1.0, False), (0.7501, 1.0, True), (0.7499, 1.0, False)])
def test_ratio_row_limit(predicted, simulated, ok):
    assert Row("noise", "V^2/Hz", predicted, simulated, 0.25).ok is ok


@pytest.mark.parametrize("predicted, simulated, ok", [
    (9.49, 8.0, True), (9.51, 8.0, False), (6.51, 8.0, True), (6.49, 8.0, False)])
def test_db_row_limit(predicted, simulated, ok):
    assert Row("gain", "dB", predicted, simulated, 1.5, "db").ok is ok


@pytest.mark.parametrize("values", [(float("nan"), 1.0), (1.0, float("inf")), (-1.0, 1.0), (1.0, 0.0)])
def test_garbled_row_fails(values):
    assert not Row("noise", "V^2/Hz", *values, 0.25).ok


def test_verdict_keeps_a_pending_miss_open_and_refuses_a_stale_row():
    rows = [Row("noise", "V^2/Hz", 2.0, 1.0, 0.25), Row("gain", "dB", 8.0, 8.1, 1.5, "db")]
    misses, open_rows = compare.verdict(rows, {"predict:lna:noise": "reason"}, "predict:lna")
    assert misses == [] and open_rows[0].startswith("open noise")
    misses, _ = compare.verdict(rows, {"predict:lna:gain": "reason"}, "predict:lna")
    assert any(line.startswith("MISS noise") for line in misses)
    assert any("predict:lna:gain is met" in line for line in misses)


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(CompareError, match="pending list not found"):
        compare.pending_rows(tmp_path / "pending")


def test_spot_with_too_much_flicker_fails():
    assert lna.spot_misses({"flicker_share": 0.05, "spot_hz": 1e8})
    assert not lna.spot_misses({"flicker_share": 0.0499, "spot_hz": 1e6})


def test_second_checks_catch_a_factor_of_two():
    simulated = {"gain_db": 8.13, "bw_hz": 3.98e6, "noise_psd": 8.06e-16, "gm_us": 64.3, "gds_us": 0.36,
                 "rload_ohm": 40e3, "cdd_ff": 15.0, "cload_ff": 4.2}
    prediction = {"gain_db": 8.08, "bw_hz": 3.97e6, "noise_psd": 7.75e-16}
    rows = {row.name: row for row in lna.comparison_rows(prediction, simulated)}
    assert rows["gain_from_op"].ok and rows["bandwidth_from_op"].ok
    halved = dict(simulated, gm_us=32.15, cdd_ff=1015.0)
    rows = {row.name: row for row in lna.comparison_rows(prediction, halved)}
    assert not rows["gain_from_op"].ok and not rows["bandwidth_from_op"].ok


# the comparison against ngspice, and the planted bug

def test_comparison_meets_every_prediction(root, bench, tmp_path):
    result = run_compare(root, root, bench, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "every prediction is met" in result.stdout
    assert (tmp_path / "predict" / "lna.json").is_file() and (tmp_path / "compare" / "lna.md").is_file()


def test_noise_factor_fault_fails_the_comparison(root, bench, tmp_path):
    shutil.copytree(root / "dibsize", tmp_path / "dibsize")
    patch = root / "tests" / "faults" / "lna_noise_factor.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    result = run_compare(tmp_path, root, bench, tmp_path / "out")
    assert result.returncode == 1, result.stdout + result.stderr
    assert "MISS noise" in result.stdout
    assert "MISS gain" not in result.stdout and "MISS bandwidth" not in result.stdout
