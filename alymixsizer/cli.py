# ==============================================================================
# cli.py    Command line of alymixsizer
# ==============================================================================

import argparse
import sys
from pathlib import Path

from . import design, netlist, ngspice, runtime


def _netlist(args):
    for path in netlist.write(args.design, args.out):
        print(f"wrote {path}")
    return 0


def _runtime(args):
    for cell in args.cell:
        folder = Path("build/runtime") / f"{Path(cell).parent.name}_{Path(cell).stem}"
        result = runtime.measure(cell, folder, repeat=args.repeat)
        print(f"{result['cell']}: {result['stop_ns']:g} ns in {result['wall_s']:.2f} s, "
              f"{result['ms_per_ns']:.1f} ms per simulated ns (median of {args.repeat}, one thread)")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="alymixsizer")
    commands = parser.add_subparsers(dest="command", required=True)

    cmd = commands.add_parser("netlist", help="write the cell netlists from the sizing file")
    cmd.add_argument("--design", default="design/mixer.json")
    cmd.add_argument("--out", default="cells")
    cmd.set_defaults(run=_netlist)

    cmd = commands.add_parser("runtime", help="cost per simulated ns of the transconductor transient")
    cmd.add_argument("cell", nargs="+", help="netlist of mixer_gm, schematic or extracted")
    cmd.add_argument("--repeat", type=int, default=3)
    cmd.set_defaults(run=_runtime)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (design.DesignError, ngspice.SimulationError) as error:
        print(f"alymixsizer: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
