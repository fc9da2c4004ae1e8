# ==============================================================================
# schematic.py    Operating point and gain runs of the mixer schematic
# ==============================================================================

import re
from pathlib import Path

from . import measure, ngspice

BENCH  = Path("benches/gain.sp")
CORNER = "tt"
VDD    = 1.2

# Operating point with the LO and RF sources at their DC value
NODES = {
    "v_in":   "v(rf_p)",
    "v_out":  "v(xdut.gm_n)",
    "v_loc":  "v(xdut.xgm.vloc)",
    "v_src":  "v(xdut.src_p)",
    "v_gp":   "v(xdut.gate_p)",
    "v_gn":   "v(xdut.gate_n)",
    "v_ifp":  "v(if_p)",
    "v_ifn":  "v(if_n)",
}


class SchematicError(RuntimeError):
    pass


def _op_bench(folder):
    text = ngspice.resolved(BENCH.read_text(), BENCH.parent)
    lines = ["set num_threads=1", "op"]
    lines += [f"let {name} = {node}" for name, node in NODES.items()]
    lines += ["let idd = -i(vdd)", "print " + " ".join(list(NODES) + ["idd"])]
    control = ".control\n" + "\n".join(lines) + "\n.endc"
    text, count = re.subn(r"^\.control\s*$.*?^\.endc\s*$", lambda _: control, text,
                          flags=re.DOTALL | re.MULTILINE)
    if count != 1:
        raise SchematicError(f"{BENCH}: expected one .control block")
    bench = Path(folder) / "op.sp"
    bench.parent.mkdir(parents=True, exist_ok=True)
    bench.write_text(text)
    return bench


def operating_point(cells, folder, corner=CORNER, vdd=VDD):
    deck = ngspice.compose(_op_bench(folder), cells, corner, vdd)
    return ngspice.run(deck, Path(folder) / "op", expect=list(NODES) + ["idd"])


def measured(deck, run, corner):
    """Runs a gain deck in the run folder and measures it as the bench's post script does."""
    path = Path(run) / "tran.txt"

    # ngspice can end cleanly with no waveform written, and a record of an earlier run must not stand in
    path.unlink(missing_ok=True)

    ngspice.run(deck, run)
    params = ngspice.conditions(corner)
    return measure.conversion(measure.read_waves(path), params["f_rf"], params["f_lo"], path)


def conversion_run(cells, run, corner=CORNER, vdd=VDD):
    """The gain bench on the given cells in the run folder."""
    try:
        return measured(ngspice.compose(BENCH, cells, corner, vdd), run, corner)
    except measure.MeasureError as error:
        raise SchematicError(str(error)) from None


def simulated_gain(cells, folder, corner=CORNER, vdd=VDD):
    return conversion_run(cells, Path(folder) / "gain", corner, vdd)["vcg_db"]
