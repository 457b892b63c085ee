"""Benches of the core"""

import re
from importlib import resources
from pathlib import Path

from pacebias import core
from pacebias.netlist import (
    CELL_TOPOLOGIES, KIT_PREFIX, CellInstance, MosInstance, _chain, _display, _mos_model,
)
from pacebias.schematic import KIT_LIBRARY, PINS, PITCH_X, SHEET_WIDTH, Sheet, _symbol_pin_y
from pacebias.sizes import MOS_DEVICES, Sizes

TEMPLATES = resources.files("pacebias") / "templates"
BENCHES = ("core", "core_op", "core_ramp", "core_release", "bias_core_ramp", "bias_core_release",
           "dc", "line", "temp", "startup", "mc", "rout", "ripple")

# Decks written from the template of another bench, each with its own title, and with no testbench
# because a command of the tool completes them
VARIANTS = {"temp_rtc": ("temp", "Temperature bench with the documented coefficients of res_xhigh_po, "
                                 "which pacebias drift completes")}

# Placeholders of a template, <<kind>> or <<kind:name>>, which no SPICE or ngspice syntax uses
PLACEHOLDER = re.compile(r"<<(.*?)>>")
FORM = re.compile(r"^(\w+)(?::(\w+))?$")
OUTPUT = re.compile(r"^out\d+$")
# Kinds of placeholder, each with whether it takes a name
KINDS = {"dut": True, "mos": True, "load": False, "node": True, "predicted": True, "probe": True, "margins": False,
         "loads": False, "outputs": False, "count": False, "running": False, "settled": False, "nodeset": False,
         "stepping": False, "documented": False, "missed": False}

# Nets of RB and RC that a bench reads to tell the running state from the zero state
RESISTOR_NETS = ("rb", "rc")

# Nets that a bench of the whole reference sets at their predicted voltages, and of those the PMOS-side
# nets that it sets at their predicted distance below the rail
NODESET_NETS = ("ng", "nc", "pg", "pc", "e", "rc", "cp", "sum")
RAIL_NETS = ("pg", "pc", "cp")

# Corner of the predictions that a bench takes, and the parameters of a simulation in xschem
CORNER = "tt"
XSCHEM_RAMP_US = 10
PARAMETER = re.compile(r"\{\s*([A-Za-z_]\w*)")

# Drawing of a testbench
SOURCE_PITCH_X = 120
CELL_WIDTH = 260
GROUP_PITCH_Y = 400


class BenchError(ValueError):
    """A template or a sizing that a bench cannot be written from"""


def write(data: dict, sizes: Sizes, source: str, schematic_folder: Path, deck_folder: Path,
          templates=TEMPLATES) -> list[Path]:
    """Write the plain deck and the xschem testbench of every bench of the core."""
    decks = {name: render(name, data, sizes, source, templates) for name in BENCHES + tuple(VARIANTS)}
    vdd = float(prediction(data, source).get("vdd", 0.0))
    if not vdd > 0:
        raise BenchError(f"{source} predicts no supply at {CORNER}")
    testbenches = {name: testbench(name, decks[name], source, vdd) for name in BENCHES}
    schematic_folder.mkdir(parents=True, exist_ok=True)
    deck_folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in decks.items():
        path = deck_folder / f"{name}.spice"
        path.write_text(text)
        written.append(path)
    for name, text in testbenches.items():
        path = schematic_folder / f"{name}_tb.sch"
        path.write_text(text)
        written.append(path)
    return written


def render(name: str, data: dict, sizes: Sizes, source: str, templates=TEMPLATES) -> str:
    """Fill in the template of a bench from the sizing."""
    base, title = VARIANTS.get(name, (name, None))
    template = templates / f"{base}.spice"
    try:
        text = template.read_text()
    except OSError as error:
        raise BenchError(f"{template}: {error.strerror or error}") from None
    lines = text.splitlines()
    if not lines or not lines[0].startswith("* "):
        raise BenchError(f"{template}: the first line must be the title, a comment")
    if title:
        lines[0] = f"* {title}"

    # Find the cell under test
    cells = [match[1] for match in re.finditer(r"<<dut:(\w+)>>", text)]
    if len(cells) != 1:
        raise BenchError(f"{template}: holds {len(cells)} placeholders <<dut:CELL>>, not one")
    cell = cells[0]
    if cell not in CELL_TOPOLOGIES:
        raise BenchError(f"{template}: no cell '{cell}' (known: {', '.join(CELL_TOPOLOGIES)})")

    # Replace each placeholder, line by line
    filled = Filler(name, data, sizes, source, cell)
    out = [lines[0], f"* Written by pacebias schematics from {_display(source)}. Change the template "
           f"pacebias/templates/{base}.spice rather than this file."]
    for number, line in enumerate(lines[1:], start=2):
        try:
            value = PLACEHOLDER.sub(filled, line)
        except BenchError as error:
            raise BenchError(f"{template}:{number}: {error}") from None

        # Indent every line of a value as deep as its placeholder
        indent = line[:len(line) - len(line.lstrip())]
        out.append(value.replace("\n", "\n" + indent))
        if "<<" in out[-1] or ">>" in out[-1]:
            raise BenchError(f"{template}:{number}: an unclosed placeholder")
    return "\n".join(out) + "\n"


class Filler:
    """Values of the placeholders of one bench"""

    def __init__(self, bench: str, data: dict, sizes: Sizes, source: str, cell: str):
        self.bench, self.data, self.sizes, self.source, self.cell = bench, data, sizes, source, cell

    def __call__(self, match: re.Match) -> str:
        form = FORM.match(match[1])
        if form is None or form[1] not in KINDS or KINDS[form[1]] != (form[2] is not None):
            raise BenchError(f"unknown placeholder {match[0]}")
        kind, name = form[1], form[2]
        return getattr(self, kind)(name) if name is not None else getattr(self, kind)()

    def dut(self, cell: str) -> str:
        nets = ["0" if port == "vss" else port for port in CELL_TOPOLOGIES[cell].ports]
        return f"xdut {' '.join(nets)} {cell}"

    def mos(self, name: str) -> str:
        mos = self.sizes.mos.get(name)
        if mos is None:
            raise BenchError(f"the bench {self.bench} copies mos.{name}, which {self.source} lacks")
        if mos.stack != 1:
            raise BenchError(f"the bench {self.bench} copies mos.{name}, a stack of {mos.stack}, "
                             "which a copy of one device cannot match")
        return f"{_mos_model(mos)} m={mos.units}"

    def load(self) -> str:
        return f"{_mos_model(core.LOAD)} m={core.LOAD.units}"

    def output_indices(self) -> list[str]:
        ports = [port for port in CELL_TOPOLOGIES[self.cell].ports if OUTPUT.match(port)]
        if not ports:
            raise BenchError(f"the bench {self.bench} drives {self.cell}, which has no output")
        return [port.removeprefix("out") for port in ports]

    def loads(self) -> str:
        lines = []
        for index in self.output_indices():
            lines += [f"vm{index} l{index} out{index} 0 ac 0", f"xload{index} l{index} l{index} rail rail {self.load()}"]
        return "\n".join(lines)

    def outputs(self) -> str:
        return " ".join(self.output_indices())

    def count(self) -> str:
        return str(len(self.output_indices()))

    def running(self, point: str = "") -> str:
        # Compare voltages, as the current of a resistor in an extracted netlist cannot be probed. The
        # PTAT loop sets the voltage across RB and the PNP that across RC, and over the corners neither
        # falls to half its value at tt.
        lines = ["* Void the run unless RB and RC each hold half the voltage that the tool predicts at tt,",
                 "* and within the rails"]
        for net in RESISTOR_NETS:
            least = self.least(net)
            lines += [f"let {net}_v = v(xdut.{net}){point}", f"print {net}_v", f"if {net}_v lt {least:g}",
                      f'  echo "Error: {net.upper()} holds under {least:g} V, half its prediction, '
                      'so the block rests at zero"', "end", f"if {net}_v gt v(vdd){point}",
                      f'  echo "Error: {net.upper()} lies above the rail, so the operating point is false"', "end"]
        return "\n".join(lines)

    def node(self, name: str) -> str:
        nodes = prediction(self.data, self.source).get("nodes", {})
        if name not in nodes:
            raise BenchError(f"{self.source} predicts no voltage of the node {name} at {CORNER}")
        return f"{nodes[name]:.2f}"

    def settled(self) -> str:
        return self.running("[length(time) - 1]")

    def least(self, net: str) -> float:
        return float(self.node(net)) / 2

    def missed(self) -> str:
        # Count the ways in which the operating point misses the running state, by the rule of running
        terms = [f"(v(xdut.{net}) lt {self.least(net):g}) + (v(xdut.{net}) gt v(vdd))" for net in RESISTOR_NETS]
        return " + ".join(terms)

    def nodeset(self) -> str:
        # Set the CTAT branch as well as the PTAT core, and the PMOS-side nets below the rail. With the
        # PTAT core's four nets at their values of tt and 3.2 V, the extracted block at ss_cold and 2.6 V
        # settled with rc at 13 kV.
        values = [f"v(xdut.{net})={self.rail(net) if net in RAIL_NETS else self.node(net)}" for net in NODESET_NETS]
        return "\n".join(["* Start from the running state that the tool predicts (review finding R4)",
                          ".nodeset " + " ".join(values[:4]), "+ " + " ".join(values[4:])])

    def documented(self) -> str:
        if self.bench != "temp_rtc":
            return "* The kit's resistors as ngspice runs them"
        return "\n".join([
            "* Set the documented coefficients of res_xhigh_po for this temperature, and load the block again",
            "alterparam rtc_temp = $temperature",
            "reset",
        ])

    def stepping(self) -> str:
        return "\n".join([
            "* Step the sources, not gmin, where Newton's method alone does not converge",
            "* Under the compatibility mode hsa, gmin stepping took the extracted block at ss_cold and 2.6 V to",
            "* a false state with rc at 13 kV. Source stepping follows the supply up from zero, as the block does.",
            ".option gminsteps=0",
        ])

    def rail(self, name: str) -> str:
        # Give a PMOS-side node as its distance below the rail, which holds over the supply range
        vdd = float(prediction(self.data, self.source).get("vdd", 0.0))
        below = vdd - float(self.node(name))
        return f"{{vdd-{below:.2f}}}"

    def predicted(self, name: str) -> str:
        values = prediction(self.data, self.source)
        if name not in values:
            raise BenchError(f"{self.source} predicts no {name} at {CORNER}")
        return f"{values[name]:g}"

    def probe(self, name: str) -> str:
        found = [entry for entry in transistors(self.sizes, self.cell) if entry[0] == name]
        if found:
            return found[0][2][0]

        # Probe a transistor that the sizing holds but the topology lacks, as a planted fault leaves it,
        # where it would sit in the cell. The bench then fails when it runs, rather than the build.
        mos = self.sizes.mos.get(name)
        if mos is None:
            raise BenchError(f"{self.cell} has no transistor {name}, and {self.source} no mos.{name}")
        element = name if mos.stack == 1 else f"{name}1"
        return f"@m.xdut.x{element}.m{KIT_PREFIX}{mos.device}"

    def margins(self) -> str:
        # Leave out a transistor with its gate on its source, which conducts nothing
        lines = []
        for wanted in ("n", "p"):
            names = []
            for _, instance, paths in transistors(self.sizes, self.cell):
                if instance.channel != wanted or instance.gate == instance.source:
                    continue
                for path in paths:
                    element = path.split(".")[-2].removeprefix("x")
                    lines += [f"let {element}_margin_v = abs({path}[vds]) - abs({path}[vdsat])",
                              f"let {element}_vsb_v = abs({path}[vbs])"]
                    names += [f"{element}_margin_v", f"{element}_vsb_v"]
            if names:
                lines.append("print " + " ".join(names))
        return "\n".join(lines)


def prediction(data: dict, source: str) -> dict:
    """Give the sizing's prediction at the corner that the benches take."""
    try:
        return data["predictions"][CORNER]
    except (KeyError, TypeError):
        raise BenchError(f"{source} holds no prediction at {CORNER}") from None


def transistors(sizes: Sizes, cell: str) -> list[tuple[str, MosInstance, list[str]]]:
    """Give each transistor of a cell, down its subcells, with the ngspice path of each device of its stack."""
    found = []

    def visit(topology, prefix):
        for group in topology.groups:
            for instance in group.instances:
                if isinstance(instance, CellInstance):
                    visit(CELL_TOPOLOGIES[instance.cell], f"{prefix}{instance.name}.")
                elif isinstance(instance, MosInstance):
                    mos = sizes.mos.get(instance.sized)
                    if mos is None:
                        raise BenchError(f"{sizes.source}: {cell} uses mos.{instance.sized}, which the file lacks")
                    count = len(_chain(instance.drain, instance.source, instance.name, mos.stack))
                    names = [instance.name] if count == 1 else [f"{instance.name}{i}" for i in range(1, count + 1)]
                    model = f"{KIT_PREFIX}{mos.device}"
                    found.append((instance.name, instance, [f"@m.{prefix}x{name}.m{model}" for name in names]))

    visit(CELL_TOPOLOGIES[cell], "xdut.")
    return found


# Testbenches

def testbench(name: str, deck: str, source: str, vdd: float) -> str:
    """Draw the xschem testbench of a plain deck: its sources, transistors and cell, and the rest as code."""
    lines = deck.splitlines()
    sheet = Sheet()
    sheet.text(lines[0].removeprefix("* "), 0, -560, 0.8)
    sheet.text(f"Written by pacebias schematics from {_display(source)}. Change the template "
               f"pacebias/templates/{name}.spice rather than this file.", 0, -500, 0.3)

    # Split the deck into paragraphs and the control block
    body = lines[2:]
    if body and body[-1].strip().lower() == ".end":
        body = body[:-1]
    start = next((index for index, line in enumerate(body) if line.strip().lower() == ".control"), len(body))
    paragraphs, current = [], []
    for line in body[:start]:
        if line.strip():
            current.append(line)
        elif current:
            paragraphs.append(current)
            current = []
    if current:
        paragraphs.append(current)
    control = body[start:]

    # Draw each paragraph's elements in a row under its comment, and keep the rest as code
    code, x, y = [], 0, -300
    for paragraph in paragraphs:
        # Keep an element that continues on a + line as code, with its continuation
        continued = [following.startswith("+") for following in paragraph[1:]] + [False]
        chosen = [_drawable(line) and not more for line, more in zip(paragraph, continued)]
        drawn = [line for line, draw in zip(paragraph, chosen) if draw]
        kept = [line for line, draw in zip(paragraph, chosen) if not draw]
        if any(not line.startswith("*") for line in kept):
            code.append("\n".join(kept))
        if not drawn:
            continue
        heading = " ".join(line.removeprefix("*").strip() for line in paragraph if line.startswith("*"))
        y += GROUP_PITCH_Y
        sheet.text(heading, -40, y - 110, 0.4)
        x = 0
        for line in drawn:
            x += _draw(sheet, line, x, y)
    if control:
        code.append("\n".join(control).strip("\n"))

    # Place the deck's code, then the corner and parameters for xschem
    used = sorted({match[1] for line in body[:start] if not line.startswith("*")
                   for match in PARAMETER.finditer(line)})
    code_y = y + GROUP_PITCH_Y
    sheet.component("code_shown.sym", 0, code_y, 0,
                    f'name=DECK only_toplevel=true value="{_quote(chr(10).join(code))}"')
    parameters = _parameters(name, used, vdd)
    side = SHEET_WIDTH + 200
    sheet.text("For a simulation in xschem at tt only. signoff runs the plain deck, with the kit's models, "
               "the corner's parameters and the cell's netlist of its own.", side, -300, 0.3)
    sheet.component(f"{KIT_LIBRARY}/corner.sym", side, -200, 0, "name=CORNER only_toplevel=true corner=tt")
    sheet.component("code_shown.sym", side + 200, -200, 0,
                    f'name=PARAMETERS only_toplevel=true value="{_quote(parameters)}"')
    return sheet.render()


def _parameters(name: str, used: list[str], vdd: float) -> str:
    values = {"vdd": vdd, "ramp_us": XSCHEM_RAMP_US}
    unknown = [parameter for parameter in used if parameter not in values]
    if unknown:
        raise BenchError(f"the bench {name} uses the parameter {', '.join(unknown)}, which a testbench "
                         "cannot set for xschem")
    return ".param " + " ".join(f"{parameter}={value:g}" for parameter, value in values.items() if parameter in used)


def _drawable(line: str) -> bool:
    words = line.split()
    if not words or line.startswith(("*", ".", "+")):
        return False
    kind = words[0][0].lower()
    if kind in "vi":
        return len(words) >= 3 and "." not in words[1] + words[2]
    if kind != "x":
        return False
    plain = [word for word in words[1:] if "=" not in word]
    nets = plain[:-1]
    if not plain or any("." in net for net in nets):
        return False
    if plain[-1] in CELL_TOPOLOGIES:
        return len(nets) == len(CELL_TOPOLOGIES[plain[-1]].ports)
    parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    return (plain[-1].removeprefix(KIT_PREFIX) in MOS_DEVICES and len(nets) == 4
            and set(parameters) <= {"w", "l", "m"} and {"w", "l"} <= set(parameters))


def _draw(sheet: Sheet, line: str, x: float, y: float) -> float:
    """Draw one element of a deck at x, and give the width that it takes."""
    words = line.split()
    name = words[0]
    kind = name[0].lower()
    if kind in "vi":
        symbol = "vsource" if kind == "v" else "isource"
        value = " ".join(words[3:])
        sheet.component(f"{symbol}.sym", x, y, 0, f'name={name} value="{_quote(value)}"')
        sheet.pins(x, y, PINS[symbol], {"p": words[1], "m": words[2]})
        return SOURCE_PITCH_X
    plain = [word for word in words[1:] if "=" not in word]
    model, nets = plain[-1], plain[:-1]
    if model in CELL_TOPOLOGIES:
        sheet.component(f"{model}.sym", x + 80, y, 0, f"name={name}")
        for index, net in enumerate(nets):
            sheet.label(x, y + _symbol_pin_y(index, len(nets)), -1, 0, net)
        return CELL_WIDTH
    device = model.removeprefix(KIT_PREFIX)
    parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    units = parameters.get("m", "1")
    # Name the element without its x, which the kit's symbol puts back as its prefix
    sheet.component(f"{KIT_LIBRARY}/{device}.sym", x, y, 0,
                    f"name={name[1:]} L={parameters['l']} W={parameters['w']} nf=1 mult={units} "
                    f"model={device} spiceprefix=X")
    sheet.pins(x, y, PINS["nfet" if device.startswith("nfet") else "pfet"], dict(zip("dgsb", nets)))
    return PITCH_X


def _quote(text: str) -> str:
    """Escape a text for a quoted attribute value, and then for the braces of the xschem file."""
    value = text.replace("\\", "\\\\").replace('"', '\\"')
    return value.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")
