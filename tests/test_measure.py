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


@pytest.mark.parametrize("damage", ["flat", "inverted"])
def test_a_preamplifier_without_gain_prints_its_gain_and_no_range(damage):
    # an unbiased or inverted preamplifier must still be caught by the gain rows
    table = measure.read_table(CASES / "dc_linear.txt", DC_COLUMNS)
    if damage == "flat":
        table["v(out)"] = np.full_like(table["v(pad)"], 0.5)
    else:
        table["v(out)"] = 1.0 - table["v(out)"]
    figures = measure.dc_figures(table)
    assert figures["gain"] <= 0
    assert "linear_low_v" not in figures and "preamp_offset_mv" not in figures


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
        measure.linear_range(table["v(pad)"], table["v(out)"])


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


# power-up with a known exponential: the pad droops linearly to its lowest point at the release,
# 0.9 ms, then returns to its 0.5 V start with the given time constant
RELEASE_S = 0.9e-3


def exponential_startup(tau_s=1.0, droop_v=-0.04, final_v=0.5):
    time = np.round(np.arange(0, 14e-3 + 1e-9, 1e-5), 9)
    supply = np.minimum(time / 1e-3, 1) * 1.8
    pad = np.where(time < RELEASE_S, final_v + droop_v * time / RELEASE_S,
                   final_v + droop_v * np.exp(-(time - RELEASE_S) / tau_s))
    guard = np.where(time < 1.0e-3, 0.0, pad + 1e-3)
    current = np.full_like(time, -30e-6)
    return dict(zip(STARTUP_COLUMNS, [time, supply, pad, guard, current, np.full_like(time, final_v)]))


def known_fit(tau_s=1.0, droop_v=-0.04):
    """The fit that exponential_startup must give, referred to its last sample at 14 ms."""
    return {"final_v": 0.5, "offset_v": droop_v * math.exp(-(14e-3 - RELEASE_S) / tau_s), "time_s": 14e-3,
            "tau_s": tau_s, "from_s": RELEASE_S}


@pytest.mark.parametrize("tau_s, droop_v", [(1.0, -0.04), (2.0, -0.04), (1.0, 0.04), (0.5, 0.02)])
def test_pad_fit_of_a_known_exponential(tau_s, droop_v):
    table = exponential_startup(tau_s, droop_v)
    fit = measure.pad_fit(table["time"], table["v(pad)"], 0.5)
    print(fit)
    expected = known_fit(tau_s, droop_v)
    assert fit["final_v"] == pytest.approx(0.5, abs=1e-12)
    assert fit["offset_v"] == pytest.approx(expected["offset_v"], rel=1e-9)
    assert fit["time_s"] == pytest.approx(14e-3, rel=1e-9)
    assert fit["tau_s"] == pytest.approx(tau_s, rel=1e-6)
    # the linear droop before the release is more than 0.1 mV off the curve
    assert fit["from_s"] == pytest.approx(RELEASE_S, abs=1e-9)


def test_pad_fit_is_printed_with_its_units(capsys, tmp_path):
    table = exponential_startup()
    path = tmp_path / "startup.txt"
    np.savetxt(path, np.array([table[name] for name in STARTUP_COLUMNS]).T, header=" ".join(STARTUP_COLUMNS),
               comments="")
    assert measure.main(["startup", str(path), "--vdd", "1.8"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    print(printed)
    offset_mv = known_fit()["offset_v"] * 1e3
    assert float(printed["pad_final_v"]) == pytest.approx(0.5, rel=1e-6)
    assert float(printed["pad_offset_mv"]) == pytest.approx(offset_mv, rel=1e-5)
    assert float(printed["pad_offset_at_s"]) == pytest.approx(14e-3, rel=1e-5)
    assert float(printed["pad_tau_s"]) == pytest.approx(1.0, rel=1e-5)
    assert float(printed["pad_fit_from_s"]) == pytest.approx(RELEASE_S, rel=1e-5)

    # read back as the datasheet does
    fit = measure.fit_from_figures(printed)
    assert fit["offset_v"] == pytest.approx(offset_mv * 1e-3, rel=1e-5)
    assert measure.time_to_band(fit, 0.47, 0.6) == pytest.approx(RELEASE_S + math.log(4 / 3), rel=1e-4)


@pytest.mark.parametrize("tau_s", [1.0, 2.0])
def test_time_to_band_of_a_known_exponential(tau_s):
    # 40 mV under 0.5 V at the release, so 30 mV under it after tau ln(4/3)
    fit = known_fit(tau_s, -0.04)
    assert measure.time_to_band(fit, 0.47, 0.6) == pytest.approx(RELEASE_S + tau_s * math.log(4 / 3), rel=1e-9)
    assert measure.time_to_band(fit, 0.499, 0.501) == pytest.approx(RELEASE_S + tau_s * math.log(40), rel=1e-9)


@pytest.mark.parametrize("droop_v, band, entered", [
    (-0.04, (0.47, 0.6), True), (-0.04, (0.4, 0.53), False),
    (0.04, (0.4, 0.53), True), (0.04, (0.47, 0.6), False)])
def test_time_to_band_takes_the_edge_on_the_pad_side(droop_v, band, entered):
    # the edge 30 mV away is crossed late, the one 100 mV away on the other side never matters
    answer = measure.time_to_band(known_fit(1.0, droop_v), *band)
    assert answer == pytest.approx(RELEASE_S + math.log(4 / 3) if entered else RELEASE_S, rel=1e-9)


def test_time_to_band_is_never_before_the_fit_holds():
    # a pad that drooped only 5 mV is inside a 30 mV band as soon as the fit holds
    assert measure.time_to_band(known_fit(1.0, -0.005), 0.47, 0.6) == pytest.approx(RELEASE_S, rel=1e-12)
    assert measure.time_to_band(dict(known_fit(), offset_v=0.0), 0.47, 0.6) == pytest.approx(RELEASE_S, rel=1e-12)


@pytest.mark.parametrize("band", [(0.458, 0.623), (0.3, 0.458), (0.2, 0.3), (0.5, 0.6), (0.4, 0.5)])
def test_time_to_band_never_enters(band):
    # a final level at 0.3 V or 0.7 V is outside the linear range, and one on an edge never gets inside
    fit = dict(known_fit(), final_v=0.3) if band == (0.458, 0.623) else known_fit()
    assert measure.time_to_band(fit, *band) == math.inf


def test_time_to_band_is_the_pad_recovery_in_a_1_mv_band():
    table = exponential_startup()
    figures = measure.startup_figures(table, 1.8)
    fit = measure.fit_from_figures(figures)
    band = (figures["pad_final_v"] - 1e-3, figures["pad_final_v"] + 1e-3)
    assert measure.time_to_band(fit, *band) == pytest.approx(figures["pad_recovery_s"], rel=1e-12)
    assert figures["pad_recovery_s"] == pytest.approx(RELEASE_S + math.log(40), rel=1e-6)


@pytest.mark.parametrize("damage", ["missing", "nan", "word", "tau", "band"])
def test_time_to_band_of_a_garbled_fit_fails(damage):
    fit, band = known_fit(), (0.47, 0.6)
    if damage == "missing":
        del fit["tau_s"]
    elif damage == "nan":
        fit["offset_v"] = float("nan")
    elif damage == "word":
        fit["final_v"] = "half a volt"
    elif damage == "tau":
        fit["tau_s"] = -1.0
    else:
        band = (0.6, 0.47)
    with pytest.raises(measure.ExtractionError):
        measure.time_to_band(fit, *band)


@pytest.mark.parametrize("damage", ["missing", "word"])
def test_fit_from_garbled_figures_fails(damage):
    figures = measure.fit_figures(known_fit())
    if damage == "missing":
        del figures["pad_tau_s"]
    else:
        figures["pad_offset_mv"] = "n/a"
    with pytest.raises(measure.ExtractionError):
        measure.fit_from_figures(figures)


def test_an_unsettled_guard_prints_no_pad_fit(capsys):
    figures = measure.startup_figures(measure.read_table(CASES / "startup_dead.txt", STARTUP_COLUMNS), 1.8)
    assert figures["guard_settled"] == 0.0
    assert figures["pad_final_v"] == 0.5
    assert not any(name in figures for name in measure.FIT_FIGURES.values() if name != "pad_final_v")
    assert "no pad fit" in capsys.readouterr().err
    with pytest.raises(measure.ExtractionError, match="no pad_offset_mv"):
        measure.fit_from_figures(figures)


def test_a_pad_back_at_its_start_prints_no_pad_fit():
    # the steady pad of startup_settles.txt has nothing to fit, and its recovery is still read
    figures = measure.startup_figures(measure.read_table(CASES / "startup_settles.txt", STARTUP_COLUMNS), 1.8)
    assert figures["pad_recovery_s"] == 0.0
    assert "pad_tau_s" not in figures


# array power-up: four tiles at 0.3, 0.5, 0.7 and 0.5 V, each guard settling 1 mV off its own pad
ARRAY_COLUMNS = measure.BENCHES["array_startup"][0]
ARRAY_LEVELS = (0.3, 0.5, 0.7, 0.5)


def array_startup(settle_ms):
    """Tile n's guard settles settle_ms[n - 1] after the supply passes 90 %; None never settles."""
    time = np.round(np.arange(0, 14e-3 + 1e-9, 1e-5), 9)
    table = {"time": time, "v(vdd)": np.minimum(time / 1e-3, 1) * 1.8,
             "i(vsupply)": -np.where(time < 2e-3, 120e-6, 98e-6)}
    for tile, (level, settle) in enumerate(zip(ARRAY_LEVELS, settle_ms), 1):
        pad = np.full_like(time, level)
        table[f"v(pad{tile})"] = pad
        if settle is None:
            table[f"v(xarray.xtile{tile}.guard)"] = np.zeros_like(time)
        else:
            table[f"v(xarray.xtile{tile}.guard)"] = np.where(time < 0.9e-3 + settle * 1e-3, pad - 0.1, pad + 1e-3)
    return table


@pytest.mark.parametrize("settle_ms, slowest_ms", [((1.2, 2.5, 0.8, 1.6), 2.5), ((2.5, 1.2, 1.6, 0.8), 2.5),
                                                   ((0.8, 1.6, 1.2, 3.1), 3.1)])
def test_array_ready_is_the_slowest_tile(settle_ms, slowest_ms):
    figures = measure.array_startup_figures(array_startup(settle_ms), 1.8)
    print(settle_ms, figures)
    assert figures["array_ready_ms"] == pytest.approx(slowest_ms, abs=0.011)
    assert figures["array_idd_ua"] == pytest.approx(98.0, rel=1e-9)


@pytest.mark.parametrize("dead", [0, 3])
def test_an_array_tile_that_never_settles_reads_the_whole_run(dead):
    settle = [1.2, 1.2, 1.2, 1.2]
    settle[dead] = None
    figures = measure.array_startup_figures(array_startup(settle), 1.8)
    assert figures["array_ready_ms"] == pytest.approx(14.0 - 0.9, abs=0.011)
    assert figures["array_ready_ms"] > 2 * 5.0


def test_array_guards_are_read_against_their_own_pads():
    # tile 1's guard following tile 3's pad ends 400 mV off its own, so it never settles
    table = array_startup((1.0, 1.0, 1.0, 1.0))
    table["v(xarray.xtile1.guard)"] = table["v(xarray.xtile3.guard)"]
    figures = measure.array_startup_figures(table, 1.8)
    assert figures["array_ready_ms"] > 2 * 5.0


def test_array_startup_is_printed_and_garbled_input_fails(tmp_path, capsys, monkeypatch):
    table = array_startup((1.2, 2.5, 0.8, 1.6))
    columns = list(ARRAY_COLUMNS)
    path = tmp_path / "array_startup.txt"
    lines = [" ".join(columns)] + [" ".join(f"{value:.12e}" for value in row)
                                   for row in np.array([table[name] for name in columns]).T]
    path.write_text("\n".join(lines) + "\n")
    assert measure.main(["array_startup", str(path), "--vdd", "1.8"]) == 0
    printed = capsys.readouterr().out
    assert "array_idd_ua = 98\n" in printed
    assert "array_ready_ms = 2.5" in printed

    # a missing tile, a broken number, a missing file and an unknown supply
    path.write_text("\n".join([lines[0].replace("v(pad4)", "v(pad5)")] + lines[1:]) + "\n")
    assert measure.main(["array_startup", str(path), "--vdd", "1.8"]) == 1
    path.write_text("\n".join(lines[:100] + [lines[100].replace("e", "x", 1)] + lines[101:]) + "\n")
    assert measure.main(["array_startup", str(path), "--vdd", "1.8"]) == 1
    assert measure.main(["array_startup", str(tmp_path / "none.txt"), "--vdd", "1.8"]) == 1
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert measure.main(["array_startup", str(path)]) == 1


def test_array_run_too_short_fails():
    table = array_startup((1.0, 1.0, 1.0, 1.0))
    short = table["time"] <= 8e-3
    with pytest.raises(measure.ExtractionError, match="under the 10 ms"):
        measure.array_startup_figures({name: values[short] for name, values in table.items()}, 1.8)


def test_a_dead_array_reads_the_whole_run_whatever_its_current():
    # four dead cores draw 100 pA that wanders by 20 %, which must not void the ready figure
    table = array_startup((None, None, None, None))
    table["i(vsupply)"] = -100e-12 * (1 + 0.2 * np.sin(2 * np.pi * 2e3 * table["time"]))
    figures = measure.array_startup_figures(table, 1.8)
    assert figures["array_ready_ms"] > 2 * 5.0
    assert figures["array_idd_ua"] == pytest.approx(100e-6, rel=0.05)


def test_a_running_array_must_draw_a_steady_current():
    table = array_startup((1.0, 1.0, 1.0, 1.0))
    table["i(vsupply)"] = -98e-6 * (1 + 10 * table["time"])
    table["i(vsupply)"][-1] *= 1.2
    with pytest.raises(measure.ExtractionError, match="supply current"):
        measure.array_startup_figures(table, 1.8)


def test_pad_recovery_is_taken_to_the_electrode_level_not_the_first_sample():
    # charge sharing at the first sample leaves the pad 3 mV low, which must not move the level
    table = exponential_startup()
    reference = measure.startup_figures(dict(table), 1.8)
    table["v(pad)"] = table["v(pad)"].copy()
    table["v(pad)"][0] = 0.497
    figures = measure.startup_figures(table, 1.8)
    print(reference, figures)
    assert figures["pad_final_v"] == 0.5
    assert figures["pad_recovery_s"] == pytest.approx(reference["pad_recovery_s"], rel=1e-9)
    assert figures["pad_droop_mv"] == pytest.approx(40.0, rel=1e-6)


def test_a_moving_electrode_source_fails():
    table = exponential_startup()
    table["v(el)"] = 0.5 + 1e-3 * table["time"] / table["time"][-1]
    with pytest.raises(measure.ExtractionError, match="electrode's source moves"):
        measure.startup_figures(table, 1.8)


def _channel_table(offset_v, gain=10.0):
    source = np.linspace(0.3, 0.7, 81)
    pad = source + 1e-6
    out = 0.5 + gain * (pad - 0.5 + offset_v)
    return {"v-sweep": source, "v(pad)": pad, "i(vleak)": np.full_like(source, 1e-15),
            "v(xchip.guard)": pad + 1e-3, "v(out)": out, "i(vref_source)": (pad - 0.5) / 400e3}


@pytest.mark.parametrize("offset_mv", [2.0, -3.5])
def test_preamp_offset_is_referred_to_the_input_with_its_sign(offset_mv):
    figures = measure.dc_figures(_channel_table(offset_mv * 1e-3))
    assert figures["gain"] == pytest.approx(10.0, rel=1e-9)
    assert figures["preamp_offset_mv"] == pytest.approx(offset_mv, abs=1e-6)


def test_preamp_offset_is_divided_by_the_gain_of_the_selected_tap():
    # the same 1 mV at the input reads 1 mV at a gain of 2, not 5 mV
    figures = measure.dc_figures(_channel_table(1e-3, gain=2.0))
    assert figures["gain"] == pytest.approx(2.0, rel=1e-9)
    assert figures["preamp_offset_mv"] == pytest.approx(1.0, abs=1e-6)


def test_a_dead_preamplifier_keeps_the_leakage_and_loses_its_offset():
    table = _channel_table(0.0)
    table["v(out)"] = np.full_like(table["v-sweep"], 0.5)
    figures = measure.dc_figures(table)
    assert "leak_max_fa" in figures and "preamp_offset_mv" not in figures


@pytest.mark.parametrize("level_mv", [3.0, -0.4])
def test_power_down_reads_out_about_the_reference(level_mv):
    table = _channel_table(0.0)
    table["v(out)"] = np.full_like(table["v-sweep"], 0.5 + level_mv * 1e-3)
    figures = measure.power_down_figures(table)
    assert figures["pd_out_mv"] == pytest.approx(level_mv, abs=1e-9)
    assert figures["leak_max_fa"] == pytest.approx(1.0, rel=1e-9)
    assert figures["track_mv"] == pytest.approx(1.0, rel=1e-6)


def test_power_down_without_its_output_column_fails(tmp_path):
    table = _channel_table(0.0)
    path = tmp_path / "dc.txt"
    names = ["v-sweep", "v(pad)", "i(vleak)", "v(xchip.guard)"]
    np.savetxt(path, np.column_stack([table[name] for name in names]), header=" ".join(names), comments="")
    assert measure.main(["dc_pd", str(path)]) == 1


def test_a_dead_core_behind_an_unsettled_guard_reads_the_whole_run():
    # the injector's fault at ss_cold: the guard never settles and the core's pA wander
    table = measure.read_table(CASES / "startup_dead.txt", STARTUP_COLUMNS)
    table["i(vsupply)"] = -30e-12 * (1 + 0.3 * np.sin(2 * np.pi * 2e3 * table["time"]))
    table["i(vsupply)"][-1] *= 1.3
    figures = measure.startup_figures(table, 1.8)
    assert figures["guard_settled"] == 0.0
    assert figures["bias_ready_ms"] > 2 * 5.0
    assert figures["ready_ms"] == pytest.approx(figures["bias_ready_ms"], rel=1e-12)
    assert figures["idd_ua"] == pytest.approx(30e-6, rel=0.1)


def test_a_settled_guard_with_a_wandering_supply_fails():
    table = exponential_startup()
    table["i(vsupply)"] = -24e-6 * (1 + 0.02 * np.sin(2 * np.pi * 2e3 * table["time"]))
    table["i(vsupply)"][-1] *= 1.2
    with pytest.raises(measure.ExtractionError, match="supply current"):
        measure.startup_figures(table, 1.8)


@pytest.mark.parametrize("sign", [1, -1])
def test_reference_current_is_the_largest_magnitude_over_the_input_range(sign):
    # 0.5 uA at one end of the range, and 3 uA at 0.72 V outside it, which must not count
    source = np.append(np.linspace(0.3, 0.7, 81), 0.72)
    pad = source + 1e-6
    current = sign * (pad - 0.5) / 400e3
    current[-1] = 3e-6
    table = {"v-sweep": source, "v(pad)": pad, "i(vleak)": np.full_like(source, 1e-15), "v(xchip.guard)": pad + 1e-3,
             "v(out)": 0.5 + 10 * (pad - 0.5), "i(vref_source)": current}
    figures = measure.dc_figures(table)
    assert figures["vref_ua"] == pytest.approx(0.5, rel=1e-4)


def test_out_edges_are_read_at_the_linear_range():
    # a tanh output leaves 10 % of its slope where tanh reaches sqrt(0.1), so OUT sits near
    # 0.5 - 0.45 * 0.3162 = 0.3577 V below and 0.5 + 1.3 * 0.3162 = 0.9111 V above
    figures = dc("dc_linear.txt")
    assert figures["out_low_v"] == pytest.approx(0.3577, abs=5e-3)
    assert figures["out_high_v"] == pytest.approx(0.9111, abs=5e-3)
    mirrored = dc("dc_linear_mirrored.txt")
    assert mirrored["out_low_v"] == pytest.approx(0.5 - 1.3 * 0.3162, abs=5e-3)
    assert mirrored["out_high_v"] == pytest.approx(0.5 + 0.45 * 0.3162, abs=5e-3)
