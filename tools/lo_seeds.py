#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lo_seeds.py    LO phase error over a range of literal mismatch seeds
# ----------------------------------------------------------------------------
"""Rerun one mismatch sample of the lo bench with `.option seed=S` for S in a range.

signoff's --seed S draws samples S*10000+1 onwards, so seeds 101 to 140 of the
mismatch note are the bench deck itself run with seed=101 to seed=140. BASE is
the --out folder of `signoff sim ... lo --samples 2`; its first sample's deck
and netlist are copied to OUT/seed_S, run with ngspice and measured by
bench/lo_post.py.

    lo_seeds.py BASE OUT FIRST LAST [-j N]
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def sample_folder(base):
    found = sorted(Path(base, "spec", "lo").glob("*_sample_1"))
    if not found:
        raise SystemExit(f"lo_seeds: no *_sample_1 run under {base}/spec/lo")
    return found[0]


def run_seed(source, spice_init, out, seed):
    folder = Path(out, f"seed_{seed}")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(source / "cells.spice", folder)
    deck = (source / "run.sp").read_text()
    deck, count = re.subn(r"^\.option seed=\d+", f".option seed={seed}", deck, flags=re.M)
    if count != 1:
        raise SystemExit(f"lo_seeds: no seed option in {source}/run.sp")
    (folder / "run.sp").write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(spice_init), ROOT=str(ROOT), SIGNOFF_DIR=str(folder))
    with open(folder / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT)
    post = subprocess.run([sys.executable, str(ROOT / "bench" / "lo_post.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    (folder / "post.log").write_text(post.stdout + post.stderr)
    lead = re.search(r"Q leads I by (\S+) deg", post.stdout)
    cpu = re.search(r"ngspice cpu time (\S+) s", (folder / "run.log").read_text())
    if not lead:
        return seed, None, None
    return seed, float(lead.group(1)) - 90.0, float(cpu.group(1)) if cpu else None


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("base")
    parser.add_argument("out")
    parser.add_argument("first", type=int)
    parser.add_argument("last", type=int)
    parser.add_argument("-j", type=int, default=1, help="ngspice runs at once")
    args = parser.parse_args()

    source = sample_folder(args.base)
    spice_init = Path(args.base, "spice").resolve()
    seeds = range(args.first, args.last + 1)
    with ThreadPoolExecutor(max_workers=args.j) as pool:
        results = list(pool.map(lambda seed: run_seed(source, spice_init, args.out, seed), seeds))

    errors = [error for _, error, _ in results if error is not None]
    for seed, error, cpu in results:
        shown = "no value" if error is None else f"{error:+.3f} deg"
        print(f"seed {seed:4d}  {shown}" + (f"  {cpu:.1f} s" if cpu else ""))
    if not errors:
        return 1
    figures = spread(errors)
    print(f"{len(errors)} of {len(results)} seeds: mean {figures['mean']:+.3f}, sigma {figures['sigma']:.3f}, "
          f"rms {figures['rms']:.3f}, largest {figures['largest']:.3f} deg")
    return 0 if len(errors) == len(results) else 1


def spread(errors):
    """Mean, sample sigma, rms and largest magnitude of the phase errors."""
    if not errors:
        raise ValueError("no phase errors")
    count = len(errors)
    mean = sum(errors) / count
    sigma = math.sqrt(sum((e - mean) ** 2 for e in errors) / (count - 1)) if count > 1 else 0.0
    rms = math.sqrt(sum(e * e for e in errors) / count)
    return {"mean": mean, "sigma": sigma, "rms": rms, "largest": max(abs(e) for e in errors)}


if __name__ == "__main__":
    sys.exit(main())
