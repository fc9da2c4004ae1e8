# ==============================================================================
# netlist.py    Writes the cell netlists from design/mixer.json
# ==============================================================================

from pathlib import Path

from . import design
from .files import write_atomic

PORTS = {
    "mixer_gm":     "vdd vss rf_p rf_n out_p out_n",
    "mixer_switch": "vss src_p src_n gate_p gate_n if_p if_n",
    "mixer_load":   "vdd vss if_p if_n",
    "mixer":        "vdd vss rf_p rf_n lo_p lo_n if_p if_n",
}

# Switch quad in two rows, a dummy at each end; each switch has one unit per row
QUAD = {
    "1": "if_p gate_p src_p",
    "2": "if_n gate_n src_p",
    "3": "if_n gate_p src_n",
    "4": "if_p gate_n src_n",
}
QUAD_ROWS = {"a": "1234", "b": "4321"}

# Load pair in one row, ABBA between two dummies; each RL is two parallel segments
LOAD_ROW = [("pa", "if_p"), ("na", "if_n"), ("nb", "if_n"), ("pb", "if_p")]


def _um(value):
    return f"{value:g}u"


def _mos(sizes, width=None, fingers=None):
    width = sizes["w_um"] if width is None else width
    fingers = sizes["ng"] if fingers is None else fingers
    return f"w={_um(width)} l={_um(sizes['l_um'])} ng={fingers}"


def _passive(sizes):
    return f"w={_um(sizes['w_um'])} l={_um(sizes['l_um'])}"


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

def mixer_gm(data):
    sizes = data["gm"]
    mos_n, mos_p = _mos(sizes["nmos"]), _mos(sizes["pmos"])
    res_f = _passive(sizes["rf"])
    return [
        f".subckt mixer_gm {PORTS['mixer_gm']}",
        "* inverter on rf_p, output out_n",
        f"xmna out_n rf_p vss vss sg13_lv_nmos {mos_n}",
        f"xmpa out_n rf_p vloc vloc sg13_lv_pmos {mos_p}",
        f"xrfa out_n rf_p vss rppd {res_f}",
        "* inverter on rf_n, output out_p",
        f"xmnb out_p rf_n vss vss sg13_lv_nmos {mos_n}",
        f"xmpb out_p rf_n vloc vloc sg13_lv_pmos {mos_p}",
        f"xrfb out_p rf_n vss rppd {res_f}",
        "* local supply feed and decoupling",
        f"xrdd vdd vloc vss rppd {_passive(sizes['rdd'])}",
        f"xcdec vloc vss cap_cmim {_passive(sizes['cdec'])}",
        ".ends mixer_gm",
    ]


def mixer_switch(data):
    nmos = data["switch"]["nmos"]
    unit = _mos(nmos, nmos["w_um"] / 2, nmos["ng"] // 2)
    dummy = _mos(nmos, nmos["w_um"] / nmos["ng"], 1)
    lines = [f".subckt mixer_switch {PORTS['mixer_switch']}"]
    for row, order in QUAD_ROWS.items():
        lines.append(f"* row {row}")
        lines.append(f"xd{row}l vss vss vss vss sg13_lv_nmos {dummy}")
        lines += [f"xm{switch}{row} {QUAD[switch]} vss sg13_lv_nmos {unit}" for switch in order]
        lines.append(f"xd{row}r vss vss vss vss sg13_lv_nmos {dummy}")
    lines.append(".ends mixer_switch")
    return lines


def mixer_load(data):
    segment = _passive(data["load"]["rl"])
    lines = [f".subckt mixer_load {PORTS['mixer_load']}"]
    lines.append(f"xrdl vss vss vss rppd {segment}")
    lines += [f"xrl{name} {node} vdd vss rppd {segment}" for name, node in LOAD_ROW]
    lines.append(f"xrdr vss vss vss rppd {segment}")
    lines.append(".ends mixer_load")
    return lines


def mixer(data):
    sizes = data["mixer"]
    return [
        f".subckt mixer {PORTS['mixer']}",
        "xgm vdd vss rf_p rf_n gm_p gm_n mixer_gm",
        "* coupling to the switch sources and their bias",
        f"xccp gm_p src_p cap_cmim {_passive(sizes['cc'])}",
        f"xccn gm_n src_n cap_cmim {_passive(sizes['cc'])}",
        f"xrbp src_p vss vss rppd {_passive(sizes['rb'])}",
        f"xrbn src_n vss vss rppd {_passive(sizes['rb'])}",
        "xsw vss src_p src_n gate_p gate_n if_p if_n mixer_switch",
        "xload vdd vss if_p if_n mixer_load",
        "* LO coupling and gate bias",
        f"xclp lo_p gate_p cap_cmim {_passive(sizes['clo'])}",
        f"xcln lo_n gate_n cap_cmim {_passive(sizes['clo'])}",
        f"xrgp vbias gate_p vss rppd {_passive(sizes['rg'])}",
        f"xrgn vbias gate_n vss rppd {_passive(sizes['rg'])}",
        "* replica of the switch threshold",
        f"xrrep vdd vbias vss rppd {_passive(sizes['rrep'])}",
        f"xmrep vbias vbias vss vss sg13_lv_nmos {_mos(sizes['nrep'])}",
        ".ends mixer",
    ]


WRITERS = {
    "mixer_gm":     mixer_gm,
    "mixer_switch": mixer_switch,
    "mixer_load":   mixer_load,
    "mixer":        mixer,
}

# ------------------------------------------------------------------------------
# Load of the transconductor for the noise bench
# ------------------------------------------------------------------------------

# signoff needs a layout for every cell that a bench instantiates, so the noise
# bench loads mixer_gm with renamed copies of the other cells until the top
# cell is laid out
GM_LOAD       = "gm_load"
GM_LOAD_PORTS = "vdd vss gm_p gm_n lo_p lo_n if_p if_n"
GM_LOAD_CELLS = {"mixer_switch": "gm_load_switch", "mixer_load": "gm_load_pair"}


def gm_load(data):
    lines = []
    for cell, copy in GM_LOAD_CELLS.items():
        lines += [line.replace(cell, copy) for line in WRITERS[cell](data)]
    for line in mixer(data):
        if line.startswith(".subckt"):
            line = f".subckt {GM_LOAD} {GM_LOAD_PORTS}"
        elif line.startswith(".ends"):
            line = f".ends {GM_LOAD}"
        elif line.startswith("xgm "):
            continue
        for cell, copy in GM_LOAD_CELLS.items():
            line = line.replace(f" {cell}", f" {copy}")
        lines.append(line)
    return lines


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def render(name, lines, source):
    header = [
        f"* {name}.spice",
        f"* Generated by alymixsizer.netlist from {source}; edit the sizing, not this file.",
        "",
    ]
    return "\n".join(header + lines) + "\n"


def write(design_path, out_dir, cells=None, bench_dir=None):
    data = design.load(design_path)
    source = Path(design_path).as_posix()
    texts = {Path(out_dir) / f"{cell}.spice": render(cell, WRITERS[cell](data), source)
             for cell in (cells or WRITERS)}
    if bench_dir is not None:
        texts[Path(bench_dir) / f"{GM_LOAD}.spice"] = render(GM_LOAD, gm_load(data), source)
    for target in texts:
        target.parent.mkdir(parents=True, exist_ok=True)
    for target, text in texts.items():
        write_atomic(target, text)
    return list(texts)
