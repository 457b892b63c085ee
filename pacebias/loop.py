"""CTAT loop gain bench"""

import math
import os
import re
from pathlib import Path

from pacebias import kit, predict, sizing

BENCH = Path(__file__).resolve().parent.parent / "benches" / "ctat_loop.spice"
DUT = "ctat_loop_dut"
FIGURES = ("pm_deg", "ugf_khz", "gain_dc")
PRINTED = "print v(xdut.e) v(xdut.rc)"
# The follower's gate is fg, or in a netlist flattened from cells, fg of the cell that holds it. An
# extraction may write either of drain and source first, so rc is taken on either side.
MOS_LINE = re.compile(r"^(x\S*\s+(\S+)\s+)((?:\S+_)?fg)(\s+(\S+)\s+\S+\s+\S*nfet_g5v0d10v5\b)", re.M | re.I)
ELEMENT = re.compile(r"^[a-z]\S*\s+(.*)$", re.I)

# The loop counts as closed when the top of RC sits this close to the emitter
CLOSED_V = 0.01


class LoopError(ValueError):
    """A loop bench that cannot be run or whose run is void"""


def broken_copy(text: str, cell: str) -> tuple[str, list[str]]:
    """Copy a cell with the follower's gate on a net of its own, and both sides of the break as ports.

    The follower is every nfet with its gate on fg and its source on rc, so that an extracted netlist,
    whose devices are renumbered, is broken at the same place as the tool's.
    """
    match = predict.subckt_header(cell).search(text)
    if match is None:
        raise LoopError(f"the netlist holds no subcircuit {cell}")
    ports = predict.header_ports(match, cell)
    gates = {found[3] for found in MOS_LINE.finditer(text) if "rc" in (found[2], found[5])}
    if not gates:
        raise LoopError(f"{cell} has no nfet_g5v0d10v5 with its gate on fg and its source on rc")
    if len(gates) > 1:
        raise LoopError(f"{cell} has followers with their gates on {', '.join(sorted(gates))}, not one net")
    gate = gates.pop()
    text = text[:match.start()] + f".subckt {DUT} {' '.join(ports)} {gate} fgb" + text[match.end():]
    text = re.sub(rf"^\.ends\s+{re.escape(cell)}\b", f".ends {DUT}", text, flags=re.M | re.I)

    # Move the gate of every device of the follower to fgb
    def move(found: re.Match) -> str:
        if "rc" not in (found[2], found[5]) or found[3] != gate:
            return found[0]
        return f"{found[1]}fgb{found[4]}"

    text = MOS_LINE.sub(move, text)
    return text, ports


def local_names(text: str) -> dict:
    """Give each net of a netlist by its own name, as a net of a flattened cell ends in _NAME."""
    nets = set()
    for line in text.splitlines():
        found = ELEMENT.match(line)
        if found and not line.startswith("."):
            nets.update(word for word in found[1].split() if "=" not in word)
    names = {}
    for net in sorted(nets):
        names.setdefault(net.rsplit("_", 1)[-1] if "_" in net else net, []).append(net)
    return {name: found[0] for name, found in names.items() if len(found) == 1} | {net: net for net in nets}


def deck(header: str, cell_text: str, ports: list[str], vdd: float, nodes: dict) -> str:
    """Write the bench around the broken copy: supplies, the cell, a load on every output and nodesets."""
    outputs = [port for port in ports if predict.PORT.match(port)]
    lines = [header, cell_text] + predict.supplies_and_loads(ports, vdd, f"fga fgb {DUT}")

    # Anchor the operating point at the predicted node voltages, on the nets that the netlist names
    lines.append("")
    names = local_names(cell_text)
    for name, value in sorted(nodes.items()):
        if name == "fg":
            lines += [f".nodeset v(fga)={value:.4f}", f".nodeset v(fgb)={value:.4f}"]
        elif name != "out" and name in names:
            lines.append(f".nodeset v(xdut.{names[name]})={value:.4f}")
    try:
        body = BENCH.read_text().split("\n", 1)[1]
    except OSError as error:
        raise LoopError(f"{BENCH}: {error.strerror}") from None
    if PRINTED not in body:
        raise LoopError(f"{BENCH} lacks the line '{PRINTED}'")
    currents = " ".join(f"i(vm{port})" for port in outputs)
    return "\n".join(lines) + "\n" + body.replace(PRINTED, f"print {currents} {PRINTED.removeprefix('print ')}")


def run(netlist: Path, cell: str, sizing_path, corner_name: str, vdd: float, folder: Path,
        tables="build/tables", header=None) -> dict:
    """Run the loop bench at a corner and supply; give the phase margin, crossing and DC loop gain."""
    data, design = sizing.read(sizing_path)
    corner = kit.corner(corner_name, data["spec"]["limits"])
    predicted = sizing.predict(design, corner, vdd, folder=tables)
    try:
        cell_text = Path(netlist).read_text()
    except OSError as error:
        raise LoopError(f"{netlist}: {error.strerror}") from None
    broken, ports = broken_copy(cell_text, cell)
    header = kit.header(corner, vdd=vdd) if header is None else header

    # Take the first convergence setting whose operating point lies within the rails
    values, _, figures, setting = predict.within_rails(
        folder, "ctat_loop.sp", lambda line: deck(header + line + "\n", broken, ports, vdd, predicted["nodes"]),
        vdd, FIGURES)
    outputs = [port for port in ports if predict.PORT.match(port)]
    return judge(figures, values, outputs, predicted, setting)


def judge(figures: dict, values: dict, outputs: list[str], predicted: dict, setting: str) -> dict:
    """Refuse a run with a figure missing, or whose operating point is not the running block with the loop closed."""
    missing = [name for name in FIGURES if name not in figures]
    missing += [name for name in ["v(xdut.e)", "v(xdut.rc)"] + [f"i(vm{port})" for port in outputs]
                if name not in values]
    if missing:
        raise LoopError(f"ngspice did not print {', '.join(missing)}")
    if not all(math.isfinite(value) for value in figures.values()):
        raise LoopError(f"ngspice printed {figures}, not numbers")

    # Void a run that rests below half the predicted output, or with the amplifier off its balance
    least = min(1e9 * values[f"i(vm{port})"] for port in outputs)
    if not least >= 0.5 * predicted["iout_na"]:
        raise LoopError(f"an output carries {least:.4g} nA at the operating point, under half the "
                        f"predicted {predicted['iout_na']:.4g} nA")
    gap = values["v(xdut.rc)"] - values["v(xdut.e)"]
    if not abs(gap) <= CLOSED_V:
        raise LoopError(f"the top of RC sits {1e3 * gap:.4g} mV from the emitter, so the loop is not closed")
    return {**figures, "setting": setting, "output_na": least}


def bench(sizing_path, cell, tables="build/tables") -> str:
    """Run as a signoff bench: take the corner and netlist from SIGNOFF_*, and print the figures."""
    names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise LoopError(f"{', '.join(missing)} not set; the bench ctat_loop runs under signoff")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    except ValueError:
        raise LoopError(f"SIGNOFF_VDD = {os.environ['SIGNOFF_VDD']} is not a number") from None
    except OSError as error:
        raise LoopError(f"{error.filename}: {error.strerror}") from None
    corner = os.environ["SIGNOFF_CORNER"]
    found = run(Path(os.environ["SIGNOFF_NETLIST"]), cell, sizing_path, corner, vdd,
                Path(os.environ["SIGNOFF_DIR"]), tables, header)
    return report(found, corner, vdd)


def report(found: dict, corner_name: str, vdd: float) -> str:
    return "\n".join([
        f"CTAT loop at {corner_name} and {vdd:g} V, operating point with the {found['setting']} convergence setting",
        f"pm_deg = {found['pm_deg']:.2f}",
        f"ugf_khz = {found['ugf_khz']:.1f}",
        f"gain_dc = {found['gain_dc']:.1f}",
    ])
