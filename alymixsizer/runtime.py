# ==============================================================================
# runtime.py    Cost per simulated nanosecond of a transient
# ==============================================================================

import re
import statistics
import time
from pathlib import Path

from . import ngspice

BENCH = Path("benches/tran_gm.sp")


def simulated_ns(bench_text):
    match = re.search(r"^tran\s+\S+\s+(\d+(?:\.\d+)?)n\b", bench_text, re.MULTILINE)
    if not match:
        raise ngspice.SimulationError("bench has no tran line with a stop time in ns")
    return float(match.group(1))


def measure(cell, folder, corner="tt", vdd=1.2, repeat=3, bench=BENCH):
    deck = ngspice.compose(bench, [cell], corner, vdd)
    stop_ns = simulated_ns(Path(bench).read_text())
    times = []
    for index in range(repeat):
        start = time.perf_counter()
        ngspice.run(deck, Path(folder) / f"run{index}", expect=["vout_pp_mv"])
        times.append(time.perf_counter() - start)
    wall = statistics.median(times)
    return {"cell": str(cell), "stop_ns": stop_ns, "wall_s": wall, "ms_per_ns": 1e3 * wall / stop_ns}
