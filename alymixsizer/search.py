# ==============================================================================
# search.py    Search over the design space with optuna
# ==============================================================================

import dataclasses
import json
import platform
import warnings
from dataclasses import dataclass, field
from pathlib import Path

import optuna

from . import equations, passives, record as trials_file, tables
from .candidate import PARAMS, compose, suggest
from .judgement import JUDGED, SizingError, evaluate, exact_margin, guide_margin, point_name, row_margin
from .operating import BiasError

REJECTED       = -10.0     # objective of a trial whose bias cannot be solved
PROGRESS_EVERY = 50        # trials between progress lines

REPLICA_VALUES = ("v_bias", "i_replica")

# Figures of the verification that the record keeps, every key of operating.figures() and the gain from the EMF
SIMULATED = ("gain_db", "emf_gain_db", "idd_a", "noise_v", "gate_noise_v", "ft_hz", "pair_a", "arriving_a",
             "switch_ratio", "headroom_v", "pin_v", "swing_ratio", "zin_re_ohm", "zin_im_ohm", "gm_fingers",
             "v_loc", "v_in", "v_src")


@dataclass
class Trial:
    number: int
    params: dict
    data: dict = None
    objective: float = REJECTED      # least margin over every judgement
    feasible: bool = False
    verdicts: list = field(default_factory=list)
    reason: str = ""
    rows: float = REJECTED           # least margin over the modelled judgements other than the guides
    guide: float = REJECTED          # least margin over the guides
    exact: float = REJECTED          # least margin over the counts
    score: float = REJECTED          # what the search maximised
    carried: float = None            # score in the second search, for a trial of the first
    figures: dict = field(default_factory=dict)   # the judged figures by point, as the record holds them


# ------------------------------------------------------------------------------
# Columns of the search record
# ------------------------------------------------------------------------------

def judged_pairs(spec):
    """Every figure that the judgement reads, with its point; the counts of the cell stand at the layout."""
    pairs = []
    for figure, group, _, _ in JUDGED:
        points = [trials_file.LAYOUT] if group is None else [point_name(*point) for point in spec["corners"][group]]
        pairs += [(figure, point) for point in points if (figure, point) not in pairs]
    return tuple(pairs)


def record_layout(spec):
    return trials_file.Layout(PARAMS, judged_pairs(spec), REPLICA_VALUES, SIMULATED, words=("feed",))


def judged_view(results, spec):
    view = {}
    for figure, point in judged_pairs(spec):
        source = next(iter(results.values())) if point == trials_file.LAYOUT else results[point]
        view.setdefault(point, {})[figure] = source[figure]
    return view


def results_of(view):
    """Figures by point as judge() reads them, the counts of the layout added to every point."""
    counts = view.get(trials_file.LAYOUT, {})
    return {point: {**values, **counts} for point, values in view.items() if point != trials_file.LAYOUT}


def simulated_view(results):
    return {point: {name: float(values[name]) for name in SIMULATED} for point, values in results.items()}


def host_name():
    """The CPU model, as the kernel names it."""
    try:
        for line in Path("/proc/cpuinfo").read_text().splitlines():
            if line.lower().startswith("model name"):
                return line.split(":", 1)[1].strip()
    except OSError:
        pass
    return platform.processor() or platform.machine() or "an unnamed host"


# ------------------------------------------------------------------------------
# Scores
# ------------------------------------------------------------------------------

def fallback_score(rows, guide, margin, exact=0.0):
    """The guide's margin once every modelled judgement holds the margin and every count its limit,
    else a penalty below any such trial."""
    shortfall = min(rows - margin, exact)
    return guide if shortfall >= 0 else shortfall - 1


def holds(entry, margin):
    return bool(entry.verdicts) and entry.rows >= margin and entry.exact >= 0


def scored(entry, fallback):
    entry.objective = min(verdict["margin"] for verdict in entry.verdicts)
    entry.feasible = entry.objective >= 0
    entry.rows, entry.guide = row_margin(entry.verdicts), guide_margin(entry.verdicts)
    entry.exact = exact_margin(entry.verdicts)
    entry.score = (entry.objective if fallback is None
                   else fallback_score(entry.rows, entry.guide, fallback, entry.exact))


def carried_score(entry, margin):
    """A trial's score in the second search, from its margins."""
    return fallback_score(entry.rows, entry.guide, margin, entry.exact) if entry.verdicts else REJECTED


def carry(entry, margin):
    """A trial's score in the second search: the committed one where it has one."""
    return entry.carried if entry.carried is not None else carried_score(entry, margin)


# ------------------------------------------------------------------------------
# Trials
# ------------------------------------------------------------------------------

def _replayed(entry, rows, index, audit):
    """The committed objective of a trial, once its suggestion and recomputed figures agree with the record."""
    where = f"trial {entry.number}"
    if index >= len(rows):
        raise trials_file.RecordError(f"{where}: the record holds only {len(rows)} trials of this search")
    row = rows[index]
    if row.number != entry.number:
        raise trials_file.RecordError(f"{where}: the record holds trial {row.number} in its place")
    for name in PARAMS:
        suggested, committed = entry.params[name], row.params[name]
        if type(suggested) is not type(committed) or suggested != committed:
            raise trials_file.RecordError(f"{where}: the sampler suggests {name} = {suggested!r}, "
                                          f"the record holds {committed!r}")
    if entry.reason and not row.reason:
        raise trials_file.RecordError(f"{where}: has no operating point on this host ({entry.reason}), "
                                      "but figures in the record")
    if row.reason and not entry.reason:
        raise trials_file.RecordError(f"{where}: has figures on this host, but none in the record "
                                      f"({row.reason})")
    if not entry.reason:
        audit.results("table", where, entry.figures, row.figures)
    return row.objective


def _objective(devices, spec, rf, replica, record, fallback=None, replay=None, progress=None):
    """The objective of one trial; replay holds the committed rows and the audit of a replayed search."""
    total = spec["search"]["trials"]

    def run(trial):
        params = suggest(trial, spec)
        entry = Trial(trial.number, params)
        record.append(entry)
        try:
            entry.data = compose(params, spec, rf)
            results, entry.verdicts = evaluate(devices, entry.data, spec, replica)
            entry.figures = judged_view(results, spec)
        except (BiasError, tables.TableError, passives.PassiveError, equations.EquationError) as error:
            entry.reason = str(error)
        else:
            scored(entry, fallback)
        value = entry.score if replay is None else _replayed(entry, replay[0], len(record) - 1, replay[1])
        if progress is not None and len(record) % PROGRESS_EVERY == 0:
            progress(_progress_line(record, total, fallback))
        return value
    return run


def _progress_line(record, total, fallback):
    solved = [entry for entry in record if entry.verdicts]
    stage = "search" if fallback is None else "second search"
    if not solved:
        return f"{stage}: {len(record)} of {total} trials, none with an operating point yet"
    if fallback is None:
        return (f"{stage}: {len(record)} of {total} trials, best least margin "
                f"{max(entry.objective for entry in solved) * 100:+.1f}%")
    held = [entry.guide for entry in solved if holds(entry, fallback)]
    if not held:
        return f"{stage}: {len(record)} of {total} trials, none holds the {fallback * 100:g}% margin yet"
    return (f"{stage}: {len(record)} of {total} trials, {len(held)} hold the {fallback * 100:g}% margin, "
            f"best fT margin {max(held) * 100:+.1f}%")


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def sampler(kind, seed):
    if kind == "tpe":
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", optuna.exceptions.ExperimentalWarning)
            return optuna.samplers.TPESampler(seed=seed, multivariate=True)
    if kind == "random":
        return optuna.samplers.RandomSampler(seed=seed)
    raise SizingError(f"unknown sampler {kind!r}")


def _carried(study_run, record, margin):
    """Trials of the first search, scored for the second, so that it starts from what the first learned."""
    for entry, frozen in zip(record, study_run.trials):
        yield optuna.trial.create_trial(params=frozen.params, distributions=frozen.distributions,
                                        value=carry(entry, margin))


def search(spec, devices, rf, replica, kind="tpe", trials=None, fallback=None, history=None, replay=None,
           progress=None):
    """Trials one at a time, so each suggestion depends only on the trials before it.

    With a fallback margin the search maximises the fT margin of designs that
    hold that margin on every other judgement, starting from the trials of
    history, a finished search. A replay, the committed rows of this search
    and an audit, feeds the sampler the committed objective values.
    """
    # A replay stops the search by an error in the objective, which optuna would log as well
    optuna.logging.set_verbosity(optuna.logging.ERROR)
    record = []
    count = trials or spec["search"]["trials"]
    study_run = optuna.create_study(direction="maximize", sampler=sampler(kind, spec["search"]["seed"]))
    if history is not None:
        study_run.add_trials(list(_carried(*history, fallback)))
    study_run.optimize(_objective(devices, spec, rf, replica, record, fallback, replay, progress),
                       n_trials=count, n_jobs=1)
    if replay is not None and len(replay[0]) != count:
        raise trials_file.RecordError(f"the record holds {len(replay[0])} trials of a search that runs {count}")
    return record, study_run


# ------------------------------------------------------------------------------
# Ranking
# ------------------------------------------------------------------------------

def ranked(record, count, eligible=lambda entry: entry.feasible):
    """The best distinct eligible designs, highest score first, the earlier trial first on a tie."""
    chosen, seen = [], set()
    for entry in sorted((entry for entry in record if eligible(entry)), key=lambda e: (-e.score, e.number)):
        key = json.dumps(entry.data, sort_keys=True)
        if key not in seen:
            seen.add(key)
            chosen.append(entry)
        if len(chosen) == count:
            break
    return chosen


def first_feasible(record, eligible=lambda entry: entry.feasible):
    """Trials run up to and including the first eligible one, or None."""
    for entry in record:
        if eligible(entry):
            return entry.number + 1
    return None


def rescored(record, margin):
    """Copies of the solved trials of a search with the fallback score."""
    return [dataclasses.replace(entry, score=carry(entry, margin)) for entry in record if entry.verdicts]


def best(record):
    return max(record, key=lambda entry: (entry.objective, -entry.number))
