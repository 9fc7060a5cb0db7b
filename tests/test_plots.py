# Plot tests

import shutil
from pathlib import Path

import pytest

from phalanxpad import measure, plots

CASES = Path(__file__).resolve().parent / "cases"


def compare_runs(folder, temperatures):
    for temperature in temperatures:
        run = folder / f"tt_temp_{temperature}"
        run.mkdir(parents=True)
        (run / "run.sp").write_text(f"* run at tt, 1.8 V, {temperature} C\n.temp {temperature}\n")
        shutil.copyfile(CASES / "compare_known.txt", run / "compare.txt")


def test_temperature_points_are_sorted_and_read_by_the_bench_method(tmp_path):
    compare_runs(tmp_path, [85, 0, 27])
    points = plots.compare_points(tmp_path)
    print(points)
    assert [temperature for temperature, _ in points] == [0.0, 27.0, 85.0]
    assert points[0][1]["ratio"] == pytest.approx(60.0, rel=1e-6)


def test_temperature_plot_is_written(tmp_path, capsys):
    compare_runs(tmp_path / "runs", [0, 85])
    output = tmp_path / "leakage_temperature.png"
    plots.temperature_plot(tmp_path / "runs", output, 5.0)
    assert output.stat().st_size > 1000
    printed = capsys.readouterr().out
    assert "ratio" in printed and "wrote" in printed


def test_temperature_plot_needs_two_temperatures(tmp_path):
    compare_runs(tmp_path, [27])
    with pytest.raises(measure.ExtractionError, match="two or more"):
        plots.temperature_plot(tmp_path, tmp_path / "out.png", 0.001)


@pytest.mark.parametrize("kind, name", [("noise", "noise.txt"), ("loop", "loop.txt")])
def test_a_spectrum_plot_without_waveforms_fails(tmp_path, kind, name):
    (tmp_path / "tt").mkdir()
    assert plots.main([kind, str(tmp_path), str(tmp_path / "out.png")]) == 1
    assert not (tmp_path / "out.png").exists()


def loop_runs(folder, names):
    for name in names:
        (folder / name).mkdir(parents=True)
        shutil.copyfile(CASES / "loop_known.txt", folder / name / "loop.txt")


def test_guard_loop_takes_gain_code_0_alone(tmp_path):
    loop_runs(tmp_path, ["ss_cold", "tt_gain_code_2", "tt", "ss_cold_gain_code_1", "ff_hot_gain_code_0.0"])
    runs = plots.guard_loop_runs(tmp_path)
    print(runs)
    assert [corner for corner, _ in runs] == ["tt", "ff_hot", "ss_cold"]
    assert [path.parent.name for _, path in runs] == ["tt", "ff_hot_gain_code_0.0", "ss_cold"]


def test_guard_loop_without_gain_code_0_fails(tmp_path):
    loop_runs(tmp_path, ["tt_gain_code_1", "tt_gain_code_2.0"])
    with pytest.raises(measure.ExtractionError, match="gain code 0"):
        plots.guard_loop_runs(tmp_path)


def test_loop_plot_is_written(tmp_path):
    loop_runs(tmp_path / "runs", ["tt", "tt_gain_code_1"])
    output = tmp_path / "guard_loop.png"
    plots.loop_plot(tmp_path / "runs", output)
    assert output.stat().st_size > 1000


def test_loop_plot_with_a_missing_column_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    lines = (CASES / "loop_known.txt").read_text().splitlines()
    header = lines[1].split()
    kept = [index for index, name in enumerate(header) if name != "mag_open"]
    text = [lines[0]] + [" ".join(line.split()[index] for index in kept) for line in lines[1:]]
    (tmp_path / "tt" / "loop.txt").write_text("\n".join(text) + "\n")
    assert plots.main(["loop", str(tmp_path), str(tmp_path / "out.png")]) == 1
    assert not (tmp_path / "out.png").exists()
