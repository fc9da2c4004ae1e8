# ==============================================================================
# bench_tables.py    Table build time and lookup rate
# ==============================================================================

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from alymixsizer import tables    # noqa: E402

FINGER = 5.0


def build_time(folder, jobs):
    start = time.perf_counter()
    written = tables.build(folder, jobs=jobs)
    return time.perf_counter() - start, len(written)


def lookup_rate(table, count, seed):
    generator = np.random.default_rng(seed)
    low = [axis[0] for axis in table.axes]
    high = [axis[-1] for axis in table.axes]
    points = generator.uniform(low, high, size=(count, 3))

    start = time.perf_counter()
    for length, vgs, vds in points:
        table.at(length * 1e-6, vgs, vds, FINGER)
    plain = count / (time.perf_counter() - start)

    # gm/ID targets inside the falling branch of every length at VDS = 0.6 V
    targets = generator.uniform((6.0, 0.2), (18.0, 1.0), size=(count // 10, 2))
    start = time.perf_counter()
    for gm_id, length in targets:
        table.at_gmid(length * 1e-6, gm_id, 0.6, FINGER)
    inverse = len(targets) / (time.perf_counter() - start)
    return plain, inverse


def main():
    parser = argparse.ArgumentParser(prog="bench_tables")
    parser.add_argument("--out", default="build/bench")
    parser.add_argument("--count", type=int, default=2000)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()
    os.environ.setdefault("PDK", "ihp-sg13g2")

    cores = tables.cores()
    print(f"cores = {cores}")
    for jobs in sorted({cores, 2, 1}, reverse=True):
        wall, count = build_time(Path(args.out) / f"jobs{jobs}", jobs)
        print(f"build_{jobs}_workers_s = {wall:.2f}    ({count} tables)")

    table = tables.load("sg13_lv_nmos", "tt", 27, Path(args.out) / f"jobs{cores}")
    plain, inverse = lookup_rate(table, args.count, args.seed)
    print(f"lookups_per_s = {plain:.0f}    (Table.at, {args.count} points, one thread)")
    print(f"gmid_lookups_per_s = {inverse:.0f}    (Table.at_gmid, {args.count // 10} points, one thread)")


if __name__ == "__main__":
    main()
