# ==============================================================================
# build.py    Writes the GDS of one mixer cell under klayout -zz
# ==============================================================================

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from alymixsizer import design as sizing    # noqa: E402
from alymixsizer.files import write_atomic  # noqa: E402
from layout.cells import CELLS              # noqa: E402
from layout.draw import LayoutError         # noqa: E402

DBU = 0.001


def read_design(path):
    try:
        return sizing.load(path)
    except sizing.DesignError as error:
        raise LayoutError(str(error)) from None


def write(layout, path):
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.write_context_info = False
    data = layout.write_bytes(options)

    try:
        write_atomic(path, data)
    except FileNotFoundError as error:
        raise LayoutError(str(error)) from None


def build(design_path, cell_name, out_path):
    sizes = read_design(design_path)
    if cell_name not in CELLS:
        raise LayoutError(f"no layout for the cell {cell_name!r}; known cells: {', '.join(sorted(CELLS))}")

    layout = pya.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    CELLS[cell_name](layout, sizes)
    write(layout, out_path)


def main():
    # klayout sets each -rd name as a global of this script
    arguments = {name: globals().get(name) for name in ("design", "cell", "out")}
    missing = [name for name, value in arguments.items() if not value]
    try:
        if missing:
            raise LayoutError(f"missing -rd {', '.join(missing)}")
        build(arguments["design"], arguments["cell"], arguments["out"])
    except LayoutError as error:
        sys.stderr.write(f"layout: {error}\n")
        sys.exit(1)
    except Exception as error:
        sys.stderr.write(f"layout: {type(error).__name__}: {error}\n")
        sys.exit(1)


main()
