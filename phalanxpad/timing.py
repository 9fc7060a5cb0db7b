# Bench run times

import argparse
import sys
from collections import defaultdict
from pathlib import Path


class TimingError(Exception):
    pass


# a deck's run and a bench command's run
LOGS = ("run.log", "command.log")


def run_seconds(command):
    """Time of one run, from its command file's and its log's modification times."""
    log = command.with_suffix("")
    if not log.is_file():
        raise TimingError(f"{command.parent}: a run was started but wrote no {log.name}")
    seconds = log.stat().st_mtime - command.stat().st_mtime
    if seconds < 0:
        raise TimingError(f"{command.parent}: {log.name} is older than its command file")
    return seconds


def bench_times(root):
    """(group, bench) -> list of run seconds, over every run folder under root.

    A bench's run folder sits at GROUP/spec/BENCH/RUN, where GROUP is empty for the sign-off's
    own rows and names the fault for a planted fault's runs. The other tools' command files
    (extraction, DRC, LVS, a fault's patch and whole run) are not bench runs and are left out.
    """
    root = Path(root)
    if not root.is_dir():
        raise TimingError(f"{root}: no such run folder")
    times = defaultdict(list)
    commands = [command for log in LOGS for command in root.rglob(f"{log}.cmd")]
    for command in sorted(commands):
        run = command.parent
        relative = run.relative_to(root).parts
        if len(relative) < 3 or relative[-3] != "spec":
            continue
        group = "/".join(relative[:-2])
        times[(group, relative[-2])].append(run_seconds(command))
    if not times:
        raise TimingError(f"{root}: no run folder with a command file")
    return dict(times)


def table(times):
    lines = ["| Group | Bench | Runs | Seconds, total | Seconds, longest run |", "|---|---|---|---|---|"]
    for (group, bench), seconds in sorted(times.items()):
        lines.append(f"| {group} | {bench} | {len(seconds)} | {sum(seconds):.0f} | {max(seconds):.0f} |")
    total = sum(sum(seconds) for seconds in times.values())
    count = sum(len(seconds) for seconds in times.values())
    lines.append(f"| all | | {count} | {total:.0f} | |")
    return "\n".join(lines)


def list_table(runs):
    """One reStructuredText list-table over several configurations' runs, {name: times}."""
    header = ["Configuration", "Group", "Bench", "Runs", "Seconds, total", "Seconds, longest run"]
    rows, count, total = [], 0, 0.0
    for name, times in runs.items():
        for (group, bench), seconds in sorted(times.items()):
            rows.append([name, group, bench, f"{len(seconds)}", f"{sum(seconds):.0f}", f"{max(seconds):.0f}"])
            count, total = count + len(seconds), total + sum(seconds)
    rows.append(["all", "", "", f"{count}", f"{total:.0f}", ""])
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}".rstrip() for cell in row[1:]]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs and simulator seconds of each bench of a sign-off run.")
    parser.add_argument("folder", nargs="+", help="run folders, such as build/signoff/phalanxpad")
    parser.add_argument("--rst", action="store_true", help="print one reStructuredText list-table over every folder")
    args = parser.parse_args(argv)
    try:
        runs = {}
        for folder in args.folder:
            print(f"reading {folder}", file=sys.stderr)
            runs[folder] = bench_times(folder)
        if args.rst:
            print(list_table({Path(folder).name: times for folder, times in runs.items()}))
            return 0
        for folder, times in runs.items():
            print(f"{folder}\n")
            print(table(times))
            print()
    except (TimingError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
