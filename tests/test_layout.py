# ==============================================================================
# test_layout.py    Layout generator run under klayout -zz
# ==============================================================================

import contextlib
import json
import os
import subprocess
import tempfile
from pathlib import Path

import klayout.db as db
import pytest

from design_cases import BAD_DESIGNS
from layout.draw import Canvas, LayoutError, box
from layout.mixer import Child
from layout.mixer_switch import _check_pairs, _rows_inside
from layout.router import Router

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases"
KIT    = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
PORTS  = {"vdd", "vss", "rf_p", "rf_n", "out_p", "out_n"}
METALS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5", 126: "TopMetal1"}


def kit_environment():
    return dict(os.environ, KLAYOUT_PATH=str(KIT / "libs.tech" / "klayout"))


def command(design, out, cell):
    return ["klayout", "-zz", "-rd", f"design={design}", "-rd", f"cell={cell}",
            "-rd", f"out={out}", "-r", str(ROOT / "layout" / "build.py")]


@contextlib.contextmanager
def scratch(environment):
    # Each run gets a scratch TMPDIR below the given one because the kit's PCell
    # library writes and deletes a module of a fixed name there
    parent = environment.get("TMPDIR") or None
    with tempfile.TemporaryDirectory(prefix="klayout.", dir=parent) as folder:
        yield dict(environment, TMPDIR=folder)


def build(design, out, cell="mixer_gm", environment=None):
    if environment is None:
        environment = kit_environment()
    with scratch(environment) as environment:
        return subprocess.run(command(design, out, cell), env=environment,
                              capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds") / "mixer_gm.gds"
    run = build(ROOT / "design" / "mixer.json", out)
    assert run.returncode == 0, run.stderr
    return out


def labels(path):
    return cell_labels(path, "mixer_gm")


# ------------------------------------------------------------------------------
# Valid design
# ------------------------------------------------------------------------------

def test_gds_holds_mixer_gm_with_every_port(gds):
    _, _, found = labels(gds)
    assert sorted(name for name, _, _ in found) == sorted(PORTS)


def test_every_port_label_lies_on_its_metal(gds):
    layout, top, found = labels(gds)
    for name, number, point in found:
        assert number in METALS, f"{name} is labelled on layer {number}, not on a metal"
        metal = db.Region(top.begin_shapes_rec(layout.layer(number, 0)))
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert not (probe & metal).is_empty(), f"{name} lies off {METALS[number]}"


def test_same_design_gives_the_same_gds(gds, tmp_path):
    again = tmp_path / "again.gds"
    run = build(ROOT / "design" / "mixer.json", again)
    assert run.returncode == 0, run.stderr
    assert again.read_bytes() == gds.read_bytes()


def least_metal2_area(path):
    layout = db.Layout()
    layout.read(str(path))
    metal = db.Region(layout.top_cells()[0].begin_shapes_rec(layout.layer(10, 0))).merged()
    return min(polygon.area() for polygon in metal.each()) * layout.dbu ** 2


# A gate line that crosses the end of a short PMOS bar leaves a pad under the least area
@pytest.mark.parametrize("fingers", [6, 7, 20])
def test_every_metal2_shape_of_mixer_gm_holds_the_least_area(tmp_path, fingers):
    design = json.loads((ROOT / "design" / "mixer.json").read_text())
    design["gm"]["pmos"] = {"w_um": 20.0 * fingers, "l_um": 0.305, "ng": fingers}
    path = tmp_path / "mixer.json"
    path.write_text(json.dumps(design))
    out = tmp_path / "mixer_gm.gds"
    run = build(path, out)
    assert run.returncode == 0, run.stderr
    assert least_metal2_area(out) >= 0.144 - 1e-9


def test_lines_keep_their_space_when_the_nmos_rows_are_narrower(tmp_path):
    design = json.loads((ROOT / "design" / "mixer.json").read_text())
    design["gm"]["nmos"] = {"w_um": 200.0, "l_um": 0.3, "ng": 10}
    design["gm"]["pmos"] = {"w_um": 400.0, "l_um": 0.3, "ng": 20}
    path = tmp_path / "mixer.json"
    path.write_text(json.dumps(design))
    out = tmp_path / "mixer_gm.gds"
    run = build(path, out)
    assert run.returncode == 0, run.stderr

    layout, top, _ = labels(out)
    metal3 = db.Region(top.begin_shapes_rec(layout.layer(30, 0)))
    # M3.b, 0.21 um in database units
    assert metal3.space_check(210).is_empty()


# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------

TOP_PORTS = {"vdd", "vss", "rf_p", "rf_n", "lo_p", "lo_n", "if_p", "if_n"}
PROBED    = {"gm_p", "gm_n", "src_p", "src_n", "gate_p", "gate_n", "vbias"}
CHILDREN  = {"mixer_gm", "mixer_switch", "mixer_load"}


@pytest.fixture(scope="module")
def top_gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds") / "mixer.gds"
    run = build(ROOT / "design" / "mixer.json", out, cell="mixer")
    assert run.returncode == 0, run.stderr
    return out


def top_cell(path):
    layout, top, found = cell_labels(path, "mixer")
    places = {}
    for text, number, point in found:
        places.setdefault(text, []).append((number, point))
    return layout, top, places


def own_metal(layout, top, number, window):
    """The top cell's own shapes on one metal inside window, children left out."""
    return db.Region(top.shapes(layout.layer(number, 0))) & db.Region(window)


def test_top_cell_labels_its_ports_and_probed_nets_once_on_metal(top_gds):
    layout, top, found = top_cell(top_gds)
    assert set(found) == TOP_PORTS | PROBED
    for name, places in found.items():
        assert len(places) == 1, f"{name} is labelled {len(places)} times"
        number, point = places[0]
        assert number in METALS, f"{name} is labelled on layer {number}, not on a metal"
        metal = db.Region(top.begin_shapes_rec(layout.layer(number, 0)))
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert not (probe & metal).is_empty(), f"{name} lies off {METALS[number]}"


def test_top_cell_places_each_child_once(top_gds):
    layout, top, _ = top_cell(top_gds)
    names = [inst.cell.name for inst in top.each_inst()]
    assert sorted(name for name in names if name in CHILDREN) == sorted(CHILDREN)
    assert layout.cell("mixer") is not None


def test_rf_enters_below_lo_from_the_right_and_if_leaves_above(top_gds):
    layout, top, found = top_cell(top_gds)
    where = {name: places[0][1] for name, places in found.items()}
    extent = top.bbox()
    assert max(where["rf_p"].y, where["rf_n"].y) < min(point.y for point in where.values() if point not in
                                                        (where["rf_p"], where["rf_n"]))
    assert min(where["if_p"].y, where["if_n"].y) > max(point.y for name, point in where.items()
                                                        if name not in ("if_p", "if_n"))
    assert min(where["lo_p"].x, where["lo_n"].x) > max(point.x for name, point in where.items()
                                                        if name not in ("lo_p", "lo_n"))
    assert max(where["vdd"].x, where["vss"].x) < min(point.x for name, point in where.items()
                                                      if name not in ("vdd", "vss"))
    assert extent.left < 0 < extent.right


def test_rf_half_is_the_mirror_image_of_the_other_below_the_quad(top_gds):
    layout, top, _ = top_cell(top_gds)
    quad = next(inst for inst in top.each_inst() if inst.cell.name == "mixer_switch")
    plates = [inst.bbox() for inst in top.each_inst() if inst.cell.name.startswith("cmim")]
    reach = max(abs(plate.left) for plate in plates if plate.bottom < quad.bbox().bottom)
    window = db.Box(-reach, 0, reach, quad.bbox().bottom)
    mirror = db.Trans(db.Trans.M90)
    for number in (30, 50, 67, 126):
        metal = own_metal(layout, top, number, window)
        assert not metal.is_empty()
        assert (metal ^ metal.transformed(mirror)).is_empty(), f"{METALS[number]} differs between the halves"


def child_cell(texts):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("part")
    cell.shapes(layout.layer(10, 0)).insert(db.DBox(0, 0, 4, 1))
    cell.shapes(layout.layer(10, 0)).insert(db.DBox(3.5, 0, 4, 3))
    cell.shapes(layout.layer(10, 0)).insert(db.DBox(0, 2, 2, 3))
    for text, x, y in texts:
        cell.shapes(layout.layer(10, 25)).insert(db.DText(text, db.DTrans(x, y)))
    top = Canvas(layout.create_cell("top"))
    return cell, top, Router(top, db.DBox(0, 0, 6.2, 6.2))


def test_child_gives_its_labelled_piece_and_what_touches_it_the_net():
    cell, top, router = child_cell([("a", 1.0, 0.5)])
    child = Child(cell, db.DTrans(db.DVector(0.5, 0.5)), {"a": "net_a"}, router, top)
    assert sorted((area.left, area.bottom) for _, area in child.pieces["net_a"]) == [(0.5, 0.5), (4.0, 0.5)]
    assert child.label("net_a") == ("Metal2", db.DBox(0.5, 0.5, 4.5, 1.5))
    owners = sorted((owner or "", shape) for shape, owner in router.shapes["Metal2"])
    assert owners[0] == ("", (500, 2500, 2500, 3500))


def test_child_label_that_the_top_cell_does_not_join_fails():
    cell, top, router = child_cell([("a", 1.0, 0.5), ("stray", 1.0, 2.5)])
    with pytest.raises(LayoutError, match="part labels 'stray', which the top cell does not join"):
        Child(cell, db.DTrans(), {"a": "a"}, router, top)


def test_child_without_a_label_of_a_joined_net_fails():
    cell, top, router = child_cell([("a", 1.0, 0.5)])
    with pytest.raises(LayoutError, match="part has no label for b"):
        Child(cell, db.DTrans(), {"a": "a", "b": "b"}, router, top)


def test_top_cell_gds_is_the_same_from_the_same_design(top_gds, tmp_path):
    again = tmp_path / "mixer.gds"
    run = build(ROOT / "design" / "mixer.json", again, cell="mixer")
    assert run.returncode == 0, run.stderr
    assert again.read_bytes() == top_gds.read_bytes()


# ------------------------------------------------------------------------------
# Switch quad and load pair
# ------------------------------------------------------------------------------

CELL_PORTS = {
    "mixer_switch": {"vss", "src_p", "src_n", "gate_p", "gate_n", "if_p", "if_n"},
    "mixer_load":   {"vdd", "vss", "if_p", "if_n"},
}
INSTANCES = {"mixer_switch": ("nmos", 12), "mixer_load": ("rppd", 6)}


@pytest.fixture(scope="module", params=sorted(CELL_PORTS))
def cell_gds(request, tmp_path_factory):
    out = tmp_path_factory.mktemp("gds") / f"{request.param}.gds"
    run = build(ROOT / "design" / "mixer.json", out, cell=request.param)
    assert run.returncode == 0, run.stderr
    return request.param, out


def cell_labels(path, name):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()
    assert [cell.name for cell in top] == [name]
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == 25:
            found += [(shape.text_string, info.layer, shape.text_pos)
                      for shape in top[0].shapes(index).each(db.Shapes.STexts)]
    return layout, top[0], found


def test_cell_labels_every_port_once_on_its_metal(cell_gds):
    name, path = cell_gds
    layout, top, found = cell_labels(path, name)
    assert sorted(text for text, _, _ in found) == sorted(CELL_PORTS[name])
    for text, number, point in found:
        assert number in METALS, f"{text} is labelled on layer {number}, not on a metal"
        metal = db.Region(top.begin_shapes_rec(layout.layer(number, 0)))
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert not (probe & metal).is_empty(), f"{text} lies off {METALS[number]}"


def test_cell_places_every_unit_and_dummy(cell_gds):
    name, path = cell_gds
    layout, top, _ = cell_labels(path, name)
    pcell, count = INSTANCES[name]
    placed = [inst for inst in top.each_inst() if inst.cell.name.split("$")[0] == pcell]
    assert len(placed) == count


def test_cell_gds_is_the_same_from_the_same_design(cell_gds, tmp_path):
    name, path = cell_gds
    again = tmp_path / f"{name}.gds"
    run = build(ROOT / "design" / "mixer.json", again, cell=name)
    assert run.returncode == 0, run.stderr
    assert again.read_bytes() == path.read_bytes()


def test_odd_switch_finger_count_stops_the_quad_with_the_key(tmp_path):
    out = tmp_path / "mixer_switch.gds"
    run = build(CASES / "design_odd_switch_fingers.json", out, cell="mixer_switch")
    assert run.returncode != 0
    assert "design_odd_switch_fingers.json: key switch.nmos.ng: must be even" in run.stderr
    assert not out.exists()


@pytest.mark.parametrize("ng, finger", [(4, 5.0), (8, 10.0)])
def test_quad_is_drawn_at_other_finger_counts(tmp_path, ng, finger):
    design = json.loads((ROOT / "design" / "mixer.json").read_text())
    design["switch"]["nmos"] = {"w_um": ng * finger, "l_um": 0.13, "ng": ng}
    path = tmp_path / "mixer.json"
    path.write_text(json.dumps(design))
    out = tmp_path / "mixer_switch.gds"
    run = build(path, out, cell="mixer_switch")
    assert run.returncode == 0, run.stderr


# At 6.625 um and 7.185 um no grid row crosses the upper heads, which take a tab up
# to the next row, 0.105 um and 0.165 um above them
@pytest.mark.parametrize("length", [4.27, 6.625, 7.185, 8.0, 12.35])
def test_load_is_drawn_at_other_segment_lengths(tmp_path, length):
    design = json.loads((ROOT / "design" / "mixer.json").read_text())
    design["load"]["rl"]["l_um"] = length
    path = tmp_path / "mixer.json"
    path.write_text(json.dumps(design))
    out = tmp_path / "mixer_load.gds"
    run = build(path, out, cell="mixer_load")
    assert run.returncode == 0, run.stderr


# ------------------------------------------------------------------------------
# Builds side by side
# ------------------------------------------------------------------------------

def test_two_builds_at_once_both_write_their_gds(tmp_path):
    # signoff gives every command that it runs the same TMPDIR
    shared = tmp_path / "tmp"
    shared.mkdir()
    environment = dict(kit_environment(), TMPDIR=str(shared))
    outs = [tmp_path / f"{cell}.gds" for cell in ("mixer_gm", "mixer_switch")]

    with contextlib.ExitStack() as stack:
        runs = []
        for out in outs:
            isolated = stack.enter_context(scratch(environment))
            run = subprocess.Popen(command(ROOT / "design" / "mixer.json", out, out.stem), env=isolated,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            # Stops a run that outlived the timeout before its scratch folder goes
            stack.callback(run.kill)
            runs.append(run)
        logs = [run.communicate(timeout=300)[0] for run in runs]

    for out, run, log in zip(outs, runs, logs):
        assert run.returncode == 0, f"{out.stem}: {log}"
        assert out.is_file(), f"{out.stem} wrote no GDS"


def test_make_builds_side_by_side_in_one_shared_temporary_folder(tmp_path):
    # The kit's library writes bondpad_code_pre.py into the temporary folder; a folder of
    # that name in the shared one stands for the file of another run and stops any build
    # that writes there
    shared = tmp_path / "tmp"
    (shared / "bondpad_code_pre.py").mkdir(parents=True)
    tree = tmp_path / "tree"
    tree.mkdir()
    for name in ("Makefile", "design", "layout", "alymixsizer"):
        (tree / name).symlink_to(ROOT / name)
    targets = [f"build/gds/{cell}.gds" for cell in ("mixer_gm", "mixer_switch")]
    run = subprocess.run(["make", "-j2", *targets], cwd=tree, env=dict(os.environ, TMPDIR=str(shared)),
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    for target in targets:
        assert (tree / target).is_file(), target
    assert [path.name for path in shared.iterdir()] == ["bondpad_code_pre.py"]


# ------------------------------------------------------------------------------
# Wires of the two switches of a pair
# ------------------------------------------------------------------------------

STACK = ["Metal2", "Metal3", "Metal4"]


def wires(drain_1=20.0, drain_2=20.0, layers_2=STACK):
    # units a and b of each switch; the sums of a pair are compared
    found = {}
    for symbol, drain, layers in (("1", drain_1, STACK), ("2", drain_2, layers_2),
                                  ("3", 20.0, STACK), ("4", 20.0, STACK)):
        for unit, share in (("a", 0.25), ("b", 0.75)):
            found[(symbol, symbol + unit, "drain")] = (round(drain * share, 4), layers)
            found[(symbol, symbol + unit, "source")] = (10.0, STACK)
    return found


def test_pair_wires_of_equal_length_pass():
    _check_pairs(wires())


@pytest.mark.parametrize("drain_1, drain_2", [(20.002, 20.0), (20.0, 20.002)])
def test_pair_wires_two_nm_apart_fail_in_either_order(drain_1, drain_2):
    with pytest.raises(LayoutError, match="drain wires of switch 1 .* and switch 2 .* differ"):
        _check_pairs(wires(drain_1, drain_2))


def test_pair_wires_on_other_layers_fail():
    with pytest.raises(LayoutError, match="drain wires of switch 1"):
        _check_pairs(wires(layers_2=["Metal2", "Metal3", "Metal4", "Metal5"]))


# Rows lie every 0.62 um from 0 and a Metal2 track is 0.38 um wide, so a strap from
# 0.43 um to 1.43 um holds the rows at 0.62 um and 1.24 um, and one 5 nm lower holds one
def quad_router():
    layout = db.Layout()
    layout.dbu = 0.001
    return Router(Canvas(layout.create_cell("quad")), box(0, 0, 10, 10))


def test_strap_of_two_rows_holds_a_two_track_stub():
    assert _rows_inside(quad_router(), 0.43, 1.43, 2) == [1, 2]


def test_strap_one_grid_step_short_of_two_rows_fails():
    with pytest.raises(LayoutError, match="holds 1 grid rows, fewer than the 2"):
        _rows_inside(quad_router(), 0.43, 1.425, 2)


def test_strap_without_a_row_fails():
    with pytest.raises(LayoutError, match="holds 0 grid rows, fewer than the 1"):
        _rows_inside(quad_router(), 0.63, 1.00)


# ------------------------------------------------------------------------------
# Inputs that must fail and write nothing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, words", BAD_DESIGNS)
def test_bad_design_fails_without_gds(tmp_path, case, words):
    out = tmp_path / "mixer_gm.gds"
    run = build(CASES / case, out)
    assert run.returncode != 0
    assert words in run.stderr
    assert case in run.stderr
    assert "Error:" not in run.stderr
    assert not out.exists()
    assert list(tmp_path.iterdir()) == []


def test_missing_design_file_fails(tmp_path):
    out = tmp_path / "mixer_gm.gds"
    run = build(tmp_path / "absent.json", out)
    assert run.returncode != 0
    assert "absent.json: cannot be read" in run.stderr
    assert not out.exists()


def test_unknown_cell_fails(tmp_path):
    out = tmp_path / "mixer_sw.gds"
    run = build(ROOT / "design" / "mixer.json", out, cell="mixer_sw")
    assert run.returncode != 0
    assert "no layout for the cell 'mixer_sw'" in run.stderr
    assert not out.exists()


def test_kit_library_absent_fails(tmp_path):
    out = tmp_path / "mixer_gm.gds"
    environment = {name: value for name, value in os.environ.items() if name != "KLAYOUT_PATH"}
    environment["HOME"] = str(tmp_path)
    run = build(ROOT / "design" / "mixer.json", out, environment=environment)
    assert run.returncode != 0
    assert "SG13_dev PCell library is not registered" in run.stderr
    assert not out.exists()
