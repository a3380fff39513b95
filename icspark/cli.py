import argparse
import signal
import sys
from pathlib import Path

from icspark.buildfolder import BuildError
from icspark.cells import CELLS, FLAVOURS
from icspark.corners import CORNER_NAMES
from icspark.decks import DeckError
from icspark.kit import KitError
from icspark.pool import DECK_HASH, Interrupted, RunError, Terminated, cached_deck
from icspark.runinfo import Selection, SelectionError, job_count


def terminate(number, frame):
    raise Terminated


def whole_number(text: str) -> int:
    try:
        return job_count(text)
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def deck_hash_text(text: str) -> str:
    if not DECK_HASH.fullmatch(text.lower()):
        raise argparse.ArgumentTypeError(f"{text!r} is not a deck hash of 64 hexadecimal digits")
    return text.lower()


def add_selection(parser: argparse.ArgumentParser) -> None:
    parser.add_argument("--cell", action="append", default=[], choices=list(CELLS),
                        help="run only this cell of the sample (repeatable)")
    parser.add_argument("--flavour", action="append", default=[], choices=list(FLAVOURS),
                        help="run only this flavour of the sample (repeatable)")
    parser.add_argument("--corner", action="append", default=[], choices=list(CORNER_NAMES),
                        help="run only this corner of the sample (repeatable)")


def selection_of(args: argparse.Namespace) -> Selection:
    return Selection(tuple(dict.fromkeys(args.cell)), tuple(dict.fromkeys(args.flavour)),
                     tuple(dict.fromkeys(args.corner)))


def page_written(out: Path, manifest: dict, named: bool, committed: Path, source: str) -> str:
    """The line that says where a page went, and why the committed page was left alone."""
    from icspark.least import full_run

    if full_run(manifest) or named:
        return f"written {out}"
    return (f"written {out} from the {manifest.get('selection')}; "
            f"{committed.relative_to(committed.parent.parent)} is written only from {source} of the whole "
            f"sample full, and is left as it was")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="icspark")
    parser.add_argument("--build", type=Path, default=Path("build"), help="build folder")
    parser.add_argument("--jobs", type=whole_number, default=None,
                        help="ngspice runs at once, a whole number of at least 1 (default: cores)")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="critical-charge searches of a sample")
    run.add_argument("--sample", default="ci",
                     help="ci (the default), wires (the wire study) or full (every configuration)")
    add_selection(run)
    library = commands.add_parser("liberty", help="characterise the cells and write a Liberty per corner")
    library.add_argument("--sample", default="ci", choices=["ci", "full"],
                         help="ci: the method's CI cells on its committed grid; full: six cells, grid grown")
    library.add_argument("--method", default="ramp", choices=["ramp", "nets"],
                         help="ramp: straight ramp, 5 to 320 ps (the default); nets: the driver waveform, "
                              "5 to 2560 ps, a load below every pin, the error-controlled step")
    add_selection(library)
    montecarlo = commands.add_parser("montecarlo", help="critical charge over 100 samples of TFIN")
    montecarlo.add_argument("--sample", default="ci", choices=["ci", "full"],
                            help="ci: INVx1 and NAND2xp5; full: the six cells' least-charge configurations")
    commands.add_parser("waveform", help="the nets library's input edge from ngspice, into liberty/waveform.json "
                        "and signoff/icspark_nets.toml")
    verilog = commands.add_parser("verilog", help="write the Verilog models of the six cells")
    verilog.add_argument("--out", type=Path, default=Path("verilog"))
    verilog.add_argument("--liberty", type=Path, default=Path("samples/icspark_R_tt_nominal.lib"),
                         help="library whose tables give the specify delays")
    bench = commands.add_parser("bench", help="a signoff bench, on signoff's header and netlist")
    bench.add_argument("name", choices=["qcrit", "wire"])
    bench.add_argument("--sample", help="the sample whose wire nets the wire bench runs, as the "
                       "configuration's command names it (needed by wire; qcrit runs the ci sample)")
    check = commands.add_parser("check-pending", help="accuracy and wire rows of signoff/pending "
                                "against the configuration and the table of the sample it names")
    check.add_argument("--config", type=Path, default=Path("signoff/icspark.toml"))
    check.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    least = commands.add_parser("least", help="the page of least critical charges from the last run")
    least.add_argument("--out", type=Path, default=None,
                       help="page to write (default: doc/least_charges.rst from the full run's table, "
                            "BUILD/least_charges.rst from any other)")
    results = commands.add_parser("results", help="the results page from the build folder's tables and "
                                  "the full sign-off's report")
    results.add_argument("--out", type=Path, default=None,
                         help="page to write (default: doc/results.rst from the full run's tables, "
                              "BUILD/results.rst from any other)")
    results.add_argument("--signoff", type=Path, default=None,
                         help="sign-off report (default: BUILD/signoff/icspark_full/report.json)")
    deck = commands.add_parser("deck", help="write out the deck of a deck hash from the cache")
    deck.add_argument("hash", type=deck_hash_text)
    args = parser.parse_args(argv)
    command = " ".join(["icspark", *(sys.argv[1:] if argv is None else argv)])

    from icspark import flow
    from icspark.liberty import run_library
    from icspark.nldm import CharacterisationError
    from icspark.synth import SynthError

    # SIGTERM (CI's timeout) stops a run as Ctrl-C does
    previous = signal.signal(signal.SIGTERM, terminate)
    try:
        if args.command == "run":
            return flow.run(args.sample, args.jobs, args.build, command, selection_of(args))
        if args.command == "liberty":
            try:
                return run_library(args.sample, args.jobs, args.build, command, selection_of(args), args.method)
            except (CharacterisationError, SynthError) as error:
                print(f"icspark: {error}", file=sys.stderr)
                return 1
        if args.command == "montecarlo":
            from icspark.montecarlo import MonteCarloError, run_montecarlo

            try:
                return run_montecarlo(args.sample, args.jobs, args.build, command)
            except MonteCarloError as error:
                print(f"icspark: {error}", file=sys.stderr)
                return 1
        if args.command == "waveform":
            from icspark.waveform import WAVEFORM_FILE, run_waveform

            waveform = run_waveform(args.jobs, args.build, command)
            print(f"written {WAVEFORM_FILE.relative_to(WAVEFORM_FILE.parent.parent)}: {len(waveform.points)} "
                  f"points, 0 to 1 in {waveform.span:.3f} slews")
            return 0
        if args.command == "verilog":
            from icspark.verilog import write_models

            for path in write_models(args.out, args.liberty):
                print(f"written {path}")
            return 0
        if args.command == "bench":
            if args.name == "wire":
                if not args.sample:
                    parser.error("bench wire needs --sample, the sample that the configuration judges")
                return flow.bench_wire(args.jobs, args.build, args.sample)
            if args.sample:
                parser.error("bench qcrit runs the ci sample and takes no --sample")
            return flow.bench_qcrit(args.jobs, args.build)
        if args.command == "check-pending":
            from icspark.liberty import PLAN
            from icspark.pending import (accuracy_problems, coarse_corner_problems, config_name,
                                         liberty_row_problems, wire_row_problems, wire_sample)

            sample = wire_sample(args.config)
            flow.sample_named(sample)
            problems = accuracy_problems(args.config, args.pending)
            table = args.build / "nets" / "pi_models.csv"
            problems += wire_row_problems(table, args.pending, sample, config_name(args.config))
            problems += coarse_corner_problems(args.config, table)
            problems += liberty_row_problems(PLAN, args.pending)
            for problem in problems:
                print(f"icspark: {problem}", file=sys.stderr)
            return 1 if problems else 0
        if args.command == "least":
            from icspark.kit import Kit
            from icspark.least import (COMMITTED_PAGE, cell_nets, page_path, read_manifest, read_records,
                                       write_least_rst)

            folder = args.build / "qcrit"
            manifest = read_manifest(folder / "run.json")
            records = read_records(folder / "qcrit.csv")
            out = page_path(manifest, args.out, args.build)
            nets = cell_nets(Kit.from_environment(), {(r.cell, r.flavour) for r in records})
            write_least_rst(records, manifest, nets, out)
            print(page_written(out, manifest, args.out is not None, COMMITTED_PAGE, "the table"))
            return 0
        if args.command == "results":
            from icspark.results import COMMITTED_PAGE as RESULTS_PAGE, write_results

            out, manifest = write_results(args.build, args.out, args.signoff)
            print(page_written(out, manifest, args.out is not None, RESULTS_PAGE, "the tables"))
            return 0
        if args.command == "deck":
            sys.stdout.write(cached_deck(args.build / "cache", args.hash))
            return 0
    except Interrupted as interrupt:
        print(f"icspark: {interrupt}", file=sys.stderr)
        return 143 if interrupt.terminated else 130
    except KeyboardInterrupt as interrupt:
        terminated = isinstance(interrupt, Terminated)
        print(f"icspark: {'terminated' if terminated else 'interrupted'}; finished runs stay in "
              f"{args.build / 'cache'}, and no file is left half-written", file=sys.stderr)
        return 143 if terminated else 130
    except (KitError, DeckError, RunError, BuildError, SelectionError, OSError, ValueError,
            CharacterisationError) as error:
        print(f"icspark: {error}", file=sys.stderr)
        return 2
    finally:
        signal.signal(signal.SIGTERM, previous)
    return 2
