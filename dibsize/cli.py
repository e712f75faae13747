import argparse
import sys

from . import params as params_module


def command_params(args):
    values = params_module.read_params(args.file)
    if args.tcl:
        sys.stdout.write(params_module.tcl(values))
    else:
        for name, value in values.items():
            print(f"{name} = {value:g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dibsize")
    commands = parser.add_subparsers(dest="command", required=True)

    reader = commands.add_parser("params", help="read and check a parameter include")
    reader.add_argument("file")
    reader.add_argument("--tcl", action="store_true", help="write Tcl set commands for the layout generators")
    reader.set_defaults(run=command_params)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except params_module.ParamError as error:
        print(f"dibsize: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
