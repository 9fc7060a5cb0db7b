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
LINEAR_AT_V = 0.5
LINEAR_TOLERANCE = 0.1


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
    source, pad, current = table["v-sweep"], table["v(pad)"], table["i(vleak)"]
    guard, out = table["v(xchip.guard)"], table["v(out)"]
    leak_max, leak_mean = leakage(source, current)
    low, high = GAIN_WINDOW_V
    figures = {
        "leak_max_fa": leak_max,
        "leak_mean_fa": leak_mean,
        **tracking(source, guard - pad),
        "gain": (_at(source, out, high) - _at(source, out, low)) / (_at(source, pad, high) - _at(source, pad, low)),
    }

    # leave the linear range out of a pad that never reaches 0.5 V
    # A pad pulled off the electrode still has its leakage measured; the rows that read the
    # range then find no value and fail.
    if pad.min() > LINEAR_AT_V or pad.max() < LINEAR_AT_V:
        print(f"no linear range: the pad runs from {pad.min():.4g} to {pad.max():.4g} V, not through {LINEAR_AT_V:g} V",
              file=sys.stderr)
        return figures
    figures["linear_low_v"], figures["linear_high_v"] = linear_range(pad, out)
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


def pad_recovery(time, pad, guard_settled=True):
    """Seconds until the pad stays within 1 mV of its starting level.

    A pad still outside the band at the end is extrapolated with the exponential fitted to
    its last 5 ms, because it recovers through the electrode's 1 s time constant, far beyond
    any run. Behind a guard that never settled the pad has no recovery to fit, so it reads as
    the whole run, a lower bound, and the start-up row fails on the guard instead.
    """
    deviation = pad - pad[0]
    if abs(deviation[-1]) <= BAND_V:
        outside = np.abs(deviation) > BAND_V
        return _last_crossing(time, outside) if np.any(outside) else 0.0
    if not guard_settled:
        print(f"the pad is {deviation[-1] * 1e3:.3g} mV off its start behind an unsettled guard, so its recovery "
              "reads as the whole run", file=sys.stderr)
        return float(time[-1])
    fit = time >= time[-1] - RECOVERY_FIT_S
    if np.any(np.sign(deviation[fit]) != np.sign(deviation[-1])):
        raise ExtractionError("the pad crosses its starting level in the last 5 ms, so its recovery has no single rate")
    slope = np.polyfit(time[fit], np.log(np.abs(deviation[fit])), 1)[0]
    if not slope < 0:
        raise ExtractionError(f"the pad is still moving away from its starting level at the end, "
                              f"{deviation[-1] * 1e3:.3g} mV off")
    return float(time[-1] + np.log(abs(deviation[-1]) / BAND_V) / -slope)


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


def startup_figures(table, vdd):
    time, supply = table["time"], table["v(vdd)"]
    offset = table["v(xchip.guard)"] - table["v(pad)"]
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
    window = time >= time[-1] - FINAL_WINDOW_S
    idd = _window_mean(time, current, window)

    # time the guard's last exit from its band, or the whole run as a lower bound
    ready = guard_ready(time, offset, after)
    settled = ready is not None
    if not settled:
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
            "idd_ua": idd * 1e6, "guard_settled": float(settled), "pad_droop_mv": droop * 1e3,
            "pad_recovery_s": pad_recovery(time, pad, settled)}


# HBM stress
HBM_CASES = {
    "hbm": ["short", "pad_pos_vss", "pad_neg_vss", "pad_pos_vdd", "pad_neg_vdd", "gpad_pos_vss", "gpad_neg_vss",
            "gpad_pos_vdd", "gpad_neg_vdd", "pad_pos_gpad", "pad_neg_gpad"],
    "hbm_rails": ["vdd_pos_vss", "vdd_neg_vss"],
}
HBM_STOP_S = 300e-9
RISE_BAND = (0.1, 0.9)

# nets of the strings as the decks' node names
NETS = {"pad": "v(pad)", "in": "v(xchip.in)", "guard": "v(xchip.guard)", "gpad": "v(gpad)", "cpu": "v(xchip.xesd.cpu)",
        "cpl": "v(xchip.cpl)", "csu": "v(xchip.xesd.csu)", "csl": "v(xchip.csl)", "vdd": "v(vdd)", "vss": "v(vss)"}
SOURCE = "i(vsource)"

# thin-oxide pairs: the gates on IN and the guard's output devices, and the supply
OXIDE_PAIRS = [("in", "vss"), ("vdd", "in"), ("guard", "vss"), ("vdd", "guard"), ("vdd", "vss")]

# junctions on PAD, IN, GPAD and the centres as (p side, n side)
# P+ emitters in the centres' N-wells, those N-wells over the substrate and the outer P+ in VDD's
# N-well; N+ emitters in the lower centres' p-wells, whose deep N-wells and outer N+ sit over the
# substrate; the guard pad's own P+ in VDD's N-well and N+ over the substrate.
JUNCTIONS = [("pad", "cpu"), ("vss", "cpu"), ("cpu", "vdd"), ("cpl", "pad"), ("vss", "cpl"),
             ("in", "csu"), ("vss", "csu"), ("csu", "vdd"), ("csl", "in"), ("vss", "csl"),
             ("gpad", "vdd"), ("vss", "gpad")]

# emitter perimeter of the kit's fixed-layout bipolar cells, in um
CELL_PERIMETER_UM = {"pnp_05v5_w0p68l0p68": 2.72, "pnp_05v5_w3p40l3p40": 13.6,
                     "npn_05v5_w1p00l2p00": 6.0, "npn_05v5_w1p00l1p00": 4.0}
RESISTOR_WIDTH_UM = {"res_high_po_0p35": 0.35, "res_high_po_0p69": 0.69, "res_high_po_1p41": 1.41,
                     "res_high_po_2p85": 2.85, "res_high_po_5p73": 5.73}
KIT_PREFIX = "sky130_fd_pr__"


def read_raw(path):
    """Vectors of an ngspice binary raw file, by lower-case name."""
    if not os.path.isfile(path):
        raise ExtractionError(f"{path}: no such raw file")
    with open(path, "rb") as stream:
        data = stream.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ExtractionError(f"{path}: not a binary ngspice raw file")
    header = data[:marker].decode(errors="replace")
    fields = dict(line.split(":", 1) for line in header.splitlines() if ":" in line and not line.startswith("\t"))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        names = [line.split("\t")[2].lower() for line in header.split("Variables:\n", 1)[1].splitlines()
                 if line.startswith("\t")]
    except (KeyError, ValueError, IndexError):
        raise ExtractionError(f"{path}: unreadable raw header") from None
    if "real" not in fields.get("Flags", "") or len(names) != count:
        raise ExtractionError(f"{path}: {len(names)} variables listed where the header names {count}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points or points < 2:
        raise ExtractionError(f"{path}: {len(body)} bytes of data for {count} variables and {points} points")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise ExtractionError(f"{path}: a value is not finite")
    return dict(zip(names, values.T))


def netlist_devices(path, cells=("esd_strings", "guard_ota")):
    """Instance lines of the named subcircuits: (cell, instance) -> (nodes, model, parameters)."""
    if not os.path.isfile(path):
        raise ExtractionError(f"{path}: no such netlist")
    lines = []
    with open(path) as stream:
        for line in stream:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line.strip())
    devices, cell = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            cell = words[1].lower() if words[1].lower() in cells else None
        elif keyword.startswith(".ends"):
            cell = None
        elif cell and keyword.startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            devices[(cell, keyword)] = ([node.lower() for node in positional[:-1]], positional[-1].lower(), parameters)
    missing = [name for name in cells if not any(key[0] == name for key in devices)]
    if missing:
        raise ExtractionError(f"{path}: no devices in {', '.join(missing)}")
    return devices


def _parameter(parameters, name, where):
    try:
        return float(parameters[name])
    except (KeyError, ValueError):
        raise ExtractionError(f"{where}: no numeric {name}") from None


def device_densities(vectors, devices):
    """Peak junction current per um of junction perimeter and peak resistor current per um of width.

    Each value is keyed by a readable device name. The bipolar cells are taken at the emitter,
    the diodes at their whole junction and the guard OTA's devices with a drain on GUARD at their
    bulk current, which is that drain's junction current.
    """
    junction, resistor = {}, {}
    for (cell, instance), (nodes, model, parameters) in devices.items():
        kind = model.removeprefix(KIT_PREFIX)
        where = f"{cell}.{instance} ({kind})"
        prefix = "xchip.xesd." if cell == "esd_strings" else "xchip.xguard.xota."
        matches = {name: vector for name, vector in vectors.items() if name.startswith(f"i(@") and
                   f".{prefix}{instance}." in name.replace("i(@", ".", 1)}
        if kind in CELL_PERIMETER_UM:
            current = [vector for name, vector in matches.items() if name.endswith("[ie])")]
            perimeter = CELL_PERIMETER_UM[kind]
        elif kind.startswith("diode_"):
            current = [vector for name, vector in matches.items() if name.endswith("[id])")]
            perimeter = _parameter(parameters, "perim", where)
        elif kind.startswith("res_high_po"):
            current = [vector for name, vector in matches.items() if name.endswith("rbody[i])")]
            width = RESISTOR_WIDTH_UM.get(kind) or _parameter(parameters, "w", where)
            if len(current) != 1:
                raise ExtractionError(f"{where}: {len(current)} body currents in the raw file, not one")
            resistor[where] = float(np.abs(current[0]).max()) * 1e3 / width
            continue
        elif kind.startswith(("nfet", "pfet")) and cell == "guard_ota":
            if nodes[0] != "out" or len(set(nodes[:3])) == 1:
                continue
            current = [vector for name, vector in matches.items() if name.endswith("[ib])")]
            perimeter = _parameter(parameters, "pd", where)
        else:
            continue
        if len(current) != 1:
            raise ExtractionError(f"{where}: {len(current)} junction currents in the raw file, not one")
        if perimeter <= 0:
            raise ExtractionError(f"{where}: a junction perimeter of {perimeter:g} um")
        junction[where] = float(np.abs(current[0]).max()) * 1e3 / perimeter
    if not junction or not resistor:
        raise ExtractionError("no junction or no resistor of the strings found in the raw file")
    return junction, resistor


def source_figures(time, current):
    """Peak of the tester's current and its 10 to 90 % rise, from a zap into a short."""
    magnitude = np.abs(current)
    peak_index = int(magnitude.argmax())
    peak = float(magnitude[peak_index])
    if peak <= 0:
        raise ExtractionError("the tester gave no current into the short")
    edges = []
    for fraction in RISE_BAND:
        below = np.flatnonzero(magnitude[:peak_index + 1] < fraction * peak)
        if not len(below):
            raise ExtractionError(f"the current starts above {fraction:.0%} of its peak")
        first = below[-1]
        x0, x1, y0, y1 = time[first], time[first + 1], magnitude[first], magnitude[first + 1]
        edges.append(x0 + (fraction * peak - y0) * (x1 - x0) / (y1 - y0))
    return {"source_peak_a": peak, "source_rise_ns": (edges[1] - edges[0]) * 1e9}


def _worst(candidates):
    """(value, label) of the largest candidate; candidates are (value, label) pairs."""
    return max(candidates, key=lambda candidate: candidate[0])


def stress_figures(folder, bench, netlist=None):
    """Figures of an HBM deck over every case that it ran, each with the case and place that set it."""
    cases = HBM_CASES[bench]
    devices = netlist_devices(netlist or os.path.join(folder, "cells.spice"))
    oxide, reverse, junction, resistor, values, where = [], [], [], [], {}, {}
    for case in cases:
        path = os.path.join(folder, f"hbm_{case}.raw")
        print(f"reading {path}", file=sys.stderr)
        vectors = read_raw(path)
        time = vectors.get("time")
        if time is None or time[-1] < HBM_STOP_S * (1 - 1e-6):
            end = "nothing" if time is None else f"{time[-1] * 1e9:.3g} ns"
            raise ExtractionError(f"{path}: the run stopped at {end}, short of {HBM_STOP_S * 1e9:g} ns")
        if SOURCE not in vectors:
            raise ExtractionError(f"{path}: no tester current {SOURCE}")
        if case == "short":
            values.update(source_figures(time, vectors[SOURCE]))
            continue
        missing = [node for node in NETS.values() if node not in vectors]
        if missing:
            raise ExtractionError(f"{path}: no node {', '.join(missing)}")
        node = {net: vectors[name] for net, name in NETS.items()}
        oxide += [(float(np.abs(node[a] - node[b]).max()), f"{case}, {a.upper()} - {b.upper()}") for a, b in OXIDE_PAIRS]
        reverse += [(float((node[n] - node[p]).max()), f"{case}, {p.upper()} to {n.upper()}") for p, n in JUNCTIONS]
        case_junction, case_resistor = device_densities(vectors, devices)
        junction += [(value, f"{case}, {name}") for name, value in case_junction.items()]
        resistor += [(value, f"{case}, {name}") for name, value in case_resistor.items()]
    if bench == "hbm" and "source_peak_a" not in values:
        raise ExtractionError("no zap into a short, so the tester is not checked")
    for figure, candidates in (("oxide_v", oxide), ("reverse_v", reverse), ("junction_ma_um", junction),
                               ("resistor_ma_um", resistor)):
        values[figure], where[figure] = _worst(candidates)
    return values, where


BENCHES = {
    "leak": (["v-sweep", "i(vleak)"], leak_figures),
    "dc": (["v-sweep", "v(pad)", "i(vleak)", "v(xchip.guard)", "v(out)"], dc_figures),
    "compare": (["v-sweep", "i(vleak_plain)", "i(vleak)"], compare_figures),
    "follower": (["v-sweep", "v(pad)", "v(guard)"], follower_figures),
    "startup": (["time", "v(vdd)", "v(pad)", "v(xchip.guard)", "i(vsupply)"], startup_figures),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of a phalanxpad bench from its waveform file.")
    parser.add_argument("bench", choices=sorted([*BENCHES, *HBM_CASES]))
    parser.add_argument("path")
    parser.add_argument("--vdd", type=float, default=None, help="supply of the run (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    if args.bench in HBM_CASES:
        try:
            values, where = stress_figures(args.path, args.bench)
        except ExtractionError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        for name, value in values.items():
            print(f"{name} = {value:.6g}")
            if name in where:
                print(f"{name} is set by {where[name]}", file=sys.stderr)
        return 0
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
