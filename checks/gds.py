# ==============================================================================
# gds.py    GDS cells, kit layers and reports of the own checks
# ==============================================================================

import argparse
import json
import sys
from pathlib import Path

import klayout.db as db

from alymixsizer.files import write_atomic

GRID = 0.005

# Drawing layers of the kit (sg13g2.lyp), kept apart from layout/kit.py so
# that a wrong number in the generator is not shared by its check
LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "Via1":      (19, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "PolyRes":   (128, 0),
    "TopMetal2": (134, 0),
}

LABEL_PURPOSE = 25

# Metal stack from Metal1 up, with the cut under each metal
STACK = (("Metal1", "Cont"), ("Metal2", "Via1"), ("Metal3", "Via2"), ("Metal4", "Via3"), ("Metal5", "Via4"))


class CheckError(Exception):
    pass


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

class Cell:
    """One cell of a GDS file, flattened in a private copy, with its layers as regions."""

    def __init__(self, path, name):
        self.path = Path(path)
        self.name = name
        if not self.path.is_file():
            raise CheckError(f"{self.path}: no such GDS file")

        self.layout = db.Layout()
        try:
            self.layout.read(str(self.path))
        except RuntimeError as error:
            raise CheckError(f"{self.path}: not a readable GDS file ({str(error).splitlines()[0]})") from None
        if not self.layout.has_cell(name):
            held = ", ".join(sorted(cell.name for cell in self.layout.top_cells())) or "no cell"
            raise CheckError(f"{self.path}: no cell {name!r} in the file, whose top cells are {held}")

        self.cell = self.layout.cell(name)
        self.children = {self.layout.cell(index).name for index in self.cell.called_cells()}
        self.cell.flatten(True)
        self.dbu = self.layout.dbu
        self._regions = {}

    def index(self, layer, purpose=None):
        number, datatype = LAYERS[layer]
        return self.layout.layer(number, LABEL_PURPOSE if purpose == "label" else datatype)

    def region(self, layer):
        if layer not in self._regions:
            self._regions[layer] = db.Region(self.cell.begin_shapes_rec(self.index(layer))).merged()
        return self._regions[layer]

    def require(self, *layers):
        """Fails on a layer that the cell does not draw, which leaves the check undecided."""
        missing = [layer for layer in layers if self.region(layer).is_empty()]
        if missing:
            drawn = ", ".join(f"{layer} ({LAYERS[layer][0]}/{LAYERS[layer][1]})" for layer in missing)
            raise CheckError(f"{self.path}: cell {self.name} draws nothing on {drawn}")

    def from_dbu(self, value):
        return round(value * self.dbu, 4)

    def to_dbu(self, value):
        return int(round(value / self.dbu))

    def box_um(self, item):
        box = item.bbox()
        return [self.from_dbu(box.left), self.from_dbu(box.bottom), self.from_dbu(box.right), self.from_dbu(box.top)]

    def point_um(self, x, y):
        return [round(x * self.dbu, 4), round(y * self.dbu, 4)]


def inner_point(polygon):
    """A point inside a polygon: the centre of its first trapezoid."""
    pieces = db.Polygon(polygon).decompose_trapezoids()
    if not pieces:
        raise CheckError(f"empty polygon {polygon}")
    return pieces[0].bbox().center()


def polygons(region):
    """Polygons of a region, merged first because a sized region holds overlapping ones."""
    return [db.Polygon(polygon) for polygon in region.merged().each()]


def holes(polygon):
    return [db.Polygon(list(polygon.each_point_hole(k))) for k in range(polygon.holes())]


def where(cell, region, limit=3):
    """Boxes of up to limit parts of a region in um, for messages."""
    parts = polygons(region.merged())
    text = ", ".join("({:.3f}, {:.3f})-({:.3f}, {:.3f})".format(*cell.box_um(part)) for part in parts[:limit])
    return text + (f" and {len(parts) - limit} more" if len(parts) > limit else "")


# ------------------------------------------------------------------------------
# Reports and command line
# ------------------------------------------------------------------------------

def run(name, check, argv=None):
    """Runs check(path, cell) on every cell, prints its lines and writes the report; 0 only if all pass."""
    parser = argparse.ArgumentParser(prog=f"checks.{name}")
    parser.add_argument("cells", nargs="+", help="cell names, each read from GDS/CELL.gds")
    parser.add_argument("--gds", required=True, help="folder of the GDS files")
    parser.add_argument("--out", required=True, help="JSON report")
    arguments = parser.parse_args(argv)

    results = []
    for cell in arguments.cells:
        path = Path(arguments.gds) / f"{cell}.gds"
        try:
            result = check(path, cell)
        except CheckError as error:
            result = {"cell": cell, "gds": str(path), "lines": [], "problems": [str(error)]}
        results.append(result)
        for line in result["lines"]:
            print(f"{name}: {cell}: {line}")
        for problem in result["problems"]:
            print(f"{name}: {cell}: FAIL {problem}")

    failed = [result["cell"] for result in results if result["problems"]]
    report = {"check": name, "pass": not failed, "cells": results}
    try:
        write_atomic(arguments.out, json.dumps(report, indent=1) + "\n")
    except FileNotFoundError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1

    if failed:
        print(f"{name} check failed in {', '.join(failed)}")
        return 1
    print(f"{name} check passed on {len(results)} cells")
    return 0
