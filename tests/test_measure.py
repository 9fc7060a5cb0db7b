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


# soft saturation of gain 10, as a tanh with a swing of 0.45 V on one side of 0.5 V and 1.3 V on the other
SOFT_EDGE_V = {0.45: 0.032745 * 0.45, 1.3: 0.032745 * 1.3}


@pytest.mark.parametrize("name, low_swing, high_swing", [("dc_linear.txt", 0.45, 1.3), ("dc_linear_mirrored.txt", 1.3, 0.45)])
def test_linear_range_edges(name, low_swing, high_swing):
    # the gain 10 sech^2(10 d / swing) leaves 10 % of its value at 0.5 V where 10 d / swing = atanh(sqrt(0.1))
    figures = dc(name)
    print(name, figures["linear_low_v"], figures["linear_high_v"])
    assert figures["linear_low_v"] == pytest.approx(0.5 - SOFT_EDGE_V[low_swing], abs=1e-3)
    assert figures["linear_high_v"] == pytest.approx(0.5 + SOFT_EDGE_V[high_swing], abs=1e-3)


def test_linear_range_of_a_hard_clip():
    # OUT clips at 0.05 V and 1.75 V, so the pad leaves the linear range at 0.455 V and 0.625 V
    figures = dc("dc_worst_high.txt")
    assert figures["linear_low_v"] == pytest.approx(0.455, abs=5e-3)
    assert figures["linear_high_v"] == pytest.approx(0.625, abs=5e-3)
    assert figures["linear_low_v"] < 0.5 < figures["linear_high_v"]


def test_linear_range_reaching_the_sweep_ends():
    figures = dc("diode_p_on_pad.txt")
    assert (figures["linear_low_v"], figures["linear_high_v"]) == pytest.approx((0.3, 0.7), abs=1e-9)


def test_linear_range_is_read_against_the_pad():
    # the pad sits 20 mV under the source, so the range is the pad's 0.28 to 0.68 V
    figures = dc("dc_pad_pulled.txt")
    assert (figures["linear_low_v"], figures["linear_high_v"]) == pytest.approx((0.28, 0.68), abs=1e-9)


@pytest.mark.parametrize("damage, match", [("flat", "not positive"), ("inverted", "not positive"),
                                           ("repeated", "repeats")])
def test_linear_range_of_a_broken_sweep_fails(damage, match):
    table = measure.read_table(CASES / "dc_linear.txt", DC_COLUMNS)
    pad = table["v(pad)"]
    if damage == "flat":
        table["v(out)"] = np.full_like(pad, 0.5)
    elif damage == "inverted":
        table["v(out)"] = 1.0 - table["v(out)"]
    elif damage == "repeated":
        pad[41] = pad[40]
    else:
        table["v(pad)"] = pad + 0.25
    with pytest.raises(measure.ExtractionError, match=match):
        measure.dc_figures(table)


def test_linear_range_is_printed(capsys):
    assert measure.main(["dc", str(CASES / "dc_linear.txt")]) == 0
    printed = capsys.readouterr().out
    assert "linear_low_v = 0.485" in printed
    assert "linear_high_v = 0.542" in printed


def test_a_guard_settled_off_the_pad_is_ready():
    # 2 mV of steady tracking error on a pad that still recovers: ready once the guard stops moving
    figures = measure.startup_figures(measure.read_table(CASES / "startup_offset.txt", STARTUP_COLUMNS), 1.8)
    print(figures)
    assert figures["guard_settled"] == 1.0
    assert figures["ready_ms"] == pytest.approx(1.2, abs=0.02)
    assert figures["pad_droop_mv"] == pytest.approx(80.0, rel=1e-3)


def test_pad_recovery_is_extrapolated_with_its_own_time_constant():
    # 80 mV recovering with a time constant of 1 s from 0.5 ms is within 1 mV after 0.5 ms + ln 80 s
    figures = measure.startup_figures(measure.read_table(CASES / "startup_offset.txt", STARTUP_COLUMNS), 1.8)
    assert figures["pad_recovery_s"] == pytest.approx(0.5e-3 + math.log(80), rel=1e-3)


@pytest.mark.parametrize("name, recovery_s", [("startup_rise.txt", 4e-3), ("startup_settles.txt", 0.0)])
def test_pad_recovery_within_the_run(name, recovery_s):
    # the hand-written rise is last more than 1 mV off at 2 ms, and the steady pad never leaves its band
    figures = measure.startup_figures(measure.read_table(CASES / name, STARTUP_COLUMNS), 1.8)
    assert figures["pad_recovery_s"] == pytest.approx(recovery_s, abs=1e-9)


@pytest.mark.parametrize("shape, match", [("away", "moving away"), ("crossing", "crosses")])
def test_a_pad_that_does_not_recover_fails(shape, match):
    table = measure.read_table(CASES / "startup_offset.txt", STARTUP_COLUMNS)
    time = table["time"]
    if shape == "away":
        table["v(pad)"] = 0.7 - 0.1e-3 * time / 1e-3
    else:
        table["v(pad)"] = np.where(time > 0, 0.698 + 3e-3 * np.sin(2 * np.pi * 1e3 * time), 0.7)
    table["v(xchip.guard)"] = table["v(pad)"] + 2e-3
    with pytest.raises(measure.ExtractionError, match=match):
        measure.startup_figures(table, 1.8)


def test_a_wandering_guard_is_not_ready():
    table = measure.read_table(CASES / "startup_wander.txt", STARTUP_COLUMNS)
    figures = measure.startup_figures(table, 1.8)
    print(figures)
    assert figures["guard_settled"] == 0.0
    assert figures["ready_ms"] > 2 * 5.0


@pytest.mark.parametrize("offset_mv, settled", [(9.0, 1.0), (-9.0, 1.0), (11.0, 0.0), (-11.0, 0.0)])
def test_a_guard_must_end_within_the_tracking_limit(offset_mv, settled):
    # a guard that holds still far from the pad has not come up
    table = measure.read_table(CASES / "startup_offset.txt", STARTUP_COLUMNS)
    table["v(xchip.guard)"] = np.where(table["time"] < 2.1e-3, table["v(pad)"] - 50e-3, table["v(pad)"] + offset_mv * 1e-3)
    figures = measure.startup_figures(table, 1.8)
    assert figures["guard_settled"] == settled


def test_pad_recovery_behind_an_unsettled_guard_reads_the_whole_run():
    # a dead core leaves the pad drifting, which must not void the start-up figure that catches it
    table = measure.read_table(CASES / "startup_dead.txt", STARTUP_COLUMNS)
    table["v(pad)"] = 0.5 - 0.1e-3 * table["time"] / 1e-3
    figures = measure.startup_figures(table, 1.8)
    assert figures["guard_settled"] == 0.0
    assert figures["ready_ms"] > 2 * 5.0
    assert figures["pad_recovery_s"] == pytest.approx(table["time"][-1], rel=1e-9)


def test_a_pad_pulled_off_half_a_volt_keeps_its_leakage_and_loses_its_range():
    table = measure.read_table(CASES / "dc_linear.txt", DC_COLUMNS)
    table["v(pad)"] = table["v(pad)"] - 0.25
    figures = measure.dc_figures(table)
    print(figures)
    assert "leak_max_fa" in figures
    assert "linear_low_v" not in figures and "linear_high_v" not in figures
