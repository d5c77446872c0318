import shutil
from pathlib import Path

import numpy as np
import pytest

import tools.records as records
from toddle_rail.checks import MeasurementError
from toddle_rail.records import Sample, distribution, read_run_log, read_sample, read_samples, stray_runs

CASES = Path(__file__).parent / "cases" / "records"
RUN = CASES / "run"
OFFSET_FIGURES = records.OFFSET.names
DRIFT_FIGURES = records.DRIFT.names


def offset_samples(run=RUN, count=4):
    return read_samples(run, "offset", "tt", count, OFFSET_FIGURES, "trimmed.txt", "trimmed_max_mv")


# sample folders

def test_good_sample_gives_figures_seed_and_curve():
    sample = read_sample(RUN / "spec" / "offset" / "tt_sample_1", 1, OFFSET_FIGURES, "trimmed.txt", "trimmed_max_mv")

    assert sample.problem is None
    assert sample.seed == 1
    assert sample.figures["trimmed_max_mv"] == 0.25
    assert sample.figures["trim_clamped"] == 0
    vcm, vos = sample.curve
    assert vcm == pytest.approx([0, 0.05, 0.1, 0.15, 0.2])
    assert vos[3] == pytest.approx(0.25e-3)


def test_failed_garbled_and_missing_samples_are_kept_with_a_reason():
    samples = offset_samples()

    assert [sample.number for sample in samples] == [1, 2, 3, 4]
    assert samples[0].problem is None
    assert "trim_clamped" in samples[1].problem and "not a number" in samples[1].problem
    assert samples[2].problem == "no run folder"
    assert "Python error" in samples[3].problem and "timestep too small" in samples[3].problem
    assert all(sample.figures is None for sample in samples[1:])


def test_a_figure_that_is_not_finite_fails_the_sample():
    samples = read_samples(RUN, "drift", "tt", 2, DRIFT_FIGURES)

    assert samples[0].figures["drift_uv_per_c"] == pytest.approx(2.8182)
    assert "not finite" in samples[1].problem


def test_a_curve_that_disagrees_with_the_printed_figure_fails(tmp_path):
    folder = tmp_path / "tt_sample_1"
    shutil.copytree(RUN / "spec" / "offset" / "tt_sample_1", folder)
    log = folder / "command.log"
    log.write_text(log.read_text().replace("trimmed_max_mv = 0.2500", "trimmed_max_mv = 0.2600"))

    sample = read_sample(folder, 1, OFFSET_FIGURES, "trimmed.txt", "trimmed_max_mv")
    assert "peaks at 0.2500 mV" in sample.problem


def test_a_curve_short_of_the_supply_fails(tmp_path):
    folder = tmp_path / "tt_sample_1"
    shutil.copytree(RUN / "spec" / "offset" / "tt_sample_1", folder)
    table = folder / "trimmed.txt"
    table.write_text("".join(table.read_text().splitlines(keepends=True)[:-1]))

    assert "not 0 V to 0.2 V" in read_sample(folder, 1, OFFSET_FIGURES, "trimmed.txt").problem


def test_runs_outside_the_sample_range_are_found():
    assert stray_runs(RUN, "offset", "tt", 2) == ["tt_sample_4"]
    assert stray_runs(RUN, "offset", "tt", 4) == []


# signoff's log

def test_run_log_header_and_failed_runs():
    run = read_run_log(CASES / "offset.signoff.log")

    assert run.command.startswith("signoff sim signoff/toddle_rail.toml offset")
    assert run.started == "2026-01-01 00:00:00 UTC"
    assert run.exit_code == 1
    assert run.failed_runs == 2


@pytest.mark.parametrize("header, message", [
    ("command: x\nstarted: a\nfinished: b\nexit: one\n\n", "not a number"),
    ("command: x\nstarted: a\nexit: 0\n\n", "lacks finished"),
    ("command: x\nstarted: a\nfinished: b\nexit: 0\nstray: 1\n\n", "unexpected header line"),
    ("command: x\nstarted: a\nfinished: b\nexit: 0\n", "closing blank line"),
])
def test_garbled_run_log_fails(tmp_path, header, message):
    path = tmp_path / "garbled.signoff.log"
    path.write_text(header)

    with pytest.raises(MeasurementError, match=message):
        read_run_log(path)


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(MeasurementError, match="is missing"):
        read_run_log(tmp_path / "absent.signoff.log")


# statistics

def test_distribution_over_measured_samples_only():
    samples = [Sample(number, number, {"x": value}, None, None) for number, value in ((1, 0.2), (2, 0.6), (4, 0.4))]
    samples.insert(2, Sample(3, 3, None, None, "no run folder"))

    found = distribution(samples, "x")
    assert found.count == 3
    assert found.mean == pytest.approx(0.4)
    assert found.deviation == pytest.approx(0.2)
    assert found.least == 0.2
    assert found.quantiles[0.5] == pytest.approx(0.4)
    assert (found.worst, found.worst_sample) == (0.6, 2)


def test_distribution_of_one_sample_has_no_deviation():
    found = distribution([Sample(1, 1, {"x": 0.3}, None, None)], "x")
    assert np.isnan(found.deviation)


def test_distribution_without_values_fails():
    with pytest.raises(MeasurementError, match="no sample gave"):
        distribution([Sample(1, None, None, None, "no run folder")], "x")


# the record

def use_folders(monkeypatch, tmp_path):
    monkeypatch.setattr(records, "RECORDS", tmp_path)


def test_offset_record_lists_every_failed_sample_and_fails(monkeypatch, tmp_path):
    use_folders(monkeypatch, tmp_path)
    problems, document = records.make_record(records.OFFSET, RUN, CASES / "offset.signoff.log", tmp_path / "curves.csv")

    assert document == tmp_path / "offset_mc.rst"
    assert [problem.split(":")[0] for problem in problems] == ["sample 2", "sample 3", "sample 4"]
    text = document.read_text()
    assert "4 (samples 1 to 4)" in text
    assert "1 of 4 samples (25.0%)" in " ".join(text.split())
    for number in ("2", "3", "4"):
        assert f"   * - {number}\n" in text
    assert (tmp_path / "curves.csv").read_text().splitlines() == [
        "sample,vcm_v,vos_mv", "1,0.0000,-0.100000", "1,0.0500,-0.120000", "1,0.1000,0.050000",
        "1,0.1500,0.250000", "1,0.2000,0.100000"]


def test_signoff_counting_more_failures_than_found_fails(monkeypatch, tmp_path):
    use_folders(monkeypatch, tmp_path)
    run = tmp_path / "run"
    shutil.copytree(RUN / "spec" / "offset" / "tt_sample_1", run / "spec" / "offset" / "tt_sample_1")
    log = tmp_path / "offset.signoff.log"
    log.write_text((CASES / "offset.signoff.log").read_text().replace("--samples 4", "--samples 1"))

    problems, _ = records.make_record(records.OFFSET, run, log)
    assert problems == ["signoff counted 2 failed runs, the run folders show 0"]


def test_clean_run_has_no_problems(monkeypatch, tmp_path):
    use_folders(monkeypatch, tmp_path)
    log = tmp_path / "drift.signoff.log"
    log.write_text((CASES / "drift.signoff.log").read_text().replace("--samples 2", "--samples 1"))

    problems, document = records.make_record(records.DRIFT, RUN, log)
    assert problems == ["runs outside samples 1 to 1: tt_sample_2"]

    shutil.copytree(RUN / "spec" / "drift" / "tt_sample_1", tmp_path / "run" / "spec" / "drift" / "tt_sample_1")
    problems, document = records.make_record(records.DRIFT, tmp_path / "run", log)
    assert problems == []
    text = document.read_text()
    assert "0 of 1 measured samples drift by more than 3.0 uV/C" in " ".join(text.split())
    assert "Failed or missing samples\n-------------------------\n\nNone." in text
