"""Documented resistor drift, and the bench temp_rtc"""

import math
import re
from pathlib import Path

from pacebias import kit, predict, sizing
from pacebias.netlist import KIT_PREFIX
from pacebias.sizes import RES_DEVICES, RES_WIDTHS

DECK = Path("benches/temp_rtc.spice")
RUN_LIMIT_S = 900

# Parameters of the rewritten netlist, which the deck steps with alterparam
TEMPERATURE = "rtc_temp"
FACTOR = "rtc_factor"

# Instances of the kit's resistor, by width in the name or as w=
RESISTOR = re.compile(
    rf"^(x\S*)((?:\s+[^\s=]+){{3}})\s+({re.escape(KIT_PREFIX)}({'|'.join(RES_DEVICES)})(?:_(\d+p\d+))?)(\s.*)?$",
    re.I,
)
PARAMETER = re.compile(r"(\w+)\s*=\s*(\S+)")
FIGURE = re.compile(r"^(drift_pct|icore_na) = (\S+)$", re.M)


class DriftError(ValueError):
    """A netlist that cannot be rewritten, or a bench run that fails"""


def tc1(rs: float) -> float:
    return kit.TC1_BASE + kit.TC1_PER_RS * rs


def unwrap(text: str) -> list[str]:
    """Join the continuation lines of a netlist to the lines that they continue."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def rewrite(text: str, corner: kit.Corner, source="netlist") -> tuple[str, int]:
    """Give every res_xhigh_po of a netlist a length that scales its body by the documented factor.

    The factor follows the parameter rtc_temp, so a deck steps the temperature with alterparam and
    reset. Only the body's effective length scales, because ngspice keeps the coefficients of the
    heads, whose resistance is a plain value, and drops only those of the body.
    """
    rs = kit.sheet_resistance(corner.res)
    offset = kit.length_offset()
    nominal = f"{kit.TC_NOMINAL:g}"
    out = [
        "* Documented coefficients of res_xhigh_po, written by pacebias drift",
        f".param {TEMPERATURE} = 27",
        f".param rtc_tc1 = {tc1(rs):.6g} rtc_tc2 = {kit.TC2:g}",
        f".param {FACTOR} = {{1 + rtc_tc1 * ({TEMPERATURE} - {nominal}) "
        f"+ rtc_tc2 * ({TEMPERATURE} - {nominal}) * ({TEMPERATURE} - {nominal})}}",
    ]
    count = 0
    for number, line in enumerate(unwrap(text), start=1):
        match = RESISTOR.match(line)
        if match is None:
            if re.search(rf"\b{re.escape(KIT_PREFIX)}({'|'.join(RES_DEVICES)})", line, re.I) \
                    and not line.lstrip().startswith(("*", ".")):
                raise DriftError(f"{source}:{number}: a resistor line that cannot be read: {line.strip()}")
            out.append(line)
            continue
        name, nets, model, _, suffix, rest = match.groups()
        parameters = dict(PARAMETER.findall(rest or ""))
        lowered = {key.lower(): value for key, value in parameters.items()}
        width = _number(suffix.replace("p", ".") if suffix else lowered.get("w"), "w", source, number)
        if not any(abs(width - known) < 1e-6 for known in RES_WIDTHS):
            raise DriftError(f"{source}:{number}: {name} has a width of {width:g} um, which res_xhigh_po "
                             f"does not come in")
        length = _number(lowered.get("l"), "l", source, number)
        scaled = f"{{{offset:g} + {FACTOR} * {length - offset:.6g}}}"
        kept = " ".join(f"{key}={value}" for key, value in parameters.items() if key.lower() != "l")
        out.append(f"{name}{nets} {model} l={scaled}" + (f" {kept}" if kept else ""))
        count += 1
    if count == 0:
        raise DriftError(f"{source} holds no res_xhigh_po, so the documented coefficients change nothing")
    return "\n".join(out) + "\n", count


def _number(text, key: str, source: str, number: int) -> float:
    if text is None:
        raise DriftError(f"{source}:{number}: a res_xhigh_po without {key}")
    try:
        value = float(text)
    except ValueError:
        raise DriftError(f"{source}:{number}: {key}={text} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise DriftError(f"{source}:{number}: {key}={text} is not a length")
    return value


def run(netlist: Path, cell: str, corner: kit.Corner, vdd: float, folder: Path, header=None,
        deck=DECK) -> dict:
    """Run the temperature deck on a netlist with the documented coefficients, and give its figures."""
    try:
        text = netlist.read_text()
        body = deck.read_text()
    except OSError as error:
        raise DriftError(f"{error.filename}: {error.strerror or error}") from None
    if predict.subckt_header(cell).search(text) is None:
        raise DriftError(f"{netlist} holds no subcircuit {cell}")
    outputs = [port for port in predict.ports(netlist, cell) if predict.PORT.match(port)]
    rewritten, count = rewrite(text, corner, str(netlist))
    print(f"drift: {count} res_xhigh_po in {netlist.name} scaled by the documented coefficients at "
          f"{corner.name}, res {corner.resistors}")

    # Write the models and the rewritten block, and run the deck
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "documented.spice").write_text(rewritten)
    models = f".include {header}" if header else kit.header(corner, vdd=vdd).rstrip("\n")
    lines = [f"* temp_rtc at {corner.name}, {vdd:g} V", models, f".param vdd={vdd:g}",
             ".include documented.spice", body.split("\n", 1)[1]]
    printed = predict.simulate(folder, "temp_rtc.sp", "\n".join(lines), RUN_LIMIT_S)

    # Read the figures
    found = {"drift_pct": [], "icore_na": []}
    for name, value in FIGURE.findall(printed):
        try:
            number = float(value)
        except ValueError:
            raise DriftError(f"ngspice printed {name} = {value}, not a number") from None
        if not math.isfinite(number):
            raise DriftError(f"ngspice printed {name} = {value}, not a number")
        found[name].append(number)
    if len(found["drift_pct"]) != 2 * len(outputs) or len(found["icore_na"]) != 1:
        raise DriftError(f"ngspice printed {len(found['drift_pct'])} drifts for {len(outputs)} outputs and "
                         f"{len(found['icore_na'])} core currents in {folder}, not two drifts an output and one")
    found["powered_up"] = len(re.findall(r"^Note: the operating point at", printed, re.M))
    return found


def report(found: dict, corner: str, vdd: float) -> str:
    lines = [f"documented drift at {corner}, {vdd:g} V: {min(found['drift_pct']):+.2f} % to "
             f"{max(found['drift_pct']):+.2f} %, core current {found['icore_na'][0]:.1f} nA at 125 C, "
             f"{found['powered_up']} points powered up"]
    lines += [f"drift_pct = {value:.4f}" for value in found["drift_pct"]]
    lines += [f"icore_na = {value:.3f}" for value in found["icore_na"]]
    return "\n".join(lines)


def bench(sizing_path, cell, deck=DECK, limits=None) -> str:
    """Run as the bench temp_rtc under signoff and print the drift of every output."""
    vdd = predict.number("SIGNOFF_VDD", "temp_rtc")
    header = Path(predict.environment("SIGNOFF_HEADER", "temp_rtc"))
    netlist = Path(predict.environment("SIGNOFF_NETLIST", "temp_rtc"))
    work = Path(predict.environment("SIGNOFF_DIR", "temp_rtc"))
    data, _ = sizing.read(sizing_path)

    # Take the resistor setting from the limits file, or from a configuration that adds corners to it
    corner = predict.signoff_corner(limits or data["spec"]["limits"], "temp_rtc")
    found = run(netlist, cell, corner, vdd, work, header, deck)
    return report(found, corner.name, vdd)
