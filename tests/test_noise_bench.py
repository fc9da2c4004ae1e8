# ==============================================================================
# test_noise_bench.py    Noise bench against coupling and a hand estimate
# ==============================================================================

import math
import re
from pathlib import Path

from alymixsizer import ngspice

ROOT  = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "noise.sp"
CELLS = [ROOT / "cells" / f"{cell}.spice" for cell in ("mixer_gm", "mixer_switch", "mixer_load", "mixer")]

BOLTZMANN = 1.380649e-23


def _noise(tmp_path, corner, vdd, **params):
    deck = ngspice.compose(BENCH, CELLS, corner, vdd, params=params, limits=ROOT / "signoff" / "mixer.limits.toml")
    return ngspice.run(deck, tmp_path / f"{corner}_{vdd}_{len(params)}", expect=["vn_in_nv"])["vn_in_nv"]


# ------------------------------------------------------------------------------
# Bench coupling
# ------------------------------------------------------------------------------

def test_coupling_times_ten_moves_reading_under_0p1_db(tmp_path):
    plain  = _noise(tmp_path, "ss", 1.08)
    scaled = _noise(tmp_path, "ss", 1.08, ccoup="10n")
    assert plain > 0 and scaled > 0
    assert abs(20 * math.log10(plain / scaled)) < 0.1


# ------------------------------------------------------------------------------
# Hand estimate from the operating point
# ------------------------------------------------------------------------------

PROBE = """
* feedback resistor measured alone
vrf rf_top 0 1
xrf_probe rf_top 0 0 rppd w={rf_w} l={rf_l}

.control
set num_threads=1
op
let gm_n  = @n.xdut.xgm.xmna.nsg13_lv_nmos[gm]
let gm_p  = @n.xdut.xgm.xmpa.nsg13_lv_pmos[gm]
let rf_ohm = -1 / i(vrf)
print gm_n gm_p rf_ohm
noise v(xdut.gm_p, xdut.gm_n) vin lin 1 10meg 10meg 1
setplot noise1
print all
.endc
.end
"""


def _estimate_deck(rf_w, rf_l):
    text = BENCH.read_text()
    text = re.sub(r"^\.control.*?^\.end\s*$", "", text, flags=re.DOTALL | re.MULTILINE)
    return text + PROBE.replace("{rf_w}", rf_w).replace("{rf_l}", rf_l)


def test_noise_matches_hand_estimate_at_tt(tmp_path):
    sizes = re.search(r"^xrfa .* rppd w=(\S+) l=(\S+)", CELLS[0].read_text(), re.MULTILINE)
    bench = tmp_path / "estimate.sp"
    bench.write_text(_estimate_deck(sizes.group(1), sizes.group(2)))
    deck = ngspice.compose(bench, CELLS, "tt", 1.2, limits=ROOT / "signoff" / "mixer.limits.toml")
    run = tmp_path / "run"
    values = ngspice.run(deck, run, expect=["gm_n", "gm_p", "rf_ohm", "inoise_spectrum", "onoise_spectrum"])
    log = (run / "run.log").read_text()

    gm = values["gm_n"] + values["gm_p"]
    rf = values["rf_ohm"]
    gain = values["onoise_spectrum"] / values["inoise_spectrum"]
    four_kt = 4 * BOLTZMANN * 300.15

    # channel thermal noise with gamma = 1 and the feedback resistor, per inverter, input-referred
    loop = (gm - 1 / rf) ** 2
    thermal = four_kt * (gm + 1 / rf) / loop

    # flicker and induced gate noise as .noise reports them, output-referred densities
    reported = 0.0
    for name in ("flicker", "igig"):
        for device in ("xmna.nsg13_lv_nmos", "xmpa.nsg13_lv_pmos", "xmnb.nsg13_lv_nmos", "xmpb.nsg13_lv_pmos"):
            found = re.findall(rf"^onoise_n\.xdut\.xgm\.{re.escape(device)}_{name} = (\S+)$", log, re.MULTILINE)
            assert found, f"no {name} term for {device}"
            reported += max(float(value) for value in found) ** 2
    estimate = math.sqrt(2 * thermal + reported / gain**2) * 1e9
    simulated = values["inoise_spectrum"] * 1e9

    assert 1000 < rf < 5000
    print(f"estimate {estimate:.3f} nV, simulated {simulated:.3f} nV, gm {gm*1e3:.2f} mS, RF {rf:.0f} ohm")
    assert abs(estimate / simulated - 1) < 0.15, (estimate, simulated)
