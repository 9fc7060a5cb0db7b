# Offset statistics tests

import shutil
from pathlib import Path

import pytest

from phalanxpad import stats

CASES = Path(__file__).resolve().parent / "cases"


@pytest.mark.parametrize("values", [[1.0, -3.0, 2.0], [2.0, -3.0, 1.0], [-3.0, 2.0, 1.0]])
def test_worst_keeps_its_sign_in_any_order(values):
    result = stats.summary(values)
    assert result["worst"] == -3.0
    assert result["mean"] == pytest.approx(0.0, abs=1e-12)
    assert result["sigma"] == pytest.approx(3.0 ** 0.5 * (7 / 3) ** 0.5, rel=1e-9)


def test_positive_worst():
    assert stats.summary([-1.0, 4.0, -2.0])["worst"] == 4.0


@pytest.mark.parametrize("values", [[10.002, 9.9505, 10.001], [9.9505, 10.002, 10.001]])
def test_gain_worst_is_furthest_from_ten(values):
    assert stats.summary(values, stats.GAIN_TARGET)["worst"] == 9.9505


@pytest.mark.parametrize("values", [[9.99, 10.03, 9.98], [10.03, 9.98, 9.99]])
def test_gain_worst_above_ten(values):
    assert stats.summary(values, stats.GAIN_TARGET)["worst"] == 10.03


def test_sigma_is_the_sample_deviation():
    # two samples 2 mV apart: sample deviation sqrt(2), population deviation 1
    assert stats.summary([1.0, 3.0])["sigma"] == pytest.approx(2 ** 0.5, rel=1e-12)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("nan")], [1.0, float("inf")]])
def test_too_few_or_broken_samples_fail(values):
    with pytest.raises(stats.StatisticsError):
        stats.summary(values)


def test_run_folder_of_samples(tmp_path):
    for seed, name in enumerate(["dc_worst_high.txt", "dc_worst_low.txt"], 1):
        folder = tmp_path / "spec" / "dc" / f"tt_sample_{seed}"
        folder.mkdir(parents=True)
        shutil.copy(CASES / name, folder / "dc.txt")
    groups = stats.sample_groups(tmp_path)
    assert list(groups) == ["tt"]
    table = stats.mismatch_figures(groups["tt"])
    assert table["offset_mv"]["mean"] == pytest.approx(0.0, abs=1e-9)
    assert table["offset_mv"]["sigma"] == pytest.approx(2 * 2 ** 0.5, rel=1e-9)
    assert table["track_mv"]["worst"] == pytest.approx(12.0, rel=1e-9)


def test_samples_are_grouped_by_corner(tmp_path):
    for corner in ["tt_vdd_1.62", "ss_cold_vdd_1.62"]:
        for seed in (1, 2):
            folder = tmp_path / "dc" / f"{corner}_sample_{seed}"
            folder.mkdir(parents=True)
            shutil.copy(CASES / "dc_worst_high.txt", folder / "dc.txt")
    groups = stats.sample_groups(tmp_path)
    assert sorted(groups) == ["ss_cold_vdd_1.62", "tt_vdd_1.62"]
    assert all(len(paths) == 2 for paths in groups.values())


def test_empty_run_folder_fails(tmp_path):
    with pytest.raises(stats.StatisticsError):
        stats.sample_groups(tmp_path)
    assert stats.main([str(tmp_path)]) == 1
