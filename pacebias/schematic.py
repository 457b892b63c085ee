"""xschem schematics and symbols"""

import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from pacebias import kit
from pacebias.netlist import (
    CELL_TOPOLOGIES, BipolarInstance, CellInstance, Group, MosDummy, MosInstance, NetlistError,
    ResistorDummy, ResistorInstance, Topology, _chain, _check_devices, _resistor_model, _subcells,
)
from pacebias.sizes import (
    MOS_DEVICES, MOS_L_MAX, MOS_L_MIN, MOS_W_MIN, RES_DEVICES, RES_L_MAX, RES_L_MIN, RES_WIDTHS, Sizes,
)

VERSION = "v {xschem version=3.4.7 file_version=1.2}"
KIT_LIBRARY = "sky130_fd_pr"

# Pins of the kit's symbols, unrotated
PINS = {
    "nfet": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pfet": {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)},
    "pnp": {"e": (20, -30), "b": (-20, 0), "c": (20, 30)},
    "vsource": {"p": (0, -30), "m": (0, 30)},
    "isource": {"p": (0, -30), "m": (0, 30)},
}

# Turned half a circle, so that the first net of a segment is at the top
RESISTOR_PINS = {"m": (0, -30), "p": (0, 30), "b": (20, 0)}

# Netlist each cell as a subcircuit in the kit's LVS format, as the Makefile does, and a testbench
# as the top level in the kit's simulation format
XSCHEM_SETTINGS = "set undo_type memory; set top_subckt 1; set lvs_netlist 1"
XSCHEM_TESTBENCH_SETTINGS = "set undo_type memory"
XSCHEM_LIMIT_S = 120

STUB = 20
PITCH_X = 180
PITCH_Y = 160
SEGMENT_PITCH = 100
SEGMENTS_PER_ROW = 12
SHEET_WIDTH = 1800
GROUP_GAP_Y = 300


class SchematicError(ValueError):
    """A sizing that the writer cannot draw"""


@dataclass
class Sheet:
    """Objects of one xschem file, in the order that they are written"""
    texts: list = field(default_factory=list)
    wires: list = field(default_factory=list)
    components: list = field(default_factory=list)
    labels: int = 0

    def text(self, words: str, x: float, y: float, size: float = 0.4):
        self.texts.append(f"T {{{_escape(words)}}} {x:g} {y:g} 0 0 {size:g} {size:g} {{}}")

    def component(self, symbol: str, x: float, y: float, rotation: int, attributes: str):
        self.components.append(f"C {{{symbol}}} {x:g} {y:g} {rotation} 0 {{{attributes}}}")

    def label(self, x: float, y: float, dx: int, dy: int, net: str):
        # Draw a stub out of the pin and a net label at its end
        end_x, end_y = x + dx * STUB, y + dy * STUB
        self.wires.append(f"N {x:g} {y:g} {end_x:g} {end_y:g} {{lab={net}}}")
        rotation = {(-1, 0): 0, (1, 0): 2, (0, -1): 1, (0, 1): 3}[(dx, dy)]
        self.labels += 1
        self.component("lab_pin.sym", end_x, end_y, rotation, f"name=l{self.labels} sig_type=std_logic lab={net}")

    def pins(self, x: float, y: float, pins: dict, nets: dict):
        for pin, (px, py) in pins.items():
            if abs(px) >= abs(py):
                direction = (1 if px > 0 else -1, 0)
            else:
                direction = (0, 1 if py > 0 else -1)
            self.label(x + px, y + py, *direction, nets[pin])

    def render(self, header: str = "K {}") -> str:
        lines = [VERSION, "G {}", header, "V {}", "S {}", "E {}"]
        return "\n".join(lines + self.texts + self.wires + self.components) + "\n"


def cell_schematic(sizes: Sizes, cell: str, source: str) -> str:
    """Draw the schematic of a cell of the sizes' design, one group of devices a column."""
    topology = _topology(cell)
    check(sizes, cell)
    sheet = Sheet()
    sheet.text(topology.title, 0, -460, 0.8)
    sheet.text(f"Written by pacebias schematics from {source}. Change the specification or the sizing "
               "equations, and the topology in pacebias/netlist.py, rather than this file.", 0, -400, 0.3)

    # Place the ports
    for index, port in enumerate(topology.ports):
        sheet.component("iopin.sym", -200, index * 30, 0, f"name=p{index + 1} lab={port}")

    # Place the groups left to right, in rows of a readable width
    x, y, row_height = 0, 0, 0
    for group in topology.groups:
        width, height = _group_size(group, sizes)
        if not width:
            continue
        if x and x + width > SHEET_WIDTH:
            x, y, row_height = 0, y + row_height + GROUP_GAP_Y, 0
        _draw_group(sheet, group, sizes, x, y)
        x += width + PITCH_X // 2
        row_height = max(row_height, height)
    return sheet.render()


def cell_symbol(cell: str) -> str:
    """Draw the symbol of a cell, with its ports down the left side in their order."""
    topology = _topology(cell)
    count = len(topology.ports)
    top = -10 * count - 20
    bottom = 10 * count + 20
    lines = [
        VERSION,
        "G {}",
        'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
        "V {}",
        "S {}",
        "E {}",
        f"L 4 -60 {top} 60 {top} {{}}",
        f"L 4 -60 {bottom} 60 {bottom} {{}}",
        f"L 4 -60 {top} -60 {bottom} {{}}",
        f"L 4 60 {top} 60 {bottom} {{}}",
    ]
    for index, port in enumerate(topology.ports):
        y = _symbol_pin_y(index, count)
        lines += [
            f"B 5 -82.5 {y - 2.5:g} -77.5 {y + 2.5:g} {{name={port} dir=inout}}",
            f"L 7 -80 {y} -60 {y} {{}}",
            f"T {{{port}}} -55 {y - 6} 0 0 0.2 0.2 {{}}",
        ]
    lines += [f"T {{@symname}} 0 {top - 25} 0 0 0.3 0.3 {{hcenter=true}}",
              f"T {{@name}} 0 {bottom + 5} 0 0 0.25 0.25 {{hcenter=true}}"]
    return "\n".join(lines) + "\n"


def check(sizes: Sizes, cell: str):
    """Refuse a sizing that lacks a device of the cell or gives a size outside the kit's range."""
    topology = _topology(cell)
    try:
        _check_devices(sizes, cell, [topology] + [body for _, body in _subcells(sizes, topology)], strict=False)
    except NetlistError as error:
        raise SchematicError(str(error)) from None
    for group in topology.groups:
        for instance in group.instances:
            if isinstance(instance, MosInstance):
                mos = sizes.mos[instance.sized]
                _within(sizes, f"mos.{instance.sized}", "w", mos.w, MOS_W_MIN, None)
                _within(sizes, f"mos.{instance.sized}", "l", mos.l, MOS_L_MIN, MOS_L_MAX)
                if mos.device not in MOS_DEVICES:
                    raise SchematicError(f"{sizes.source}: mos.{instance.sized} is a {mos.device}, "
                                         f"which is none of {', '.join(MOS_DEVICES)}")
                if mos.units < 1 or mos.stack < 1:
                    raise SchematicError(f"{sizes.source}: mos.{instance.sized} needs at least one unit "
                                         "and one device in its stack")
            elif isinstance(instance, ResistorInstance):
                resistor = sizes.resistors[instance.name]
                _within(sizes, f"res.{instance.name}", "l", resistor.l, RES_L_MIN, RES_L_MAX)
                if resistor.device not in RES_DEVICES or resistor.w not in RES_WIDTHS:
                    raise SchematicError(f"{sizes.source}: res.{instance.name} is a {resistor.device} "
                                         f"{resistor.w:g} um wide, which the kit's symbols do not hold")
                if resistor.segments < 1:
                    raise SchematicError(f"{sizes.source}: res.{instance.name} needs at least one segment")
            elif isinstance(instance, BipolarInstance):
                bipolar = sizes.bipolars[instance.name]
                if bipolar.device not in kit.PNP_DEVICES:
                    raise SchematicError(f"{sizes.source}: bjt.{instance.name} is a {bipolar.device}, "
                                         f"which is none of {', '.join(kit.PNP_DEVICES)}")


def _within(sizes: Sizes, name: str, key: str, value: float, minimum, maximum):
    if value < minimum or (maximum is not None and value > maximum):
        limit = f"at least {minimum:g} um" if maximum is None else f"{minimum:g} to {maximum:g} um"
        raise SchematicError(f"{sizes.source}: {name}.{key} = {value:g} um is outside the kit's range "
                             f"({limit})")


def _topology(cell: str) -> Topology:
    try:
        return CELL_TOPOLOGIES[cell]
    except KeyError:
        known = ", ".join(CELL_TOPOLOGIES)
        raise SchematicError(f"no schematic for cell '{cell}' (known: {known})") from None


def _symbol_pin_y(index: int, count: int) -> int:
    return 20 * index - 10 * (count - 1)


def _group_size(group: Group, sizes: Sizes) -> tuple[float, float]:
    """Give the width and height that the devices of a group take."""
    width = height = 0
    for instance in group.instances:
        instance_width, instance_height = _instance_size(instance, sizes)
        width += instance_width
        height = max(height, instance_height)
    return width, height


def _instance_size(instance, sizes: Sizes) -> tuple[float, float]:
    if isinstance(instance, MosInstance):
        return PITCH_X, PITCH_Y * sizes.mos[instance.sized].stack
    if isinstance(instance, ResistorInstance):
        segments = sizes.resistors[instance.name].segments
        rows = -(-segments // SEGMENTS_PER_ROW)
        return SEGMENT_PITCH * min(segments, SEGMENTS_PER_ROW) + PITCH_X // 2, PITCH_Y * rows
    if isinstance(instance, CellInstance):
        return PITCH_X + 80, 20 * len(_topology(instance.cell).ports) + 40
    if isinstance(instance, MosDummy):
        return (PITCH_X, PITCH_Y) if getattr(sizes.layout, instance.setting) else (0, 0)
    if isinstance(instance, ResistorDummy):
        return (PITCH_X, PITCH_Y) if sizes.resistors[instance.like].dummies else (0, 0)
    return PITCH_X, PITCH_Y


def _draw_group(sheet: Sheet, group: Group, sizes: Sizes, x: float, y: float):
    """Draw the devices of a group left to right from x, under its title."""
    sheet.text(group.title, x - 40, y - 110, 0.4)
    for instance in group.instances:
        width, _ = _instance_size(instance, sizes)
        if width:
            _draw_instance(sheet, instance, sizes, x, y)
            x += width


def _draw_instance(sheet: Sheet, instance, sizes: Sizes, x: float, y: float):
    if isinstance(instance, MosInstance):
        mos = sizes.mos[instance.sized]
        kind = "nfet" if instance.channel == "n" else "pfet"
        nets = _chain(instance.drain, instance.source, instance.name, mos.stack)
        names = [instance.name] if mos.stack == 1 else [f"{instance.name}{i}" for i in range(1, mos.stack + 1)]
        # Draw a PMOS stack from its source at the top, an NMOS stack from its drain
        order = list(zip(names, nets))
        if kind == "pfet":
            order.reverse()
        for row, (name, (drain, source)) in enumerate(order):
            _mos(sheet, kind, name, mos, x, y + row * PITCH_Y,
                 {"d": drain, "g": instance.gate, "s": source, "b": instance.body})
    elif isinstance(instance, ResistorInstance):
        resistor = sizes.resistors[instance.name]
        nets = _chain(instance.first, instance.second, instance.name, resistor.segments)
        for index, (first, second) in enumerate(nets):
            column, row = index % SEGMENTS_PER_ROW, index // SEGMENTS_PER_ROW
            _resistor(sheet, f"{instance.name}{index + 1}", resistor, 1,
                      x + column * SEGMENT_PITCH, y + row * PITCH_Y, {"m": first, "p": second, "b": instance.body})
    elif isinstance(instance, BipolarInstance):
        bipolar = sizes.bipolars[instance.name]
        sheet.component(f"{KIT_LIBRARY}/pnp_05v5.sym", x, y, 0,
                        f"name={instance.name} model={bipolar.device} m={bipolar.units} spiceprefix=X")
        sheet.pins(x, y, PINS["pnp"], {"c": instance.collector, "b": instance.base, "e": instance.emitter})
    elif isinstance(instance, CellInstance):
        count = len(_topology(instance.cell).ports)
        sheet.component(f"{instance.cell}.sym", x + 80, y, 0, f"name={instance.name}")
        for index, net in enumerate(instance.nets):
            sheet.label(x, y + _symbol_pin_y(index, count), -1, 0, net)
    elif isinstance(instance, MosDummy):
        like = sizes.mos[instance.like]
        kind = "nfet" if like.device.startswith("nfet") else "pfet"
        units = 2 * getattr(sizes.layout, instance.setting)
        _mos(sheet, kind, instance.name, like, x, y, dict.fromkeys("dgsb", instance.net), units=units)
    elif isinstance(instance, ResistorDummy):
        like = sizes.resistors[instance.like]
        _resistor(sheet, instance.name, like, like.dummies, x, y, dict.fromkeys("mpb", instance.net))
    else:
        raise SchematicError(f"no drawing for {instance!r}")


def _mos(sheet: Sheet, kind: str, name: str, mos, x: float, y: float, nets: dict, units: int | None = None):
    units = mos.units if units is None else units
    sheet.component(f"{KIT_LIBRARY}/{mos.device}.sym", x, y, 0,
                    f"name={name} L={mos.l:g} W={mos.w:g} nf=1 mult={units} model={mos.device} spiceprefix=X")
    sheet.pins(x, y, PINS[kind], nets)


def _resistor(sheet: Sheet, name: str, resistor, units: int, x: float, y: float, nets: dict):
    model = _resistor_model(resistor).split()[0].removeprefix("sky130_fd_pr__")
    sheet.component(f"{KIT_LIBRARY}/{model}.sym", x, y, 2,
                    f"name={name} L={resistor.l:g} model={model} mult={units} spiceprefix=X")
    sheet.pins(x, y, RESISTOR_PINS, nets)


def _escape(text: str) -> str:
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def write_cells(sizes: Sizes, source: str, folder: Path) -> list[Path]:
    """Write the schematic and the symbol of every cell of the core."""
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in CELL_TOPOLOGIES:
        for path, text in ((folder / f"{cell}.sch", cell_schematic(sizes, cell, source)),
                           (folder / f"{cell}.sym", cell_symbol(cell))):
            path.write_text(text)
            written.append(path)
    return written


def xschem_netlist(schematic: Path, out: Path, subcircuit: bool = True) -> Path:
    """Netlist a schematic with xschem in batch mode, as the Makefile does, and refuse a missing symbol.

    Without subcircuit, the schematic is a testbench, netlisted as the top level for a simulation.
    """
    rcfile = kit.pdk_root() / "sky130A" / "libs.tech" / "xschem" / "xschemrc"
    out.parent.mkdir(parents=True, exist_ok=True)
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl",
               XSCHEM_SETTINGS if subcircuit else XSCHEM_TESTBENCH_SETTINGS,
               "-o", str(out.parent.resolve()), "-N", out.name, schematic.name]
    try:
        done = subprocess.run(command, cwd=schematic.parent, capture_output=True, text=True, timeout=XSCHEM_LIMIT_S)
    except FileNotFoundError:
        raise SchematicError("xschem is not installed") from None
    except subprocess.TimeoutExpired:
        raise SchematicError(f"xschem did not netlist {schematic} within {XSCHEM_LIMIT_S} s") from None
    if done.returncode != 0 or not out.exists():
        raise SchematicError(f"xschem failed on {schematic}: {(done.stderr or done.stdout).strip()[-500:]}")
    text = out.read_text()
    if "IS MISSING" in text:
        missing = next(line for line in text.splitlines() if "IS MISSING" in line)
        raise SchematicError(f"xschem found no symbol or schematic in {schematic}: {missing.strip('* ')}")
    return out
