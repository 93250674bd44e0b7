import argparse
import sys

from ivex import kit, liberty, macro as macro_module, pending, sweep
from ivex.spice.cache import CacheError
from ivex.spice.deck import DeckError
from ivex.spice.runner import RunError, Stopped, restore_signals, stop_on_signals

ERRORS = (macro_module.MacroError, kit.KitError, sweep.SweepError, liberty.LibertyError, RunError, DeckError,
          CacheError)


def _sweep(args):
    sweep.check_jobs(args.jobs)
    design = macro_module.load(args.macro)
    result = sweep.sweep(design, args.corner or design.corner, build=args.build, jobs=args.jobs)
    stats = result["stats"]
    print(f"sweep {result['corner']} run {result['run']}: {stats['processes']} ngspice processes, "
          f"{stats['transients']} transients, {stats['cache_hits']} cached points")
    return 0


def _emit(args):
    if not args.liberty:
        print("ivex emit: nothing to write; give --liberty", file=sys.stderr)
        return 2
    design = macro_module.load(args.macro)
    path = liberty.write(design, args.corner or design.corner, build=args.build)
    print(path)
    return 0


def _pending(args):
    return pending.main([args.path])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ivex")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("sweep", help="characterise every port of the macro at one corner")
    command.add_argument("macro", nargs="?", default="macro/macro.yaml")
    command.add_argument("--corner")
    command.add_argument("--jobs", type=int)
    command.add_argument("--build", default="build")
    command.set_defaults(run=_sweep)

    command = commands.add_parser("emit", help="write the macro's views from the sweep")
    command.add_argument("--liberty", action="store_true")
    command.add_argument("--corner")
    command.add_argument("--macro", default="macro/macro.yaml")
    command.add_argument("--build", default="build")
    command.set_defaults(run=_emit)

    command = commands.add_parser("pending", help="print the pending list and refuse a parked accuracy gate")
    command.add_argument("path", nargs="?", default="signoff/pending")
    command.set_defaults(run=_pending)

    args = parser.parse_args(argv)
    previous = stop_on_signals()
    try:
        return args.run(args)
    except ERRORS as error:
        print(f"ivex {args.command}: {error}", file=sys.stderr)
        return 1
    except Stopped as stop:
        print(f"ivex {args.command}: stopped by {stop.signal_name}; every point simulated before it stays cached",
              file=sys.stderr, flush=True)
        return 130
    finally:
        restore_signals(previous)


if __name__ == "__main__":
    sys.exit(main())
