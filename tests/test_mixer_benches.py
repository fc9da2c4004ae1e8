# ==============================================================================
# test_mixer_benches.py    Mixer bench sums against hand cases and AC
# ==============================================================================

import math
import re
from pathlib import Path

import pytest

import isolation_ac
from alymixsizer import measure, ngspice

ROOT   = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "mixer.limits.toml"
CELLS  = sorted((ROOT / "cells").glob("*.spice"))

CONDITIONS = ngspice.conditions("tt", LIMITS)
F_RF       = CONDITIONS["f_rf"]
F_LO       = CONDITIONS["f_lo"]
F_IF       = abs(F_RF - F_LO)
LO_VPK     = CONDITIONS["lo_vpk"]

LEAK_CAP = "20f"


def _control(bench, nodes):
    text = (ROOT / "benches" / bench).read_text()
    block = re.search(r"^\.control\s*$.*?^\.endc\s*$", text, re.DOTALL | re.MULTILINE).group(0)
    block, count = re.subn(r"^wrdata tran\.txt .*$", "wrdata tran.txt " + " ".join(nodes), block, flags=re.MULTILINE)
    assert count == 1, f"{bench}: expected one wrdata tran.txt line"
    return block


def _hand_run(tmp_path, folder_name, title, netlist, bench, nodes):
    deck = f"* {title}\n\n{netlist.strip()}\n\n{_control(bench, nodes)}\n.end\n"
    folder = tmp_path / folder_name
    ngspice.run(deck, folder)
    waves = measure.read_waves(folder / "tran.txt")
    assert [column for column in waves if column != "time"] == nodes
    return waves


# ------------------------------------------------------------------------------
# Fourier sum on ideal tones
# ------------------------------------------------------------------------------

TONES = f"""
* LO and IF tones on 0.6 V
vlo  lo  0  dc 0.6 sin(0.6 0.2 {F_LO:.6g})
vif  sum lo dc 0   sin(0 0.05 {F_IF:.6g})
rsum sum 0  1k

* LO leak on 0.6 V
vleak leak 0 dc 0.6 sin(0.6 3m {F_LO:.6g})
rleak leak 0 1k
"""


def test_amplitude_reads_each_tone_over_one_if_period(tmp_path):
    waves = _hand_run(tmp_path, "tones", "two tones on a level", TONES, "gain.sp", ["v(sum)"])
    time, values = waves["time"], waves["v(sum)"]
    stop = time[-1]
    start = stop - 1 / F_IF

    at_lo = measure.amplitude(time, values, F_LO, start, stop)
    at_if = measure.amplitude(time, values, F_IF, start, stop)
    at_rf = measure.amplitude(time, values, F_RF, start, stop)
    print(f"\nover one IF period: {at_lo:.6f} V at the LO, {at_if:.6f} V at the IF, {at_rf * 1e6:.2f} uV at the RF")

    assert at_lo == pytest.approx(0.2, rel=0.005)
    assert at_if == pytest.approx(0.05, rel=0.005)
    assert at_rf < 1e-4
    assert measure.mean(time, values, start, stop) == pytest.approx(0.6, rel=0.005)


def test_amplitude_without_mean_over_97_lo_periods(tmp_path):
    waves = _hand_run(tmp_path, "level", "tones on a level", TONES, "isolation.sp", ["v(sum)", "v(leak)"])
    time = waves["time"]
    stop = time[-1]
    start = stop - measure.ISOLATION_PERIODS / F_LO

    at_lo = measure.amplitude(time, waves["v(sum)"], F_LO, start, stop, remove_mean=True)
    leak = measure.amplitude(time, waves["v(leak)"], F_LO, start, stop, remove_mean=True)
    print(f"\nover 97 LO periods: {at_lo:.6f} V beside the IF tone, {leak * 1e3:.5f} mV on 0.6 V")

    assert at_lo == pytest.approx(0.2, rel=0.005)
    assert leak == pytest.approx(3e-3, rel=0.005)


# ------------------------------------------------------------------------------
# Isolation against an AC analysis
# ------------------------------------------------------------------------------

def _with_leak(text):
    # The matched mixer cancels the LO at the RF pins, which leaves the capacitor as the leak.
    text, count = re.subn(r"^\.control\s*$", f"cleak lo_p rf_p {LEAK_CAP}\n\n.control", text, count=1, flags=re.MULTILINE)
    assert count == 1
    return text


def test_isolation_matches_ac_within_3_db(tmp_path):
    text = _with_leak((ROOT / "benches" / "isolation.sp").read_text())

    bench = tmp_path / "isolation_leak.sp"
    bench.write_text(text)
    deck = ngspice.compose(bench, CELLS, "tt", 1.2, limits=LIMITS)
    folder = tmp_path / "tran"
    ngspice.run(deck, folder)
    path = folder / "tran.txt"
    transient = measure.isolation(measure.read_waves(path), F_LO, LO_VPK, path)

    bench = tmp_path / "isolation_ac.sp"
    bench.write_text(isolation_ac.as_ac(text, F_LO))
    deck = ngspice.compose(bench, CELLS, "tt", 1.2, limits=LIMITS)
    values = ngspice.run(deck, tmp_path / "ac", expect=isolation_ac.LEAKS)
    ac = isolation_ac.isolation_db(values, LO_VPK)

    print(f"\nLO-to-RF isolation with {LEAK_CAP}F lo_p to rf_p: transient {transient:.2f} dB, AC {ac:.2f} dB")
    assert abs(transient - ac) < 3, (transient, ac)


# ------------------------------------------------------------------------------
# Settling check
# ------------------------------------------------------------------------------

DRIFT_TAU = 20e-9

DRIFTING = f"""
* RC charge under three tones
vstep step  0     pwl(0 0 10p 1)
rrc   step  drift 1k
crc   drift 0     20p
vlo   lo    drift sin(0 0.2 {F_LO:.6g})
vrf   rf    lo    sin(0 0.1 {F_RF:.6g})
vif   sum   rf    sin(0 0.05 {F_IF:.6g})
rsum  sum   0     1meg
"""

STEADY = f"""
vlo  lo  0  dc 0.6 sin(0.6 0.2 {F_LO:.6g})
vrf  rf  lo sin(0 0.1 {F_RF:.6g})
vif  sum rf sin(0 0.05 {F_IF:.6g})
rsum sum 0  1k
"""


def _mean_of_charge(end, period):
    return 1 - DRIFT_TAU / period * (math.exp(-(end - period) / DRIFT_TAU) - math.exp(-end / DRIFT_TAU))


def test_exponential_drift_fails_settling(tmp_path):
    waves = _hand_run(tmp_path, "drift", "RC charge under three tones", DRIFTING, "gain.sp", ["v(drift)", "v(sum)"])
    time = waves["time"]
    settle = time[-1] - 1 / F_IF
    period = 1 / F_LO

    expected = _mean_of_charge(settle + 1 / F_IF, period) - _mean_of_charge(settle, period)
    found = measure.drift(time, waves["v(sum)"], settle, 1 / F_IF, period)
    print(f"\ndrift after {settle * 1e9:.1f} ns: {found * 1e3:.3f} mV, RC charge {expected * 1e3:.3f} mV")
    assert expected > 10 * measure.SETTLE_LIMIT_V
    assert found == pytest.approx(expected, rel=0.01)

    with pytest.raises(measure.MeasureError, match="has not settled"):
        measure.check_settled(waves, settle, 1 / F_IF, period, "drift")
    with pytest.raises(measure.MeasureError, match="has not settled"):
        measure.conversion({"time": time, "v(sum)": waves["v(sum)"]}, F_RF, F_LO, "drift")


def test_steady_tones_pass_settling(tmp_path):
    waves = _hand_run(tmp_path, "steady", "three steady tones", STEADY, "gain.sp", ["v(sum)"])
    time = waves["time"]
    settle = time[-1] - 1 / F_IF

    name, worst = measure.check_settled(waves, settle, 1 / F_IF, 1 / F_LO, "steady")
    print(f"\nsteady tones moved {worst * 1e6:.2f} uV on {name}")
    assert worst < 0.1 * measure.SETTLE_LIMIT_V
