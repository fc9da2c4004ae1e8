# ==============================================================================
# measure.py    Figures of the mixer benches from their waveforms
# ==============================================================================

import bisect
import cmath
import math
import os
import re
import sys
from pathlib import Path

from .limits import LIMITS, LimitsError, conditions

SETTLE_LIMIT_V    = 1e-3
ISOLATION_PERIODS = 97
P1DB_STEP_DB      = 0.25
COMPRESSION_DB    = 1.0
LEVEL_FILE        = re.compile(r"level(0|[1-9]\d*)\.txt")
POST_FIGURE       = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class MeasureError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def read_waves(path):
    """Reads a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None
    if not lines:
        raise MeasureError(f"{path}: empty")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: line 1: expected a header that starts with time")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: line 1: a column name repeats")

    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}: line {number}: a value is not finite")
        for column, value in zip(columns, values):
            column.append(value)

    time = columns[0]
    if len(time) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not rise")
    return dict(zip(names, columns))


def read_figures(path):
    """The name = number lines that a post script printed; any other line fails."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None
    values = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        match = POST_FIGURE.match(line)
        if not match:
            raise MeasureError(f"{path}: line {number}: expected name = number, found {line.strip()!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}: line {number}: {match.group(2)!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: line {number}: {match.group(1)} is not finite")
        values[match.group(1)] = value
    return values


def column(waves, name, path="waveform"):
    if name not in waves:
        raise MeasureError(f"{path}: no column {name}")
    return waves[name]


def difference(waves, plus, minus, path="waveform"):
    return [a - b for a, b in zip(column(waves, plus, path), column(waves, minus, path))]


# ------------------------------------------------------------------------------
# Sums over a window
# ------------------------------------------------------------------------------

def _segment(t0, t1, x0, x1, omega):
    """Trapezoid of x exp(-j omega t) from (t0, x0) to (t1, x1)."""
    # The trapezoid of the product reads a tone at its own frequency without loss on
    # any grid. The exact integral of the straight line between samples reads it low
    # by sinc^2(f h), 0.77% at 2.43 GHz and a 20 ps step.
    return 0.5 * (t1 - t0) * (x0 * cmath.exp(-1j * omega * t0) + x1 * cmath.exp(-1j * omega * t1))


def _value(time, values, index, at):
    t0, t1 = time[index], time[index + 1]
    return values[index] + (values[index + 1] - values[index]) * (at - t0) / (t1 - t0)


def integral(time, values, start, stop, frequency=0.0):
    """Integral of values(t) exp(-j 2 pi f t) from start to stop by the trapezoid rule on the samples."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} s to {stop:.4g} s lies outside the record "
                           f"{time[0]:.4g} s to {time[-1]:.4g} s")
    omega = 2 * math.pi * frequency
    total = 0j
    first = max(bisect.bisect_right(time, start) - 1, 0)
    last = min(bisect.bisect_left(time, stop), len(time) - 1)
    for index in range(first, last):
        t0, t1 = time[index], time[index + 1]
        a, b = max(t0, start), min(t1, stop)
        total += _segment(a, b, _value(time, values, index, a), _value(time, values, index, b), omega)
    return total


def mean(time, values, start, stop):
    return integral(time, values, start, stop).real / (stop - start)


def amplitude(time, values, frequency, start, stop, remove_mean=False):
    """Peak amplitude of the tone at frequency over the window, by a single-frequency Fourier sum."""
    total = integral(time, values, start, stop, frequency)
    if remove_mean:
        level = mean(time, values, start, stop)
        total -= level * integral(time, [1.0] * len(time), start, stop, frequency)
    return 2 * abs(total) / (stop - start)


def drift(time, values, settle, later, period):
    """Change of the mean over one period ending at settle against the one ending later."""
    return abs(mean(time, values, settle - period, settle) -
               mean(time, values, settle + later - period, settle + later))


def node_drifts(waves, settle, later, period, path="waveform"):
    """Drift of every node voltage of a record, by name."""
    nodes = [name for name in waves if name.startswith("v(")]
    if not nodes:
        raise MeasureError(f"{path}: no node voltage to check the settling on")
    return {name: drift(waves["time"], waves[name], settle, later, period) for name in nodes}


def check_settled(waves, settle, later, period, path="waveform", limit=SETTLE_LIMIT_V):
    """Worst drift of every node voltage; raises when one has not settled."""
    worst = max(node_drifts(waves, settle, later, period, path).items(), key=lambda item: item[1])
    if worst[1] >= limit:
        raise MeasureError(f"{path}: {worst[0]} moved {worst[1] * 1e3:.3f} mV between the period ending at "
                           f"{settle * 1e9:.2f} ns and the one {later * 1e9:.2f} ns later, "
                           f"limit {limit * 1e3:g} mV; the bias has not settled")
    return worst


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def available_dbm(emf_peak, rs_half):
    """Available power of a differential source whose EMF has this differential peak."""
    watts = emf_peak**2 / (8 * 2 * rs_half)
    return 10 * math.log10(watts / 1e-3)


def conversion(waves, f_rf, f_lo, path="waveform"):
    """Gain, source power and supply current over the last IF period of one transient."""
    f_if = abs(f_rf - f_lo)
    time = waves["time"]
    stop = time[-1]
    start = stop - 1 / f_if
    check_settled(waves, start, 1 / f_if, 1 / f_lo, path)

    out = amplitude(time, difference(waves, "v(if_p)", "v(if_n)", path), f_if, start, stop)
    pins = amplitude(time, difference(waves, "v(rf_p)", "v(rf_n)", path), f_rf, start, stop)
    emf = amplitude(time, difference(waves, "v(emf_p)", "v(emf_n)", path), f_rf, start, stop)
    if out <= 0 or pins <= 0 or emf <= 0:
        raise MeasureError(f"{path}: no tone at the IF output or the RF input")
    return {
        "vcg_db":    20 * math.log10(out / pins),
        "source_db": 20 * math.log10(out / emf),
        "emf_v":     emf,
        "idd_ma":    -mean(time, column(waves, "i(vdd)", path), start, stop) * 1e3,
        "offset_mv": abs(mean(time, difference(waves, "v(if_p)", "v(if_n)", path), start, stop)) * 1e3,
    }


def isolation(waves, f_lo, lo_vpk, path="waveform"):
    time = waves["time"]
    stop = time[-1]
    window = ISOLATION_PERIODS / f_lo
    start = stop - window
    check_settled(waves, start, window, 1 / f_lo, path)
    leak = max(amplitude(time, column(waves, node, path), f_lo, start, stop, remove_mean=True)
               for node in ("v(rf_p)", "v(rf_n)"))
    if leak <= 0:
        raise MeasureError(f"{path}: no LO tone found on rf_p or rf_n")
    return 20 * math.log10(lo_vpk / leak)


def mc_pass(gain_db, offset_mv, gain_min_db, offset_max_mv):
    return 1 if gain_db >= gain_min_db and offset_mv <= offset_max_mv else 0


def p1db(reference_db, levels):
    """Input P1dB from (available dBm, gain dB) levels against the small-signal gain.

    The first level whose gain lies 1 dB or more below the reference closes the
    bracket; the crossing is interpolated on a straight line in dB and rounded
    down to the 0.25 dB step.
    """
    if len(levels) < 2:
        raise MeasureError("P1dB needs at least two drive levels")
    levels = sorted(levels)
    if any(b[0] - a[0] <= 0 for a, b in zip(levels, levels[1:])):
        raise MeasureError("two drive levels have the same power")
    compression = [(power, reference_db - gain) for power, gain in levels]
    expansion = max(0.0, -min(drop for _, drop in compression))

    for index, (power, drop) in enumerate(compression):
        if drop >= COMPRESSION_DB:
            break
    else:
        raise MeasureError(f"the gain never falls {COMPRESSION_DB:g} dB below its small-signal value on the grid, "
                           f"which ends at {levels[-1][0]:.2f} dBm "
                           f"({compression[-1][1]:.3f} dB of compression there)")
    if index == 0:
        raise MeasureError(f"the gain is already {drop:.3f} dB below its small-signal value at the lowest level, "
                           f"{power:.2f} dBm, so the P1dB lies below the grid")

    low_power, low_drop = compression[index - 1]
    crossing = low_power + (COMPRESSION_DB - low_drop) / (drop - low_drop) * (power - low_power)
    return math.floor(crossing / P1DB_STEP_DB + 1e-9) * P1DB_STEP_DB, expansion


# ------------------------------------------------------------------------------
# Post scripts of the benches
# ------------------------------------------------------------------------------

def _parameter(name):
    key = f"SIGNOFF_{name.upper()}"
    if key not in os.environ:
        raise MeasureError(f"{key} is not set; run under signoff or set it")
    try:
        return float(os.environ[key])
    except ValueError:
        raise MeasureError(f"{key}={os.environ[key]!r} is not a number") from None


def _run_folder():
    if "SIGNOFF_DIR" not in os.environ:
        raise MeasureError("SIGNOFF_DIR is not set; run under signoff or set it")
    return Path(os.environ["SIGNOFF_DIR"])


def _tran_conversion():
    path = _run_folder() / "tran.txt"
    return conversion(read_waves(path), _parameter("f_rf"), _parameter("f_lo"), path)


def post_gain():
    result = _tran_conversion()
    return {"vcg_db": result["vcg_db"], "idd_ma": result["idd_ma"]}


def post_mc():
    result = _tran_conversion()
    passed = mc_pass(result["vcg_db"], result["offset_mv"],
                     _parameter("mc_gain_min_db"), _parameter("mc_offset_max_mv"))
    return {"gain_db": result["vcg_db"], "offset_mv": result["offset_mv"], "pass": passed}


def post_isolation():
    path = _run_folder() / "tran.txt"
    return {"lo_rf_db": isolation(read_waves(path), _parameter("f_lo"), _parameter("lo_vpk"), path)}


def post_p1db():
    folder = _run_folder()
    paths = {int(match.group(1)): path for path in folder.glob("level*.txt")
             if (match := LEVEL_FILE.fullmatch(path.name))}
    if sorted(paths) != list(range(len(paths))) or len(paths) < 3:
        raise MeasureError(f"{folder}: expected level0.txt (the reference) and at least two more levels "
                           f"numbered without a gap, found {', '.join(path.name for path in paths.values()) or 'none'}")
    paths = [paths[index] for index in range(len(paths))]
    f_rf, f_lo, rs_half = _parameter("f_rf"), _parameter("f_lo"), _parameter("rs_half")
    results = [conversion(read_waves(path), f_rf, f_lo, path) for path in paths]
    reference = results[0]["source_db"]
    levels = [(available_dbm(result["emf_v"], rs_half), result["source_db"]) for result in results[1:]]
    found, expansion = p1db(reference, levels)
    return {"pin_1db_dbm": found, "expansion_db": expansion}


POSTS = {"gain": post_gain, "mc": post_mc, "isolation": post_isolation, "p1db": post_p1db}


# ------------------------------------------------------------------------------
# Settling study
# ------------------------------------------------------------------------------

SETTLE_CANDIDATES_NS = (10, 15, 20, 25)


def settling_study(paths, later, period, candidates_ns=SETTLE_CANDIDATES_NS):
    """Worst drift over every record for each candidate settling time, with where it was seen."""
    if not paths:
        raise MeasureError("no waveform records to study")
    worst = {candidate: (0.0, "", "") for candidate in candidates_ns}
    for path in paths:
        waves = read_waves(path)
        time = waves["time"]
        for candidate in candidates_ns:
            settle = candidate * 1e-9
            if settle + later > time[-1] + 1e-15:
                raise MeasureError(f"{path}: the record ends at {time[-1] * 1e9:.2f} ns, "
                                   f"before {candidate} ns plus {later * 1e9:.2f} ns")
            for name, change in node_drifts(waves, settle, later, period, path).items():
                if change > worst[candidate][0]:
                    worst[candidate] = (change, str(path), name)
    return worst


def _typical_conditions(limits):
    try:
        params = conditions("tt", limits)
        return float(params["f_rf"]), float(params["f_lo"])
    except LimitsError as error:
        raise MeasureError(str(error)) from None
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"{limits}: no f_rf and f_lo at the corner tt ({error!r})") from None


def study_main(argv, limits=LIMITS):
    if len(argv) < 2 or argv[0] not in ("if", "isolation"):
        print("usage: python3 -m alymixsizer.measure settle {if,isolation} FOLDER...", file=sys.stderr)
        return 2
    paths = sorted(path for folder in argv[1:] for path in Path(folder).rglob("*.txt"))
    try:
        f_rf, f_lo = _typical_conditions(limits)
        later = 1 / abs(f_rf - f_lo) if argv[0] == "if" else ISOLATION_PERIODS / f_lo
        worst = settling_study(paths, later, 1 / f_lo)
    except MeasureError as error:
        print(f"measure settle: {error}", file=sys.stderr)
        return 1
    print(f"{len(paths)} records, drift over {later * 1e9:.2f} ns")
    for candidate, (change, path, node) in worst.items():
        print(f"settle {candidate:3d} ns: worst {change * 1e3:.3f} mV, {node} in {path}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "settle":
        return study_main(argv[1:])
    if len(argv) != 1 or argv[0] not in POSTS:
        print(f"usage: python3 -m alymixsizer.measure {{{','.join(POSTS)}}}", file=sys.stderr)
        return 2
    try:
        values = POSTS[argv[0]]()
    except MeasureError as error:
        print(f"measure {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
