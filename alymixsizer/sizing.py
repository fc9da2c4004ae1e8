# ==============================================================================
# sizing.py    Sizes the mixer from its spec, tables and equations
# ==============================================================================

import copy
import json
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import passives, record as trials_file, spec as spec_file, study, tables
from .candidate import COMMAND, compose
from .files import write_atomic
from .judgement import EXACT, GUIDES, closed, judge, model_points, widened
from .operating import BiasError, Devices
from .report import report
from .search import (Trial, carried_score, first_feasible, holds, host_name, ranked, record_layout, rescored,
                     results_of, scored, search, simulated_view)
from .verification import replica_bias, unchanged, verify

FOLDER      = Path("build/sizing")
OUTPUT      = Path("design")
SCORE_SLACK = 1e-9      # largest gap between a recorded objective and the one its figures give


# ------------------------------------------------------------------------------
# Sizing run
# ------------------------------------------------------------------------------

@dataclass
class Outcome:
    spec: dict
    record: list            # the search on every judgement
    candidates: list
    verified: list          # (trial, results, verdicts) in the order verified
    chosen: object = None   # the first verified trial that closes its judgements
    fallback: list = None   # the second search, run when no trial met every judgement
    trials: object = None   # the search record that the choice was made from


def settings(loaded):
    """The spec as the sizer reads it: lengths in um, each key named with its unit."""
    targets, conditions = loaded["targets"], loaded["conditions"]
    search_spec, fixed = loaded["search"], loaded["fixed"]

    def micrometres(value):
        return round(value * 1e6, 6)

    def span_um(values):
        return tuple(micrometres(value) for value in values)

    def passive(entry):
        return {"w_um": micrometres(entry["width"]), "l_um": micrometres(entry["length"])}

    return {
        "path": str(loaded["path"]),
        "targets": {
            "gain_min_db":      targets["gain_min"],
            "gain_1v0_min_db":  targets["gain_1v0_min"],
            "noise_max_v":      targets["noise_max"],
            "current_max_a":    targets["current_max"],
            "p1db_min_dbm":     targets["p1db_min"],
            "switch_ratio_min": targets["switch_ratio_min"],
            "swing_ratio_min":  targets["swing_ratio_min"],
            "gm_fingers_max":   targets["gm_fingers_max"],
            "ft_ratio_min":     targets["ft_ratio_min"],
            "gate_noise_max_v": targets["gate_noise_max"],
            "allowance_db":     targets["allowance"],
            "allowance_1v0_db": targets["allowance_1v0"],
        },
        "conditions": {
            "f_rf_hz":       conditions["f_rf"],
            "f_if_hz":       conditions["f_if"],
            "source_ohm":    conditions["source"],
            "temperature_c": conditions["temperature"],
        },
        "corners": {group: list(points) for group, points in loaded["corners"].items()},
        "search": {
            "seed":             search_spec["seed"],
            "trials":           search_spec["trials"],
            "candidates":       search_spec["candidates"],
            "fallback_margin":  search_spec["fallback_margin"],
            "feeds":            list(search_spec["feeds"]),
            "finger_widths_um": [micrometres(value) for value in search_spec["finger_widths"]],
            "length_um":        span_um(search_spec["length"]),
            "nmos_width_um":    span_um(search_spec["nmos_width"]),
            "pmos_width_um":    span_um(search_spec["pmos_width"]),
            "switch_width_um":  span_um(search_spec["switch_width"]),
            "rdd_ohm":          tuple(search_spec["rdd"]),
            "cc_f":             tuple(search_spec["cc"]),
            "rb_ohm":           tuple(search_spec["rb"]),
            "rl_ohm":           tuple(search_spec["rl"]),
        },
        "fixed": {
            "rf":               fixed["rf"],
            "switch_length_um": micrometres(fixed["switch_length"]),
            "rdd_width_um":     micrometres(fixed["rdd_width"]),
            "cdec_um":          micrometres(fixed["cdec"]),
            "clo_um":           micrometres(fixed["clo"]),
            "rg":               passive(fixed["rg"]),
            "rrep":             passive(fixed["rrep"]),
            "nrep":             dict(passive(fixed["nrep"]), ng=fixed["nrep"]["fingers"]),
        },
    }


def read_spec(path, limits=None):
    loaded = spec_file.load(path) if limits is None else spec_file.load(path, limits)
    return settings(loaded)


def _fixed_parts(spec):
    fixed = spec["fixed"]
    return {"mixer": {"rrep": fixed["rrep"], "nrep": fixed["nrep"]}}


def _row(entry):
    return trials_file.Row(entry.number, dict(entry.params), entry.score, entry.carried, entry.reason,
                           copy.deepcopy(entry.figures))


def entries_of(rows, spec, rf, fallback=None):
    """Trials rebuilt from the rows of a record, judged on their committed figures."""
    entries = []
    for row in rows:
        entry = Trial(row.number, dict(row.params), carried=row.carried, reason=row.reason,
                      figures=copy.deepcopy(row.figures))
        where = f"trial {row.number} of the record"
        try:
            entry.data = compose(row.params, spec, rf)
        except (BiasError, passives.PassiveError) as error:
            if not row.reason:
                raise trials_file.RecordError(f"{where}: its parameters give no design ({error})") from None
        if not row.reason:
            entry.verdicts = judge(results_of(row.figures), spec)
            scored(entry, fallback)
        if abs(entry.score - row.objective) > SCORE_SLACK:
            raise trials_file.RecordError(f"{where}: objective {row.objective!r} does not follow from its "
                                          f"figures, which give {entry.score!r}")
        entry.score = row.objective
        entries.append(entry)
    return entries


def _carry_rows(entries, rows, margin, committed):
    for entry, row in zip(entries, rows):
        value = carried_score(entry, margin)
        if committed:
            if row.carried is None or abs(row.carried - value) > SCORE_SLACK:
                raise trials_file.RecordError(f"trial {row.number} of the record: carried value {row.carried!r} "
                                              f"does not follow from its figures, which give {value!r}")
        else:
            row.carried = value
        entry.carried = row.carried


def _checked_candidate(committed, index, entry, view, audit):
    where = f"candidate {index}, trial {entry.number}"
    if index > len(committed.verified):
        raise trials_file.RecordError(f"{where}: the ranking verifies it, but the record holds only "
                                      f"{len(committed.verified)} verified candidates")
    number, stored = committed.verified[index - 1]
    if number != entry.number:
        raise trials_file.RecordError(f"{where}: the record verified trial {number} in its place")
    if list(stored) != list(view):
        raise trials_file.RecordError(f"{where}: the record holds the points {', '.join(stored)}, "
                                      f"this run {', '.join(view)}")
    audit.results("simulation", where, view, stored)
    return stored


def run(spec_path, folder=FOLDER, jobs=None, table_folder=tables.FOLDER, limits=None, replay=None, audit=None,
        progress=None, jitter=unchanged):
    """A sizing from the spec: a fresh search, or the replay of the committed record at path replay.

    The replay runs every step again on this host and holds each suggestion
    and figure against the record, through audit, and the choice is made from
    the committed figures. jitter takes each dictionary of ngspice values, as
    in verify().
    """
    spec = read_spec(spec_path, limits)
    rf = study.read_choice(spec["fixed"]["rf"])
    devices = Devices(table_folder)
    folder = Path(folder)
    count, margin = spec["search"]["candidates"], spec["search"]["fallback_margin"]
    layout = record_layout(spec)
    committed = trials_file.read(replay, layout) if replay is not None else None
    audit = audit or trials_file.Audit(exact=EXACT)
    command = f"{COMMAND} {spec['path']}"
    if committed is not None and committed.command != command:
        raise trials_file.RecordError(f"{replay}: recorded by `{committed.command}`, not by `{command}`")
    say = progress or (lambda line: None)

    with ThreadPoolExecutor(max_workers=tables.workers(jobs)) as pool:
        replica = {name: jitter(values)
                   for name, values in replica_bias(_fixed_parts(spec), model_points(spec), folder / "replica",
                                                    pool).items()}
        if committed is not None:
            audit.results("simulation", "replica bias", replica, committed.replica)
            replica = committed.replica

        first_live, first = search(spec, devices, rf, replica, progress=progress,
                                   replay=None if committed is None else (committed.search, audit))
        rows = committed.search if committed is not None else [_row(entry) for entry in first_live]
        record = entries_of(rows, spec, rf)
        trials = trials_file.Record(command, committed.host if committed is not None else host_name(),
                                    {name: dict(values) for name, values in replica.items()}, rows)
        outcome = Outcome(spec, record, ranked(record, count), [], trials=trials)

        # Without a trial that meets every judgement, keep the rows with margin and get the most fT
        guides = True
        if committed is not None and (committed.fallback is not None) == bool(outcome.candidates):
            raise trials_file.RecordError(f"{replay}: the second search "
                                          + ("is in the record, but a trial of the first met every judgement"
                                             if outcome.candidates else "is not in the record, but is due"))
        if not outcome.candidates:
            _carry_rows(record, rows, margin, committed is not None)
            second_live, _ = search(spec, devices, rf, replica, fallback=margin, history=(first, record),
                                    progress=progress,
                                    replay=None if committed is None else (committed.fallback, audit))
            trials.fallback = (committed.fallback if committed is not None
                               else [_row(entry) for entry in second_live])
            outcome.fallback = entries_of(trials.fallback, spec, rf, margin)
            outcome.candidates = ranked(rescored(record, margin) + outcome.fallback, count,
                                        lambda entry: holds(entry, margin))
            guides = False

        for index, entry in enumerate(outcome.candidates, start=1):
            view = simulated_view(verify(entry.data, spec, devices, folder / f"candidate_{index}", pool, jitter))
            if committed is not None:
                view = _checked_candidate(committed, index, entry, view, audit)
            trials.verified.append((entry.number, view))
            verdicts = judge(view, widened(spec))
            outcome.verified.append((entry, view, verdicts))
            least = min((verdict for verdict in verdicts if guides or verdict["figure"] not in GUIDES),
                        key=lambda verdict: verdict["margin"])
            say(f"candidate {index}, trial {entry.number}: "
                + ("closes" if closed(verdicts, guides) else "does not close")
                + f", least margin {least['margin'] * 100:+.1f}% ({least['name']} at {least['corner']})")
            if closed(verdicts, guides):
                outcome.chosen = entry
                break
        if committed is not None and len(committed.verified) > len(trials.verified):
            raise trials_file.RecordError(f"{replay}: the record verifies {len(committed.verified)} candidates, "
                                          f"the ranking reaches {len(trials.verified)}")
    return outcome


def write(outcome, out=OUTPUT, command=COMMAND):
    """The sizing file, its report and its search record, written only when a design closed."""
    text = report(outcome, command)
    out = Path(out)
    if outcome.chosen is None:
        return text, []
    written = {out / "mixer.json": json.dumps(outcome.chosen.data, indent=2) + "\n",
               out / "sizing.md": text,
               out / trials_file.NAME: trials_file.text(outcome.trials, record_layout(outcome.spec))}
    out.mkdir(parents=True, exist_ok=True)
    for path, content in written.items():
        write_atomic(path, content)
    return text, list(written)


# ------------------------------------------------------------------------------
# Sampler benchmark
# ------------------------------------------------------------------------------

def benchmark(spec_path, folder=FOLDER / "samplers", jobs=None, table_folder=tables.FOLDER, trials=None):
    """Trials to the first design that meets every judgement on the tables, and to the first that holds the
    fallback margin over both searches, for TPE and random sampling at the same seed and trial count."""
    spec = read_spec(spec_path)
    rf = study.read_choice(spec["fixed"]["rf"])
    devices = Devices(table_folder)
    margin = spec["search"]["fallback_margin"]
    with ThreadPoolExecutor(max_workers=tables.workers(jobs)) as pool:
        replica = replica_bias(_fixed_parts(spec), model_points(spec), Path(folder) / "replica", pool)
    rows = []
    for kind in ("tpe", "random"):
        record, first = search(spec, devices, rf, replica, kind, trials)
        second, _ = search(spec, devices, rf, replica, kind, trials, fallback=margin, history=(first, record))
        both = rescored(record, margin) + second
        held = [entry for entry in both if holds(entry, margin)]
        rows.append({
            "sampler":  kind,
            "seed":     spec["search"]["seed"],
            "trials":   len(record) + len(second),
            "first":    first_feasible(record),
            "margin":   first_feasible(both, lambda entry: holds(entry, margin)),
            "held":     len(held),
            "best":     max((entry.guide for entry in held), default=None),
        })
    return rows


def benchmark_table(rows):
    lines = [f"{'sampler':<8} {'seed':>5} {'trials':>7} {'first feasible':>15} {'first with margin':>18} "
             f"{'with margin':>12} {'best fT margin':>15}"]
    for row in rows:
        first = str(row["first"]) if row["first"] else "none"
        margin = str(row["margin"]) if row["margin"] else "none"
        best_ft = f"{row['best'] * 100:.1f}%" if row["best"] is not None else "none"
        lines.append(f"{row['sampler']:<8} {row['seed']:>5} {row['trials']:>7} {first:>15} {margin:>18} "
                     f"{row['held']:>12} {best_ft:>15}")
    return "\n".join(lines) + "\n"
