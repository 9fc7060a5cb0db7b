# Bench measurements

import argparse
import math
import os
import sys

import numpy as np

FEMTO = 1e15
BAND_V = 1e-3
RANGE_V = (0.3, 0.7)
GAIN_WINDOW_V = (0.47, 0.53)
OFFSET_AT_V = 0.5
EDGE_TOLERANCE_V = 1e-6


class ExtractionError(Exception):
    pass


def read_table(path, columns):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    if not os.path.isfile(path):
        raise ExtractionError(f"{path}: no such waveform file")
    header, rows = None, []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if header is None:
                header = [word.lower() for word in words]
                continue
            if len(words) != len(header):
                raise ExtractionError(f"{path}:{number}: {len(words)} values where the header names {len(header)}")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise ExtractionError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    if header is None or len(rows) < 2:
        raise ExtractionError(f"{path}: fewer than two rows of data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ExtractionError(f"{path}: a value is not finite")
    table = dict(zip(header, data.T))
    missing = [name for name in columns if name.lower() not in table]
    if missing:
        raise ExtractionError(f"{path}: no column {', '.join(missing)} (found {', '.join(header)})")
    return {name: table[name.lower()] for name in columns}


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


def dc_figures(table):
    source, pad, current = table["v-sweep"], table["v(pad)"], table["i(vleak)"]
    guard, out = table["v(xchip.guard)"], table["v(out)"]
    leak_max, leak_mean = leakage(source, current)
    low, high = GAIN_WINDOW_V
    return {
        "leak_max_fa": leak_max,
        "leak_mean_fa": leak_mean,
        **tracking(source, guard - pad),
        "gain": (_at(source, out, high) - _at(source, out, low)) / (_at(source, pad, high) - _at(source, pad, low)),
    }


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
CURRENT_WINDOW_S = 1e-3
CURRENT_WANDER = 0.05
# A guard still outside its band at the end reads as the whole observed time, so the run must
# outlast the specification's 5 ms by a wide margin for that lower bound to fail the row.
OBSERVED_AFTER_SUPPLY_S = 10e-3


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


def startup_figures(table, vdd):
    time, supply = table["time"], table["v(vdd)"]
    error = np.abs(table["v(xchip.guard)"] - table["v(pad)"])
    current = -table["i(vsupply)"]

    # find the moment the supply is up
    powered = np.flatnonzero(supply >= SUPPLY_READY_FRACTION * vdd)
    if not len(powered):
        raise ExtractionError(f"the supply never passes 90 % of {vdd:g} V")
    start = time[powered[0]]
    after = time >= start
    if time[-1] - start < OBSERVED_AFTER_SUPPLY_S:
        raise ExtractionError(f"the run ends {(time[-1] - start) * 1e3:.3g} ms after the supply passes 90 %, "
                              f"under the {OBSERVED_AFTER_SUPPLY_S * 1e3:g} ms that a start-up needs")

    # average the settled supply current
    window = time >= time[-1] - CURRENT_WINDOW_S
    idd = float(np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0]))

    # time the guard's last exit from its band, or the whole run as a lower bound
    ready = _last_crossing(time[after], error[after] > BAND_V)
    settled = ready is not None
    if not settled:
        print(f"the guard never settled: it is still {error[-1] * 1e3:.3g} mV from the pad at the end", file=sys.stderr)
        ready = float(time[-1])

    # time the supply current's last exit from its band
    wander = np.abs(current - idd) > CURRENT_WANDER * abs(idd)
    bias_ready = _last_crossing(time[after], wander[after])
    if bias_ready is None:
        raise ExtractionError("the supply current is still more than 5 % off its mean of the last 1 ms")

    # take the pad's largest excursion from its starting level, either way
    pad = table["v(pad)"]
    droop = float(np.abs(pad - pad[0]).max())
    return {"ready_ms": (ready - start) * 1e3, "bias_ready_ms": (bias_ready - start) * 1e3,
            "idd_ua": idd * 1e6, "guard_settled": float(settled), "pad_droop_mv": droop * 1e3}


BENCHES = {
    "leak": (["v-sweep", "i(vleak)"], leak_figures),
    "dc": (["v-sweep", "v(pad)", "i(vleak)", "v(xchip.guard)", "v(out)"], dc_figures),
    "compare": (["v-sweep", "i(vleak_plain)", "i(vleak)"], compare_figures),
    "follower": (["v-sweep", "v(pad)", "v(guard)"], follower_figures),
    "startup": (["time", "v(vdd)", "v(pad)", "v(xchip.guard)", "i(vsupply)"], startup_figures),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of a phalanxpad bench from its waveform file.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("path")
    parser.add_argument("--vdd", type=float, default=None, help="supply of the run (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    columns, figures = BENCHES[args.bench]
    try:
        table = read_table(args.path, columns)
        if args.bench == "startup":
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
