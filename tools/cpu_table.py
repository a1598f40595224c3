#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cpu_table.py    CPU time of every simulation run
# ----------------------------------------------------------------------------
"""Table of the ngspice CPU time of each run folder, from its run.log."""

import argparse
import re
import sys
from pathlib import Path

LINE = re.compile(r"^ngspice cpu time (\S+) s\s*$")


class TableError(ValueError):
    """A run log without a readable CPU time, or no run log at all."""


def run_seconds(log):
    """The CPU time of one run log, the last such line winning."""
    seconds = None
    for line in Path(log).read_text(errors="replace").splitlines():
        match = LINE.match(line.strip())
        if match:
            try:
                seconds = float(match.group(1))
            except ValueError:
                raise TableError(f"{log}: unreadable CPU time {match.group(1)!r}") from None
            if not seconds >= 0:
                raise TableError(f"{log}: CPU time {seconds} is not a time")
        elif line.strip().startswith("ngspice cpu time"):
            raise TableError(f"{log}: unreadable line {line.strip()!r}")
    if seconds is None:
        raise TableError(f"{log}: no CPU time")
    return seconds


def collect(folders):
    """(run, seconds) for every run.log under the folders, in path order."""
    runs = []
    for folder in folders:
        folder = Path(folder)
        if not folder.is_dir():
            raise TableError(f"{folder}: no such folder")
        logs = sorted(folder.rglob("run.log"))
        if not logs:
            raise TableError(f"{folder}: no run log")
        runs += [(str(log.parent), run_seconds(log)) for log in logs]
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU time of the runs under sign-off folders")
    parser.add_argument("folders", nargs="+", help="folders such as build/signoff/haute_quad")
    arguments = parser.parse_args(argv)
    try:
        runs = collect(arguments.folders)
    except (OSError, TableError) as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1

    width = max(len(run) for run, _ in runs)
    for run, seconds in runs:
        print(f"{run:<{width}}  {seconds:9.1f} s")
    total = sum(seconds for _, seconds in runs)
    print(f"{'total, ' + str(len(runs)) + ' runs':<{width}}  {total:9.1f} s  ({total / 60:.1f} CPU-minutes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
