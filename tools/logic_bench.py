#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic_bench.py    Icarus run of the trim register testbench
# ----------------------------------------------------------------------------
"""Compile and run rtl/trim_reg_tb.sv in Icarus and print its two counts.

The testbench prints failures and unknown_outputs once each and then a
completion line. A failed compilation or simulation, a missing or repeated
count, or a run that stops before the completion line exits non-zero, so
signoff never reads a figure from a broken run.
"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools.run_cpu import COMMAND_LINE, own_seconds  # noqa: E402

COUNTS = ("failures", "unknown_outputs")
COMPLETE = "bench complete"
SOURCES = ("trim_reg.sv", "trim_reg_tb.sv")
COUNT_LINE = re.compile(r"^(\w+)\s*=\s*(.*?)\s*$")


class BenchError(RuntimeError):
    """A testbench run that gives no trustworthy counts."""


def read_counts(text):
    """Both counts of one simulation log, as integers."""
    counts = {}
    for line in text.splitlines():
        match = COUNT_LINE.match(line.strip())
        if not match or match.group(1) not in COUNTS:
            continue
        name, value = match.groups()
        if name in counts:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"unreadable count {line.strip()!r}")
        counts[name] = int(value)
    missing = [name for name in COUNTS if name not in counts]
    if missing:
        raise BenchError(f"no line for {', '.join(missing)}")
    if COMPLETE not in (line.strip() for line in text.splitlines()):
        raise BenchError(f"the run stopped before '{COMPLETE}'")
    return counts


def run(rtl, work):
    """Compile and simulate, returning the simulation log."""
    binary = work / "trim_reg_tb.vvp"
    compile_command = ["iverilog", "-g2012", "-Wall", "-o", str(binary),
                       *[str(rtl / name) for name in SOURCES]]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    sys.stderr.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"iverilog exited with {result.returncode}")

    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True,
                            cwd=work)
    (work / "trim_reg_tb.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise BenchError(f"vvp exited with {result.returncode}")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--rtl", default="rtl", help="folder of the two sources")
    parser.add_argument("--work", help="run folder (default: $SIGNOFF_DIR, else a new one)")
    args = parser.parse_args(argv)

    work = args.work or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_bench.")
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        text = run(Path(args.rtl).resolve(), work)
        counts = read_counts(text)
    except (BenchError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    for line in text.splitlines():
        if not COUNT_LINE.match(line.strip()) or line.split("=")[0].strip() not in COUNTS:
            print(line)
    for name in COUNTS:
        print(f"{name} = {counts[name]}")
    print(COMMAND_LINE.format(own_seconds()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
