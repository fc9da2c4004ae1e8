# ==============================================================================
# report.py    Sizing report of the folded mixer
# ==============================================================================

import math

from . import passives
from .judgement import GUIDES, point_name
from .operating import BOLTZMANN, KELVIN, finger
from .search import best, first_feasible, holds

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

UNITS = {
    "idd_a":        ("mA", 1e3, 3),
    "noise_v":      ("nV/rtHz", 1e9, 3),
    "gate_noise_v": ("nV/rtHz", 1e9, 3),
    "gain_db":      ("dB", 1.0, 2),
    "ft_hz":        ("GHz", 1e-9, 2),
    "switch_ratio": ("", 1.0, 3),
    "swing_ratio":  ("", 1.0, 3),
    "gm_fingers":   ("", 1.0, 0),
}


def _figure(figure, value):
    unit, scale, digits = UNITS[figure]
    return f"{value * scale:.{digits}f}" + (f" {unit}" if unit else "")


def _verdict_rows(verdicts):
    rows = ["| Figure | Limit | Worst | Corner point | Margin |", "|---|---|---|---|---|"]
    for verdict in verdicts:
        sense = "at most" if verdict["sense"] == "max" else "at least"
        rows.append(f"| {verdict['name']} | {sense} {_figure(verdict['figure'], verdict['limit'])} "
                    f"| {_figure(verdict['figure'], verdict['value'])} | {verdict['corner']} "
                    f"| {verdict['margin'] * 100:+.1f}% |")
    return rows


def _ohms(value):
    return f"{value / 1e3:.3g} kohm" if value >= 1e3 else f"{value:.3g} ohm"


def _parts(data):
    gm_cell, switch, mixer = data["gm"], data["switch"]["nmos"], data["mixer"]

    def mos(sizes):
        return (f"{sizes['w_um']:g} um in {_plural(sizes['ng'], 'finger')} of {finger(sizes):g} um, "
                f"L {sizes['l_um']:g} um")

    def rppd(sizes, count=1):
        ohms = passives.rppd_ohms(**sizes) / count
        shape = f"w {sizes['w_um']:g} um, l {sizes['l_um']:g} um"
        return (f"two parallel segments of {shape}" if count == 2 else shape), _ohms(ohms)

    def cmim(sizes):
        return f"{sizes['w_um']:g} um by {sizes['l_um']:g} um", f"{passives.cmim_farads(**sizes) * 1e12:.3f} pF"

    rows = [
        ("Inverter NMOS, each", "sg13_lv_nmos", mos(gm_cell["nmos"]), ""),
        ("Inverter PMOS, each", "sg13_lv_pmos", mos(gm_cell["pmos"]), ""),
        ("RF, each", "rppd", *rppd(gm_cell["rf"])),
        ("Rdd", "rppd", *rppd(gm_cell["rdd"])),
        ("Cdec", "cap_cmim", *cmim(gm_cell["cdec"])),
        ("Switch, each of four", "sg13_lv_nmos", mos(switch), ""),
        ("RL, each", "rppd", *rppd(data["load"]["rl"], 2)),
        ("Cc, each", "cap_cmim", *cmim(mixer["cc"])),
        ("RB, each", "rppd", *rppd(mixer["rb"])),
        ("LO coupling, each", "cap_cmim", *cmim(mixer["clo"])),
        ("Gate bias resistor, each", "rppd", *rppd(mixer["rg"])),
        ("Replica resistor", "rppd", *rppd(mixer["rrep"])),
        ("Replica NMOS", "sg13_lv_nmos", mos(mixer["nrep"]), ""),
    ]
    lines = ["| Part | Device | Size | Value at tt |", "|---|---|---|---|"]
    lines += [f"| {part} | {device} | {size} | {value} |" for part, device, size, value in rows]
    return lines


def _gate_rows(data, spec, results):
    corner, vdd = spec["corners"]["noise"][0]
    lines = ["| Device | Fingers | Finger width | Gate resistance | Noise alone, differential |",
             "|---|---|---|---|---|"]
    temperature = spec["conditions"]["temperature_c"] + KELVIN
    for label, sizes in (("Inverter NMOS", data["gm"]["nmos"]), ("Inverter PMOS", data["gm"]["pmos"])):
        ohms = passives.gate_ohms(finger(sizes), sizes["l_um"], sizes["ng"], corner)
        alone = math.sqrt(2 * 4 * BOLTZMANN * temperature * ohms)
        lines.append(f"| {label} | {sizes['ng']} | {finger(sizes):g} um | {ohms:.2f} ohm "
                     f"| {alone * 1e9:.3f} nV/rtHz |")
    return lines


def _corner_rows(results):
    lines = ["| Corner point | Gain at the pins | Gain from the EMF | Supply current | Noise | Pair DC current "
             "| Arriving RF peak | Pair ratio | Drain room | Swing ratio | fT |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, here in results.items():
        lines.append(f"| {name} | {here['gain_db']:.2f} dB | {here['emf_gain_db']:.2f} dB "
                     f"| {here['idd_a'] * 1e3:.3f} mA "
                     f"| {here['noise_v'] * 1e9:.3f} nV/rtHz | {here['pair_a'] * 1e6:.1f} uA "
                     f"| {here['arriving_a'] * 1e6:.1f} uA | {here['switch_ratio']:.3f} "
                     f"| {here['headroom_v'] * 1e3:.0f} mV | {here['swing_ratio']:.3f} "
                     f"| {here['ft_hz'] * 1e-9:.2f} GHz |")
    return lines


def _allowances(spec):
    targets = spec["targets"]
    return (f"The gain limits hold the extraction allowances, {targets['allowance_db']:g} dB in the conversion "
            f"gain and {targets['allowance_1v0_db']:g} dB in the median gain at 1.0 V.")


def _source_rows(verdicts, results):
    lines = ["| Figure | Corner point | At the pins | From the EMF | Division |", "|---|---|---|---|---|"]
    for verdict in verdicts:
        if verdict["figure"] != "gain_db":
            continue
        here = results[verdict["corner"]]
        lines.append(f"| {verdict['name']} | {verdict['corner']} | {here['gain_db']:.2f} dB "
                     f"| {here['emf_gain_db']:.2f} dB | {here['emf_gain_db'] - here['gain_db']:+.2f} dB |")
    return lines


def _complex(value):
    sign = "+" if value.imag >= 0 else "-"
    return f"{value.real:.1f} {sign} j{abs(value.imag):.1f} ohm"


def _input_rows(spec, results):
    """Input impedance of each pin and across both pins, with the capacitance that the admittance gives."""
    omega = 2 * math.pi * spec["conditions"]["f_rf_hz"]
    lines = ["| Corner point | Port | Zin, R + jX | Magnitude | Input capacitance | fT |", "|---|---|---|---|---|---|"]
    for point in spec["corners"]["gain"]:
        name = point_name(*point)
        here = results[name]
        pin = complex(here["zin_re_ohm"], here["zin_im_ohm"])
        for port, impedance in (("each pin", pin), ("differential", 2 * pin)):
            capacitance = (1 / impedance).imag / omega
            lines.append(f"| {name} | {port} | {_complex(impedance)} | {abs(impedance):.1f} ohm "
                         f"| {capacitance * 1e12:.3f} pF | {here['ft_hz'] * 1e-9:.2f} GHz |")
    return lines


def _model_rows(model, simulated):
    lines = ["| Figure | Corner point | Tables and equations | Schematic simulation | Difference |",
             "|---|---|---|---|---|"]
    for verdict in model:
        name = verdict["corner"]
        value = simulated[name][verdict["figure"]] if name in simulated else None
        if value is None:
            continue
        figure = verdict["figure"]
        if figure == "gain_db":
            difference = f"{verdict['value'] - value:+.2f} dB"
        else:
            difference = f"{(verdict['value'] / value - 1) * 100:+.1f}%"
        lines.append(f"| {verdict['name']} | {name} | {_figure(figure, verdict['value'])} "
                     f"| {_figure(figure, value)} | {difference} |")
    return lines


def _model_margins(entry):
    lines = ["| Figure | Corner point | Tables and equations | Margin |", "|---|---|---|---|"]
    for verdict in entry.verdicts:
        lines.append(f"| {verdict['name']} | {verdict['corner']} | {_figure(verdict['figure'], verdict['value'])} "
                     f"| {verdict['margin'] * 100:+.1f}% |")
    return lines


def _plural(count, word):
    return f"{count} {word}" + ("" if count == 1 else "s")


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def _result(outcome):
    spec = outcome.spec
    search_spec = spec["search"]
    entry = outcome.chosen
    if outcome.fallback is None:
        return [f"Trial {entry.number} met every judgement on the tables and closed every judgement in the "
                "schematic verification.", ""]
    first = best(outcome.record)
    margin = search_spec["fallback_margin"]
    lines = [
        f"No trial of the search met every judgement on the tables. The best, trial {first.number}, missed by "
        f"{-first.objective * 100:.1f}% at worst, with the margins listed in the following table.",
        "",
    ] + _model_margins(first) + [
        "",
        f"A second search of {search_spec['trials']} trials then held a margin of {margin * 100:g}% on every "
        "judgement but the fT of the transconductor and raised the fT as far as it would go.",
    ]
    if entry is not None:
        lines[-1] += (f" Its trial {entry.number} is the design below, which closes every other judgement in "
                      "the schematic verification, and its fT judgement stays unmet.")
    return lines + [""]


def report(outcome, command):
    spec = outcome.spec
    search_spec = spec["search"]
    lines = [
        "# Sizing report of the folded mixer",
        "",
        f"Generated by `{command}` from the device tables and ngspice; edit the spec, not this file.",
        "",
        "## 1 Result",
        "",
    ]
    entry = outcome.chosen
    if entry is None:
        lines += [
            "No design closed its judgements in the schematic verification. The figures of each verified "
            "candidate follow.",
            "",
        ]
        for number, (candidate, results, verdicts) in enumerate(outcome.verified, start=1):
            lines += [f"### Candidate {number}, trial {candidate.number}", ""] + _verdict_rows(verdicts) + [""]
        return "\n".join(lines) + "\n"

    lines += _result(outcome)
    _, results, verdicts = next(item for item in outcome.verified if item[0] is entry)
    gate = next(verdict for verdict in verdicts if verdict["figure"] == "gate_noise_v")
    feasible = sum(1 for trial in outcome.record if trial.feasible)
    rejected = sum(1 for trial in outcome.record if trial.reason)
    first = first_feasible(outcome.record)
    lines += [
        "## 2 Design",
        "",
        f"The feed is {entry.data['gm']['feed']}, and RF comes from the RF study. The parts are listed in the "
        "following table.",
        "",
    ] + _parts(entry.data) + [
        "",
        "## 3 Verified figures",
        "",
        f"Each figure below is the worst over the {len(spec['corners']['verify'])} corner points of the "
        "schematic verification, the current over the supply of its row and the 1.0 V guard at its own point. "
        "The gain is the gain bench's transient at the RF pins, the current its mean supply current, the noise "
        "the noise bench, and the switch pair current the DC current in RB at the ngspice operating point. The "
        "arriving RF current, the fT and the gate-resistance noise come from the tables at that operating "
        "point. " + _allowances(spec),
        "",
    ] + _verdict_rows(verdicts) + [
        "",
        "The same transient gives the gain from the source EMF, which is lower than the gain at the pins by the "
        f"division of the EMF between the {spec['conditions']['source_ohm']:g} ohm source of each pin and the "
        "input. Both are listed at the worst corner point of each gain judgement in the following table.",
        "",
    ] + _source_rows(verdicts, results) + [
        "",
        "## 4 Figures at each corner point",
        "",
        "The simulated figures at every corner point are listed in the following table.",
        "",
    ] + _corner_rows(results) + [
        "",
        "The input impedance at f_rf comes from the tables at the ngspice operating point with the LO static, "
        "with the switch branch as the load of each inverter. The input capacitance is the imaginary part of the "
        "input admittance over 2 pi f_rf, so it includes the Miller part. Both are listed with the fT of the "
        "transconductor in the following table.",
        "",
    ] + _input_rows(spec, results) + [
        "",
        "## 5 Tables against simulation",
        "",
        "The search judged each trial on the device tables and the equations alone. At the worst corner "
        "point of each judgement the two are compared in the following table.",
        "",
    ] + _model_rows(entry.verdicts, results) + [
        "",
        "## 6 Gate resistance",
        "",
        "The gate of every finger is contacted at one end, so it acts as a third of its end-to-end "
        "resistance, from the salicided poly sheet at the noise corner. The fingers of a device are in "
        "parallel. The gate resistance of each device and its noise alone, referred to the differential "
        "input, are listed in the following table.",
        "",
    ] + _gate_rows(entry.data, spec, results) + [
        "",
        f"Weighted by the transconductance of each device, the gate resistances add "
        f"{_figure('gate_noise_v', gate['value'])} at {gate['corner']}, against the bound of "
        f"{_figure('gate_noise_v', gate['limit'])} and the noise row of "
        f"{_figure('noise_v', spec['targets']['noise_max_v'])}. The kit's PSP instances carry no gate "
        "resistance, so the simulated noise above leaves it out.",
        "",
        "## 7 Search",
        "",
        f"The search ran {search_spec['trials']} trials one at a time with optuna's TPE sampler and seed "
        f"{search_spec['seed']}. "
        + (f"{_plural(feasible, 'trial')} met every judgement on the tables, the first after {first} trials"
           if feasible else "No trial met every judgement on the tables")
        + f", and {rejected} had no operating point on the tables.",
    ]
    if outcome.fallback is not None:
        margin = search_spec["fallback_margin"]
        eligible = sum(1 for trial in outcome.fallback if holds(trial, margin))
        start = first_feasible(outcome.fallback, lambda trial: holds(trial, margin))
        lines[-1] += (f" The second search, with the same sampler and seed, found {_plural(eligible, 'trial')} "
                      f"that held the margin of {margin * 100:g}%"
                      + (f", the first after {start} trials." if start else "."))
    lines[-1] += (f" {_plural(len(outcome.verified), 'candidate')} of the {search_spec['candidates']} allowed "
                  + ("was" if len(outcome.verified) == 1 else "were") + " verified, best first, until one closed.")
    for number, (candidate, _, missed) in enumerate(outcome.verified[:-1], start=1):
        misses = [verdict for verdict in missed if verdict["margin"] < 0
                  and (outcome.fallback is None or verdict["figure"] not in GUIDES)]
        lines[-1] += (f" Candidate {number}, trial {candidate.number}, missed "
                      + " and ".join(f"the {verdict['name']} ({_figure(verdict['figure'], verdict['value'])} at "
                                     f"{verdict['corner']})" for verdict in misses) + ".")
    return "\n".join(lines) + "\n"
