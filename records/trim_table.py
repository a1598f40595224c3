#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim_table.py    Worst ranked samples and the trim record's table
# ----------------------------------------------------------------------------

import argparse
import csv
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$")
SEED = re.compile(r"(?im)^\.option\b.*\bseed=(\d+)")
CPU = re.compile(r"(?m)^command cpu time (\S+) s$")

RANK = ("gm_dc_i_ua", "gm_dc_q_ua", "gm_ms", "ft_dc_dbc")
SEARCH = ("code_i", "code_q", "unit_ua", "ft_before_dbc", "ft_after_dbc", "ft_model_before_dbc",
          "ft_model_after_dbc", "ssb_before_dbc", "ssb_after_dbc", "ft_cold_before_dbc",
          "ft_cold_after_dbc", "ft_hot_before_dbc", "ft_hot_after_dbc")


class TableError(ValueError):
    """A run folder or log that does not hold what the record needs."""


def figures(text, names):
    """The named figures of a command log, each printed exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            if match[1] in found:
                raise TableError(f"{match[1]} is printed twice")
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise TableError(f"{match[1]} is not a number: {match[2]!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise TableError(f"the log lacks {', '.join(missing)}")
    return found


def runs(folder):
    """{seed: (figures text, CPU seconds)} of every sample folder of one bench."""
    folder = Path(folder)
    samples = sorted(folder.glob("*_sample_*"))
    if not samples:
        raise TableError(f"{folder}: no sample folders")
    found = {}
    for sample in samples:
        log, header = sample / "command.log", sample / "header.spice"
        if not log.is_file() or not header.is_file():
            raise TableError(f"{sample}: no command.log or header.spice")
        seed = SEED.search(header.read_text())
        cpu = CPU.findall(log.read_text(errors="replace"))
        if not seed or not cpu:
            raise TableError(f"{sample}: no seed in the header or no CPU line in the log")
        found[int(seed[1])] = (log.read_text(errors="replace"), float(cpu[-1]))
    return found


def ranked(folder):
    """[(seed, rank figures)] from the worst feedthrough estimate to the best."""
    rows = [(seed, figures(text, RANK)) for seed, (text, _) in runs(folder).items()]
    return sorted(rows, key=lambda row: (-row[1]["ft_dc_dbc"], row[0]))


def worst(folder, count):
    rows = ranked(folder)
    if len(rows) < count:
        raise TableError(f"{len(rows)} ranked samples, fewer than {count}")
    return [seed for seed, _ in rows[:count]]


def record(rank_folder, search_folder):
    """Rows of the record, one a trimmed sample, in rank order, and the CPU time of both steps."""
    rank_runs, search_runs = runs(rank_folder), runs(search_folder)
    order = {seed: index + 1 for index, (seed, _) in enumerate(ranked(rank_folder))}
    rows = []
    for seed, (text, _) in search_runs.items():
        flag = figures(text, ("trimmed",))["trimmed"]
        if flag == 0:
            continue
        if flag != 1:
            raise TableError(f"seed {seed}: trimmed = {flag}")
        if seed not in rank_runs:
            raise TableError(f"seed {seed} was trimmed but not ranked")
        row = {"seed": seed, "rank": order[seed]}
        row.update(figures(rank_runs[seed][0], RANK))
        row.update(figures(text, SEARCH))
        rows.append(row)
    if not rows:
        raise TableError(f"{search_folder}: no trimmed sample")
    cpu = (sum(seconds for _, seconds in rank_runs.values()), sum(seconds for _, seconds in search_runs.values()))
    return sorted(rows, key=lambda row: row["rank"]), cpu


def write_csv(path, rows):
    names = ["seed", "rank"] + list(RANK) + list(SEARCH)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=names)
        writer.writeheader()
        for row in rows:
            writer.writerow({name: (int(row[name]) if name in ("seed", "rank", "code_i", "code_q") else row[name])
                             for name in names})


def main(argv=None):
    parser = argparse.ArgumentParser(description="worst ranked samples, or the trim record's table")
    parser.add_argument("step", choices=("worst", "table"))
    parser.add_argument("rank_folder")
    parser.add_argument("search_folder", nargs="?")
    parser.add_argument("--count", type=int, default=3)
    parser.add_argument("--csv")
    args = parser.parse_args(argv)
    try:
        if args.step == "worst":
            print(" ".join(str(seed) for seed in worst(args.rank_folder, args.count)))
            return 0
        if not args.search_folder or not args.csv:
            raise TableError("table needs the search folder and --csv")
        rows, (rank_cpu, search_cpu) = record(args.rank_folder, args.search_folder)
        write_csv(args.csv, rows)
    except (OSError, TableError) as error:
        print(f"trim_table: {error}", file=sys.stderr)
        return 1

    print(f"{'seed':>5} {'rank':>4} {'est':>7} {'code':>8} {'unit':>6} {'before':>8} {'after':>8} "
          f"{'model':>8} {'cold':>17} {'hot':>17}")
    for row in rows:
        print(f"{row['seed']:5d} {row['rank']:4d} {row['ft_dc_dbc']:7.2f} "
              f"{int(row['code_i']):+4d}{int(row['code_q']):+4d} {row['unit_ua']:6.3f} "
              f"{row['ft_before_dbc']:8.2f} {row['ft_after_dbc']:8.2f} {row['ft_model_after_dbc']:8.2f} "
              f"{row['ft_cold_before_dbc']:8.2f} {row['ft_cold_after_dbc']:8.2f} "
              f"{row['ft_hot_before_dbc']:8.2f} {row['ft_hot_after_dbc']:8.2f}")
    print(f"feedthrough in dBc of the wanted sideband; CPU time {rank_cpu:.0f} s ranking, "
          f"{search_cpu:.0f} s search and checks")
    return 0


if __name__ == "__main__":
    sys.exit(main())
