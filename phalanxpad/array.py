# Array bench measurements

import argparse
import os
import sys

import numpy as np

from phalanxpad.measure import GAIN_WINDOW_V, RANGE_V, ExtractionError, _at, in_range, leakage, read_table, tracking

TILES = (1, 2, 3, 4)
NEIGHBOURS = (2, 3, 4)
NOMINAL_GAIN = 10
LEVEL_TOLERANCE_V = 1e-3

# sweeps of electrode 1 and the level of electrodes 2 to 4, None where they follow electrode 1
SWEEPS = {"together": None, "low": 0.3, "high": 0.7, "mid": 0.5}

COLUMNS = (["v-sweep", "v(vss)"] + [f"v(pad{tile})" for tile in TILES] + [f"i(vleak{tile})" for tile in TILES]
           + [f"v(xarray.xtile{tile}.guard)" for tile in TILES] + [f"v(out{tile})" for tile in TILES]
           + [f"v(el{tile})" for tile in NEIGHBOURS])


def sweep_path(folder, sweep):
    return os.path.join(folder, f"array_dc_{sweep}.txt")


class Sweep:
    """One sweep of electrode 1, with every node referred to the chip ground."""

    def __init__(self, name, table):
        self.name = name
        self.level = SWEEPS[name]
        self.source = table["v-sweep"]
        ground = table["v(vss)"]
        self.pad = {tile: table[f"v(pad{tile})"] - ground for tile in TILES}
        self.current = {tile: table[f"i(vleak{tile})"] for tile in TILES}
        self.guard = {tile: table[f"v(xarray.xtile{tile}.guard)"] - ground for tile in TILES}
        self.out = {tile: table[f"v(out{tile})"] - ground for tile in TILES}
        self.electrode = {1: self.source, **{tile: table[f"v(el{tile})"] - ground for tile in NEIGHBOURS}}
        self.check_levels()

    def check_levels(self):
        try:
            in_range(self.source)
        except ExtractionError as error:
            raise ExtractionError(f"{self.name} sweep: {error}") from None
        for tile in NEIGHBOURS:
            expected = self.source if self.level is None else np.full_like(self.source, self.level)
            error = float(np.abs(self.electrode[tile] - expected).max())
            if error > LEVEL_TOLERANCE_V:
                wanted = "follow electrode 1" if self.level is None else f"sit at {self.level:g} V"
                raise ExtractionError(f"{self.name} sweep: electrode {tile} is {error * 1e3:.3g} mV off, "
                                      f"where it should {wanted}")

    def swept(self, tile):
        return self.level is None or tile == 1


def read_sweeps(folder):
    sweeps = {}
    for name in SWEEPS:
        path = sweep_path(folder, name)
        print(f"reading {path}", file=sys.stderr)
        sweeps[name] = Sweep(name, read_table(path, COLUMNS))
    return sweeps


def _worst(candidates):
    return max(candidates, key=lambda candidate: candidate[0])


def dc_figures(sweeps):
    """Figures of the array's dc bench, each with the sweep and tile that set it."""
    leak, track, gain, shift = [], [], [], []
    for sweep in sweeps.values():
        for tile in TILES:
            where = f"{sweep.name} sweep, tile {tile}"

            # take the pad current over every point
            leak.append((leakage(sweep.source, sweep.current[tile])[0], where))

            # take the tracking error where the tile's electrode is at an end of the range
            error = sweep.guard[tile] - sweep.pad[tile]
            if sweep.swept(tile):
                track.append((tracking(sweep.source, error)["track_mv"], where))
            elif sweep.level in RANGE_V:
                track.append((float(np.abs(error).max()) * 1e3, where))

            # take a fixed tile's output movement over electrode 1's sweep, referred to the input
            # Only a tile held inside the gain window counts, because a railed output is poorly
            # defined. Beside neighbours at 0.3 V at tt, the railed tiles 2, 3 and 4 moved 0.09, 1.3
            # and 3.9 mV in the sign-off's sparse solver and 0.26, 0.26 and 1.1 mV in KLU, while
            # the tiles at 0.5 V moved 0.4 mV in both (signoff sim of array_dc, 2026-12-23).
            if not sweep.swept(tile) and GAIN_WINDOW_V[0] <= sweep.level <= GAIN_WINDOW_V[1]:
                shift.append((float(np.ptp(sweep.out[tile])) / NOMINAL_GAIN * 1e6, where))

    # take every tile's gain about the reference with all electrodes together
    together = sweeps["together"]
    low, high = GAIN_WINDOW_V
    for tile in TILES:
        rise = _at(together.source, together.out[tile], high) - _at(together.source, together.out[tile], low)
        span = _at(together.source, together.pad[tile], high) - _at(together.source, together.pad[tile], low)
        if span <= 0:
            raise ExtractionError(f"together sweep, tile {tile}: the pad does not rise across the gain window")
        gain.append((rise / span, f"together sweep, tile {tile}"))

    values, where = {}, {}
    values["array_leak_max_fa"], where["array_leak_max_fa"] = _worst(leak)
    values["array_track_mv"], where["array_track_mv"] = _worst(track)
    values["array_gain_min"], where["array_gain_min"] = min(gain, key=lambda candidate: candidate[0])
    values["array_gain_max"], where["array_gain_max"] = _worst(gain)
    values["array_shift_uv"], where["array_shift_uv"] = _worst(shift)
    return values, where


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of a phalanxpad array bench from its waveform files.")
    parser.add_argument("bench", choices=["dc"])
    parser.add_argument("folder")
    args = parser.parse_args(argv)
    try:
        values, where = dc_figures(read_sweeps(args.folder))
    except ExtractionError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
        print(f"{name} is set by the {where[name]}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
