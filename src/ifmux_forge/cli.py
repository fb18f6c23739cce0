import argparse
import sys
from pathlib import Path

from .errors import ForgeError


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

    synthesis.build(args.cells, rules_path=Path(args.rules), template_path=Path(args.template), out=Path(args.out))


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
    command.add_argument("--out", default="build")
    command.set_defaults(run=synth_command)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except ForgeError as error:
        print(f"ifmux-forge: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
