# HBM levels

import argparse
import csv
import re
import sys
import tomllib
from collections import defaultdict

# The tester's own rows hold the standard's 2 kV current, so they are not judged at other levels.
SOURCE_ROWS = {"hbm_source_peak", "hbm_source_rise"}
LEVEL = re.compile(r"hbm_kv=([0-9.]+)")


def stress_limits(config):
    """(min, max) of every stress row of the configuration, by row name."""
    with open(config, "rb") as stream:
        rows = tomllib.load(stream).get("spec", [])
    limits = {row["name"]: (row.get("min"), row.get("max")) for row in rows
              if row["figure"].startswith(("hbm.", "hbm_rails.")) and row["name"] not in SOURCE_ROWS}
    if not limits:
        raise ValueError(f"{config}: no HBM stress rows")
    return limits


def read_levels(path, limits):
    """Worst value of each stress row at each tester level in kV, from a sign-off values.csv."""
    values = defaultdict(dict)
    with open(path, newline="") as stream:
        for record in csv.DictReader(stream):
            if record["row"] not in limits:
                continue
            match = LEVEL.search(record["where"])
            if not match:
                raise ValueError(f"{path}: row {record['row']} at '{record['where']}' names no hbm_kv")
            level, value = float(match.group(1)), float(record["value"])
            low, high = limits[record["row"]]
            previous = values[level].get(record["row"])
            worse = previous is None or (high is not None and value > previous) or (high is None and value < previous)
            if worse:
                values[level][record["row"]] = value
    if not values:
        raise ValueError(f"{path}: no stress row was measured at any level")
    return values


def verdicts(values, limits):
    """(level, met rows, missed rows, rows not measured) for each level, lowest first."""
    results = []
    for level in sorted(values):
        met, missed = [], []
        for row, value in values[level].items():
            low, high = limits[row]
            ok = (low is None or value >= low) and (high is None or value <= high)
            (met if ok else missed).append(row)
        absent = sorted(set(limits) - set(values[level]))
        results.append((level, sorted(met), sorted(missed), absent))
    return results


def highest_passing(results):
    """The highest level below which every level met every measured row, or None."""
    passing = None
    for level, _, missed, _ in results:
        if missed:
            break
        passing = level
    return passing


def main(argv=None):
    parser = argparse.ArgumentParser(description="Stress rows at each HBM level and the highest level that meets them.")
    parser.add_argument("values", help="values.csv of a signoff sim run with --at hbm_kv=...")
    parser.add_argument("--config", required=True)
    args = parser.parse_args(argv)
    try:
        limits = stress_limits(args.config)
        values = read_levels(args.values, limits)
    except (OSError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    results = verdicts(values, limits)
    for level, met, missed, absent in results:
        figures = ", ".join(f"{row} {values[level][row]:.4g}" for row in sorted(values[level]))
        print(f"{level:g} kV: {figures}")
        print(f"  missed: {', '.join(missed) or 'none'}; not measured: {', '.join(absent) or 'none'}")
    passing = highest_passing(results)
    absent = sorted(set().union(*(set(result[3]) for result in results)))
    note = f" (not measured at some level: {', '.join(absent)})" if absent else ""
    if passing is None:
        print(f"highest passing level: none of the levels run{note}")
    else:
        print(f"highest passing level: {passing:g} kV over the rows measured{note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
