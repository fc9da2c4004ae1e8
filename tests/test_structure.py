# ==============================================================================
# test_structure.py    Guard-ring and common-centroid checks on small layouts
# ==============================================================================

import json

import pytest

from checks import structure
from checks.gds import Cell, CheckError
from gds_cases import Drawing, nmos_row, pad, resistor, ring

ARRAY_CELL = "mixer_load"


def guarded(tmp_path, name="sample", **options):
    """One NMOS finger inside a substrate ring."""
    drawing = Drawing(name)
    ring(drawing, 0.0, 0.0, 8.96, 8.96, **options)
    nmos_row(drawing, 3.0, 3.0, ["g"], ["s", "d"])
    return drawing


def check(drawing, tmp_path):
    return structure.check(drawing.write(tmp_path), drawing.name)


# ------------------------------------------------------------------------------
# Guard rings
# ------------------------------------------------------------------------------

def test_closed_ring_passes(tmp_path):
    result = check(guarded(tmp_path), tmp_path)
    assert result["problems"] == []
    assert result["rings"][0]["guards"] == {"nmos": 1}
    assert result["rings"][0]["metal1_closed"]

    # contacts of 0.16 um at a pitch of 0.34 um leave 0.18 um
    assert result["rings"][0]["largest_contact_gap_um"] == pytest.approx(0.18, abs=0.001)


def test_diffusion_gap_of_one_grid_step_fails_with_its_position(tmp_path):
    result = check(guarded(tmp_path, gap=0.005), tmp_path)
    assert len(result["problems"]) == 1
    assert "lie in no closed substrate ring" in result["problems"][0]
    assert "open at (4.480, 0.000)-(4.485, 0.800)" in result["problems"][0]


def test_metal_gap_of_one_grid_step_fails_with_its_position(tmp_path):
    result = check(guarded(tmp_path, metal_gap=0.005), tmp_path)
    assert len(result["problems"]) == 1
    assert "its Metal1 is open at (4.480, 0.000)-(4.485, 0.800)" in result["problems"][0]


def _contacts_with_gap(gap):
    # bottom side contacts of a regular row, with those from 3.0 um to 5.0 um replaced by two at an edge gap
    along = [round(0.4 + k * 0.34, 4) for k in range(26)]
    kept = [x for x in along if x < 3.0 or x > 5.0]
    first = 3.0
    return kept + [first, round(first + gap + 0.16, 4)]


@pytest.mark.parametrize("gap, passes", [(1.00, True), (1.01, False)])
def test_contact_gap_at_and_past_the_limit(tmp_path, gap, passes):
    result = check(guarded(tmp_path, bottom_contacts=_contacts_with_gap(gap)), tmp_path)
    assert (result["problems"] == []) is passes
    if passes:
        assert result["rings"][0]["largest_contact_gap_um"] == pytest.approx(gap, abs=0.001)
    else:
        assert "contacts leave a gap over 1.000 um" in result["problems"][0]


@pytest.mark.parametrize("left, right", [({5}, {15, 16}), ({5, 6}, {15})])
def test_largest_contact_gap_is_the_greater_of_two(tmp_path, left, right):
    # one contact left out leaves 0.52 um and two leave 0.86 um, on either half of the bottom side
    along = [round(0.4 + k * 0.34, 4) for k in range(26)]
    bottom = [x for k, x in enumerate(along) if k not in left | right]
    result = check(guarded(tmp_path, bottom_contacts=bottom), tmp_path)
    assert result["problems"] == []
    assert result["rings"][0]["largest_contact_gap_um"] == pytest.approx(0.86, abs=0.001)


def test_finger_outside_every_ring_fails(tmp_path):
    drawing = Drawing()
    ring(drawing, 0.0, 0.0, 8.96, 8.96)
    nmos_row(drawing, 12.0, 3.0, ["g"], ["s", "d"])
    result = check(drawing, tmp_path)
    assert len(result["problems"]) == 1
    expected = "1 nmos finger(s) in (12.670, 3.000)-(12.800, 5.000) lie in no closed substrate ring"
    assert expected in result["problems"][0]


def test_well_ring_guards_pmos_and_substrate_ring_does_not(tmp_path):
    for kind, passes in (("well", True), ("substrate", False)):
        drawing = Drawing(f"pmos_in_{kind}")
        ring(drawing, 0.0, 0.0, 8.96, 8.96, kind=kind)
        drawing.box("NWell", 2.0, 2.0, 7.0, 7.0)
        drawing.box("pSD", 2.5, 2.5, 6.5, 6.5)
        nmos_row(drawing, 3.0, 3.0, ["g"], ["s", "d"])
        result = check(drawing, tmp_path)
        assert (result["problems"] == []) is passes, kind
        if not passes:
            assert "lie in no closed well ring" in result["problems"][0]


@pytest.mark.parametrize("open_ring", ["inner", "outer"])
def test_innermost_ring_is_the_guard(tmp_path, open_ring):
    # a finger in two nested rings is judged by the inner one; the outer one then guards nothing
    drawing = Drawing()
    ring(drawing, 0.0, 0.0, 8.96, 8.96, metal_gap=0.005 if open_ring == "inner" else None)
    ring(drawing, -3.0, -3.0, 11.96, 11.96, metal_gap=0.005 if open_ring == "outer" else None)
    nmos_row(drawing, 3.0, 3.0, ["g"], ["s", "d"])
    result = check(drawing, tmp_path)
    assert len(result["rings"]) == 1
    assert result["rings"][0]["box_um"] == [0.0, 0.0, 8.96, 8.96]
    assert (result["problems"] == []) is (open_ring == "outer")


# ------------------------------------------------------------------------------
# Common centroid
# ------------------------------------------------------------------------------

def segments(order, shifts=None, widths=None, name=ARRAY_CELL):
    """Resistor segments at a 2 um pitch in order, each symbol its own net, inside a closed ring."""
    shifts = shifts or {}
    widths = widths or {}
    drawing = Drawing(name)
    ring(drawing, 0.0, 0.0, 16.44, 9.0)
    for k, symbol in enumerate(order):
        x = 2.0 + 2.0 * k + shifts.get(k, 0.0)
        resistor(drawing, x, 2.5, f"r_{symbol}", "vdd", width=widths.get(k, 1.0))
    return drawing


def test_common_centroid_array_passes(tmp_path):
    result = check(segments("ABBA"), tmp_path)
    assert result["problems"] == []
    record = result["arrays"][ARRAY_CELL]
    assert record["centre_um"] == [5.5, 4.5]
    assert [device["offset_um"] for device in record["devices"]] == [0.0, 0.0]
    assert record["largest_pair_distance_um"] == 0.0


def test_centroid_off_by_one_grid_step_fails(tmp_path):
    result = check(segments("ABBA", shifts={1: 0.005, 2: 0.005}), tmp_path)
    problems = "\n".join(result["problems"])
    assert "rppd r_B/vdd: centroid (5.5050, 4.5000) lies 0.0050 um off the centre of its array" in problems
    assert "centroids 0.0050 um apart" in problems
    assert "rppd r_A/vdd: centroid" not in problems


def test_centroid_is_weighted_by_area_as_by_hand(tmp_path):
    # A: a 1 um segment from x 2 and a 2 um segment from x 10, so (1 * 2.5 + 2 * 11) / 3 = 8.1667 um
    cell = Cell(segments("AB..A", widths={4: 2.0}).write(tmp_path), ARRAY_CELL)
    found = [finger for finger in structure.fingers(cell) if finger.ends == ("r_A", "vdd")]
    x, y = structure.centroid(found)
    assert x * cell.dbu == pytest.approx(8.1667, abs=1e-4)
    assert y * cell.dbu == pytest.approx(4.5, abs=1e-6)


@pytest.mark.parametrize("near, far", [(1, 2), (2, 1)])
def test_largest_pair_distance_is_the_greater_of_two(tmp_path, near, far):
    # B and C off by 0.01 um and 0.02 um in turn; A, B and C each have two segments
    drawing = segments("ABCCBA", shifts={near: 0.01, 5 - near: 0.01, far: 0.02, 5 - far: 0.02})
    result = check(drawing, tmp_path)
    record = result["arrays"][ARRAY_CELL]
    assert record["largest_pair_distance_um"] == pytest.approx(0.02, abs=1e-4)
    assert sorted(record["largest_pair"]) == ["rppd r_A/vdd", "rppd r_" + "ABC"[far] + "/vdd"]


def test_nmos_array_by_gate_and_diffusion_nets(tmp_path):
    for order, passes in (("ABBA", True), ("ABAB", False)):
        drawing = Drawing("mixer_switch")
        ring(drawing, 0.0, 0.0, 8.96, 8.96)
        gates = {"ABBA": ["a", "b", "b", "a"], "ABAB": ["a", "b", "a", "b"]}[order]
        diffusions = {"ABBA": ["x", "s", "y", "s", "x"], "ABAB": ["x", "s", "y", "s", "y"]}[order]
        nmos_row(drawing, 2.5, 3.0, gates, diffusions)
        result = check(drawing, tmp_path)
        names = [device["device"] for device in result["arrays"]["mixer_switch"]["devices"]] if passes else []
        assert (result["problems"] == []) is passes, order
        if passes:
            assert names == ["nmos a s/x", "nmos b s/y"]


def test_array_of_one_device_fails(tmp_path):
    with pytest.raises(CheckError, match="holds 1 device"):
        check(segments("AA"), tmp_path)


def test_dummies_stay_out_of_the_array(tmp_path):
    drawing = segments("ABBA")
    resistor(drawing, 12.0, 2.5, "vss", "vss")
    result = check(drawing, tmp_path)
    assert result["problems"] == []
    assert len(result["arrays"][ARRAY_CELL]["devices"]) == 2


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    with pytest.raises(CheckError, match="no such GDS file"):
        structure.check(tmp_path / "absent.gds", "absent")


def test_cell_not_in_the_file_fails(tmp_path):
    path = guarded(tmp_path).write(tmp_path)
    with pytest.raises(CheckError, match="no cell 'other' in the file"):
        structure.check(path, "other")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a stream file\n")
    with pytest.raises(CheckError, match="not a readable GDS file"):
        structure.check(path, "garbled")


def test_missing_layer_fails(tmp_path):
    drawing = Drawing()
    pad(drawing, 1.0, 1.0, "a")
    drawing.box("GatPoly", 0.0, 0.0, 1.0, 1.0)
    with pytest.raises(CheckError, match=r"draws nothing on Activ \(1/0\)"):
        check(drawing, tmp_path)


def test_command_fails_and_writes_its_report(tmp_path, capsys):
    guarded(tmp_path, name="good").write(tmp_path)
    guarded(tmp_path, name="open", gap=0.005).write(tmp_path)
    out = tmp_path / "structure.json"
    assert structure.main(["good", "open", "absent", "--gds", str(tmp_path), "--out", str(out)]) == 1
    printed = capsys.readouterr().out
    assert "structure: open: FAIL" in printed
    assert "structure: absent: FAIL" in printed and "no such GDS file" in printed
    assert printed.strip().endswith("structure check failed in open, absent")
    report = json.loads(out.read_text())
    assert report["pass"] is False
    assert [cell["problems"] == [] for cell in report["cells"]] == [True, False, False]


def test_command_passes_on_good_cells(tmp_path, capsys):
    guarded(tmp_path, name="good").write(tmp_path)
    out = tmp_path / "structure.json"
    assert structure.main(["good", "--gds", str(tmp_path), "--out", str(out)]) == 0
    assert capsys.readouterr().out.strip().endswith("structure check passed on 1 cells")
    assert json.loads(out.read_text())["pass"] is True
