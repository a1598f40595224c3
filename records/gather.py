#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gather.py    Collects the tables and figures of a record's runs
# ----------------------------------------------------------------------------

import argparse
import csv
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+|\S+)$")
CPU = re.compile(r"(?m)^command cpu time (\S+) s$")


class GatherError(ValueError):
    """A run folder that lacks its table, its figures or its CPU line."""


def run_folders(folder):
    folders = sorted(path for path in Path(folder).iterdir() if path.is_dir()) if Path(folder).is_dir() else []
    if not folders:
        raise GatherError(f"{folder}: no run folders")
    return folders


def log_figures(text):
    """Figures and CPU seconds of one command log; each figure must be a number printed once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        if match[1] in found:
            raise GatherError(f"{match[1]} is printed twice")
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise GatherError(f"{match[1]} is not a number: {match[2]!r}") from None
    cpu = CPU.findall(text)
    if not found or not cpu:
        raise GatherError("the log holds no figures or no CPU line")
    return found, float(cpu[-1])


def tables(folder, name):
    """Rows of the table called name in every run folder, which must share one header."""
    rows, header = [], None
    for run in run_folders(folder):
        path = run / name
        if not path.is_file():
            raise GatherError(f"{run}: no {name}")
        with path.open(newline="") as handle:
            reader = csv.DictReader(handle)
            found = list(reader)
            if header is None:
                header = reader.fieldnames
            elif reader.fieldnames != header:
                raise GatherError(f"{path}: header differs from the other runs")
        if not found:
            raise GatherError(f"{path}: no rows")
        rows += found
    return header, rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="join one table of every run of a bench, and list its figures")
    parser.add_argument("bench_folder", nargs="+", help="spec/BENCH folders of signoff sim runs")
    parser.add_argument("--table", required=True, help="name of the table that each run writes")
    parser.add_argument("--out", required=True, help="folder for the joined table and figures.csv")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        header, rows = None, []
        for folder in args.bench_folder:
            found_header, found = tables(folder, args.table)
            if header is not None and found_header != header:
                raise GatherError(f"{folder}: {args.table} has another header than {args.bench_folder[0]}")
            header, rows = found_header, rows + found
        figures = []
        for run in [run for folder in args.bench_folder for run in run_folders(folder)]:
            log = run / "command.log"
            if not log.is_file():
                raise GatherError(f"{run}: no command.log")
            values, cpu = log_figures(log.read_text(errors="replace"))
            figures += [(run.name, name, value) for name, value in values.items()]
            figures.append((run.name, "cpu_s", cpu))
    except (OSError, GatherError) as error:
        print(f"gather: {error}", file=sys.stderr)
        return 1

    out.mkdir(parents=True, exist_ok=True)
    with (out / args.table).open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=header)
        writer.writeheader()
        writer.writerows(rows)
    with (out / "figures.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["run", "figure", "value"])
        writer.writerows(figures)
    for run, name, value in figures:
        print(f"{run:32s} {name:28s} {value:10.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
