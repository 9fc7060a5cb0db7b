# Bench run time tests

import os

import pytest

from phalanxpad import timing

START = 1_800_000_000


def make_run(root, group, bench, run, seconds, log="run.log"):
    folder = root / group / bench / run
    folder.mkdir(parents=True)
    (folder / f"{log}.cmd").write_text("ngspice -b run.sp\n")
    os.utime(folder / f"{log}.cmd", (START, START))
    if seconds is not None:
        (folder / log).write_text("done\n")
        os.utime(folder / log, (START + seconds, START + seconds))


def test_runs_are_summed_a_bench(tmp_path):
    make_run(tmp_path, "spec", "dc", "tt", 10)
    make_run(tmp_path, "spec", "dc", "ff_hot", 30)
    make_run(tmp_path, "faults/guard_pair_unequal/spec", "dc", "tt", 12)
    make_run(tmp_path, "spec", "model", "tt_sample_1", 25, log="command.log")
    make_run(tmp_path, "faults", "guard_pair_unequal", "run", 300)
    make_run(tmp_path, "cells", "esd_strings", "extract", 4, log="extract.log")
    times = timing.bench_times(tmp_path)
    text = timing.table(times)
    print(text)
    assert sorted(times[("spec", "dc")]) == [10, 30]
    assert "| spec | dc | 2 | 40 | 30 |" in text
    assert "| faults/guard_pair_unequal/spec | dc | 1 | 12 | 12 |" in text
    assert "| spec | model | 1 | 25 | 25 |" in text
    assert text.splitlines()[-1] == "| all | | 4 | 77 | |"


def test_a_run_without_its_log_fails(tmp_path):
    make_run(tmp_path, "spec", "startup", "tt", None)
    with pytest.raises(timing.TimingError, match="wrote no run.log"):
        timing.bench_times(tmp_path)


def test_a_folder_without_runs_fails(tmp_path):
    with pytest.raises(timing.TimingError, match="no run folder"):
        timing.bench_times(tmp_path)
    assert timing.main([str(tmp_path / "missing")]) == 1


def test_list_table_sums_every_configuration(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    make_run(first, "spec", "dc", "tt", 10)
    make_run(first, "spec", "dc", "ff_hot", 30)
    make_run(second, "spec", "strings", "tt", 5)
    text = timing.list_table({"first": timing.bench_times(first), "second": timing.bench_times(second)})
    print(text)
    lines = text.splitlines()
    assert lines[:3] == [".. list-table::", "   :header-rows: 1", ""]
    assert "   * - first\n     - spec\n     - dc\n     - 2\n     - 40\n     - 30" in text
    assert "   * - second\n     - spec\n     - strings\n     - 1\n     - 5\n     - 5" in text
    assert text.endswith("   * - all\n     -\n     -\n     - 3\n     - 45\n     -")
