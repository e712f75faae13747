import statistics

import pytest

from dibsize import cli, montecarlo
from dibsize.montecarlo import StudyError

VALUES = [1.8012, 1.7931, 1.8104, 1.7987, 1.8046, 1.7702]


def write_samples(folder, values=VALUES, title="* run at tt, 3.3 V, 27 C"):
    for number, value in enumerate(values, 1):
        run = folder / f"tt_sample_{number}"
        run.mkdir(parents=True)
        (run / "run.sp").write_text(f"{title}\n.temp 27\n")
        (run / "run.log").write_text(f"vout = {value:.10e}\niq_ua = 39.2\nvout_mid = {value:.10e}\n"
                                     f"vout = {value - 1e-4:.10e}\n")
    return folder


def test_summary_gives_mean_sigma_and_worst(tmp_path):
    found, where = montecarlo.samples(write_samples(tmp_path), len(VALUES))
    text = montecarlo.summary(found, where, tmp_path)
    mean, sigma = statistics.fmean(VALUES), statistics.stdev(VALUES)
    assert where == "tt, 3.3 V, 27 C"
    assert f"vout_mid, 100 uA      {mean:.4f}     {sigma * 1e3:.2f}" in text
    assert f"{mean - 3 * sigma:.4f}" in text and "outside the window" in text
    worst = text.split("farthest from 1.8 V, vout_mid, 100 uA\n")[1].splitlines()[1:6]
    assert [int(line.split()[0]) for line in worst] == [6, 3, 2, 5, 4]


def test_missing_sample_fails(tmp_path):
    with pytest.raises(StudyError, match="6 sample runs, not 300"):
        montecarlo.samples(write_samples(tmp_path), 300)


def test_missing_run_log_fails(tmp_path):
    write_samples(tmp_path)
    (tmp_path / "tt_sample_4" / "run.log").unlink()
    with pytest.raises(StudyError, match="tt_sample_4/run.log: no run log"):
        montecarlo.samples(tmp_path, len(VALUES))


def test_garbled_value_fails(tmp_path):
    write_samples(tmp_path)
    (tmp_path / "tt_sample_2" / "run.log").write_text("vout = 1.79\nvout_mid = 1.7.9\nvout = 1.79\n")
    with pytest.raises(StudyError, match="vout_mid is not a number"):
        montecarlo.samples(tmp_path, len(VALUES))


def test_figure_printed_once_fails(tmp_path):
    write_samples(tmp_path)
    (tmp_path / "tt_sample_3" / "run.log").write_text("vout = 1.79\nvout_mid = 1.79\n")
    with pytest.raises(StudyError, match="vout is printed once, not twice"):
        montecarlo.samples(tmp_path, len(VALUES))


def test_failed_run_fails(tmp_path):
    write_samples(tmp_path)
    log = tmp_path / "tt_sample_5" / "run.log"
    log.write_text("Error: no convergence in dc operating point\n" + log.read_text())
    with pytest.raises(StudyError, match="ngspice reported: Error: no convergence"):
        montecarlo.samples(tmp_path, len(VALUES))


def test_samples_under_other_conditions_fail(tmp_path):
    write_samples(tmp_path)
    (tmp_path / "tt_sample_1" / "run.sp").write_text("* run at tt, 5 V, 125 C\n")
    with pytest.raises(StudyError, match="2 different conditions"):
        montecarlo.samples(tmp_path, len(VALUES))


def test_command_writes_the_summary(tmp_path):
    write_samples(tmp_path / "dc")
    out = tmp_path / "mc300" / "summary.txt"
    assert cli.main(["montecarlo", str(tmp_path / "dc"), "--samples", str(len(VALUES)), "--out", str(out)]) == 0
    assert out.read_text().startswith(f"{len(VALUES)} mismatch samples of the dc bench at tt, 3.3 V, 27 C")


def test_command_fails_without_its_samples(tmp_path, capsys):
    out = tmp_path / "summary.txt"
    assert cli.main(["montecarlo", str(tmp_path), "--samples", "300", "--out", str(out)]) == 1
    assert "0 sample runs, not 300" in capsys.readouterr().err
    assert not out.exists()
