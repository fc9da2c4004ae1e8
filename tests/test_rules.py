# ==============================================================================
# test_rules.py    LU.b and wide-metal spacing on small layouts
# ==============================================================================

import json
import math
import os
import xml.etree.ElementTree as tree
from pathlib import Path

import pytest

from checks import rules
from checks.gds import LABEL_PURPOSE, LAYERS, CheckError
from gds_cases import Drawing, pad


def tie(drawing, left=0.0, bottom=0.0, right=1.0, top=1.0, contacted=True):
    drawing.box("Activ", left, bottom, right, top)
    drawing.box("pSD", left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)
    if contacted:
        pad(drawing, (left + right) / 2, (bottom + top) / 2, "vss")
    else:
        drawing.box("Metal1", left, bottom, right, top)


def check(drawing, tmp_path):
    return rules.check(drawing.write(tmp_path), drawing.name)


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("far, passes", [(20.0, True), (20.01, False)])
def test_latchup_at_and_past_the_limit(tmp_path, far, passes):
    drawing = Drawing()
    tie(drawing)
    drawing.box("Activ", 5.0, 0.0, 1.0 + far, 1.0)
    result = check(drawing, tmp_path)
    assert result["latchup"]["largest_um"] == pytest.approx(far, abs=0.001)
    assert f"N+ lies at most {far:.3f} um from a substrate tie" in result["lines"][0]
    assert (result["problems"] == []) is passes
    if not passes:
        assert "lies over 20 um from every substrate tie (20.010 um)" in result["problems"][0]


def test_latchup_distance_across_a_corner_as_by_hand(tmp_path):
    # the far corner of the N+ box sits 9 um right and 12 um up from the tie's corner, 15 um away
    drawing = Drawing()
    tie(drawing)
    drawing.box("Activ", 9.5, 12.5, 10.0, 13.0)
    result = check(drawing, tmp_path)
    assert result["latchup"]["largest_um"] == pytest.approx(math.hypot(9.0, 12.0), abs=0.002)


@pytest.mark.parametrize("right, left", [(10.0, 15.0), (15.0, 10.0)])
def test_latchup_reports_the_farther_of_two(tmp_path, right, left):
    drawing = Drawing()
    tie(drawing)
    drawing.box("Activ", 3.0, 0.0, 1.0 + right, 1.0)
    drawing.box("Activ", -left, 0.0, -2.0, 1.0)
    result = check(drawing, tmp_path)
    assert result["latchup"]["largest_um"] == pytest.approx(15.0, abs=0.001)
    assert result["problems"] == []


def test_latchup_leaves_out_n_plus_in_a_well(tmp_path):
    drawing = Drawing()
    tie(drawing)
    drawing.box("Activ", 3.0, 0.0, 6.0, 1.0)
    drawing.box("Activ", 40.0, 0.0, 41.0, 1.0)
    drawing.box("NWell", 39.0, -1.0, 42.0, 2.0)
    result = check(drawing, tmp_path)
    assert result["latchup"]["largest_um"] == pytest.approx(5.0, abs=0.001)
    assert result["problems"] == []


def test_latchup_needs_a_contacted_tie(tmp_path):
    drawing = Drawing()
    tie(drawing, contacted=False)
    drawing.box("Activ", 3.0, 0.0, 6.0, 1.0)
    result = check(drawing, tmp_path)
    assert "and no substrate tie in the cell" in result["problems"][0]


def test_latchup_without_n_plus_passes(tmp_path):
    drawing = Drawing()
    tie(drawing)
    result = check(drawing, tmp_path)
    assert result["lines"][0] == "LU.b: no N+ area outside an N-well"
    assert result["problems"] == []


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

def beside(layer, width, run, space, neighbour=0.2):
    """A line of width beside a neighbour at space, facing it over run."""
    drawing = Drawing()
    tie(drawing, -60.0, -60.0, -59.0, -59.0)
    drawing.box(layer, 0.0, 0.0, run + 2.0, width)
    drawing.box(layer, 1.0, width + space, 1.0 + run, width + space + neighbour)
    return drawing


CASES = [
    ("Metal1", 0.31, 2.00, 0.22, True), ("Metal1", 0.31, 2.00, 0.21, False),
    ("Metal1", 0.30, 2.00, 0.21, True), ("Metal1", 0.31, 1.00, 0.21, True), ("Metal1", 0.31, 1.01, 0.21, False),
    ("Metal1", 10.01, 10.01, 0.60, True), ("Metal1", 10.01, 10.01, 0.59, False),
    ("Metal1", 10.00, 10.01, 0.59, True), ("Metal1", 10.01, 10.00, 0.59, True),
    ("Metal3", 10.01, 10.01, 0.60, True), ("Metal3", 10.01, 10.01, 0.59, False),
    ("Metal3", 10.00, 10.01, 0.59, True), ("Metal3", 10.01, 10.00, 0.59, True),
    ("TopMetal2", 5.01, 50.01, 5.00, True), ("TopMetal2", 5.01, 50.01, 4.99, False),
    ("TopMetal2", 5.00, 50.01, 4.99, True), ("TopMetal2", 5.01, 50.00, 4.99, True),
]
for layer in ("Metal2", "Metal3", "Metal4", "Metal5"):
    CASES += [(layer, 0.40, 2.00, 0.24, True), (layer, 0.40, 2.00, 0.23, False), (layer, 0.39, 2.00, 0.23, True),
              (layer, 0.40, 1.00, 0.23, True), (layer, 0.40, 1.01, 0.23, False)]


@pytest.mark.parametrize("layer, width, run, space, passes", CASES)
def test_wide_spacing_at_and_past_each_limit(tmp_path, layer, width, run, space, passes):
    result = check(beside(layer, width, run, space), tmp_path)
    assert (result["problems"] == []) is passes, result["problems"]
    if not passes:
        assert len(result["problems"]) == 1
        assert result["problems"][0].startswith(f"{layer} beside a line wider than")
        assert f"space {space:.3f} um" in result["problems"][0]


def test_wide_spacing_prints_the_least_space(tmp_path):
    result = check(beside("Metal2", 0.40, 2.0, 0.30), tmp_path)
    assert "Metal2 beside a line wider than 0.39 um over a run above 1 um: least space 0.300 um, limit 0.24 um" \
        in result["lines"]
    record = [item for item in result["spacing"] if item["layer"] == "Metal2" and item["width_um"] == 0.39][0]
    assert record["least_um"] == 0.3


def test_notch_of_one_wide_line_counts(tmp_path):
    drawing = Drawing()
    tie(drawing, -60.0, -60.0, -59.0, -59.0)
    drawing.box("Metal1", 0.0, 0.0, 0.83, 0.4)
    drawing.box("Metal1", 0.0, 0.0, 0.31, 3.0)
    drawing.box("Metal1", 0.52, 0.0, 0.83, 3.0)
    result = check(drawing, tmp_path)
    assert len(result["problems"]) == 1
    assert "space 0.210 um" in result["problems"][0]


@pytest.mark.parametrize("above, below", [(0.23, 0.25), (0.25, 0.23)])
def test_wide_spacing_reports_the_lesser_of_two(tmp_path, above, below):
    drawing = Drawing()
    tie(drawing, -60.0, -60.0, -59.0, -59.0)
    drawing.box("Metal1", 0.0, 0.0, 4.0, 0.31)
    drawing.box("Metal1", 1.0, 0.31 + above, 3.0, 0.51 + above)
    drawing.box("Metal1", 1.0, -below - 0.2, 3.0, -below)
    result = check(drawing, tmp_path)
    assert result["problems"] == []
    record = [item for item in result["spacing"] if item["layer"] == "Metal1" and item["width_um"] == 0.3][0]
    assert record["least_um"] == 0.23


def test_layer_not_drawn_is_reported(tmp_path):
    result = check(beside("Metal1", 0.31, 2.0, 0.3), tmp_path)
    assert "TopMetal2: not drawn" in result["lines"]


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    with pytest.raises(CheckError, match="no such GDS file"):
        rules.check(tmp_path / "absent.gds", "absent")


def test_cell_not_in_the_file_fails(tmp_path):
    drawing = Drawing()
    tie(drawing)
    with pytest.raises(CheckError, match="no cell 'other' in the file"):
        rules.check(drawing.write(tmp_path), "other")


@pytest.mark.parametrize("drawn, missing", [("Metal1", r"Activ \(1/0\)"), ("Activ", r"Metal1 \(8/0\)")])
def test_missing_layer_fails(tmp_path, drawn, missing):
    drawing = Drawing()
    drawing.box(drawn, 0.0, 0.0, 1.0, 1.0)
    with pytest.raises(CheckError, match=f"draws nothing on {missing}"):
        check(drawing, tmp_path)


def test_command_fails_on_a_violation_and_writes_its_report(tmp_path, capsys):
    beside("Metal1", 0.31, 2.0, 0.21).write(tmp_path)
    out = tmp_path / "rules.json"
    assert rules.main(["sample", "--gds", str(tmp_path), "--out", str(out)]) == 1
    printed = capsys.readouterr().out
    assert "rules: sample: FAIL Metal1 beside a line wider than 0.3 um" in printed
    assert printed.strip().endswith("rules check failed in sample")
    assert json.loads(out.read_text())["pass"] is False


def test_layers_are_those_of_the_kit():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    entries = tree.parse(kit).getroot().iter("properties")
    sources = {entry.findtext("name"): entry.findtext("source") for entry in entries}
    for layer, (number, datatype) in LAYERS.items():
        assert sources[f"{layer}.drawing"] == f"{number}/{datatype}", layer
    assert sources["Metal1.text"] == f"8/{LABEL_PURPOSE}"


def test_two_wide_lines_facing_each_other(tmp_path):
    # the source and drain straps of mixer_gm were drawn so, at 0.21 um
    result = check(beside("Metal2", 2.0, 3.0, 0.21, neighbour=2.0), tmp_path)
    assert len(result["problems"]) == 1
    assert "space 0.210 um" in result["problems"][0]
