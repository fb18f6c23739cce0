import argparse
import signal
import sys
import threading
from pathlib import Path

from . import output
from .errors import ForgeError
from .output import Terminated

DEFAULTS = {signal.SIGINT: signal.default_int_handler, signal.SIGTERM: signal.SIG_DFL}
STOPPED = {signal.SIGINT: ("interrupted", 130), signal.SIGTERM: ("terminated", 143)}


def stopped(number):
    word, code = STOPPED[number]
    print(f"ifmux-forge: {word}", file=sys.stderr)
    return code


def rules_command(args):
    from . import rules

    table = rules.from_kit(args.kit)
    rules.write(table, Path(args.out))
    print(f"wrote {args.out}: {len(table.entries)} rules")


def template_command(args):
    from . import template

    row = template.measure(args.kit)
    template.write(row, Path(args.out))
    print(f"wrote {args.out}")


def synth_command(args):
    from . import synthesis

    synthesis.build(args.cells, rules_path=Path(args.rules), template_path=Path(args.template), out=Path(args.out),
                    catalogue_file=Path(args.catalogue))


def lib_command(args):
    from . import library

    if args.views_only:
        written = library.write_views(args.cells or library.library_cells(args.config), out=args.out)
    else:
        written = library.make_lib(args.corners, args.cells or None, out=args.out, config=args.config)
    for path in written:
        print(f"wrote {path}")


def views_command(args):
    from . import library

    for path in library.make_views(args.cell, out=args.out, config=args.config):
        print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ifmux-forge")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("rules", help="parse the kit's DRC deck into the rule table")
    command.add_argument("--from-kit", dest="kit", nargs="?", const="ihp-sg13g2", required=True)
    command.add_argument("--out", default="rules/sg13g2.toml")
    command.set_defaults(run=rules_command)

    command = commands.add_parser("template", help="measure the row template from kit cells")
    command.add_argument("--from-kit", dest="kit", nargs="?", const="ihp-sg13g2", required=True)
    command.add_argument("--out", default="templates/sg13g2_row.toml")
    command.set_defaults(run=template_command)

    command = commands.add_parser("synth", help="build layout, LEF and CDL from cell netlists")
    command.add_argument("cells", nargs="+", help="cells/NAME.cir files")
    command.add_argument("--rules", default="rules/sg13g2.toml")
    command.add_argument("--template", default="templates/sg13g2_row.toml")
    command.add_argument("--catalogue", default="cells/catalogue.toml")
    command.add_argument("--out", default="build")
    command.set_defaults(run=synth_command)

    command = commands.add_parser("lib", help="characterise the built cells and write their Liberty, Verilog and datasheets")
    command.add_argument("cells", nargs="*", help="cells to characterise (default: every cell of the configuration)")
    command.add_argument("--corners", nargs="+", help="corners by first word, such as typ slow (default: all)")
    command.add_argument("--views-only", action="store_true",
                         help="only rewrite the Verilog, datasheets and pictures from the records there are")
    command.add_argument("--config", default="signoff/ifx.toml")
    command.add_argument("--out", default="build")
    command.set_defaults(run=lib_command)

    command = commands.add_parser("views", help="write one cell's LEF, Liberty, Verilog and datasheet")
    command.add_argument("cell", help="cell name, such as gdimux2_1")
    command.add_argument("--config", default="signoff/ifx.toml")
    command.add_argument("--out", default="build")
    command.set_defaults(run=views_command)

    args = parser.parse_args(argv)

    # A signal that lands inside a third-party import can come out as another exception (seen in
    # shapely under gdsfactory's import), so the handler notes every one it turns into an exception.
    interrupts = output.received
    interrupts.clear()

    def interrupt(number, frame):
        interrupts.append(number)
        raise KeyboardInterrupt if number == signal.SIGINT else Terminated

    # Python only prints an exception raised in a weakref callback, and the write stage stops at its
    # next check instead, so the print is dropped.
    def unraisable(report):
        if not (interrupts and issubclass(report.exc_type, KeyboardInterrupt)):
            hook(report)

    previous, hook = {}, sys.unraisablehook
    if threading.current_thread() is threading.main_thread():
        for number, default in DEFAULTS.items():
            if signal.getsignal(number) is default:
                previous[number] = signal.signal(number, interrupt)
        sys.unraisablehook = unraisable
    try:
        args.run(args)
        if interrupts:
            return stopped(interrupts[0])
    except ForgeError as error:
        # split at newlines alone, because a message may quote a form feed or other line break in a name
        for line in str(error).split("\n"):
            print(f"ifmux-forge: {line}", file=sys.stderr)
        return 1
    except OSError as error:
        if error.filename is None:
            raise
        print(f"ifmux-forge: {error.filename}: {error.strerror or error}", file=sys.stderr)
        return 1
    except Exception:
        if not interrupts:
            raise
        return stopped(interrupts[0])
    except KeyboardInterrupt as error:
        return stopped(interrupts[0] if interrupts else signal.SIGTERM if isinstance(error, Terminated) else signal.SIGINT)
    finally:
        for number, handler in previous.items():
            signal.signal(number, handler)
        sys.unraisablehook = hook
    return 0


if __name__ == "__main__":
    sys.exit(main())
