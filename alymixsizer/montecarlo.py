# ==============================================================================
# montecarlo.py    Yield of the extracted mixer under mismatch
# ==============================================================================

import csv
import io
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from scipy.stats import beta

from . import limits as limits_file
from . import loss, measure, ngspice, tables
from .files import write_atomic

CORNER     = "tt"
VDD        = 1.0
SAMPLES    = 500
CONFIDENCE = 0.95

GAIN_TOLERANCE_DB   = 0.05
OFFSET_TOLERANCE_MV = 0.1

BENCH   = loss.BENCH
LIMITS  = limits_file.LIMITS
FOLDER  = Path("build/yield")
OUTPUT  = Path("design")
NAME    = "yield"
COMMAND = "alymixsizer yield"
MC      = Path("spec") / "mc"
RECORD  = "tran.txt"
POST    = "post.log"

GAIN_LIMIT   = "mc_gain_min_db"
OFFSET_LIMIT = "mc_offset_max_mv"
ROW          = "mc_yield_1v0"
BINS         = 40


class YieldError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Pass rule
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Rule:
    gain_min_db: float
    offset_max_mv: float


def bench_conditions(limits=LIMITS, corner=CORNER):
    """Conditions of the corner with the two limits of the mc bench and its frequencies checked as numbers."""
    try:
        values = limits_file.conditions(corner, limits)
    except limits_file.LimitsError as error:
        raise YieldError(str(error)) from None
    for name in (GAIN_LIMIT, OFFSET_LIMIT, "f_rf", "f_lo"):
        if name not in values:
            raise YieldError(f"{limits}: no {name} at the corner {corner}")
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise YieldError(f"{limits}: {name} = {value!r} at the corner {corner} is not a number")
    return values


def rule(limits=LIMITS, corner=CORNER):
    values = bench_conditions(limits, corner)
    return Rule(float(values[GAIN_LIMIT]), float(values[OFFSET_LIMIT]))


# ------------------------------------------------------------------------------
# Samples
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Sample:
    seed: int
    gain_db: float = None
    offset_mv: float = None
    passed: bool = False
    reason: str = ""

    @property
    def measured(self):
        return self.gain_db is not None


def missed(gain_db, offset_mv, rule):
    """The limits that the figures miss, in words."""
    words = []
    if not gain_db >= rule.gain_min_db:
        words.append(f"gain {gain_db:.3f} dB below {rule.gain_min_db:g} dB")
    if not offset_mv <= rule.offset_max_mv:
        words.append(f"offset {offset_mv:.3f} mV above {rule.offset_max_mv:g} mV")
    return " and ".join(words)


def judge(seed, figures, rule):
    """A sample from the figures of its record, judged as the post script of the mc bench judges it."""
    gain, offset = figures.get("vcg_db"), figures.get("offset_mv")
    for name, value in (("vcg_db", gain), ("offset_mv", offset)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            return Sample(seed, reason=f"no finite {name} measured, found {value!r}")
    passed = measure.mc_pass(gain, offset, rule.gain_min_db, rule.offset_max_mv) == 1
    return Sample(seed, float(gain), float(offset), passed, "" if passed else missed(gain, offset, rule))


def plain(text, folder):
    """One line of text with the paths of the runs named from folder, so that a reason reads the same on any host."""
    text = str(text)
    for prefix in (Path(folder).resolve().as_posix(), Path(folder).as_posix()):
        if prefix != ".":
            text = text.replace(f"{prefix}/", "")
    return " ".join(text.split())


def sample_name(seed, corner=CORNER, vdd=VDD):
    """The run folder that signoff gives a mismatch sample, such as tt_vdd_1.0_sample_7."""
    return f"{corner}_vdd_{float(vdd)!r}_sample_{seed}"


def deck(seed, extracted, bench=BENCH, corner=CORNER, vdd=VDD, limits=LIMITS):
    """The gain bench on the flat extraction of the top cell, at the mismatch sample that signoff draws for seed."""
    cell = Path(extracted) / f"{loss.TOP}.spice"
    if not cell.is_file():
        raise YieldError(f"{cell}: no extracted netlist of the top cell")
    text = ngspice.compose(bench, [cell], corner, vdd, limits=limits, seed=seed)
    return loss.flat_probes(loss.inlined(text, loss.bench_includes(bench)))


def simulate(text, folder):
    """Runs one deck and returns the path of its record."""
    path = Path(folder) / RECORD

    # ngspice can end cleanly with no waveform written, and a record of an earlier run must not stand in
    path.unlink(missing_ok=True)

    ngspice.run(text, folder)
    return path


def attempt(seed, text, folder, rule, f_rf, f_lo, run=None):
    """One sample; a run that fails or a record that is missing, garbled or unsettled makes a failing sample."""
    run = run or simulate
    try:
        path = run(text, folder)
        figures = measure.conversion(measure.read_waves(path), f_rf, f_lo, path)
    except (ngspice.SimulationError, measure.MeasureError, OSError) as error:
        return Sample(seed, reason=plain(error, Path(folder).parent) or type(error).__name__)
    return judge(seed, figures, rule)


def samples(extracted, folder=FOLDER / "runs", count=SAMPLES, jobs=None, run=None, bench=BENCH, limits=LIMITS):
    """A Sample for each seed from 1 to count, in seed order; run(deck, folder) stands in for simulate."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise YieldError(f"the sample count is a whole number of one or more, found {count!r}")
    values = bench_conditions(limits)
    judged = rule(limits)
    seeds = range(1, count + 1)
    decks = {seed: deck(seed, extracted, bench, limits=limits) for seed in seeds}

    # Runs are joined by seed, so the result does not depend on the order they finish in
    with ThreadPoolExecutor(max_workers=tables.workers(jobs)) as pool:
        futures = {seed: pool.submit(attempt, seed, decks[seed], Path(folder) / sample_name(seed), judged,
                                     float(values["f_rf"]), float(values["f_lo"]), run)
                   for seed in seeds}
        return [futures[seed].result() for seed in seeds]


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

def lower_bound(passed, count, confidence=CONFIDENCE):
    """One-sided Clopper-Pearson lower bound of the yield.

    It is the yield p at which passed or more passing samples out of count
    are seen with a probability of 1 - confidence.
    """
    for name, value in (("passed", passed), ("count", count)):
        if isinstance(value, bool) or not isinstance(value, int):
            raise YieldError(f"{name} is a whole number, found {value!r}")
    if count < 1 or not 0 <= passed <= count:
        raise YieldError(f"{passed} passing of {count} samples is no sample count")
    if not 0 < confidence < 1:
        raise YieldError(f"confidence {confidence!r} lies outside 0 to 1")
    if passed == 0:
        return 0.0
    return float(beta.ppf(1 - confidence, passed, count - passed + 1))


def passing(found):
    return sum(1 for sample in found if sample.passed)


def failing(found):
    return sorted((sample for sample in found if not sample.passed), key=lambda sample: sample.seed)


def worst_gain(found):
    """The measured sample of least gain, the lower seed on a tie, or None when none was measured."""
    measured = [sample for sample in found if sample.measured]
    return min(measured, key=lambda sample: (sample.gain_db, sample.seed), default=None)


def worst_offset(found):
    """The measured sample of largest offset, the lower seed on a tie, or None when none was measured."""
    measured = [sample for sample in found if sample.measured]
    return min(measured, key=lambda sample: (-sample.offset_mv, sample.seed), default=None)


# ------------------------------------------------------------------------------
# Agreement with signoff's samples
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Comparison:
    seed: int
    gain_db: float
    offset_mv: float
    signoff_gain_db: float
    signoff_offset_mv: float

    @property
    def gain_difference_db(self):
        return self.gain_db - self.signoff_gain_db

    @property
    def offset_difference_mv(self):
        return self.offset_mv - self.signoff_offset_mv

    @property
    def agrees(self):
        return (abs(self.gain_difference_db) <= GAIN_TOLERANCE_DB and
                abs(self.offset_difference_mv) <= OFFSET_TOLERANCE_MV)


@dataclass
class Agreement:
    folder: str
    comparisons: list = field(default_factory=list)
    problems: list = field(default_factory=list)

    @property
    def agrees(self):
        return bool(self.comparisons) and not self.problems and all(item.agrees for item in self.comparisons)

    def largest_gain(self):
        return max(self.comparisons, key=lambda item: (abs(item.gain_difference_db), -item.seed), default=None)

    def largest_offset(self):
        return max(self.comparisons, key=lambda item: (abs(item.offset_difference_mv), -item.seed), default=None)


def signoff_figures(path):
    """gain_db and offset_mv of one post.log of signoff's mc bench; every line must read name = number."""
    try:
        values = measure.read_figures(path)
    except measure.MeasureError as error:
        raise YieldError(str(error)) from None
    missing = [name for name in ("gain_db", "offset_mv") if name not in values]
    if missing:
        raise YieldError(f"{path}: no {' and no '.join(missing)}")
    return values


def compare(found, folder):
    """Each sample of the run that signoff's mc bench ran in folder, held against its post.log."""
    agreement = Agreement(str(folder))
    mc = Path(folder) / MC
    if not Path(folder).is_dir():
        agreement.problems.append(f"{folder}: no such folder")
        return agreement
    if not mc.is_dir():
        agreement.problems.append(f"{mc}: no such folder, so {folder} holds no sample of the mc bench")
        return agreement

    for sample in found:
        run = mc / sample_name(sample.seed)
        if not run.is_dir():
            continue
        try:
            reference = signoff_figures(run / POST)
        except YieldError as error:
            agreement.problems.append(str(error))
            continue
        if not sample.measured:
            agreement.problems.append(f"seed {sample.seed}: no figures in this run to hold against {run / POST}")
            continue
        agreement.comparisons.append(Comparison(sample.seed, sample.gain_db, sample.offset_mv,
                                                reference["gain_db"], reference["offset_mv"]))

    if not agreement.comparisons and not agreement.problems:
        agreement.problems.append(f"{mc} holds no sample of the seeds of this run")
    return agreement


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

def percent(value):
    return f"{value * 100:.2f}%"


def figure_at(sample, name, unit):
    if sample is None:
        return "none measured"
    return f"{getattr(sample, name):.3f} {unit}, seed {sample.seed}"


def difference(value):
    return f"{value:+.1e}"


def agreement_lines(agreement):
    if agreement is None:
        return ["agreement        not checked, no signoff run given"]
    lines = [f"agreement        {len(agreement.comparisons)} samples of {agreement.folder}, "
             f"{'within' if agreement.agrees else 'NOT within'} {GAIN_TOLERANCE_DB:g} dB and "
             f"{OFFSET_TOLERANCE_MV:g} mV"]
    gain, offset = agreement.largest_gain(), agreement.largest_offset()
    if gain is not None:
        lines.append(f"  largest gain difference    {difference(gain.gain_difference_db)} dB, seed {gain.seed}")
        lines.append(f"  largest offset difference  {difference(offset.offset_difference_mv)} mV, seed {offset.seed}")
    lines += [f"  disagrees: seed {item.seed}, {difference(item.gain_difference_db)} dB, "
              f"{difference(item.offset_difference_mv)} mV" for item in agreement.comparisons if not item.agrees]
    lines += [f"  problem: {problem}" for problem in agreement.problems]
    return lines


def summary(found, agreement=None):
    """The lines that the command prints."""
    count, passed = len(found), passing(found)
    lines = [
        f"samples          {count}",
        f"passing          {passed}",
        f"yield            {percent(passed / count)}",
        f"lower bound      {percent(lower_bound(passed, count))} (95% one-sided Clopper-Pearson)",
        f"worst gain       {figure_at(worst_gain(found), 'gain_db', 'dB')}",
        f"worst offset     {figure_at(worst_offset(found), 'offset_mv', 'mV')}",
    ]
    bad = failing(found)
    lines.append(f"failing samples  {len(bad) or 'none'}")
    lines += [f"  seed {sample.seed}: {sample.reason}" for sample in bad]
    return lines + agreement_lines(agreement)


# ------------------------------------------------------------------------------
# Record, report and histogram
# ------------------------------------------------------------------------------

def _rounded(value):
    return "" if value is None else f"{value:.3f}"


def table(found, command, commit):
    buffer = io.StringIO()
    buffer.write(f"# generated by {command} (make yield) at commit {commit}\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(["seed", "gain_db", "offset_mv", "pass", "status", "reason"])
    for sample in found:
        writer.writerow([sample.seed, _rounded(sample.gain_db), _rounded(sample.offset_mv), int(sample.passed),
                         "measured" if sample.measured else "failed", sample.reason])
    return buffer.getvalue()


def _cell(text):
    return str(text).replace("|", "\\|")


def _failing_section(found):
    bad = failing(found)
    if not bad:
        return ["Every sample passed."]
    lines = ["The samples that failed are listed by seed in the following table. A sample without figures is one "
             "whose run failed or whose record could not be measured.", "",
             "| Seed | Gain (dB) | Offset (mV) | Reason |", "|---|---|---|---|"]
    lines += [f"| {sample.seed} | {_rounded(sample.gain_db) or 'none'} | {_rounded(sample.offset_mv) or 'none'} | "
              f"{_cell(sample.reason)} |" for sample in bad]
    return lines


def _agreement_section(agreement):
    if agreement is None:
        return ["No sign-off run was given, so no sample was held against signoff's mc bench."]
    lines = [f"Each sample of this run that signoff's mc bench also ran in {agreement.folder} is held against the "
             f"{POST} of that run. The two agree when the gain differs by no more than {GAIN_TOLERANCE_DB:g} dB and "
             f"the offset by no more than {OFFSET_TOLERANCE_MV:g} mV. The comparison is summarised in the following "
             f"table, with each difference taken as this run less signoff's.", "",
             "| Samples compared | Largest gain difference (dB) | Largest offset difference (mV) | Agrees |",
             "|---|---|---|---|"]
    gain, offset = agreement.largest_gain(), agreement.largest_offset()
    gain_text = "none" if gain is None else f"{difference(gain.gain_difference_db)} (seed {gain.seed})"
    offset_text = "none" if offset is None else f"{difference(offset.offset_difference_mv)} (seed {offset.seed})"
    lines.append(f"| {len(agreement.comparisons)} | {gain_text} | {offset_text} | "
                 f"{'yes' if agreement.agrees else 'no'} |")
    disagreeing = [item for item in agreement.comparisons if not item.agrees]
    if disagreeing:
        lines += ["", "The samples that disagree are " +
                  ", ".join(f"seed {item.seed} ({difference(item.gain_difference_db)} dB, "
                            f"{difference(item.offset_difference_mv)} mV)" for item in disagreeing) + "."]
    if agreement.problems:
        lines += ["", "The comparison could not be completed:", ""]
        lines += [f"- {_cell(problem)}" for problem in agreement.problems]
    return lines


def report(found, agreement, command, commit, wall_s, jobs, rule):
    count, passed = len(found), passing(found)
    gain, offset = worst_gain(found), worst_offset(found)
    lines = [
        "# Yield of the extracted mixer under mismatch",
        "",
        f"Generated by `{command}` (make yield) at commit {commit}; edit the layout or the design, not this file.",
        "",
        f"The gain bench benches/gain.sp is run on the flat RC extraction of the top cell by `signoff extract` at "
        f"{CORNER} and {VDD:g} V, one ngspice run for each mismatch seed from 1 to {count}. Seed N draws the same "
        f"sample as sample N of signoff's mc bench, whose first 40 samples make the row {ROW}. A sample passes when "
        f"its gain at the pins is at least {rule.gain_min_db:g} dB and its IF offset is at most "
        f"{rule.offset_max_mv:g} mV ({GAIN_LIMIT} and {OFFSET_LIMIT} of the limits file). A sample whose run "
        f"failed, or whose record is missing, garbled or not settled, is counted as a failing sample.",
        "",
        "## 1 Yield",
        "",
        "The results of the run are listed in the following table. The lower bound is the one-sided 95% "
        "Clopper-Pearson bound, the yield at which the observed count or more would pass with a probability "
        "of 5%.",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| Samples | {count} |",
        f"| Passing | {passed} |",
        f"| Yield | {percent(passed / count)} |",
        f"| Lower bound of the yield, 95% one-sided Clopper-Pearson | {percent(lower_bound(passed, count))} |",
        f"| Worst gain | {_cell(figure_at(gain, 'gain_db', 'dB'))} |",
        f"| Worst offset | {_cell(figure_at(offset, 'offset_mv', 'mV'))} |",
        f"| Wall time | {wall_s:.0f} s with {jobs} parallel runs |",
        "",
        "## 2 Failing samples",
        "",
        *_failing_section(found),
        "",
        "## 3 Agreement with signoff's samples",
        "",
        *_agreement_section(agreement),
        "",
        "## 4 Record and histograms",
        "",
        f"Every seed is listed with its figures in {NAME}.csv, and {NAME}.png holds the histograms of gain and "
        f"offset over the measured samples with both limits marked.",
    ]
    return "\n".join(lines) + "\n"


def plot(found, command, commit, rule):
    """The PNG of the histograms as bytes."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    from matplotlib.ticker import MaxNLocator

    measured = [sample for sample in found if sample.measured]
    unmeasured = len(found) - len(measured)
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(9, 4.2), dpi=100)
    panels = (
        (left, [sample.gain_db for sample in measured], rule.gain_min_db, "gain at the pins (dB)",
         f"minimum {rule.gain_min_db:g} dB", "tab:blue"),
        (right, [sample.offset_mv for sample in measured], rule.offset_max_mv, "IF offset (mV)",
         f"maximum {rule.offset_max_mv:g} mV", "tab:green"),
    )
    for axes, values, limit, label, limit_label, colour in panels:
        values = [round(value, 3) for value in values]

        # The bins span the limit too, so that the margin to it reads off the axis
        low, high = min(values + [limit]), max(values + [limit])
        if values:
            axes.hist(values, bins=[low + (high - low) * index / BINS for index in range(BINS + 1)], color=colour,
                      alpha=0.8)
        axes.axvline(limit, color="tab:red", linewidth=1.2, label=limit_label)
        axes.set_xlabel(label)
        axes.set_ylabel("samples")
        axes.yaxis.set_major_locator(MaxNLocator(integer=True))
        axes.legend(fontsize=8, frameon=False)
    title = f"{CORNER}, {VDD:g} V, {passing(found)} of {len(found)} samples pass"
    if unmeasured:
        title += f", {unmeasured} without figures"
    figure.suptitle(title, fontsize=10)
    figure.text(0.01, 0.01, f"generated by {command} at commit {commit}", fontsize=7, color="gray")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", metadata={"Software": command, "Title": "Yield of the extracted mixer"})
    pyplot.close(figure)
    return buffer.getvalue()


def write(found, agreement, command, commit, wall_s, jobs, rule, out=OUTPUT):
    """Writes the record, the report and the histograms into out."""
    contents = {
        f"{NAME}.csv": table(found, command, commit),
        f"{NAME}.md":  report(found, agreement, command, commit, wall_s, jobs, rule),
        f"{NAME}.png": plot(found, command, commit, rule),
    }
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name, data in contents.items():
        write_atomic(out / name, data)
    return [out / name for name in contents]
