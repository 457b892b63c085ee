"""Predicted currents, and the bench that checks them in ngspice"""

import math
import os
import re
import subprocess
from pathlib import Path

from pacebias import kit, sizing

# Currents of the prediction, with the names that the bench prints
CURRENTS = (("ip", "IP"), ("ic", "IC"), ("iout", "output"), ("icore", "core current"))
LOAD = "sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1"
PORT = re.compile(r"^out\d*$")
VALUE = re.compile(r"^(\S+) = (\S+)$", re.M)
RUN_LIMIT_S = 600

# Convergence settings of the operating point, tried in turn, and how far a node may pass a rail
CONVERGENCE = ("", ".option noopiter gminsteps=0", ".option gminsteps=100", ".option itl1=500")
RAIL_MARGIN_V = 0.5

# A singular matrix that gmin stepping resolves is only a warning; one that stops the run is an error.
# ngspice skips a line that it cannot read with no more than a warning, so that is an error here.
FAILED = re.compile(r"^\s*(error|fatal)\b|doAnalyses|^\s*singular matrix|ignored!|has no value", re.I | re.M)


class PredictError(ValueError):
    """A prediction or a bench run that cannot be made"""


class RunFailed(PredictError):
    """An ngspice run that reported an error or skipped a line"""


def report(sizing_path, corner_name, vdd=None, temp=None, folder="build/tables") -> str:
    data, design = sizing.read(sizing_path)
    corner = kit.corner(corner_name, data["spec"]["limits"])
    found = sizing.predict(design, corner, vdd, temp, folder)
    lines = [f"prediction at {corner.name}: {corner.process}, {found['temp']:g} C, {found['vdd']:g} V, "
             f"res {found['res']}"]
    for key, label in CURRENTS:
        lines.append(f"{label:13} {found[key + '_na']:9.3f} nA")
    return "\n".join(lines)


def environment(name, bench="predict") -> str:
    value = os.environ.get(name)
    if not value:
        raise PredictError(f"{name} is not set; the bench {bench} runs under signoff")
    return value


def number(name, bench="predict") -> float:
    text = environment(name, bench)
    try:
        value = float(text)
    except ValueError:
        raise PredictError(f"{name} = {text} is not a number") from None
    if not math.isfinite(value):
        raise PredictError(f"{name} = {text} is not a number")
    return value


def signoff_corner(limits, bench="predict") -> kit.Corner:
    """Take the corner of SIGNOFF_CORNER from a limits file, where its resistor setting lies (review finding R6)."""
    corner = kit.corner(environment("SIGNOFF_CORNER", bench), limits)
    if corner.process != os.environ.get("SIGNOFF_PROCESS", corner.process):
        raise PredictError(f"SIGNOFF_PROCESS {os.environ['SIGNOFF_PROCESS']} differs from {corner.name}'s "
                           f"process {corner.process}")
    return corner


def subckt_header(cell: str) -> re.Pattern:
    """Match the header of a subcircuit with its continuation lines, as an extracted netlist may wrap it."""
    return re.compile(rf"^\.subckt\s+{re.escape(cell)}\b([^\n]*(?:\n\+[^\n]*)*)", re.M | re.I)


def header_ports(match: re.Match, cell: str) -> list[str]:
    """Give the ports of a matched header, refusing any that a bench cannot drive."""
    found = [port.lower() for port in match[1].replace("\n+", " ").split() if "=" not in port]
    for port in found:
        if port not in ("vdd", "vss") and not PORT.match(port):
            raise PredictError(f"{cell} has a port {port} that the benches cannot drive")
    if "vdd" not in found or "vss" not in found or not any(PORT.match(port) for port in found):
        raise PredictError(f"{cell} lacks vdd, vss or an output among its ports {' '.join(found)}")
    return found


def ports(netlist: Path, cell: str) -> list[str]:
    """Read the ports of a subcircuit from a netlist."""
    try:
        text = netlist.read_text()
    except OSError as error:
        raise PredictError(f"{netlist}: {error.strerror or error}") from None
    match = subckt_header(cell).search(text)
    if match is None:
        raise PredictError(f"{netlist} holds no subcircuit {cell}")
    return header_ports(match, cell)


def supplies_and_loads(cell_ports: list[str], vdd: float, instance: str) -> list[str]:
    """Give the block's supply, the rail of the loads, the instance and the bench load of every output."""
    nets = ["vdd" if port == "vdd" else "0" if port == "vss" else port for port in cell_ports]
    lines = ["* Supplies", f"vdd vdd 0 {vdd:g}", f"vrail rail 0 {vdd:g}", f"xdut {' '.join(nets)} {instance}",
             "", "* Output loads"]
    for port in cell_ports:
        if PORT.match(port):
            lines += [f"vm{port} l{port} {port} 0", f"xl{port} l{port} l{port} rail rail {LOAD}"]
    return lines


def deck(header: Path, netlist: Path, cell: str, cell_ports: list[str], vdd: float, design) -> tuple[str, list]:
    """Write a deck that measures IP and IC through rulers of RB and RC, the outputs and the core current."""
    outputs = [port for port in cell_ports if PORT.match(port)]
    lines = [f"* prediction check of {cell}", f".include {header}", f".include {netlist}", ""]
    lines += supplies_and_loads(cell_ports, vdd, cell)

    # Copy the voltage of RB and RC onto rulers of the same segments, whose current is the loop's
    lines += ["", "* Rulers of RB and RC"]
    for name in ("rb", "rc"):
        resistor = design.resistors[name]
        width = f"{resistor.w:.2f}".replace(".", "p")
        lines += [f"e{name} {name}_copy 0 xdut.{name} 0 1", f"vm{name} {name}_copy {name}_0 0"]
        for index in range(resistor.segments):
            last = "0" if index == resistor.segments - 1 else f"{name}_{index + 1}"
            lines.append(f"x{name}{index} {name}_{index} {last} 0 "
                         f"sky130_fd_pr__{resistor.device}_{width} l={resistor.l:g}")
    prints = [f"i(vm{name})" for name in ("rb", "rc")] + [f"i(vm{port})" for port in outputs] + ["-i(vdd)"]
    return "\n".join(lines) + "\n", prints


def operating_point(folder: Path, body: str, prints: list[str], vdd: float, name="predict") -> tuple[dict, str]:
    """Find the operating point of a deck in ngspice, within the rails, and give the printed values."""
    control = [".control", "op", "print all"] + [f"print {value}" for value in prints] + [".endc", ".end"]
    values, _, _, setting = within_rails(folder, f"{name}.sp", lambda line: body + "\n".join([line] + control) + "\n",
                                         vdd)
    missing = [value for value in prints if value not in values]
    if missing:
        raise PredictError(f"ngspice did not print {', '.join(missing)} in {folder}")
    return values, setting


def within_rails(folder: Path, deck_name: str, deck_for, vdd: float, figures=()) -> tuple[dict, dict, dict, str]:
    """Run a deck under each convergence setting in turn until its operating point lies within the rails.

    The kit's res_xhigh_po turns into a negative resistance some hundreds of volts across a segment,
    and ngspice's fallbacks after a failed first solve can settle there, with the nodes of a resistor
    chain at kilovolts. A point with any node outside the rails is therefore refused, and the run is
    repeated with the next convergence setting. deck_for gives the deck for a setting's line. The
    deck prints its node voltages with print all, and the names in figures, which it prints alike,
    are taken out of them. Gives the printed values, the nodes, the figures and the setting.
    """
    failures = []
    for setting in CONVERGENCE:
        try:
            values, nodes = run(folder, deck_name, deck_for(setting))
        except RunFailed as error:
            failures.append(f"{setting or 'default'}: {str(error).splitlines()[0]}")
            continue
        found = {name: nodes.pop(name) for name in figures if name in nodes}
        outside = {node: value for node, value in nodes.items()
                   if not -RAIL_MARGIN_V <= value <= vdd + RAIL_MARGIN_V}
        if not outside:
            return values, nodes, found, setting or "default"
        node = max(outside, key=lambda key: abs(outside[key]))
        failures.append(f"{setting or 'default'}: {node} at {outside[node]:.4g} V")
    raise PredictError(f"ngspice found no operating point within the rails in {folder} "
                       f"({'; '.join(failures)})")


def simulate(folder: Path, deck_name: str, text: str, limit=RUN_LIMIT_S) -> str:
    """Run a deck in ngspice with one thread in its folder, keep its log, and give what it printed."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / deck_name).write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    try:
        done = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True,
                              timeout=limit)
    except FileNotFoundError:
        raise PredictError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise PredictError(f"ngspice ran past {limit} s in {folder}") from None
    log = done.stdout + done.stderr
    (folder / deck_name).with_suffix(".log").write_text(log)
    failed = FAILED.search(log)
    if done.returncode != 0 or failed:
        reason = _line_of(log, failed) if failed else f"exit status {done.returncode}"
        raise RunFailed(f"ngspice failed in {folder} ({reason}); see {deck_name.removesuffix('.sp')}.log")
    return done.stdout


def run(folder: Path, deck_name: str, text: str) -> tuple[dict, dict]:
    """Run a deck in ngspice with one thread; give the printed values and, apart, the node voltages."""
    printed = simulate(folder, deck_name, text)
    values, nodes = {}, {}
    for name, text_value in VALUE.findall(printed):
        try:
            value = float(text_value)
        except ValueError:
            raise PredictError(f"ngspice printed {name} = {text_value}, not a number") from None
        if "(" in name:
            values[name] = value
        elif "#" not in name:
            nodes[name] = value
    if not nodes:
        raise PredictError(f"ngspice printed no node voltages in {folder}")
    return values, nodes


def _line_of(log: str, found: re.Match) -> str:
    start = log.rfind("\n", 0, found.start()) + 1
    end = log.find("\n", found.end())
    return log[start:end if end >= 0 else len(log)].strip()


def measured(values: dict, outputs: list[str]) -> dict:
    """Give IP, IC, the mean output and the core current from the printed values."""
    names = {"ip": "i(vmrb)", "ic": "i(vmrc)", "icore": "-i(vdd)"}
    missing = [name for name in list(names.values()) + [f"i(vm{port})" for port in outputs] if name not in values]
    if missing:
        raise PredictError(f"ngspice did not print {', '.join(missing)}")
    found = {key: values[name] for key, name in names.items()}
    found["iout"] = sum(values[f"i(vm{port})"] for port in outputs) / len(outputs)
    return found


def bench(sizing_path, cell, folder="build/tables") -> str:
    """Run as the bench predict under signoff and print error_pct for each current."""
    vdd, temp = number("SIGNOFF_VDD"), number("SIGNOFF_TEMP")
    header, netlist = Path(environment("SIGNOFF_HEADER")), Path(environment("SIGNOFF_NETLIST"))
    work = Path(environment("SIGNOFF_DIR"))
    data, design = sizing.read(sizing_path)
    corner = signoff_corner(data["spec"]["limits"])
    predicted = sizing.predict(design, corner, vdd, temp, folder)
    cell_ports = ports(netlist, cell)
    body, prints = deck(header, netlist, cell, cell_ports, vdd, design)
    values, setting = operating_point(work, body, prints, vdd)
    simulated = measured(values, [port for port in cell_ports if PORT.match(port)])

    lines = [f"prediction at {corner.name}, {vdd:g} V, {temp:g} C, res {corner.resistors}, "
             f"operating point with the {setting} convergence setting"]
    errors = []
    for key, label in CURRENTS:
        expected, got = predicted[key + "_na"], 1e9 * simulated[key]
        if not got > 0:
            raise PredictError(f"ngspice gives {label} = {got:.4g} nA, so the block is not running")
        error = 100 * (expected - got) / got
        errors.append(error)
        lines.append(f"{label}: predicted {expected:.3f} nA, ngspice {got:.3f} nA")
    lines += [f"error_pct = {error:.4f}" for error in errors]
    return "\n".join(lines)
