"""Command line interface"""

import argparse
import json
import sys
from pathlib import Path

from pacebias import (
    __version__, benches, core, cores, drift, kit, loop, netlist, predict, schematic, sizes, sizing, spec, tables,
)


class CommandError(Exception):
    """Error that ends a command"""


def main(argv=None) -> int:
    parser = _parser()
    arguments = parser.parse_args(argv)
    try:
        message = arguments.command(arguments)
    except (sizes.SizesError, netlist.NetlistError, tables.TableError, spec.SpecError, core.SizingError,
            sizing.SizingFileError, kit.KitError, predict.PredictError, loop.LoopError, drift.DriftError,
            schematic.SchematicError, benches.BenchError, CommandError) as error:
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

    # Add size command
    command = commands.add_parser(
        "size", help="size the core for a specification",
        description="Size the core of a bias reference from a specification, check it at every corner, "
        "and write the sizing with its predicted operating points.",
    )
    command.add_argument("file", metavar="FILE", help="specification file (TOML)")
    command.add_argument("--out", help="sizing file to write (default: build/sizing/NAME.json)")
    command.add_argument("--tables", default="build/tables", help="folder of the tables")
    command.set_defaults(command=_size)

    # Add predict command
    command = commands.add_parser(
        "predict", help="predict the currents at a corner",
        description="Print IP, IC, the output and the core current that the sizing predicts at a corner. "
        "With --bench, run as the bench predict: take the corner from SIGNOFF_CORNER, SIGNOFF_VDD and "
        "SIGNOFF_TEMP, simulate $SIGNOFF_NETLIST with $SIGNOFF_HEADER, and print the errors.",
    )
    command.add_argument("--corner", help="corner of the limits file, by name")
    command.add_argument("--vdd", type=float, help="supply in V (default: the corner's)")
    command.add_argument("--temp", type=float, help="temperature in C (default: the corner's)")
    command.add_argument("--bench", action="store_true", help="compare with ngspice as the bench predict")
    command.add_argument("--cell", default=sizing.CORE_CELL, help="subcircuit that the netlist holds")
    command.add_argument("--sizing", default="build/sizing/bias_ref.json", help="sizing file")
    command.add_argument("--tables", default="build/tables", help="folder of the tables")
    command.set_defaults(command=_predict)

    # Add loop command
    command = commands.add_parser(
        "loop", help="run the CTAT loop bench at a corner",
        description="Break the CTAT loop at the follower's gate in a copy of a netlist, and print the "
        "phase margin, the unity-gain frequency and the DC loop gain at a corner and supply. With --bench, "
        "run as the bench ctat_loop under signoff, on $SIGNOFF_NETLIST at SIGNOFF_CORNER and SIGNOFF_VDD.",
    )
    _bench_arguments(command, "ctat_loop", "build/netlist/bias_core.spice", sizing.CORE_CELL, "build/loop")
    command.add_argument("--tables", default="build/tables", help="folder of the tables")
    command.set_defaults(command=_loop)

    # Add drift command
    command = commands.add_parser(
        "drift", help="run the temperature deck with the documented resistor coefficients",
        description="Give every res_xhigh_po of a netlist the documented coefficients tc1 and tc2, which "
        "ngspice drops from the kit's model, and print the drift of every output from -40 to 125 C against "
        "27 C and the core current at 125 C. With --bench, run as the bench temp_rtc under signoff, on "
        "$SIGNOFF_NETLIST at SIGNOFF_CORNER and SIGNOFF_VDD.",
    )
    _bench_arguments(command, "temp_rtc", "build/netlist/bias_ref.spice", "bias_ref", "build/drift")
    command.add_argument("--deck", default=str(drift.DECK), help="temperature deck to complete")
    command.add_argument("--limits", help="file whose corners to read (default: the sizing's limits file)")
    command.set_defaults(command=_drift)

    # Add schematics command
    command = commands.add_parser(
        "schematics", help="write the xschem schematics and benches of the core",
        description="Write the xschem schematic and symbol of every cell of the core from a sizing, the "
        "benches as xschem testbenches beside them, and the same benches as plain ngspice decks.",
    )
    command.add_argument("sizing", metavar="SIZING", help="sizing file (JSON)")
    command.add_argument("--out", default="xschem", help="folder of the schematics (default: xschem)")
    command.add_argument("--benches", default="benches", help="folder of the plain decks (default: benches)")
    command.set_defaults(command=_schematics)

    # Add netlist command
    command = commands.add_parser("netlist", help="write the SPICE subcircuit of a cell")
    command.add_argument("file", metavar="FILE", help="sizes file (TOML) or sizing file (JSON)")
    command.add_argument("--out", metavar="OUT", required=True, help="SPICE file to write")
    command.add_argument("--cell", metavar="CELL",
                         help="a cell of the design (default: the file's own), with the cells that it instances")
    command.set_defaults(command=_netlist)

    # Add tables command
    command = commands.add_parser(
        "tables", help="build gm/ID tables",
        description="Build gm/ID tables. Without options, build the eighteen that sizing and "
        "prediction read. A selection builds every table that matches it.",
    )
    command.add_argument("--device", action="append", choices=tables.DEVICES, help="device (repeatable)")
    command.add_argument("--process", action="append", choices=tables.PROCESSES, help="process (repeatable)")
    command.add_argument("--temp", action="append", type=float, help="temperature in C (repeatable)")
    command.add_argument("--all", action="store_true", help="build all thirty tables")
    command.add_argument("--jobs", type=int, default=cores(), help="workers (default: the cores)")
    command.add_argument("--out", default="build/tables", help="folder of the tables")
    command.add_argument("--kit", default="sky130A", help="kit under PDK_ROOT")
    command.add_argument("--force", action="store_true", help="rebuild tables that are up to date")
    command.set_defaults(command=_tables)

    # Add lookup command
    command = commands.add_parser(
        "lookup", help="query a gm/ID table",
        description="Print every quantity of a table at a bias point, or where gm/ID meets a target. "
        "For the pfet, voltages are source-referred magnitudes.",
    )
    command.add_argument("device", choices=tables.DEVICES)
    command.add_argument("process", choices=tables.PROCESSES)
    command.add_argument("temp", type=float, help="temperature in C")
    command.add_argument("--l", type=float, required=True, help="drawn length in um")
    command.add_argument("--w", type=float, required=True, help="finger width in um")
    command.add_argument("--vds", type=float, required=True, help="VDS in V")
    command.add_argument("--vsb", type=float, default=0.0, help="VSB in V (default 0)")
    target = command.add_mutually_exclusive_group(required=True)
    target.add_argument("--vgs", type=float, help="VGS in V")
    target.add_argument("--gm-id", type=float, help="gm/ID in 1/V")
    command.add_argument("--tables", default="build/tables", help="folder of the tables")
    command.set_defaults(command=_lookup)

    return parser


def _bench_arguments(command, bench: str, netlist: str, cell: str, out: str):
    """Add the options of a command that also runs as a bench under signoff."""
    command.add_argument("--corner", help="corner of the limits file, by name")
    command.add_argument("--bench", action="store_true", help=f"run as the bench {bench} under signoff")
    command.add_argument("--vdd", type=float, help="supply in V (default: the corner's)")
    command.add_argument("--netlist", default=netlist, help="netlist of the block")
    command.add_argument("--cell", default=cell, help="subcircuit that the netlist holds")
    command.add_argument("--sizing", default="build/sizing/bias_ref.json", help="sizing file")
    command.add_argument("--out", default=out, help="run folder")


def _sizes(arguments) -> str:
    cell_sizes = sizes.read(arguments.file)
    text = json.dumps(cell_sizes.to_json(), indent=2) + "\n"
    _write(Path(arguments.json), text)
    return f"Wrote the sizes of {cell_sizes.cell.name} to {arguments.json}"


def _size(arguments) -> str:
    specification = spec.read(arguments.file)
    out = Path(arguments.out or f"build/sizing/{specification.name}.json")
    data = sizing.size(specification, arguments.tables, run_folder=out.parent / f"{specification.name}_trim")
    try:
        sizing.write(data, out)
    except OSError as error:
        raise CommandError(f"{error.filename or out}: {error.strerror or error}") from None
    return f"Wrote the sizing of {specification.name} to {out}"


def _predict(arguments) -> str:
    if arguments.bench:
        if arguments.corner or arguments.vdd is not None or arguments.temp is not None:
            raise CommandError("--bench takes the corner, supply and temperature from SIGNOFF_*")
        return predict.bench(arguments.sizing, arguments.cell, arguments.tables)
    if not arguments.corner:
        raise CommandError("give --corner, or --bench")
    return predict.report(arguments.sizing, arguments.corner, arguments.vdd, arguments.temp, arguments.tables)


def _loop(arguments) -> str:
    if arguments.bench:
        if arguments.corner or arguments.vdd is not None:
            raise CommandError("--bench takes the corner and supply from SIGNOFF_*")
        return loop.bench(arguments.sizing, arguments.cell, arguments.tables)
    corner, vdd, folder = _corner_run(arguments)
    found = loop.run(Path(arguments.netlist), arguments.cell, arguments.sizing, corner.name, vdd, folder,
                     arguments.tables)
    return loop.report(found, corner.name, vdd)


def _drift(arguments) -> str:
    if arguments.bench:
        if arguments.corner or arguments.vdd is not None:
            raise CommandError("--bench takes the corner and supply from SIGNOFF_*")
        return drift.bench(arguments.sizing, arguments.cell, Path(arguments.deck), arguments.limits)
    corner, vdd, folder = _corner_run(arguments, arguments.limits)
    found = drift.run(Path(arguments.netlist), arguments.cell, corner, vdd, folder, deck=Path(arguments.deck))
    return drift.report(found, corner.name, vdd)


def _corner_run(arguments, limits=None) -> tuple[kit.Corner, float, Path]:
    """Give the corner, the supply and the run folder of a command run outside signoff."""
    if not arguments.corner:
        raise CommandError("give --corner, or --bench")
    data, _ = sizing.read(arguments.sizing)
    corner = kit.corner(arguments.corner, limits or data["spec"]["limits"])
    vdd = corner.vdd if arguments.vdd is None else arguments.vdd
    return corner, vdd, Path(arguments.out) / f"{corner.name}_{vdd:g}"


def _netlist(arguments) -> str:
    if arguments.file.endswith(".json"):
        data, design = sizing.read(arguments.file)
        cell_sizes = sizing.to_sizes(data, design, arguments.file)
    else:
        cell_sizes = sizes.read(arguments.file)
    cell = arguments.cell or cell_sizes.cell.name
    text = netlist.render(cell_sizes, cell=cell)
    _write(Path(arguments.out), text)
    return f"Wrote the subcircuit {cell} to {arguments.out}"


def _schematics(arguments) -> str:
    data, design = sizing.read(arguments.sizing)
    cell_sizes = sizing.to_sizes(data, design, arguments.sizing)
    try:
        written = schematic.write_cells(cell_sizes, arguments.sizing, Path(arguments.out))
        written += benches.write(data, cell_sizes, arguments.sizing, Path(arguments.out), Path(arguments.benches))
    except OSError as error:
        raise CommandError(f"{error.filename}: {error.strerror or error}") from None
    return f"Wrote {len(written)} files to {arguments.out} and {arguments.benches}"


def _tables(arguments) -> str:
    if arguments.jobs is None or arguments.jobs < 1:
        raise CommandError(f"--jobs {arguments.jobs}: give at least one worker")
    selected = arguments.device or arguments.process or arguments.temp
    if arguments.all and selected:
        raise CommandError("--all builds every table; leave out --device, --process and --temp")
    if arguments.all:
        jobs = [(d, p, t) for d in tables.DEVICES for p in tables.PROCESSES for t in tables.TEMPERATURES]
    elif selected:
        jobs = [
            (d, p, t)
            for d in arguments.device or tables.DEVICES
            for p in arguments.process or tables.PROCESSES
            for t in arguments.temp or tables.TEMPERATURES
        ]
    else:
        jobs = list(tables.SIZING_TABLES)
    states = tables.build_many(
        jobs, Path(arguments.out), workers=arguments.jobs, kit=arguments.kit, force=arguments.force
    )
    built = sum(built.state == "built" for built in states.values())
    return f"tables: {built} built, {len(states) - built} up to date, in {arguments.out}"


def _lookup(arguments) -> str:
    table = tables.load(arguments.device, arguments.process, arguments.temp, arguments.tables)
    where = dict(l=arguments.l, w=arguments.w, vds=arguments.vds, vsb=arguments.vsb)
    if arguments.gm_id is not None:
        values = table.at_gm_id(arguments.gm_id, **where)
    else:
        values = table.point(vgs=arguments.vgs, **where)
    lines = [f"{table.path.stem} at L = {arguments.l:g} um, W = {arguments.w:g} um, "
             f"VDS = {arguments.vds:g} V, VSB = {arguments.vsb:g} V"]
    for quantity in ("vgs", "id", "id_w", "gm", "gm_id", "gds", "gm_gds", "gmb", "cgg", "cgs",
                     "cgd", "ft", "vth", "vdsat"):
        unit = "V" if quantity == "vgs" else tables.UNITS[quantity]
        lines.append(f"{quantity:6} = {values[quantity]:.5g} {unit}".rstrip())
    return "\n".join(lines)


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
