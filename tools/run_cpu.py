#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_cpu.py    CPU time of the calling ngspice run
# ----------------------------------------------------------------------------
"""Print the CPU time that the ngspice process above this one has used so far.

This ngspice build reports only elapsed time through rusage, so a deck runs this
script with `shell` at the end of its control block. ngspice discards a shell
command's standard output in batch mode, so the line goes to standard error,
which the run log holds as well.

With --command it prints the time of the calling process and its finished
children instead, as the last line of a command bench (a shell script).
"""

import os
import sys

LINE = "ngspice cpu time {:.2f} s"
COMMAND_LINE = "command cpu time {:.2f} s"


def stat_fields(pid):
    with open(f"/proc/{pid}/stat") as handle:
        text = handle.read()
    # the command name is in parentheses and may hold spaces
    name = text[text.index("(") + 1:text.rindex(")")]
    return name, text[text.rindex(")") + 2:].split()


def ngspice_seconds():
    """User and system time of the nearest ngspice ancestor and of its finished children."""
    pid = os.getppid()
    ticks = os.sysconf("SC_CLK_TCK")
    while pid > 1:
        name, fields = stat_fields(pid)
        if name.startswith("ngspice"):
            # fields from the state on: utime, stime, cutime, cstime are 12 to 15
            return sum(int(fields[index]) for index in range(11, 15)) / ticks
        pid = int(fields[1])
    raise LookupError("no ngspice process above this one")


def parent_seconds():
    """User and system time of the calling process and of its finished children."""
    ticks = os.sysconf("SC_CLK_TCK")
    _, fields = stat_fields(os.getppid())
    return sum(int(fields[index]) for index in range(11, 15)) / ticks


def own_seconds():
    """The same for this Python process, for commands written in Python."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv == ["--command"]:
            line = COMMAND_LINE.format(parent_seconds())
        elif not argv:
            line = LINE.format(ngspice_seconds())
        else:
            raise ValueError(f"unknown arguments {argv}")
    except (OSError, ValueError, LookupError) as error:
        print(f"run_cpu: {error}", file=sys.stderr)
        return 1
    print(line, file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
