"""SPICE subcircuit writer"""

from dataclasses import dataclass
from pathlib import Path

from pacebias.sizes import Mos, Resistor, Sizes

KIT_PREFIX = "sky130_fd_pr__"
CHANNELS = {"nfet_g5v0d10v5": "n", "pfet_g5v0d10v5": "p"}


class NetlistError(ValueError):
    """Mismatch between a sizes file and a topology"""


@dataclass(frozen=True)
class MosInstance:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    channel: str
    like: str = ""

    @property
    def sized(self) -> str:
        """Name of the sizing entry that the device takes its size from"""
        return self.like or self.name


@dataclass(frozen=True)
class ResistorInstance:
    name: str
    first: str
    second: str
    body: str


@dataclass(frozen=True)
class BipolarInstance:
    name: str
    collector: str
    base: str
    emitter: str


@dataclass(frozen=True)
class MosDummy:
    name: str
    like: str
    net: str
    setting: str


@dataclass(frozen=True)
class ResistorDummy:
    name: str
    like: str
    net: str


@dataclass(frozen=True)
class Group:
    title: str
    instances: tuple


@dataclass(frozen=True)
class Topology:
    title: str
    ports: tuple[str, ...]
    groups: tuple[Group, ...]


@dataclass(frozen=True)
class CellInstance:
    name: str
    cell: str
    nets: tuple[str, ...]


# Cells of the core, each a subcircuit that the layout draws as a cell of its own
CASCODE_BIAS = Topology(
    title="Cascode bias",
    ports=("vdd", "vss", "nc", "pc"),
    groups=(
        Group("NMOS diode stack and its copy", (
            MosInstance("mnb", "nc", "nc", "vss", "vss", "n"),
            MosInstance("mn3", "pc", "nc", "vss", "vss", "n"),
        )),
        Group("PMOS diode stack", (
            MosInstance("mpb", "pc", "pc", "vdd", "vdd", "p"),
        )),
    ),
)

PTAT_LOOP = (
    Group("PTAT pair and RB", (
        MosInstance("mn1", "d1", "ng", "vss", "vss", "n"),
        MosInstance("mn2", "d2", "ng", "rb", "vss", "n"),
        ResistorInstance("rb", "rb", "vss", "vss"),
    )),
    Group("PMOS mirror", (
        MosInstance("mp1", "a1", "pg", "vdd", "vdd", "p"),
        MosInstance("mp2", "a2", "pg", "vdd", "vdd", "p"),
        MosInstance("mp3", "nc", "pg", "vdd", "vdd", "p"),
    )),
    Group("Loop cascodes", (
        MosInstance("mnc1", "ng", "nc", "d1", "vss", "n"),
        MosInstance("mnc2", "pg", "nc", "d2", "vss", "n"),
        MosInstance("mpc1", "ng", "pc", "a1", "vdd", "p"),
        MosInstance("mpc2", "pg", "pc", "a2", "vdd", "p"),
    )),
    # mpl is off, with its gate on vdd. Its leakage is the always-on current that holds
    # su high, and so mni on, while mns, a copy of MN1, carries no current.
    Group("Start-up", (
        MosInstance("mns", "su", "ng", "vss", "vss", "n"),
        MosInstance("mpl", "su", "vdd", "vdd", "vdd", "p"),
        MosInstance("mni", "pg", "su", "vss", "vss", "n"),
    )),
)

# The net rb is a port, so that a bench of the core reads the voltage of RB at the top level
PTAT_CORE = Topology(
    title="PTAT core",
    ports=("vdd", "vss", "pg", "pc", "nc", "ng", "rb"),
    groups=PTAT_LOOP + (
        Group("Cascode bias", (
            CellInstance("xbias", "cascode_bias", ("vdd", "vss", "nc", "pc")),
        )),
        Group("Dummies", (
            MosDummy("dmn", "mn1", "vss", "pair_dummies"),
            MosDummy("dmp", "mp1", "vdd", "mirror_dummies"),
            ResistorDummy("drb", "rb", "vss"),
        )),
    ),
)

CTAT_BRANCH = (
    Group("Emitter copy and PNP", (
        MosInstance("mpe", "e", "pg", "vdd", "vdd", "p"),
        BipolarInstance("q1", "vss", "vss", "e"),
    )),
    Group("Amplifier", (
        MosInstance("mat", "t", "pg", "vdd", "vdd", "p"),
        MosInstance("ma1", "f1", "e", "t", "t", "p"),
        MosInstance("ma2", "f2", "rc", "t", "t", "p"),
        MosInstance("mf1", "f1", "ng", "vss", "vss", "n"),
        MosInstance("mf2", "f2", "ng", "vss", "vss", "n"),
        MosInstance("mfc1", "o1", "nc", "f1", "vss", "n"),
        MosInstance("mfc2", "fg", "nc", "f2", "vss", "n"),
        MosInstance("ml1", "ld1", "o1", "vdd", "vdd", "p"),
        MosInstance("ml2", "ld2", "o1", "vdd", "vdd", "p"),
        MosInstance("mlc1", "o1", "pc", "ld1", "vdd", "p"),
        MosInstance("mlc2", "fg", "pc", "ld2", "vdd", "p"),
    )),
    Group("Follower and RC", (
        MosInstance("mnf", "cp", "fg", "rc", "vss", "n"),
        ResistorInstance("rc", "rc", "vss", "vss"),
    )),
)

# The nets e and rc are ports, so that a bench reads the amplifier's inputs at the top level.
# The dummies of the pair sit in the pair's well, so they are tied to the tail t.
CTAT_LOOP = Topology(
    title="CTAT loop",
    ports=("vdd", "vss", "pg", "pc", "nc", "ng", "cp", "e", "rc"),
    groups=CTAT_BRANCH + (
        Group("Dummies", (
            MosDummy("dma", "ma1", "t", "pair_dummies"),
            MosDummy("dmf", "mf1", "vss", "mirror_dummies"),
            MosDummy("dml", "ml1", "vdd", "mirror_dummies"),
            ResistorDummy("drc", "rc", "vss"),
        )),
    ),
)

SUMMING = (
    Group("Follower copy", (
        MosInstance("mpf", "cp", "cp", "vdd", "vdd", "p"),
        MosInstance("mco", "sc", "cp", "vdd", "vdd", "p"),
        MosInstance("mcoc", "sum", "pc", "sc", "vdd", "p"),
    )),
    Group("PTAT copy", (
        MosInstance("mpo", "sp", "pg", "vdd", "vdd", "p"),
        MosInstance("mpoc", "sum", "pc", "sp", "vdd", "p"),
    )),
)

SUMMING_STAGE = Topology(
    title="Summing stage",
    ports=("vdd", "vss", "pg", "pc", "cp", "sum"),
    groups=SUMMING + (
        Group("Dummies", (
            MosDummy("dms", "mpf", "vdd", "mirror_dummies"),
        )),
    ),
)

OUTPUT_COPY = Group("MD and the output copy", (
    MosInstance("md", "dd", "sum", "vss", "vss", "n"),
    MosInstance("mdc", "sum", "pc", "dd", "vss", "n"),
    MosInstance("mo", "do", "sum", "vss", "vss", "n"),
    MosInstance("moc", "out", "pc", "do", "vss", "n"),
))

OUTPUTS = 8
OUTPUT_PORTS = tuple(f"out{index}" for index in range(1, OUTPUTS + 1))

# Every sink takes the size of mo and every sink cascode that of moc. The dummies of the sink
# row and of the cascode row have gate, source and drain on vss.
# The cascodes take their gate from pc, which follows the rail, so that a sink's drain rises with the
# rail and the cascode never holds the whole output swing. With the gate on nc the cascode held 2.5 V
# at 3.8 V, and its impact ionisation current held the output resistance at 5.5 Gohm.
MIRROR = Topology(
    title="Distribution mirror",
    ports=("vss", "pc", "sum") + OUTPUT_PORTS,
    groups=(
        Group("MD and its cascode", (
            MosInstance("md", "dd", "sum", "vss", "vss", "n"),
            MosInstance("mdc", "sum", "pc", "dd", "vss", "n"),
        )),
        Group("Sinks", tuple(
            MosInstance(f"mo{index}", f"do{index}", "sum", "vss", "vss", "n", like="mo")
            for index in range(1, OUTPUTS + 1)
        )),
        Group("Sink cascodes", tuple(
            MosInstance(f"moc{index}", f"out{index}", "pc", f"do{index}", "vss", "n", like="moc")
            for index in range(1, OUTPUTS + 1)
        )),
        Group("Dummies", (
            MosDummy("dmo", "mo", "vss", "mirror_dummies"),
            MosDummy("dmc", "moc", "vss", "mirror_dummies"),
        )),
    ),
)

# Core of the bias reference: the cells above, MD and one cascoded copy of it as the output.
# The trim runs it, and the whole reference has the mirror in place of the copy.
BIAS_CORE_CELLS = Topology(
    title="Core of the bias reference",
    ports=("vdd", "vss", "out"),
    groups=(
        Group("PTAT core", (
            CellInstance("xptat", "ptat_core", PTAT_CORE.ports),
        )),
        Group("CTAT loop", (
            CellInstance("xctat", "ctat_loop", CTAT_LOOP.ports),
        )),
        Group("Summing stage", (
            CellInstance("xsum", "summing_stage", SUMMING_STAGE.ports),
        )),
        OUTPUT_COPY,
    ),
)


BIAS_REF = Topology(
    title="Bias reference",
    ports=("vdd", "vss") + OUTPUT_PORTS,
    groups=BIAS_CORE_CELLS.groups[:3] + (
        Group("Distribution mirror", (
            CellInstance("xmirror", "mirror", MIRROR.ports),
        )),
    ),
)


def flatten(topology: Topology, cells: dict[str, Topology]) -> Topology:
    """Give a topology with each cell instance replaced by the groups of its cell.

    Each instance must connect every port of its cell to the net of the same name, so that the flat
    netlist keeps the nets of the cells' own schematics.
    """
    groups = []
    for group in topology.groups:
        plain = tuple(instance for instance in group.instances if not isinstance(instance, CellInstance))
        if plain:
            groups.append(Group(group.title, plain))
        for instance in group.instances:
            if not isinstance(instance, CellInstance):
                continue
            cell = cells[instance.cell]
            if tuple(instance.nets) != tuple(cell.ports):
                raise NetlistError(f"{instance.name} connects {instance.cell} to nets other than its ports")
            groups += flatten(cell, cells).groups
    return Topology(topology.title, topology.ports, tuple(groups))


CELL_TOPOLOGIES = {
    "cascode_bias": CASCODE_BIAS,
    "ptat_core": PTAT_CORE,
    "ctat_loop": CTAT_LOOP,
    "summing_stage": SUMMING_STAGE,
    "mirror": MIRROR,
    "bias_core": BIAS_CORE_CELLS,
    "bias_ref": BIAS_REF,
}

# The netlist of the core is flat, as benches and the loop break read it, like an extracted netlist
TOPOLOGIES = dict(CELL_TOPOLOGIES, bias_core=flatten(BIAS_CORE_CELLS, CELL_TOPOLOGIES),
                  bias_ref=flatten(BIAS_REF, CELL_TOPOLOGIES))

# Cells that the layout draws, below the top cell
CORE_CELLS = ("cascode_bias", "ptat_core", "ctat_loop", "summing_stage", "mirror")


def render(sizes: Sizes, topology: Topology | None = None, cell: str | None = None) -> str:
    """Write the subcircuit of a cell, and after it the subcircuits that it instances.

    The cell is the sizes' own by default, and then the sizes must hold exactly the devices that it and
    its subcells use. Another cell of the sizes' design takes only its own devices from them.
    """
    own = cell is None or cell == sizes.cell.name
    cell = sizes.cell.name if cell is None else cell
    if topology is None:
        topology = _topology(sizes, cell)
    cells = [(cell, topology)] + _subcells(sizes, topology)
    _check_devices(sizes, cell, [body for _, body in cells], strict=own)

    # Write header
    lines = [
        f"* {topology.title}",
        f"* Generated by pacebias netlist from {_display(sizes.source)}. " + (
            "Change the specification or the sizing equations, and the topology in pacebias/netlist.py."
            if sizes.source.endswith(".json") else
            "Change the sizes there, and the topology in pacebias/netlist.py."),
    ]

    # Write each subcircuit
    for name, body in cells:
        lines.append("")
        start = len(lines)
        lines.append(f".subckt {name} {' '.join(body.ports)}")
        for group in body.groups:
            group_lines = []
            for instance in group.instances:
                group_lines += _expand(instance, sizes)
            if group_lines:
                lines += ["", f"* {group.title}", *group_lines]
        lines += ["", f".ends {name}"]
        _check_unique(sizes, lines[start:])
    return "\n".join(lines) + "\n"


def _topology(sizes: Sizes, cell: str) -> Topology:
    try:
        return TOPOLOGIES[cell]
    except KeyError:
        known = ", ".join(TOPOLOGIES)
        raise NetlistError(f"{sizes.source}: no topology for cell '{cell}' (known: {known})") from None


def _subcells(sizes: Sizes, topology: Topology) -> list[tuple[str, Topology]]:
    found = []
    for group in topology.groups:
        for instance in group.instances:
            if isinstance(instance, CellInstance) and instance.cell not in [name for name, _ in found]:
                body = _topology(sizes, instance.cell)
                if len(body.ports) != len(instance.nets):
                    raise NetlistError(f"{sizes.source}: {instance.name} gives {len(instance.nets)} nets to "
                                       f"{instance.cell}, which has {len(body.ports)} ports")
                found += [(instance.cell, body)] + _subcells(sizes, body)
    return found


def _check_devices(sizes: Sizes, cell: str, topologies: list[Topology], strict: bool):
    # Collect devices of the topologies
    used = {"mos": [], "res": [], "bjt": []}
    for topology in topologies:
        for group in topology.groups:
            for instance in group.instances:
                if isinstance(instance, MosInstance):
                    used["mos"].append(instance.sized)
                elif isinstance(instance, ResistorInstance):
                    used["res"].append(instance.name)
                elif isinstance(instance, BipolarInstance):
                    used["bjt"].append(instance.name)
    given = {"mos": sizes.mos, "res": sizes.resistors, "bjt": sizes.bipolars}

    # Compare both ways, or only the used ones for a cell that is part of the sizes' design
    missing = [f"{kind}.{name}" for kind in used for name in used[kind] if name not in given[kind]]
    if missing:
        raise NetlistError(
            f"{sizes.source}: {cell} uses {', '.join(missing)}, which the file lacks"
        )
    extra = [f"{kind}.{name}" for kind in used for name in given[kind] if name not in used[kind]]
    if strict and extra:
        raise NetlistError(f"{sizes.source}: {cell} does not use {', '.join(extra)}")

    # Check channels
    for topology in topologies:
        for group in topology.groups:
            for instance in group.instances:
                if not isinstance(instance, MosInstance):
                    continue
                device = sizes.mos[instance.sized].device
                if CHANNELS[device] != instance.channel:
                    raise NetlistError(
                        f"{sizes.source}: mos.{instance.sized} is a {device}, "
                        f"but {cell} uses it as an {instance.channel}-channel device"
                    )


def _check_unique(sizes: Sizes, lines: list[str]):
    seen = set()
    for line in lines:
        if not line.startswith("x"):
            continue
        name = line.split()[0]
        if name in seen:
            raise NetlistError(
                f"{sizes.source}: two devices expand to the instance name {name}"
            )
        seen.add(name)


def _expand(instance, sizes: Sizes) -> list[str]:
    if isinstance(instance, CellInstance):
        return [f"{instance.name} {' '.join(instance.nets)} {instance.cell}"]
    if isinstance(instance, MosInstance):
        return _mos_lines(instance, sizes.mos[instance.sized])
    if isinstance(instance, ResistorInstance):
        return _resistor_lines(instance, sizes.resistors[instance.name])
    if isinstance(instance, BipolarInstance):
        bipolar = sizes.bipolars[instance.name]
        return [f"x{instance.name} {instance.collector} {instance.base} {instance.emitter} "
                f"{KIT_PREFIX}{bipolar.device} m={bipolar.units}"]
    if isinstance(instance, MosDummy):
        like = sizes.mos[instance.like]
        # Place the layout setting's count at each end of the row
        count = 2 * getattr(sizes.layout, instance.setting)
        net = instance.net
        return _present(count, f"x{instance.name} {net} {net} {net} {net} {_mos_model(like)}")
    like = sizes.resistors[instance.like]
    net = instance.net
    return _present(like.dummies, f"x{instance.name} {net} {net} {net} {_resistor_model(like)}")


def _present(count: int, line: str) -> list[str]:
    if count == 0:
        return []
    return [f"{line} m={count}"]


def _mos_lines(instance: MosInstance, mos: Mos) -> list[str]:
    nets = _chain(instance.drain, instance.source, instance.name, mos.stack)
    if mos.stack == 1:
        names = [instance.name]
    else:
        names = [f"{instance.name}{index}" for index in range(1, mos.stack + 1)]
    return [
        f"x{name} {drain} {instance.gate} {source} {instance.body} {_mos_model(mos)} m={mos.units}"
        for name, (drain, source) in zip(names, nets)
    ]


def _resistor_lines(instance: ResistorInstance, resistor: Resistor) -> list[str]:
    nets = _chain(instance.first, instance.second, instance.name, resistor.segments)
    return [
        f"x{instance.name}{index} {first} {second} {instance.body} {_resistor_model(resistor)}"
        for index, (first, second) in enumerate(nets, start=1)
    ]


def _chain(first: str, last: str, name: str, count: int) -> list[tuple[str, str]]:
    nets = [first] + [f"{name}_{index}" for index in range(1, count)] + [last]
    return list(zip(nets, nets[1:]))


def _mos_model(mos: Mos) -> str:
    return f"{KIT_PREFIX}{mos.device} w={mos.w:g} l={mos.l:g}"


def _resistor_model(resistor: Resistor) -> str:
    width = f"{resistor.w:.2f}".replace(".", "p")
    return f"{KIT_PREFIX}{resistor.device}_{width} l={resistor.l:g}"


def _display(source: str) -> str:
    # Name the sizes file by a relative path.
    # A committed netlist must not carry a path of the machine that wrote it.
    path = Path(source)
    if not path.is_absolute():
        return path.as_posix()
    try:
        return path.relative_to(Path.cwd()).as_posix()
    except ValueError:
        return path.name
