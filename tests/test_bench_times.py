import os

import pytest

from tools import bench_times


def run(folder, log, start, end):
    """A run folder whose log was created at start and whose last file was written at end."""
    folder.mkdir(parents=True)
    (folder / log).write_text("")
    (folder / "run.sp").write_text("")
    os.utime(folder / "run.sp", (start - 5, start - 5))
    os.utime(folder / log, (end, end))
    return start


def created(starts):
    return lambda path: starts[path.parent.name + "/" + path.parent.parent.name]


def test_spans_known_answer(tmp_path):
    starts = {"tt/adc_dc": run(tmp_path / "adc_dc" / "tt", "command.log", 1000, 1600),
              "ss_cold/adc_dc": run(tmp_path / "adc_dc" / "ss_cold", "command.log", 1000, 1900),
              "tt_sample_1/offset": run(tmp_path / "offset" / "tt_sample_1", "run.log", 2000, 2060)}
    table = bench_times.benches(tmp_path, created(starts))
    # the deck written before the run started does not count
    assert table["adc_dc"] == (2, pytest.approx(25), pytest.approx(15))
    assert table["offset"] == (1, pytest.approx(1), pytest.approx(1))


def test_a_later_file_ends_the_run(tmp_path):
    start = run(tmp_path / "amp_step" / "tt", "run.log", 100, 160)
    (tmp_path / "amp_step" / "tt" / "post.log").write_text("")
    os.utime(tmp_path / "amp_step" / "tt" / "post.log", (220, 220))
    assert bench_times.span(tmp_path / "amp_step" / "tt", lambda path: start) == pytest.approx(120)


def test_a_run_without_a_log_fails(tmp_path):
    (tmp_path / "amp_step" / "tt").mkdir(parents=True)
    (tmp_path / "amp_step" / "tt" / "run.sp").write_text("")
    with pytest.raises(ValueError):
        bench_times.benches(tmp_path, lambda path: 0)


def test_an_empty_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        bench_times.benches(tmp_path, lambda path: 0)


def test_birth_reads_the_file_system(tmp_path):
    (tmp_path / "log").write_text("")
    assert bench_times.birth(tmp_path / "log") > 1.6e9
