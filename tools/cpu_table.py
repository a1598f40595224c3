#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cpu_table.py    CPU time of every simulation run
# ----------------------------------------------------------------------------
"""Table of the CPU time of each run folder, from its run.log or command.log.

signoff keeps beside each log the command that wrote it (run.log.cmd). A log
whose command runs ngspice is a deck's and must hold a CPU time. A log whose
command is 'signoff run' is a nested sign-off (a planted fault's run, or the
clean run it is compared with): its decks write their own logs under its
--out folder, which this table counts, so the nested log itself holds no CPU
time and is listed apart. A run.log with no command file, or with any other
command, fails the table.

A command bench writes command.log, with command.log.cmd beside it, and must
end it with the CPU time of the command and everything it ran. The logs of
the simulations that it runs in its own folder are counted in that time, so
they are not listed again.
"""

import argparse
import re
import sys
from pathlib import Path

NGSPICE = re.compile(r"(^|[\s/])ngspice\s")
SIGNOFF = re.compile(r"(^|[\s/])signoff run\s")


class TableError(ValueError):
    """A run log without a readable CPU time, or no run log at all."""


def run_seconds(log, program="ngspice"):
    """The CPU time of one run log, the last such line winning."""
    seconds = None
    prefix = f"{program} cpu time"
    pattern = re.compile(rf"^{prefix} (\S+) s\s*$")
    for line in Path(log).read_text(errors="replace").splitlines():
        match = pattern.match(line.strip())
        if match:
            try:
                seconds = float(match.group(1))
            except ValueError:
                raise TableError(f"{log}: unreadable CPU time {match.group(1)!r}") from None
            if not seconds >= 0:
                raise TableError(f"{log}: CPU time {seconds} is not a time")
        elif line.strip().startswith(prefix):
            raise TableError(f"{log}: unreadable line {line.strip()!r}")
    if seconds is None:
        raise TableError(f"{log}: no CPU time")
    return seconds


def log_kind(log):
    """'deck' for an ngspice run's log, 'signoff' for a nested sign-off's."""
    command = Path(str(log) + ".cmd")
    if not command.is_file():
        raise TableError(f"{log}: no command file {command.name}")
    text = command.read_text(errors="replace")
    if NGSPICE.search(text):
        return "deck"
    if SIGNOFF.search(text):
        return "signoff"
    raise TableError(f"{log}: {command.name} runs neither ngspice nor signoff")


def collect(folders, nested=None):
    """(run, seconds) for every deck's run.log and every command bench's
    command.log under the folders, in path order.

    The folders of nested sign-off runs are appended to the list nested when
    one is given.
    """
    runs = []
    for folder in folders:
        folder = Path(folder)
        if not folder.is_dir():
            raise TableError(f"{folder}: no such folder")
        commands = sorted(folder.rglob("command.log"))
        inside = {log.parent for log in commands}
        logs = [log for log in folder.rglob("run.log")
                if not inside.intersection(log.parents)]
        decks = []
        for log in sorted(logs + commands):
            if log.name == "command.log":
                if not Path(str(log) + ".cmd").is_file():
                    raise TableError(f"{log}: no command file command.log.cmd")
                decks.append((str(log.parent), run_seconds(log, "command")))
            elif log_kind(log) == "deck":
                decks.append((str(log.parent), run_seconds(log)))
            elif nested is not None:
                nested.append(str(log.parent))
        if not decks:
            raise TableError(f"{folder}: no deck's run log")
        runs += decks
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU time of the runs under sign-off folders")
    parser.add_argument("folders", nargs="+", help="folders such as build/signoff/haute_quad")
    arguments = parser.parse_args(argv)
    nested = []
    try:
        runs = collect(arguments.folders, nested)
    except (OSError, TableError) as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1

    width = max(len(run) for run, _ in runs)
    for run, seconds in runs:
        print(f"{run:<{width}}  {seconds:9.1f} s")
    for run in nested:
        print(f"{run:<{width}}  nested sign-off; its decks are counted above")
    total = sum(seconds for _, seconds in runs)
    print(f"{'total, ' + str(len(runs)) + ' runs':<{width}}  {total:9.1f} s  ({total / 60:.1f} CPU-minutes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
