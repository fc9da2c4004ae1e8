# ==============================================================================
# cli.py    Command line of alymixsizer
# ==============================================================================

import argparse
import re
import sys
import time
from pathlib import Path

from . import allowance, design, equations, judgement, loss, montecarlo, netlist, ngspice, passives, predict
from . import record, runtime, schematic, search, sizing, spec, study, tables, tolerance

class Parser(argparse.ArgumentParser):
    """Reports a bad argument on one line and exits with 2."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)

        # The private negative-number matcher is widened to comma lists of SPICE numbers, because argparse
        # takes only plain numbers such as -48.31 as values and reads -48.31m or -25,100 as an unknown option.
        value = ngspice.NUMBER.pattern.removeprefix("^").removesuffix("$")
        self._negative_number_matcher = re.compile(rf"^(?=-)(?:{value})(?:,(?:{value}))*$", ngspice.NUMBER.flags)

    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def spice_number(text):
    try:
        return ngspice.number(text)
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def positive_int(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is less than one")
    return value


def number_list(text):
    return [spice_number(item) for item in text.split(",")]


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


def _tables(args):
    start = time.perf_counter()
    written = tables.build(args.out, corners=args.corner, temps=args.temp, jobs=args.jobs)
    wall = time.perf_counter() - start
    for path in written:
        print(f"wrote {path}")
    print(f"{len(written)} tables in {wall:.1f} s with {tables.workers(args.jobs)} workers "
          f"on {tables.cores()} cores")
    return 0


def _zin(args):
    values = [(target, equations.rf_for_zin(target, args.gm, args.rout)) for target in args.zin]
    for target, rf in values:
        print(f"Zin {target:g} ohm: RF = {rf:.3f} ohm")
    return 0


def _gmid(args):
    table = tables.load(args.device, args.corner, args.temp, args.tables)
    point = table.at_gmid(args.l, args.gmid, args.vds, args.finger)
    rows = [
        ("VGS", f"{point['vgs']:.4f} V"),
        ("gm/ID", f"{point['gm_id']:.3f} 1/V"),
        ("ID/W", f"{point['id']:.4g} uA/um"),
        ("gm/gds", f"{point['gm_gds']:.2f}"),
        ("fT", f"{point['ft'] * 1e-9:.3f} GHz"),
        ("VTH", f"{point['vth']:.4f} V"),
        ("VDSAT", f"{point['vdsat']:.4f} V"),
        ("Cgg/W", f"{point['cgg'] * 1e9:.4f} fF/um"),
        ("Cgs/W", f"{point['cgs'] * 1e9:.4f} fF/um"),
        ("Cgd/W", f"{point['cgd'] * 1e9:.4f} fF/um"),
        ("Cdg/W", f"{point['cdg'] * 1e9:.4f} fF/um"),
        ("Cdb/W", f"{point['cdb'] * 1e9:.4f} fF/um"),
    ]
    print(f"{args.device} at {args.corner}, {args.temp} C, L = {args.l * 1e6:g} um, {args.finger:g} um fingers, "
          f"VDS = {args.vds:g} V")
    for name, value in rows:
        print(f"  {name:<7} {value}")
    return 0


def _study(args):
    points, rule = study.simulate(args.design, args.folder, jobs=args.jobs)
    print(study.table(points, rule, study.COMMAND), end="")
    chosen, written = study.write(points, rule, args.out)
    for path in written:
        print(f"wrote {path}")
    return 0


def _extracted(args, folder, command):
    """The folder of the extracted netlists, extracted now unless --extracted names one, and the command line."""
    if args.extracted is None:
        extracted = folder / "extracted"
        loss.extract(extracted)
        return extracted, command
    return Path(args.extracted), command + f" --extracted {args.extracted}"


def _loss(args):
    folder = Path(args.folder)
    extracted, command = _extracted(args, folder, loss.COMMAND)
    capacitances = [loss.capacitance(path, cell) for cell, path in loss.netlists(extracted).items()]
    commit = loss.revision()

    results = loss.gains(extracted=extracted, folder=folder / "runs", jobs=args.jobs)
    print(loss.gain_table(results), end="")
    print(f"wrote {loss.write(loss.report(results, capacitances, commit, command), args.out)}")
    failed = loss.failures(results)
    if failed:
        print(f"alymixsizer: {len(failed)} of {len(results)} gain runs failed", file=sys.stderr)
        return 1
    return 0


def _yield(args):
    folder = Path(args.folder)
    command = montecarlo.COMMAND
    if args.samples != montecarlo.SAMPLES:
        command += f" --samples {args.samples}"
    extracted, command = _extracted(args, folder, command)
    if args.against is not None:
        command += f" --against {args.against}"
    rule = montecarlo.rule()
    commit = loss.revision()
    jobs = tables.workers(args.jobs)

    start = time.perf_counter()
    found = montecarlo.samples(extracted, folder / "runs", args.samples, jobs)
    wall = time.perf_counter() - start

    agreement = None if args.against is None else montecarlo.compare(found, args.against)
    print("\n".join(montecarlo.summary(found, agreement)))
    print(f"wall time        {wall:.0f} s with {jobs} parallel runs")
    for path in montecarlo.write(found, agreement, command, commit, wall, jobs, rule, args.out):
        print(f"wrote {path}")

    status = 0
    unmeasured = [sample.seed for sample in found if not sample.measured]
    if unmeasured:
        print(f"alymixsizer: {len(unmeasured)} of {len(found)} samples gave no figures and count as failing "
              f"(seeds {', '.join(map(str, unmeasured))})", file=sys.stderr)
        status = 1
    if agreement is not None and not agreement.agrees:
        print(f"alymixsizer: the samples do not agree with signoff's in {args.against}", file=sys.stderr)
        status = 1
    return status


def _progress(line):
    print(f"alymixsizer: {line}", file=sys.stderr, flush=True)


def _size(args):
    outcome = sizing.run(args.spec, args.folder, jobs=args.jobs, table_folder=args.tables, replay=args.replay,
                         progress=_progress)
    command = f"{sizing.COMMAND} {args.spec}"
    text, written = sizing.write(outcome, args.out, command)
    if not written:
        print(text, end="")
        print("alymixsizer: no design closed every judgement; design/ is left as it was", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


def _tolerance(args):
    audit = tolerance.measure(args.spec, args.record, args.scale, args.print_scale, args.seed, args.folder,
                              args.jobs, args.tables, progress=_progress)
    print(f"tables perturbed by {args.scale:g}, ngspice values by {args.print_scale:g}, seed {args.seed}, "
          f"{audit.checked} figures held against {args.record}")
    print(audit.table(), end="")
    return 0


def _samplers(args):
    rows = sizing.benchmark(args.spec, args.folder, jobs=args.jobs, table_folder=args.tables, trials=args.trials)
    print(sizing.benchmark_table(rows), end="")
    return 0


def _predict(args):
    cells = [Path(args.cells) / f"{cell}.spice" for cell in netlist.WRITERS]
    record = predict.build(args.design, cells, args.folder, args.tables)
    predict.write(record, args.out)
    print(f"wrote {args.out}")
    return 0


def _check_prediction(args):
    record = predict.read(args.record)
    try:
        lines = predict.check(record)
    except predict.PredictionError as error:
        print(f"alymixsizer: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def _check_allowance(args):
    settings = sizing.read_spec(args.spec)
    schematic_gains = allowance.schematic_gains(args.record, search.record_layout(settings))
    extracted = allowance.extracted_gains(args.report, args.limits)
    try:
        points = allowance.judge(schematic_gains, extracted, allowance.allowances(settings["targets"]))
        lines = allowance.check(points)
    except allowance.AllowanceError as error:
        print(f"alymixsizer: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def main(argv=None):
    parser = Parser(prog="alymixsizer")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=Parser)

    cmd = commands.add_parser("netlist", help="write the cell netlists from the sizing file")
    cmd.add_argument("--design", default="design/mixer.json")
    cmd.add_argument("--out", default="cells")
    cmd.set_defaults(run=_netlist)

    cmd = commands.add_parser("runtime", help="cost per simulated ns of the transconductor transient")
    cmd.add_argument("cell", nargs="+", help="netlist of mixer_gm, schematic or extracted")
    cmd.add_argument("--repeat", type=int, default=3)
    cmd.set_defaults(run=_runtime)

    cmd = commands.add_parser("tables", help="gm/ID tables of the kit's devices from ngspice DC sweeps")
    cmd.add_argument("--out", default=str(tables.FOLDER))
    cmd.add_argument("--corner", nargs="+", default=list(tables.CORNERS), choices=tables.CORNERS)
    cmd.add_argument("--temp", nargs="+", type=int, default=list(tables.TEMPS))
    cmd.add_argument("--jobs", type=positive_int, default=None, help="parallel ngspice runs, at most the core count")
    cmd.set_defaults(run=_tables)

    cmd = commands.add_parser("zin", help="feedback resistor RF for a wanted input impedance")
    cmd.add_argument("--gm", type=spice_number, required=True, help="gmn + gmp in S")
    cmd.add_argument("--rout", type=spice_number, required=True, help="output resistance in ohm")
    cmd.add_argument("--zin", type=number_list, required=True, help="input impedances in ohm, comma separated")
    cmd.set_defaults(run=_zin)

    cmd = commands.add_parser("gmid", help="device figures at a gm/ID from the tables")
    cmd.add_argument("--device", required=True, choices=tuple(tables.DEVICES))
    cmd.add_argument("--l", type=spice_number, required=True, help="channel length in m, such as 0.3u")
    cmd.add_argument("--gmid", type=spice_number, required=True, help="gm/ID in 1/V")
    cmd.add_argument("--vds", type=spice_number, required=True, help="|VDS| in V")
    cmd.add_argument("--finger", type=float, required=True, choices=tables.FINGERS_UM, help="finger width in um")
    cmd.add_argument("--corner", default="tt", choices=tables.CORNERS)
    cmd.add_argument("--temp", type=int, default=27)
    cmd.add_argument("--tables", default=str(tables.FOLDER))
    cmd.set_defaults(run=_gmid)

    cmd = commands.add_parser("study", help="RF trade study of isolation under mismatch against noise")
    cmd.add_argument("--design", default="design/mixer.json")
    cmd.add_argument("--folder", default=str(study.FOLDER), help="run folders")
    cmd.add_argument("--out", default=str(study.OUTPUT), help="folder of the table, record and plot")
    cmd.add_argument("--jobs", type=positive_int, default=None, help="parallel ngspice runs, at most the core count")
    cmd.set_defaults(run=_study)

    cmd = commands.add_parser("loss", help="conversion gain lost to the extracted layout, cell by cell")
    cmd.add_argument("--extracted", default=None, metavar="DIR",
                     help="netlists extracted before, DIR/CELL.spice, instead of extracting the layout")
    cmd.add_argument("--folder", default=str(loss.FOLDER), help="extracted netlists and run folders")
    cmd.add_argument("--out", default=str(loss.OUTPUT))
    cmd.add_argument("--jobs", type=positive_int, default=None, help="parallel ngspice runs, at most the core count")
    cmd.set_defaults(run=_loss)

    cmd = commands.add_parser("yield", help="yield of the extracted top cell over mismatch samples at tt and 1.0 V")
    cmd.add_argument("--samples", type=positive_int, default=montecarlo.SAMPLES, help="seeds 1 to N")
    cmd.add_argument("--extracted", default=None, metavar="DIR",
                     help="netlists extracted before, DIR/mixer.spice, instead of extracting the layout")
    cmd.add_argument("--against", default=None, metavar="DIR",
                     help="a sign-off output folder, such as build/signoff/mixer, whose mc samples are compared")
    cmd.add_argument("--folder", default=str(montecarlo.FOLDER), help="extracted netlists and run folders")
    cmd.add_argument("--out", default=str(montecarlo.OUTPUT), help="folder of yield.csv, yield.md and yield.png")
    cmd.add_argument("--jobs", type=positive_int, default=None, help="parallel ngspice runs, at most the core count")
    cmd.set_defaults(run=_yield)

    cmd = commands.add_parser("size", help="size the mixer from a spec file and verify it in ngspice")
    cmd.add_argument("spec", help="spec file, such as spec/mixer.toml")
    cmd.add_argument("--out", default=str(sizing.OUTPUT),
                     help="folder of mixer.json, sizing.md and sizing_trials.csv, design/ by default, where "
                          "the committed design/mixer.json, design/sizing.md and design/sizing_trials.csv are "
                          "overwritten")
    cmd.add_argument("--folder", default=str(sizing.FOLDER), help="run folders")
    cmd.add_argument("--tables", default=str(tables.FOLDER))
    cmd.add_argument("--jobs", type=positive_int, default=None, help="parallel ngspice runs, at most the core count")
    cmd.add_argument("--replay", default=None, metavar="RECORD",
                     help="replay a committed search record, such as design/sizing_trials.csv, instead of searching")
    cmd.set_defaults(run=_size)

    cmd = commands.add_parser("tolerance", help="largest deviation of a replay under perturbed tables and ngspice "
                                                "values")
    cmd.add_argument("spec", help="spec file, such as spec/mixer.toml")
    cmd.add_argument("--record", default=str(sizing.OUTPUT / record.NAME), help="search record to replay")
    cmd.add_argument("--scale", type=spice_number, required=True, help="relative perturbation of the tables")
    cmd.add_argument("--print-scale", type=spice_number, required=True,
                     help="relative perturbation of the values that ngspice prints")
    cmd.add_argument("--seed", type=positive_int, default=1, help="seed of the perturbation signs")
    cmd.add_argument("--folder", default=str(tolerance.FOLDER), help="run folders and perturbed tables")
    cmd.add_argument("--tables", default=str(tables.FOLDER))
    cmd.add_argument("--jobs", type=positive_int, default=None, help="parallel ngspice runs, at most the core count")
    cmd.set_defaults(run=_tolerance)

    cmd = commands.add_parser("samplers", help="trials to the first feasible design, TPE against random")
    cmd.add_argument("spec", help="spec file, such as spec/mixer.toml")
    cmd.add_argument("--trials", type=positive_int, default=None, help="trial count, the spec's by default")
    cmd.add_argument("--folder", default=str(sizing.FOLDER / "samplers"), help="run folders")
    cmd.add_argument("--tables", default=str(tables.FOLDER))
    cmd.add_argument("--jobs", type=positive_int, default=None, help="parallel ngspice runs, at most the core count")
    cmd.set_defaults(run=_samplers)

    cmd = commands.add_parser("predict", help="predicted and simulated gain at tt and 1.2 V into a record")
    cmd.add_argument("--design", default="design/mixer.json")
    cmd.add_argument("--cells", default="cells", help="folder of the cell netlists written from the design")
    cmd.add_argument("--tables", default=str(tables.FOLDER))
    cmd.add_argument("--folder", default="build/check/predict", help="run folder")
    cmd.add_argument("--out", default=str(predict.RECORD))
    cmd.set_defaults(run=_predict)

    cmd = commands.add_parser("check-prediction", help="predicted against simulated gain, within the limit")
    cmd.add_argument("--record", default=str(predict.RECORD))
    cmd.set_defaults(run=_check_prediction)

    cmd = commands.add_parser("check-allowance",
                              help="extracted gain of the last sign-off run against the schematic, within the allowance")
    cmd.add_argument("--report", default=str(allowance.REPORT), help="sign-off output folder that holds report.json")
    cmd.add_argument("--spec", default="spec/mixer.toml")
    cmd.add_argument("--record", default=str(allowance.RECORD), help="search record of the committed sizing")
    cmd.add_argument("--limits", default=str(ngspice.LIMITS))
    cmd.set_defaults(run=_check_allowance)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (design.DesignError, ngspice.SimulationError, tables.TableError, equations.EquationError,
            passives.PassiveError, predict.PredictionError, schematic.SchematicError, study.StudyError,
            judgement.SizingError, spec.SpecError, record.RecordError, loss.LossError,
            allowance.AllowanceError, montecarlo.YieldError) as error:
        print(f"alymixsizer: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
