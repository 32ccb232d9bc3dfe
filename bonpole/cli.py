# ============================================================================
# cli.py    the bonpole command
# ============================================================================

import argparse
import resource
import subprocess
import sys
from pathlib import Path

import time

from bonpole import drawn_fit, fit, inductor, lines, parasitics, rescale, resize, resonance, switch, tuning, wiring
from bonpole.annotate import AnnotateError, annotate_resonator, annotate_sized_fet, annotate_switch_fet, annotate_top
from bonpole.ngspice import NgspiceError, point
from bonpole.sizes import SizeError
from bonpole.tomlfile import TomlError


def run_fit(args):
    netlists = [Path(args.netlists) / f"{Path(size_file).stem}.spice" for size_file in args.sizes]
    cells, points = fit.fit_all(args.limits, args.sizes, netlists, args.runs, args.jobs)
    fit.write(args.output, cells, points, args.limits)
    used = sum(usage.ru_utime + usage.ru_stime for usage in map(resource.getrusage, (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)))
    print(f"bonpole: fitted {len(points)} points at {', '.join(f'{cell.width_um:g}' for cell in cells)} um "
          f"into {args.output}, {used:.1f} core-seconds")


def run_fit_drawn(args):
    netlists = [Path(args.netlists) / f"{Path(size_file).stem}.spice" for size_file in args.sizes]
    cells, points = drawn_fit.fit_all(args.limits, args.sizes, netlists, args.runs, args.jobs)
    drawn_fit.write(args.output, cells, points, args.limits)
    used = sum(usage.ru_utime + usage.ru_stime for usage in map(resource.getrusage, (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)))
    print(f"bonpole: fitted {len(points)} five-port points at pre_layout=0 and "
          f"{', '.join(f'{cell.width_um:g}' for cell in cells)} um into {args.output}, {used:.1f} core-seconds")


def run_wiring(args):
    entries = wiring.measure_all(args.cells, args.limits, args.schematics, args.extracted, args.runs, args.points, args.jobs)
    wiring.write(args.output, entries, args.limits)
    print(wiring.table(entries))
    print(f"bonpole: wiring of {len(entries)} cell points into {args.output}")


def run_tune(args):
    points = fit.read(args.fit)
    entries = [tuning.tune(tuning.read_request(request), points) for request in args.requests]
    tuning.write(args.output, entries, args.fit)
    for entry in entries:
        print(f"bonpole: {entry['cell']} {entry['inductance_ph']:.1f} pH with {entry['cap_ff']:.2f} fF "
              f"({entry['cap_um']:g} um square) tunes {entry['device_ff']:.2f} fF of the {entry['device_um']:g} um device "
              f"to {entry['tuned_ghz']:.3f} GHz")


def run_resonance(args):
    rows = resonance.study_all(args.tuning, args.schematics, args.extracted, args.leads, args.limits, args.runs)
    top = ()
    given = [args.sizing, args.top, args.lines, args.top_schematic]
    if any(given) and not all(given):
        raise resonance.ResonanceError("--sizing, --top, --lines and --top-schematic go together")
    if all(given):
        top = resonance.study_top(args.sizing, args.top, args.lines, args.top_schematic, args.limits, args.runs)
    resonance.write(args.output, rows, args.tuning, top, (args.sizing, args.top, args.lines))
    print(resonance.table_text(rows))
    if top:
        print(resonance.top_table_text(top))
    print(f"bonpole: resonance of {len(rows)} resonator cells and {len(top)} shunt nodes of the switch into {args.output}")
    misses = resonance.off_target(top)
    for miss in misses:
        print(f"bonpole: {miss}")


def run_parasitics(args):
    table = parasitics.measure(args.extracted, args.lines, args.block)
    parasitics.write(args.output, table, args.extracted, args.lines)
    for entry in table["device"]:
        print(f"bonpole: {entry['role']:10s} {entry['drain_ohm']:.3f} + {entry['source_ohm']:.3f} ohm of wiring, "
              f"{entry['coupling_ff']:.2f} fF across")
    for entry in table["resonator"]:
        print(f"bonpole: {entry['role']:10s} coil {entry['coil_ohm']:.3f} ohm of wiring in series")
    for entry in table["net"]:
        print(f"bonpole: {entry['net']:10s} {entry['wiring_ff']:.2f} fF of wiring")
    print(f"bonpole: parasitics of {args.block} with {len(table['line'])} lines into {args.output}")


def run_resize_pass(args):
    found = resize.record_pass(args.record, args.number, args.before, args.after, args.parasitics)
    if found:
        print(f"bonpole: pass {args.number} moved {len(found)} sizes: {'; '.join(found)}")
        return 3
    print(f"bonpole: pass {args.number} settled: bonpole size on the parasitics of {args.before}'s own layout returns it")
    return 0


def run_resize_check(args):
    start = time.time()
    check = resize.check_extracted(args.netlist, args.lines, args.schematic, args.deck, args.limits, args.runs)
    resize.record_check(args.record, args.netlist, check)
    names = list(dict.fromkeys(row.figure for row in check.rows))
    for key, figures in check.points.items():
        print(f"bonpole: Q = {inductor.QUALITY:g} at {resize.label(key)}: " + ", ".join(f"{name} {figures[name]:.3f}" for name in names))
    for quality, figures in check.figures.items():
        if quality != inductor.QUALITY:
            print(f"bonpole: Q = {quality:g} at {resize.label(resize.CROSSING_POINT)}: "
                  + ", ".join(f"{name} {figures[name]:.3f}" for name in names))
    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    runs = len(check.points) + len(check.figures) - 1
    print(f"bonpole: {runs} runs on {args.netlist} in {time.time() - start:.0f} s, "
          f"{sum(usage.ru_utime + usage.ru_stime for usage in used):.1f} core-seconds")
    if check.misses:
        for miss in check.misses:
            print(f"bonpole: {miss}", file=sys.stderr)
        print(f"bonpole: the settled sizing misses {len(check.misses)} rows and points on {args.netlist}, "
              f"see {args.record}", file=sys.stderr)
        return 1
    print(f"bonpole: {args.netlist} meets every sparam row at the {len(check.points)} points, figures in {args.record}")
    return 0


def run_size(args):
    start = time.process_time()
    drawn = args.parasitics if args.parasitics and Path(args.parasitics).is_file() else None
    if drawn and not args.fit_drawn:
        raise switch.SwitchError(f"the drawn terms of {drawn} need the five-port device fit (--fit-drawn)")
    inputs = switch.read_inputs(args.limits, args.fit, args.extraction, args.resonance, drawn, args.fit_drawn if drawn else None)
    start_design = switch.read(args.start) if drawn and args.start and Path(args.start).is_file() else None
    design, rows, search = switch.size(inputs, start_design)
    generator = (f"bonpole size {args.block} from {args.fit}, {args.limits}, {args.extraction} and {args.resonance}"
                 + (f", with the drawn terms of {drawn} and the five-port device fit {args.fit_drawn}"
                    + (f", from {args.start}" if start_design else "") if drawn else ""))
    table, first = switch.record(design, rows, search, inputs, generator)
    switch.write(args.output, table, first)
    print(switch.summary(table))
    if not table["search_stopped"]:
        print(f"bonpole: the search used all its {table['search_evaluations']} evaluations before it stopped")
    print(f"bonpole: {args.block} sized in {table['search_evaluations']} evaluations of the whole table, "
          f"{table['bound_evaluations'] + table['fault_evaluations']} more for its record, into {args.output}, "
          f"{time.process_time() - start:.1f} core-seconds")


def run_rescale(args):
    for path, changes in rescale.rescale_files(args.sizing, args.netlists):
        moved = [f"{name} {before} to {after}" for name, before, after in changes if before != after]
        print(f"bonpole: {path} rescaled to {args.sizing}: " + (", ".join(moved) + " fingers" if moved else "no device moves"))


def run_bench(args):
    """A command bench run as signoff would run it, on a netlist and at a point of the project's choice."""
    corner = point(args.limits, args.corner, args.temp)
    command = args.bench_command[1:] if args.bench_command[:1] == ["--"] else args.bench_command
    if not command:
        raise lines.LinesError("no bench command follows --")
    folder = Path(args.folder)
    if folder.exists() and any(folder.iterdir()):
        raise lines.LinesError(f"run folder {folder} is not empty")
    folder.mkdir(parents=True, exist_ok=True)
    environment = lines.own_environment(folder, args.netlist, corner, args.temp, args.model)
    return subprocess.run(command, env=environment | {"SIGNOFF_CORNER": corner.name, "SIGNOFF_TEMP": f"{args.temp:g}"}).returncode


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bonpole")
    commands = parser.add_subparsers(dest="command", required=True)

    annotate = commands.add_parser("annotate", help="write sizes into a copy of a schematic")
    annotate.add_argument("schematic")
    annotate.add_argument("sizes")
    annotate.add_argument("output")

    annotating = commands.add_parser("annotate-resonator", help="write a tuned resonator's sizes into its schematic")
    annotating.add_argument("schematic")
    annotating.add_argument("tuning", help="tuning file that holds the cell")
    annotating.add_argument("output", help="annotated schematic, named after its cell")

    fitting = commands.add_parser("fit", help="fit the switch device at every corner and temperature")
    fitting.add_argument("sizes", nargs="+", help="size files of the fitted widths, named after their cells")
    fitting.add_argument("--limits", required=True, help="locked limits file that gives corners and temperatures")
    fitting.add_argument("--netlists", required=True, help="folder of the cells' netlists")
    fitting.add_argument("--runs", required=True, help="folder for the ngspice runs, emptied first")
    fitting.add_argument("--output", required=True)
    fitting.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: the usable cores)")

    fitting_drawn = commands.add_parser("fit-drawn", help="five-port fit of the switch device at pre_layout=0: drain, source, ring, body and gate")
    fitting_drawn.add_argument("sizes", nargs="+", help="size files of the fitted widths, named after their cells")
    fitting_drawn.add_argument("--limits", required=True, help="locked limits file that gives corners and temperatures")
    fitting_drawn.add_argument("--netlists", required=True, help="folder of the cells' netlists")
    fitting_drawn.add_argument("--runs", required=True, help="folder for the ngspice runs, emptied first")
    fitting_drawn.add_argument("--output", required=True)
    fitting_drawn.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: the usable cores)")

    measuring = commands.add_parser("wiring", help="extracted switch cells against their schematics")
    measuring.add_argument("cells", nargs="+")
    measuring.add_argument("--limits", required=True, help="locked limits file that gives the corners")
    measuring.add_argument("--schematics", required=True, help="folder of the schematic netlists")
    measuring.add_argument("--extracted", required=True, help="folder of the extracted netlists")
    measuring.add_argument("--runs", required=True, help="folder for the ngspice runs, each cell's folder emptied first")
    measuring.add_argument("--output", required=True)
    measuring.add_argument("--points", nargs="+", default=list(wiring.POINTS), metavar="CORNER:TEMP",
                           help=f"corners and temperatures (default: {' '.join(wiring.POINTS)})")
    measuring.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: the usable cores)")
    model = commands.add_parser("inductor", help="write the inductor2 model")
    model.add_argument("--output", required=True)

    tuner = commands.add_parser("tune", help="tune resonators to the fitted off device")
    tuner.add_argument("requests", nargs="+", help="resonator size files, named after their cells")
    tuner.add_argument("--fit", required=True, help="fit.toml of the switch device")
    tuner.add_argument("--output", required=True)
    resonating = commands.add_parser("resonance", help="simulated resonators against their closed form")
    resonating.add_argument("--tuning", required=True)
    resonating.add_argument("--limits", required=True, help="locked limits file that gives the corners")
    resonating.add_argument("--schematics", required=True, help="folder of the schematic netlists")
    resonating.add_argument("--extracted", required=True, help="folder of the extracted netlists")
    resonating.add_argument("--leads", required=True, help="folder of the generators' lead files")
    resonating.add_argument("--runs", required=True, help="folder for the ngspice runs, each cell's folder emptied first")
    resonating.add_argument("--sizing", help="sizing.toml of the whole switch")
    resonating.add_argument("--top", help="extracted netlist of the whole switch")
    resonating.add_argument("--lines", help="lines file of the whole switch")
    resonating.add_argument("--top-schematic", help="xschem netlist of the whole switch")
    resonating.add_argument("--output", required=True)
    sizing = commands.add_parser("size", help="size the whole switch from the fit and the locked rows")
    sizing.add_argument("block", choices=["tr_switch"])
    sizing.add_argument("--limits", required=True, help="locked limits file")
    sizing.add_argument("--fit", required=True, help="fit.toml of the switch device")
    sizing.add_argument("--extraction", required=True, help="extraction.toml of the device cells")
    sizing.add_argument("--resonance", required=True, help="resonance.toml of the drawn resonator")
    sizing.add_argument("--output", required=True)
    sizing.add_argument("--parasitics", help="parasitics.toml of the drawn switch, used in place of the planned terms when it exists")
    sizing.add_argument("--start", help="a sizing.toml to start from when the drawn terms are used")
    sizing.add_argument("--fit-drawn", help="fit_drawn.toml, the five-port device fit that the drawn terms take")

    drawn = commands.add_parser("parasitics", help="the drawn layout terms of the switch network")
    drawn.add_argument("block", choices=["tr_switch"])
    drawn.add_argument("--extracted", required=True, help="own extraction of the whole switch")
    drawn.add_argument("--lines", required=True, help="lines file of the drawn switch")
    drawn.add_argument("--output", required=True)

    passing = commands.add_parser("resize-pass", help="compare a sizing with its resize and record the pass")
    passing.add_argument("--number", type=int, required=True)
    passing.add_argument("--before", required=True, help="the sizing whose layout gave the parasitics")
    passing.add_argument("--after", required=True, help="what bonpole size returned on them")
    passing.add_argument("--parasitics", required=True)
    passing.add_argument("--record", required=True, help="resize.toml")

    checking = commands.add_parser("resize-check", help="the sparam rows on the full extraction, with the Q crossing")
    checking.add_argument("--netlist", required=True, help="full extraction of the whole switch")
    checking.add_argument("--lines", required=True, help="lines file of the drawn switch")
    checking.add_argument("--schematic", required=True, help="xschem netlist of the whole switch")
    checking.add_argument("--deck", required=True, help="sparam testbench")
    checking.add_argument("--limits", required=True, help="locked limits file")
    checking.add_argument("--record", required=True, help="resize.toml, whose last pass takes the figures")
    checking.add_argument("--runs", required=True, help="folder for the ngspice runs, emptied first")

    sized = commands.add_parser("annotate-sized", help="write a sized device into a copy of switch_fet.sch")
    sized.add_argument("schematic")
    sized.add_argument("sizing")
    sized.add_argument("output", help="annotated schematic, named after the device's cell")

    top = commands.add_parser("annotate-top", help="write the sized link coil and bleeds into a copy of the top")
    top.add_argument("schematic")
    top.add_argument("sizing")
    top.add_argument("output")

    benching = commands.add_parser("bench", help="run a command bench outside signoff on a netlist at one point")
    benching.add_argument("--netlist", required=True, help="extracted netlist of the whole switch")
    benching.add_argument("--corner", required=True)
    benching.add_argument("--temp", required=True, type=float)
    benching.add_argument("--folder", required=True, help="run folder, new or empty")
    benching.add_argument("--limits", default="signoff/tr_switch.limits.toml")
    benching.add_argument("--model", default="models/inductor2.lib", help="inductor2 library")
    benching.add_argument("bench_command", nargs=argparse.REMAINDER, help="-- and the bench command")

    rescaling = commands.add_parser("rescale", help="write the switch devices of a sizing into built extractions")
    rescaling.add_argument("netlists", nargs="+", help="extracted netlists of the whole switch, rewritten in place")
    rescaling.add_argument("--sizing", required=True)
    args = parser.parse_args(argv)

    try:
        if args.command == "annotate":
            annotate_switch_fet(args.schematic, args.sizes, args.output)
        elif args.command == "annotate-resonator":
            annotate_resonator(args.schematic, args.tuning, args.output)
        elif args.command == "inductor":
            inductor.write_library(args.output)
        elif args.command == "tune":
            run_tune(args)
        elif args.command == "resonance":
            run_resonance(args)
        elif args.command == "fit":
            run_fit(args)
        elif args.command == "fit-drawn":
            run_fit_drawn(args)
        elif args.command == "wiring":
            run_wiring(args)
        elif args.command == "size":
            run_size(args)
        elif args.command == "parasitics":
            run_parasitics(args)
        elif args.command == "resize-pass":
            return run_resize_pass(args)
        elif args.command == "resize-check":
            return run_resize_check(args)
        elif args.command == "annotate-sized":
            annotate_sized_fet(args.schematic, args.sizing, args.output)
        elif args.command == "annotate-top":
            annotate_top(args.schematic, args.sizing, args.output)
        elif args.command == "rescale":
            run_rescale(args)
        elif args.command == "bench":
            return run_bench(args)
    except (AnnotateError, SizeError, NgspiceError, fit.FitError, wiring.WiringError, TomlError,
            inductor.InductorError, tuning.TuningError, resonance.ResonanceError, switch.SwitchError,
            parasitics.ParasiticsError, lines.LinesError, resize.ResizeError, rescale.RescaleError, OSError) as error:
        print(f"bonpole: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
