# Bench measurements

import argparse
import math
import os
import sys

import numpy as np

from phalanxpad import hbm
# shared readers, still exposed here to the modules that take them from measure
from phalanxpad.extraction import ExtractionError, read_table, spice_number

FEMTO = 1e15
BAND_V = 1e-3
RANGE_V = (0.3, 0.7)
GAIN_WINDOW_V = (0.47, 0.53)
OFFSET_AT_V = 0.5
# the benches' reference, 0.5 V through 100 ohm, which carries no current with the pad at 0.5 V
REFERENCE_V = 0.5
EDGE_TOLERANCE_V = 1e-6
LINEAR_AT_V = 0.5
LINEAR_TOLERANCE = 0.1


def _at(x, y, point):
    """y at x = point, from a sweep that must reach that point."""
    order = np.argsort(x)
    x, y = x[order], y[order]
    if point < x[0] - EDGE_TOLERANCE_V or point > x[-1] + EDGE_TOLERANCE_V:
        raise ExtractionError(f"the sweep from {x[0]:.4g} to {x[-1]:.4g} V does not reach {point:g} V")
    return float(np.interp(point, x, y))


def in_range(source):
    low, high = RANGE_V
    if source.min() > low + EDGE_TOLERANCE_V or source.max() < high - EDGE_TOLERANCE_V:
        raise ExtractionError(f"the sweep from {source.min():.4g} to {source.max():.4g} V does not cover {low} to {high} V")
    return (source >= low - EDGE_TOLERANCE_V) & (source <= high + EDGE_TOLERANCE_V)


def leakage(source, current):
    """Largest and mean magnitude of the pad current over the input range, in fA.

    The range is that of the electrode's source, so a pad pulled off it by a large
    current is still measured where the electrode sets it.
    """
    magnitude = np.abs(current[in_range(source)]) * FEMTO
    return float(magnitude.max()), float(magnitude.mean())


def tracking(source, error):
    """Signed offset at mid-range and the tracking error's magnitude at each end of the range, in mV."""
    track_low, track_high = (abs(_at(source, error, point)) * 1e3 for point in RANGE_V)
    return {"offset_mv": _at(source, error, OFFSET_AT_V) * 1e3, "track_mv": max(track_low, track_high),
            "track_low_mv": track_low, "track_high_mv": track_high}


def _edge(pad, deviation, inside, step):
    """Pad voltage where the gain's deviation crosses the tolerance, walking from the inside point by step."""
    index = inside
    while 0 <= index + step < len(pad) and deviation[index + step] <= LINEAR_TOLERANCE:
        index += step
    if not 0 <= index + step < len(pad):
        return float(pad[index])
    outside = index + step
    fraction = (LINEAR_TOLERANCE - deviation[index]) / (deviation[outside] - deviation[index])
    return float(pad[index] + fraction * (pad[outside] - pad[index]))


def linear_range(pad, out):
    """Pad voltages, either side of 0.5 V, between which dOUT/dPAD stays within 10 % of its value at 0.5 V.

    The gain is the central difference along the sweep and each edge is interpolated between
    the last point within the tolerance and the first outside it. An edge that the gain never
    leaves within the sweep reads as the sweep's end.
    """
    order = np.argsort(pad)
    pad, out = pad[order], out[order]
    if np.any(np.diff(pad) <= 0):
        raise ExtractionError("the pad voltage repeats or falls along the sweep, so the gain has no slope")
    if pad[0] > LINEAR_AT_V or pad[-1] < LINEAR_AT_V:
        raise ExtractionError(f"the pad runs from {pad[0]:.4g} to {pad[-1]:.4g} V, not through {LINEAR_AT_V:g} V")
    gain = np.gradient(out, pad)
    centre = float(np.interp(LINEAR_AT_V, pad, gain))
    if not centre > 0:
        raise ExtractionError(f"the gain at {LINEAR_AT_V:g} V is {centre:.3g}, not positive, so it sets no linear range")
    deviation = np.abs(gain / centre - 1)

    # start from the sweep point nearest 0.5 V, which must itself be within the tolerance
    inside = int(np.argmin(np.abs(pad - LINEAR_AT_V)))
    if deviation[inside] > LINEAR_TOLERANCE:
        raise ExtractionError(f"the gain changes by more than 10 % within one step of {LINEAR_AT_V:g} V")
    return _edge(pad, deviation, inside, -1), _edge(pad, deviation, inside, 1)


def dc_figures(table):
    source, pad = table["v-sweep"], table["v(pad)"]
    guard, out = table["v(xchip.guard)"], table["v(out)"]
    low, high = GAIN_WINDOW_V
    gain = (_at(source, out, high) - _at(source, out, low)) / (_at(source, pad, high) - _at(source, pad, low))
    figures = {**leak_figures(table), **tracking(source, guard - pad), "gain": gain}

    # current that the tile draws from VREF, largest over the input range
    figures["vref_ua"] = float(np.abs(table["i(vref_source)"][in_range(source)]).max()) * 1e6

    # leave the offset and the linear range out of a preamplifier with no gain
    # An unbiased or inverted preamplifier still has its gain printed, so that the gain rows
    # read it and fail, rather than the post stopping with no figure at all.
    if not gain > 0:
        print(f"no preamplifier offset or linear range: the gain is {gain:.3g}", file=sys.stderr)
        return figures
    at_reference = _at(source, out, OFFSET_AT_V) - REFERENCE_V
    figures["preamp_offset_mv"] = (at_reference / gain - (_at(source, pad, OFFSET_AT_V) - REFERENCE_V)) * 1e3

    # leave the linear range out of a pad that never reaches 0.5 V
    # A pad pulled off the electrode still has its leakage measured; the rows that read the
    # range then find no value and fail.
    if pad.min() > LINEAR_AT_V or pad.max() < LINEAR_AT_V:
        print(f"no linear range: the pad runs from {pad.min():.4g} to {pad.max():.4g} V, not through {LINEAR_AT_V:g} V",
              file=sys.stderr)
        return figures
    figures["linear_low_v"], figures["linear_high_v"] = linear_range(pad, out)

    # OUT at each edge of the linear range, its linear swing
    order = np.argsort(pad)
    figures["out_low_v"], figures["out_high_v"] = (float(np.interp(figures[edge], pad[order], out[order]))
                                                   for edge in ("linear_low_v", "linear_high_v"))
    return figures


def power_down_figures(table):
    """Leakage, tracking and OUT's level about the reference with the preamplifier powered down."""
    source, pad = table["v-sweep"], table["v(pad)"]
    figures = {**leak_figures(table), **tracking(source, table["v(xchip.guard)"] - pad)}
    figures["pd_out_mv"] = (_at(source, table["v(out)"], OFFSET_AT_V) - REFERENCE_V) * 1e3
    return figures


def follower_figures(table):
    figures = tracking(table["v-sweep"], table["v(guard)"] - table["v(pad)"])
    return {"track_mv": figures["track_mv"], "offset_mv": figures["offset_mv"]}


def leak_figures(table):
    leak_max, leak_mean = leakage(table["v-sweep"], table["i(vleak)"])
    return {"leak_max_fa": leak_max, "leak_mean_fa": leak_mean}


def compare_figures(table):
    source = table["v-sweep"]
    _, plain = leakage(source, table["i(vleak_plain)"])
    _, guarded = leakage(source, table["i(vleak)"])
    if guarded <= 0:
        raise ExtractionError("the guarded pad shows no current at all, so the ratio has no meaning")
    return {"plain_mean_fa": plain, "pad_mean_fa": guarded, "ratio": plain / guarded}


# start-up observation
SUPPLY_READY_FRACTION = 0.9
FINAL_WINDOW_S = 1e-3
CURRENT_WANDER = 0.05
# A guard that has come up follows the pad within the specification's tracking limit.
TRACK_LIMIT_V = 10e-3
# A guard still outside its band at the end reads as the whole observed time, so the run must
# outlast the specification's 5 ms by a wide margin for that lower bound to fail the row.
OBSERVED_AFTER_SUPPLY_S = 10e-3
# The pad's recovery is extrapolated from the run's last 5 ms, which see the electrode's 1 s time constant alone.
RECOVERY_FIT_S = 5e-3
# The fit is taken to hold from the first sample after which the pad stays this close to it.
FIT_TOLERANCE_V = 0.1e-3
# printed names of the pad fit
FIT_FIGURES = {"final_v": "pad_final_v", "offset_v": "pad_offset_mv", "time_s": "pad_offset_at_s",
               "tau_s": "pad_tau_s", "from_s": "pad_fit_from_s"}
FIT_SCALES = {"pad_offset_mv": 1e3}


def pad_fit(time, pad, level):
    """Exponential return of the pad to the electrode's level, fitted to the run's last 5 ms.

    The pad is final_v + offset_v exp(-(t - time_s) / tau_s), where final_v is the level,
    time_s the last sample and offset_v the pad's own offset there, so that only the rate is
    fitted. The curve holds from from_s, the first sample after which the pad stays within
    0.1 mV of it.
    """
    deviation = pad - level
    window = time >= time[-1] - RECOVERY_FIT_S
    if np.count_nonzero(window) < 3:
        raise ExtractionError(f"fewer than three samples in the last {RECOVERY_FIT_S * 1e3:g} ms, so the pad has no fit")
    if np.any(np.sign(deviation[window]) != np.sign(deviation[-1])) or deviation[-1] == 0:
        raise ExtractionError("the pad crosses or touches its starting level in the last 5 ms, so its recovery has "
                              "no single rate")
    slope = np.polyfit(time[window], np.log(np.abs(deviation[window])), 1)[0]
    if not slope < 0:
        raise ExtractionError(f"the pad is still moving away from its starting level at the end, "
                              f"{deviation[-1] * 1e3:.3g} mV off")
    tau = -1 / slope
    with np.errstate(over="ignore"):
        curve = level + deviation[-1] * np.exp(-(time - time[-1]) / tau)
    holds_from = _last_crossing(time, ~(np.abs(pad - curve) <= FIT_TOLERANCE_V))
    if holds_from is None:
        raise ExtractionError(f"the pad ends more than {FIT_TOLERANCE_V * 1e3:g} mV off its own fit")
    return {"final_v": float(level), "offset_v": float(deviation[-1]), "time_s": float(time[-1]), "tau_s": float(tau),
            "from_s": holds_from}


def fit_figures(fit):
    """The fit as printed figures."""
    return {name: fit[key] * FIT_SCALES.get(name, 1) for key, name in FIT_FIGURES.items()}


def fit_from_figures(figures):
    """The fit back from a startup run's printed figures, as time_to_band takes it."""
    missing = [name for name in FIT_FIGURES.values() if name not in figures]
    if missing:
        raise ExtractionError(f"the startup figures hold no {', '.join(missing)}, so the pad has no fit")
    try:
        return {key: float(figures[name]) / FIT_SCALES.get(name, 1) for key, name in FIT_FIGURES.items()}
    except (TypeError, ValueError):
        raise ExtractionError(f"a pad fit figure is not a number: {[figures[name] for name in FIT_FIGURES.values()]}") \
            from None


def time_to_band(fit, low, high):
    """Seconds from the start of the supply ramp after which the fitted pad stays between low and high.

    A final level on or outside either edge never gets there, so it gives infinity. The answer
    is never earlier than the fit's own start, which is therefore the answer, an upper bound, for
    a pad already inside the band there.
    """
    try:
        final, offset, at, tau, holds_from = (float(fit[key]) for key in FIT_FIGURES)
    except KeyError as error:
        raise ExtractionError(f"the pad fit has no {error.args[0]}") from None
    except (TypeError, ValueError):
        raise ExtractionError(f"a value of the pad fit is not a number: {fit}") from None
    if not all(math.isfinite(value) for value in (final, offset, at, tau, holds_from, low, high)):
        raise ExtractionError(f"the pad fit or the band is not finite: {fit}, {low:g} to {high:g} V")
    if not tau > 0:
        raise ExtractionError(f"the pad fit's time constant is {tau:g} s, not positive")
    if not low < high:
        raise ExtractionError(f"the band from {low:g} to {high:g} V is empty")
    if not low < final < high:
        return math.inf
    if offset == 0:
        return holds_from
    distance = (high - final) if offset > 0 else (final - low)
    return max(holds_from, at + tau * math.log(abs(offset) / distance))


def pad_recovery(time, pad, level, guard_settled=True):
    """Seconds until the pad stays within 1 mV of the electrode's level.

    A pad still outside the band at the end is extrapolated with the exponential fitted to
    its last 5 ms, because it recovers through the electrode's 1 s time constant, far beyond
    any run. Behind a guard that never settled the pad has no recovery to fit, so it reads as
    the whole run, a lower bound, and the start-up row fails on the guard instead.
    """
    deviation = pad - level
    if abs(deviation[-1]) <= BAND_V:
        outside = np.abs(deviation) > BAND_V
        return _last_crossing(time, outside) if np.any(outside) else 0.0
    if not guard_settled:
        print(f"the pad is {deviation[-1] * 1e3:.3g} mV off its start behind an unsettled guard, so its recovery "
              "reads as the whole run", file=sys.stderr)
        return float(time[-1])
    return time_to_band(pad_fit(time, pad, level), level - BAND_V, level + BAND_V)


def _last_crossing(time, outside):
    """The time of the first sample after the last one outside a band; none outside gives the first.

    None when the last sample is still outside.
    """
    if not np.any(outside):
        return float(time[0])
    last = int(np.flatnonzero(outside)[-1])
    if last + 1 == len(time):
        return None
    return float(time[last + 1])


def _window_mean(time, values, window):
    return float(np.trapezoid(values[window], time[window]) / (time[window][-1] - time[window][0]))


def guard_ready(time, offset, after):
    """Time at which the guard's offset from the pad last leaves 1 mV of its final value, or None.

    The final value is the mean offset over the run's last 1 ms. The guard is taken against the
    pad, because the pad itself still recovers from its power-up droop through the electrode's
    1 s time constant. A guard that wanders by more than 1 mV within the last 1 ms, or that ends
    further from the pad than the tracking limit, has not settled.
    """
    window = time >= time[-1] - FINAL_WINDOW_S
    final = _window_mean(time, offset, window)
    away = np.abs(offset - final) > BAND_V
    if abs(final) > TRACK_LIMIT_V:
        print(f"the guard never settled: it ends {final * 1e3:.3g} mV from the pad", file=sys.stderr)
        return None
    if np.any(away[window]):
        print(f"the guard never settled: it still moves {np.ptp(offset[window]) * 1e3:.3g} mV in the last "
              f"{FINAL_WINDOW_S * 1e3:g} ms", file=sys.stderr)
        return None
    return _last_crossing(time[after], away[after])


def _supply_up(time, supply, vdd):
    """The moment the supply passes 90 %, checked against the time observed after it."""
    powered = np.flatnonzero(supply >= SUPPLY_READY_FRACTION * vdd)
    if not len(powered):
        raise ExtractionError(f"the supply never passes 90 % of {vdd:g} V")
    start = time[powered[0]]
    if time[-1] - start < OBSERVED_AFTER_SUPPLY_S:
        raise ExtractionError(f"the run ends {(time[-1] - start) * 1e3:.3g} ms after the supply passes 90 %, "
                              f"under the {OBSERVED_AFTER_SUPPLY_S * 1e3:g} ms that a start-up needs")
    return start


def _settled_current(time, current, after):
    """Mean supply current over the last 1 ms, and the time after which it stays within 5 % of it."""
    window = time >= time[-1] - FINAL_WINDOW_S
    idd = _window_mean(time, current, window)
    wander = np.abs(current - idd) > CURRENT_WANDER * abs(idd)
    bias_ready = _last_crossing(time[after], wander[after])
    if bias_ready is None:
        raise ExtractionError("the supply current is still more than 5 % off its mean of the last 1 ms")
    return idd, bias_ready


def _electrode_level(source):
    """The electrode source's level, which must hold still through the run."""
    if np.ptp(source) > EDGE_TOLERANCE_V:
        raise ExtractionError(f"the electrode's source moves by {np.ptp(source) * 1e3:.3g} mV, so the pad has no level "
                              "to return to")
    return float(source[0])


def startup_figures(table, vdd):
    time, supply = table["time"], table["v(vdd)"]
    offset = table["v(xchip.guard)"] - table["v(pad)"]
    current = -table["i(vsupply)"]

    # find the moment the supply is up
    start = _supply_up(time, supply, vdd)
    after = time >= start

    # time the guard's last exit from its band, or the whole run as a lower bound
    ready = guard_ready(time, offset, after)
    settled = ready is not None
    if not settled:
        ready = float(time[-1])

    # average the settled supply current and time its last exit from its band
    # A dead core draws tens of pA, which may wander by more than 5 %. Behind a guard that never
    # settled, that current is averaged as it is and the core reads the whole run, so that both
    # start-up rows fail with a figure. A running channel must still draw a steady current.
    try:
        idd, bias_ready = _settled_current(time, current, after)
    except ExtractionError:
        if settled:
            raise
        print("the supply current never settled behind an unsettled guard, so the core reads the whole run",
              file=sys.stderr)
        idd = _window_mean(time, current, time >= time[-1] - FINAL_WINDOW_S)
        bias_ready = float(time[-1])

    # take the pad's largest excursion from the electrode's level, either way
    # The electrode is charged to its source's level, and the pad's first sample already sits
    # below it once the unpowered strings' junctions have taken their charge from the pad.
    pad = table["v(pad)"]
    level = _electrode_level(table["v(el)"])
    droop = float(np.abs(pad - level).max())
    figures = {"ready_ms": (ready - start) * 1e3, "bias_ready_ms": (bias_ready - start) * 1e3,
               "idd_ua": idd * 1e6, "guard_settled": float(settled), "pad_droop_mv": droop * 1e3,
               "pad_recovery_s": pad_recovery(time, pad, level, settled), "pad_final_v": level}

    # fit the pad's return to its starting level
    # A pad behind an unsettled guard has nothing to fit, nor may a pad already back within
    # 1 mV, so neither prints a fit and a reader of the fit fails. A pad further out than that
    # has been fitted in pad_recovery already, which raises on a failed fit.
    if not settled:
        print("no pad fit: the guard never settled", file=sys.stderr)
        return figures
    try:
        figures.update(fit_figures(pad_fit(time, pad, level)))
    except ExtractionError as error:
        print(f"no pad fit: {error}", file=sys.stderr)
    return figures


# array start-up observation
TILES = (1, 2, 3, 4)


def array_startup_figures(table, vdd):
    """The slowest tile's ready time, each tile's guard read against its own pad, and the array's supply current."""
    time = table["time"]
    start = _supply_up(time, table["v(vdd)"], vdd)
    after = time >= start

    # time every tile's guard, an unsettled one as the whole run
    ready, settled = {}, True
    for tile in TILES:
        offset = table[f"v(xarray.xtile{tile}.guard)"] - table[f"v(pad{tile})"]
        ready[tile] = guard_ready(time, offset, after)
        if ready[tile] is None:
            print(f"tile {tile} reads the whole run", file=sys.stderr)
            ready[tile] = float(time[-1])
            settled = False
    slowest = max(TILES, key=lambda tile: ready[tile])
    print(f"array_ready_ms is set by tile {slowest}", file=sys.stderr)

    # average the settled supply current
    # A dead core draws tens of pA, which may wander by more than 5 %, so the current is held
    # steady only in an array whose guards have all settled. The ready figure fails the other.
    current = -table["i(vsupply)"]
    if settled:
        idd, _ = _settled_current(time, current, after)
    else:
        idd = _window_mean(time, current, time >= time[-1] - FINAL_WINDOW_S)
    return {"array_ready_ms": (ready[slowest] - start) * 1e3, "array_idd_ua": idd * 1e6}


BENCHES = {
    "leak": (["v-sweep", "i(vleak)"], leak_figures),
    "dc": (["v-sweep", "v(pad)", "i(vleak)", "v(xchip.guard)", "v(out)", "i(vref_source)"], dc_figures),
    "dc_pd": (["v-sweep", "v(pad)", "i(vleak)", "v(xchip.guard)", "v(out)"], power_down_figures),
    "compare": (["v-sweep", "i(vleak_plain)", "i(vleak)"], compare_figures),
    "follower": (["v-sweep", "v(pad)", "v(guard)"], follower_figures),
    "startup": (["time", "v(vdd)", "v(pad)", "v(xchip.guard)", "i(vsupply)", "v(el)"], startup_figures),
    "array_startup": (["time", "v(vdd)", *(f"v(pad{tile})" for tile in TILES),
                       *(f"v(xarray.xtile{tile}.guard)" for tile in TILES), "i(vsupply)"], array_startup_figures),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of a phalanxpad bench from its waveform file.")
    parser.add_argument("bench", choices=sorted([*BENCHES, *hbm.CASES]))
    parser.add_argument("path")
    parser.add_argument("--vdd", type=float, default=None, help="supply of the run (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    if args.bench in hbm.CASES:
        return hbm.report(args.path, args.bench)
    columns, figures = BENCHES[args.bench]
    try:
        table = read_table(args.path, columns)
        if args.bench in ("startup", "array_startup"):
            vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
            if not math.isfinite(vdd):
                raise ExtractionError("the supply voltage is unknown: give --vdd or set SIGNOFF_VDD")
            values = figures(table, vdd)
        else:
            values = figures(table)
    except ExtractionError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
