# Bench measurement tests

import math
from pathlib import Path

import numpy as np
import pytest

from phalanxpad import measure

CASES = Path(__file__).resolve().parent / "cases"
DC_COLUMNS = measure.BENCHES["dc"][0]
STARTUP_COLUMNS = measure.BENCHES["startup"][0]
FOLLOWER_COLUMNS = measure.BENCHES["follower"][0]


def dc(name):
    return measure.dc_figures(measure.read_table(CASES / name, DC_COLUMNS))


def test_worst_leakage_at_the_top_of_the_range():
    figures = dc("dc_worst_high.txt")
    assert figures["leak_max_fa"] == pytest.approx(5.0, rel=1e-9)
    assert figures["offset_mv"] == pytest.approx(2.0, rel=1e-9)
    assert figures["track_mv"] == pytest.approx(12.0, rel=1e-9)
    assert figures["track_low_mv"] == pytest.approx(8.0, rel=1e-9)
    assert figures["track_high_mv"] == pytest.approx(12.0, rel=1e-9)
    assert figures["gain"] == pytest.approx(10.0, rel=1e-9)


def test_worst_leakage_at_the_bottom_of_the_range():
    figures = dc("dc_worst_low.txt")
    assert figures["leak_max_fa"] == pytest.approx(5.0, rel=1e-9)
    assert figures["offset_mv"] == pytest.approx(-2.0, rel=1e-9)
    assert figures["track_mv"] == pytest.approx(12.0, rel=1e-9)
    assert figures["track_low_mv"] == pytest.approx(12.0, rel=1e-9)
    assert figures["track_high_mv"] == pytest.approx(8.0, rel=1e-9)


def test_mean_leakage_is_of_magnitudes():
    # -3 fA rising to +5 fA in 81 steps: the mean magnitude, not the signed mean of 1 fA
    figures = dc("dc_worst_high.txt")
    currents = [abs(-3 + 20 * (0.3 + 0.005 * k - 0.3)) for k in range(81)]
    assert figures["leak_mean_fa"] == pytest.approx(sum(currents) / len(currents), rel=1e-6)


def test_junction_orientation_is_told_apart():
    reverse = 10 * (1 - math.exp(-20e-3 / 0.025852))
    forward = 10 * (math.exp(20e-3 / 0.025852) - 1)
    assert dc("diode_p_on_pad.txt")["leak_max_fa"] == pytest.approx(reverse, rel=1e-6)
    assert dc("diode_n_on_pad.txt")["leak_max_fa"] == pytest.approx(forward, rel=1e-6)


def test_compare_ratio():
    table = measure.read_table(CASES / "compare_known.txt", measure.BENCHES["compare"][0])
    figures = measure.compare_figures(table)
    assert figures["plain_mean_fa"] == pytest.approx(120.0, rel=1e-6)
    assert figures["pad_mean_fa"] == pytest.approx(2.0, rel=1e-6)
    assert figures["ratio"] == pytest.approx(60.0, rel=1e-6)


def test_startup_ready_time_and_current():
    figures = measure.startup_figures(measure.read_table(CASES / "startup_settles.txt", STARTUP_COLUMNS), 1.8)
    assert figures["ready_ms"] == pytest.approx(1.5, abs=0.02)
    assert figures["idd_ua"] == pytest.approx(20.0, rel=1e-6)
    assert figures["bias_ready_ms"] == pytest.approx(1.1, abs=0.02)


@pytest.mark.parametrize("name", ["startup_dead.txt", "startup_leaves.txt"])
def test_a_guard_that_never_settles_reads_the_whole_run(name):
    table = measure.read_table(CASES / name, STARTUP_COLUMNS)
    figures = measure.startup_figures(table, 1.8)
    start = table["time"][np.flatnonzero(table["v(vdd)"] >= 0.9 * 1.8)[0]]
    print(name, figures)
    assert figures["guard_settled"] == 0.0
    assert figures["ready_ms"] == pytest.approx((table["time"][-1] - start) * 1e3, rel=1e-9)
    assert figures["ready_ms"] > 2 * 5.0


def test_startup_run_too_short_fails():
    table = measure.read_table(CASES / "startup_dead.txt", STARTUP_COLUMNS)
    short = table["time"] <= 8e-3
    table = {name: values[short] for name, values in table.items()}
    with pytest.raises(measure.ExtractionError, match="under the 10 ms"):
        measure.startup_figures(table, 1.8)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(measure.ExtractionError, match="no such waveform"):
        measure.read_table(tmp_path / "dc.txt", DC_COLUMNS)
    assert measure.main(["dc", str(tmp_path / "dc.txt")]) == 1


def test_missing_column_fails(tmp_path):
    path = tmp_path / "dc.txt"
    text = (CASES / "dc_worst_high.txt").read_text().replace("i(vleak)", "i(vother)")
    path.write_text(text)
    with pytest.raises(measure.ExtractionError, match="no column i\\(vleak\\)"):
        measure.read_table(path, DC_COLUMNS)


@pytest.mark.parametrize("damage", ["word", "short", "nan", "empty"])
def test_garbled_waveform_fails(tmp_path, damage):
    lines = (CASES / "dc_worst_high.txt").read_text().splitlines()
    if damage == "word":
        lines[10] = lines[10].replace("e-15", "e-1x", 1)
    elif damage == "short":
        lines[10] = " ".join(lines[10].split()[:-1])
    elif damage == "nan":
        lines[10] = lines[10].replace(lines[10].split()[2], "nan")
    else:
        lines = lines[:2]
    path = tmp_path / "dc.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.ExtractionError):
        measure.read_table(path, DC_COLUMNS)


def test_sweep_short_of_the_range_fails(tmp_path):
    lines = (CASES / "dc_worst_high.txt").read_text().splitlines()
    path = tmp_path / "dc.txt"
    path.write_text("\n".join(lines[:60]) + "\n")
    with pytest.raises(measure.ExtractionError, match="does not"):
        dc_table = measure.read_table(path, DC_COLUMNS)
        measure.dc_figures(dc_table)


def test_command_prints_figures(capsys):
    assert measure.main(["dc", str(CASES / "dc_worst_high.txt")]) == 0
    printed = capsys.readouterr().out
    assert "leak_max_fa = 5\n" in printed
    assert "gain = 10\n" in printed


def test_range_is_the_electrode_source():
    # the pad sits 20 mV low, yet leakage, offset and gain are read over the source's range
    figures = dc("dc_pad_pulled.txt")
    assert figures["leak_max_fa"] == pytest.approx(20000.0, rel=1e-9)
    assert figures["leak_mean_fa"] == pytest.approx(20000.0, rel=1e-9)
    assert figures["offset_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["gain"] == pytest.approx(10.0, rel=1e-9)


def test_startup_fails_when_the_current_never_settles():
    table = measure.read_table(CASES / "startup_settles.txt", STARTUP_COLUMNS)
    table["i(vsupply)"] = -20e-6 * (1 + 10 * table["time"])
    table["i(vsupply)"][-1] *= 1.2
    with pytest.raises(measure.ExtractionError, match="supply current"):
        measure.startup_figures(table, 1.8)


@pytest.mark.parametrize("name", ["follower_lag_high.txt", "follower_lag_low.txt"])
def test_follower_tracking_is_the_worst_magnitude(name):
    # +4 mV at one end and -9 mV at the other, so a signed maximum would read 4 mV
    figures = measure.follower_figures(measure.read_table(CASES / name, FOLLOWER_COLUMNS))
    assert figures["track_mv"] == pytest.approx(9.0, rel=1e-6)
    assert figures["offset_mv"] == pytest.approx(-2.5, rel=1e-6)


def test_follower_without_the_guard_fails(tmp_path):
    path = tmp_path / "follower.txt"
    path.write_text((CASES / "follower_lag_high.txt").read_text().replace("v(guard)", "v(other)"))
    with pytest.raises(measure.ExtractionError, match="no column v\\(guard\\)"):
        measure.read_table(path, FOLLOWER_COLUMNS)
    assert measure.main(["follower", str(path)]) == 1


@pytest.mark.parametrize("order", [1, -1], ids=["above_first", "below_first"])
def test_strings_leakage_is_the_worst_of_both_sweeps(tmp_path, order):
    # the strings bench stacks the sweeps with the guard 10 mV above and 10 mV below the pad
    above = [-30e-15] * 81
    below = [(100 + 50 * k / 80) * 1e-15 for k in range(81)]
    lines = [" v-sweep i(vleak)"]
    for sweep in [above, below][::order]:
        lines += [f" {0.3 + 0.005 * k:.10e} {current:.10e}" for k, current in enumerate(sweep)]
    path = tmp_path / "strings.txt"
    path.write_text("\n".join(lines) + "\n")
    figures = measure.leak_figures(measure.read_table(path, measure.BENCHES["leak"][0]))
    print(f"order {order}: {figures}")
    assert figures["leak_max_fa"] == pytest.approx(150.0, rel=1e-9)
    assert figures["leak_mean_fa"] == pytest.approx((30 * 81 + 125 * 81) / 162, rel=1e-9)


@pytest.mark.parametrize("name, droop_mv", [("startup_droop.txt", 16.5), ("startup_rise.txt", 7.0)])
def test_pad_droop_is_the_largest_excursion_either_way(name, droop_mv):
    figures = measure.startup_figures(measure.read_table(CASES / name, STARTUP_COLUMNS), 1.8)
    print(name, figures)
    assert figures["pad_droop_mv"] == pytest.approx(droop_mv, rel=1e-6)
    assert figures["guard_settled"] == 1.0
    assert figures["ready_ms"] == pytest.approx(0.1, rel=1e-6)
    assert figures["idd_ua"] == pytest.approx(20.0, rel=1e-6)


def test_pad_droop_is_printed(capsys):
    assert measure.main(["startup", str(CASES / "startup_droop.txt"), "--vdd", "1.8"]) == 0
    assert "pad_droop_mv = 16.5\n" in capsys.readouterr().out
