# Offset statistics over a mismatch run

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from phalanxpad import measure


class StatisticsError(Exception):
    pass


GAIN_TARGET = 10.0

# worst case of each figure: the value furthest from this centre, and the figure's unit
# The linear range's edges are worst furthest from the ends of the input range that they should reach,
# and OUT's edges furthest from the rail that they should reach (the top of the supply range for the upper).
FIGURES = {
    "leak_max_fa": (0.0, "fA"),
    "leak_mean_fa": (0.0, "fA"),
    "offset_mv": (0.0, "mV"),
    "track_mv": (0.0, "mV"),
    "track_low_mv": (0.0, "mV"),
    "track_high_mv": (0.0, "mV"),
    "gain": (GAIN_TARGET, "V/V"),
    "preamp_offset_mv": (0.0, "mV"),
    "linear_low_v": (measure.RANGE_V[0], "V"),
    "linear_high_v": (measure.RANGE_V[1], "V"),
    "out_low_v": (0.0, "V"),
    "out_high_v": (1.98, "V"),
    "vref_ua": (0.0, "uA"),
}


def summary(values, centre=0.0):
    """Mean, sample standard deviation and the value furthest from the centre, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise StatisticsError(f"{values.size} samples: a spread needs two or more")
    if not np.all(np.isfinite(values)):
        raise StatisticsError("a sample is not finite")
    worst = values[int(np.argmax(np.abs(values - centre)))]
    return {"count": len(values), "mean": float(values.mean()), "sigma": float(values.std(ddof=1)), "worst": float(worst)}


def sample_groups(folder):
    """The dc waveform of each mismatch sample under a sign-off run folder, by corner."""
    groups = {}
    for path in sorted(Path(folder).glob("**/*_sample_*/dc.txt")):
        groups.setdefault(path.parent.name.rsplit("_sample_", 1)[0], []).append(path)
    if not groups:
        raise StatisticsError(f"{folder}: no dc waveform of a mismatch sample")
    return groups


def mismatch_figures(paths):
    columns = measure.BENCHES["dc"][0]
    figures = [measure.dc_figures(measure.read_table(path, columns)) for path in paths]
    return {name: summary([one[name] for one in figures], FIGURES[name][0]) for name in figures[0]}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Offset, tracking and leakage statistics of a mismatch run.")
    parser.add_argument("folder", help="the run folder that signoff sim left")
    args = parser.parse_args(argv)
    try:
        groups = sample_groups(args.folder)
        tables = {}
        for corner, paths in groups.items():
            print(f"reading {len(paths)} samples at {corner}")
            tables[corner] = mismatch_figures(paths)
    except (StatisticsError, measure.ExtractionError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for corner, table in tables.items():
        print(f"\n{corner}, {table['offset_mv']['count']} samples")
        print(f"{'figure':<18}{'unit':<6}{'mean':>12}{'sigma':>12}{'worst':>12}")
        for name, row in table.items():
            print(f"{name:<18}{FIGURES[name][1]:<6}{row['mean']:>12.5g}{row['sigma']:>12.5g}{row['worst']:>12.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
