# ==============================================================================
# verification.py    Replica bias and candidate figures in ngspice
# ==============================================================================

import json
from pathlib import Path

from . import netlist, ngspice, schematic, study
from .judgement import model_points, point_name
from .operating import figures, swing_ratio

REPLICA = "replica.sp"


# ------------------------------------------------------------------------------
# Replica bias
# ------------------------------------------------------------------------------

def replica_deck(data):
    mixer = data["mixer"]
    rrep = f"w={mixer['rrep']['w_um']:g}u l={mixer['rrep']['l_um']:g}u"
    nrep = f"w={mixer['nrep']['w_um']:g}u l={mixer['nrep']['l_um']:g}u ng={mixer['nrep']['ng']}"
    return "\n".join([
        "* replica.sp    Gate bias of the switches from the replica branch",
        "vdd vdd 0 {vdd}",
        f"xrrep vdd vbias 0 rppd {rrep}",
        f"xmrep vbias vbias 0 0 sg13_lv_nmos {nrep}",
        ".control",
        "set num_threads=1",
        "op",
        "let v_bias = v(vbias)",
        "let i_replica = -i(vdd)",
        "print v_bias i_replica",
        ".endc",
        ".end",
    ]) + "\n"


def replica_bias(data, points, folder, pool):
    """Gate bias and replica current at each corner point, joined by point name."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / REPLICA
    bench.write_text(replica_deck(data))
    futures = {}
    for corner, vdd in points:
        name = point_name(corner, vdd)
        deck = ngspice.compose(bench, [], corner, vdd)
        futures[name] = pool.submit(ngspice.run, deck, folder / f"replica_{corner}_{vdd:g}",
                                    ["v_bias", "i_replica"])
    return {name: future.result() for name, future in futures.items()}


# ------------------------------------------------------------------------------
# Candidate on the schematic
# ------------------------------------------------------------------------------

def write_candidate(data, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "mixer.json"
    path.write_text(json.dumps(data, indent=2) + "\n")
    netlist.write(path, folder / "cells")
    return study.cells(folder)


def _gain_run(cells, folder, corner, vdd):
    result = schematic.conversion_run(cells, folder, corner, vdd)
    return {"gain_db": result["vcg_db"], "emf_gain_db": result["source_db"], "idd_a": result["idd_ma"] * 1e-3}


def _noise_run(folder, run, corner, vdd):
    return study.noise(folder, corner=corner, vdd=vdd, run=run) * 1e-9


def verification_points(spec):
    points = list(spec["corners"]["verify"])
    return points + [point for point in model_points(spec) if point not in points]


def unchanged(values):
    return values


def verify(data, spec, devices, folder, pool, jitter=unchanged):
    """Every figure at every verification and judgement point, simulated on the schematic.

    jitter takes and returns each dictionary of ngspice values before use.
    """
    folder = Path(folder)
    cells = write_candidate(data, folder)
    points = verification_points(spec)

    futures = {}
    for corner, vdd in points:
        run = folder / f"{corner}_{vdd:g}"
        futures[point_name(corner, vdd)] = {
            "gain":  pool.submit(_gain_run, cells, run / "gain", corner, vdd),
            "noise": pool.submit(_noise_run, folder, run / "noise", corner, vdd),
            "op":    pool.submit(schematic.operating_point, cells, run / "op", corner, vdd),
        }

    results = {}
    for corner, vdd in points:
        name = point_name(corner, vdd)
        runs = {key: future.result() for key, future in futures[name].items()}
        runs = {"op": jitter(runs["op"]), "gain": jitter(runs["gain"]),
                "noise": jitter({"noise_v": runs["noise"]})["noise_v"]}
        here = figures(devices, data, corner, vdd, None, spec, op=runs["op"])
        here.update(runs["gain"])
        here["noise_v"] = runs["noise"]
        here["swing_ratio"] = swing_ratio(here["headroom_v"], here["gain_db"], here["pin_v"])
        results[name] = here
    return results
