"""Command line interface"""

import argparse
import json
import sys
from pathlib import Path

from pacebias import __version__, netlist, sizes


class CommandError(Exception):
    """Error that ends a command"""


def main(argv=None) -> int:
    parser = _parser()
    arguments = parser.parse_args(argv)
    try:
        message = arguments.command(arguments)
    except (sizes.SizesError, netlist.NetlistError, CommandError) as error:
        print(f"pacebias: {error}", file=sys.stderr)
        return 2
    print(message)
    return 0


def _parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(
        prog="pacebias", description="Sizing tool for bias circuits on sky130."
    )
    parser.add_argument("--version", action="version", version=f"pacebias {__version__}")
    commands = parser.add_subparsers(metavar="COMMAND", required=True)

    # Add sizes command
    command = commands.add_parser("sizes", help="check a sizes file and export it as JSON")
    command.add_argument("file", metavar="FILE", help="sizes file (TOML)")
    command.add_argument("--json", metavar="OUT", required=True, help="JSON file to write")
    command.set_defaults(command=_sizes)

    # Add netlist command
    command = commands.add_parser("netlist", help="write the SPICE subcircuit of a cell")
    command.add_argument("file", metavar="FILE", help="sizes file (TOML)")
    command.add_argument("--out", metavar="OUT", required=True, help="SPICE file to write")
    command.set_defaults(command=_netlist)

    return parser


def _sizes(arguments) -> str:
    cell_sizes = sizes.read(arguments.file)
    text = json.dumps(cell_sizes.to_json(), indent=2) + "\n"
    _write(Path(arguments.json), text)
    return f"Wrote the sizes of {cell_sizes.cell.name} to {arguments.json}"


def _netlist(arguments) -> str:
    cell_sizes = sizes.read(arguments.file)
    text = netlist.render(cell_sizes)
    _write(Path(arguments.out), text)
    return f"Wrote the subcircuit {cell_sizes.cell.name} to {arguments.out}"


def _write(path: Path, text: str):
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
    except FileExistsError as error:
        raise CommandError(f"{error.filename}: not a folder") from None
    except OSError as error:
        raise CommandError(f"{error.filename or path.parent}: {error.strerror or error}") from None
    try:
        path.write_text(text)
    except OSError as error:
        raise CommandError(f"{error.filename or path}: {error.strerror or error}") from None
