# ==============================================================================
# test_runtime.py    Transient cost per simulated nanosecond
# ==============================================================================

import re
from pathlib import Path

import pytest

from alymixsizer import ngspice, runtime

ROOT  = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "tran_gm.sp"


def test_stop_time_read_from_tran_line():
    assert runtime.simulated_ns(BENCH.read_text()) == 150.0
    assert runtime.simulated_ns("* t\n.control\ntran 1p 40n\n.endc\n") == 40.0


@pytest.mark.parametrize("text", [
    "* no transient\n.control\nop\n.endc\n",
    "* stop time in us\n.control\ntran 10p 1u\n.endc\n",
    "* garbled stop time\n.control\ntran 10p n150\n.endc\n",
])
def test_deck_without_a_stop_in_ns_fails(text):
    with pytest.raises(ngspice.SimulationError, match="no tran line"):
        runtime.simulated_ns(text)


def test_cost_agrees_with_ngspice_elapsed_time(tmp_path):
    # Wall time includes start-up and model loading, so it lies at or a little above ngspice's own figure
    cell = ROOT / "cells" / "mixer_gm.spice"
    result = runtime.measure(cell, tmp_path, repeat=1, bench=BENCH)
    log = (tmp_path / "run0" / "run.log").read_text()
    elapsed = float(re.search(r"Total elapsed time \(seconds\) = ([\d.]+)", log).group(1))
    assert result["stop_ns"] == 150.0
    assert result["ms_per_ns"] == pytest.approx(1e3 * result["wall_s"] / 150.0)
    assert 1.0 <= result["wall_s"] / elapsed < 1.5
