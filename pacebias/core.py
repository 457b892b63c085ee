"""Sizing equations of the core"""

import math
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field

from pacebias import cores, kit, tables
from pacebias.sizes import RES_L_MAX, RES_L_MIN, Bipolar, Mos, Resistor

# Temperature that the drift is referred to
REFERENCE_TEMP = 27.0

# Share of IP: grid step of the search, temperature step of the drift, passes of the sizing
SHARE_STEP = 0.001
DRIFT_STEP = 15.0
SHARE_PASSES = 6

# Saturation margin that every saturated device keeps, |VDS| - |VDSAT|
MARGIN_V = 0.05

# Start-up: sense current in operation over the always-on current, and the injector's leakage
SENSE_RATIO = 10.0
SU_OFF_V = 0.05
LEAK_SHARE = 0.01

# Bench load of an output, a diode-connected pfet_g5v0d10v5 to the rail
LOAD = Mos("load", "pfet_g5v0d10v5", 2.0, 1.0)

# Passes of the node updates per loop current, the bisection steps of a loop current, and
# the settling of a solution: node steps under SETTLED_V within SETTLE_PASSES, and a loop
# residual under SETTLED_LOG
PASSES = 6
BISECTIONS = 30
SETTLE_PASSES = 100
SETTLED_V = 1e-6
SETTLED_LOG = 1e-4
STACK_PASSES = 4


class SizingError(ValueError):
    """A sizing that the equations refuse"""


# Devices of the core that every sizing holds; RB, RC and the share are solved
def base_devices() -> dict[str, Mos]:
    n, p = "nfet_g5v0d10v5", "pfet_g5v0d10v5"
    entries = {
        # PTAT pair
        "mn1": (n, 4.0, 4.0, 1, 1), "mn2": (n, 4.0, 4.0, 8, 1),
        # PMOS mirror, the copy into the cascode bias, and the loop cascodes
        "mp1": (p, 2.0, 8.0, 2, 1), "mp2": (p, 2.0, 8.0, 2, 1), "mp3": (p, 2.0, 8.0, 1, 1),
        "mnc1": (n, 4.0, 1.0, 1, 1), "mnc2": (n, 4.0, 1.0, 1, 1),
        "mpc1": (p, 4.0, 1.0, 1, 1), "mpc2": (p, 4.0, 1.0, 1, 1),
        # Cascode bias
        "mnb": (n, 0.42, 20.0, 1, 3), "mn3": (n, 0.42, 20.0, 1, 3), "mpb": (p, 0.42, 20.0, 1, 3),
        # PTAT start-up
        "mns": (n, 0.42, 4.0, 1, 1), "mpl": (p, 4.0, 0.5, 1, 1), "mni": (n, 0.42, 1.0, 1, 1),
        # Emitter copy of IP
        "mpe": (p, 2.0, 8.0, 2, 1),
        # Amplifier: tail, PMOS pair, folding sinks and their cascodes, cascoded PMOS mirror load
        "mat": (p, 2.0, 8.0, 1, 1),
        "ma1": (p, 2.0, 4.0, 2, 1), "ma2": (p, 2.0, 4.0, 2, 1),
        "mf1": (n, 2.0, 4.0, 1, 1), "mf2": (n, 2.0, 4.0, 1, 1),
        "mfc1": (n, 2.0, 1.0, 1, 1), "mfc2": (n, 2.0, 1.0, 1, 1),
        "ml1": (p, 1.0, 2.0, 1, 1), "ml2": (p, 1.0, 2.0, 1, 1),
        "mlc1": (p, 4.0, 1.0, 1, 1), "mlc2": (p, 4.0, 1.0, 1, 1),
        # Source follower into RC, and the PMOS diode that carries its drain current. The follower's
        # gate is the loop's dominant pole, so its size sets the loop's phase margin.
        "mnf": (n, 4.0, 1.0, 16, 1), "mpf": (p, 2.0, 8.0, 1, 1),
        # Summing stage
        "mpo": (p, 2.0, 8.0, 2, 1), "mpoc": (p, 4.0, 1.0, 2, 1),
        "mco": (p, 2.0, 8.0, 2, 1), "mcoc": (p, 4.0, 1.0, 4, 1),
        # MD and the sink of every output, which pacebias/mirror.py sizes
        "md": (n, 2.0, 20.0, 2, 2), "mo": (n, 2.0, 20.0, 2, 2),
        # Cascodes of MD and of every sink, in weak inversion at the W/L of 16 um by 1 um, which keeps
        # MD's drain clear of saturation at 2.6 V. The 2 um length doubles the cascode's gain: four units
        # of 4 um by 1 um gave 7.1 Gohm at ss_cold_res_low and 2.6 V on the schematic, and these 16.2 Gohm.
        "mdc": (n, 4.0, 2.0, 8, 1), "moc": (n, 4.0, 2.0, 8, 1),
    }
    return {name: Mos(name, device, w, l, units, stack) for name, (device, w, l, units, stack) in entries.items()}


def base_bipolars() -> dict[str, Bipolar]:
    return {"q1": Bipolar("q1", kit.PNP_DEVICES[0], 1)}


RESISTOR_WIDTH = 0.35
RESISTOR_DUMMIES = 2
RESISTOR_LENGTH_MIN = RES_L_MIN
RESISTOR_LENGTH_MAX = RES_L_MAX
RESISTOR_GRID = 0.005

# Devices that must stay saturated: drain, gate, source and body nets. Every pfet has its body on
# vdd apart from the amplifier's pair, which sits in an n-well of its own on the tail.
# MD's cascode is left out. It holds MD's drain at a sink's drain at the bottom of the supply, and
# near the top its gate on pc lies higher than MD's drain can follow, so it enters deep triode there,
# where the tool takes MD's drain at MD's gate.
SATURATED = {
    "mn1": ("d1", "ng", "vss", "vss"), "mn2": ("d2", "ng", "rb", "vss"),
    "mnc1": ("ng", "nc", "d1", "vss"), "mnc2": ("pg", "nc", "d2", "vss"),
    "mp1": ("a1", "pg", "vdd", "vdd"), "mp2": ("a2", "pg", "vdd", "vdd"), "mp3": ("nc", "pg", "vdd", "vdd"),
    "mpc1": ("ng", "pc", "a1", "vdd"), "mpc2": ("pg", "pc", "a2", "vdd"),
    "mnb": ("nc", "nc", "vss", "vss"), "mn3": ("pc", "nc", "vss", "vss"), "mpb": ("pc", "pc", "vdd", "vdd"),
    "mpe": ("e", "pg", "vdd", "vdd"), "mat": ("t", "pg", "vdd", "vdd"),
    "ma1": ("f1", "e", "t", "t"), "ma2": ("f2", "rc", "t", "t"),
    "mf1": ("f1", "ng", "vss", "vss"), "mf2": ("f2", "ng", "vss", "vss"),
    "mfc1": ("o1", "nc", "f1", "vss"), "mfc2": ("fg", "nc", "f2", "vss"),
    "ml1": ("ld1", "o1", "vdd", "vdd"), "ml2": ("ld2", "o1", "vdd", "vdd"),
    "mlc1": ("o1", "pc", "ld1", "vdd"), "mlc2": ("fg", "pc", "ld2", "vdd"),
    "mnf": ("cp", "fg", "rc", "vss"), "mpf": ("cp", "cp", "vdd", "vdd"),
    "mpo": ("sp", "pg", "vdd", "vdd"), "mpoc": ("sum", "pc", "sp", "vdd"),
    "mco": ("sc", "cp", "vdd", "vdd"), "mcoc": ("sum", "pc", "sc", "vdd"),
    "md": ("dd", "sum", "vss", "vss"),
    "mo": ("do", "sum", "vss", "vss"), "moc": ("out", "pc", "do", "vss"),
}

# Spare voltage that the CTAT branch keeps at the low supply, and the amplifier's largest error
BRANCH_SPARE_V = 0.2
AMPLIFIER_ERROR = 0.01


@dataclass(frozen=True)
class Conditions:
    """Process, temperature, supply and resistor setting of one solution"""
    process: str
    temp: float
    vdd: float
    res: str | None = None
    documented: bool = False
    emitter_scale: float = 1.0

    def label(self) -> str:
        model = ", documented resistor drift" if self.documented else ""
        scale = "" if self.emitter_scale == 1 else f", emitter current x {self.emitter_scale:g}"
        return f"{self.process}, {self.temp:g} C, {self.vdd:g} V, res {self.res or 'nominal'}{model}{scale}"


class Transistor:
    """One sized device on its table

    A stack of equal devices carries the current of one of them divided by the stack count, with
    the drain voltage held to the saturation voltage. Only the top device of a saturated stack sees
    the drain voltage beyond saturation, so one device at the whole drain voltage would count its
    output conductance once for every device of the stack and read the current high.
    """

    def __init__(self, mos: Mos, data: tables.Slice):
        self.mos = mos
        self.data = data
        self.scale = mos.units / mos.stack

    def _drain(self, vgs, vds, vsb):
        if self.mos.stack == 1:
            return _vds(vds)
        return _vds(min(vds, self.data.value("vdsat", max(vgs, 0.0), _vds(vds), _vsb(vsb))))

    def current(self, vgs, vds, vsb=0.0) -> float:
        return self.scale * self.data.value("id", vgs, self._drain(vgs, vds, vsb), _vsb(vsb))

    def vgs(self, current, vds, vsb=0.0) -> float:
        vgs = self.data.vgs_at(current / self.scale, _vds(vds), _vsb(vsb))
        for _ in range(STACK_PASSES if self.mos.stack > 1 else 0):
            vgs = self.data.vgs_at(current / self.scale, self._drain(vgs, vds, vsb), _vsb(vsb))
        return vgs

    def vdsat(self, vgs, vds, vsb=0.0) -> float:
        return self.data.value("vdsat", vgs, _vds(vds), _vsb(vsb))


# Keep the node updates inside the tables while a solution converges; the headroom check
# then refuses any device whose final voltages lie outside them.
def _vds(value):
    return min(max(value, tables.SWEEP.vds[0]), tables.SWEEP.vds[-1])


def _vsb(value):
    return min(max(value, tables.SWEEP.vsb[0]), tables.SWEEP.vsb[-1])


_TABLES: dict = {}


def load_table(device, process, temp, folder) -> tables.Table:
    key = (device, process, float(temp), str(folder))
    if key not in _TABLES:
        _TABLES[key] = tables.load(device, process, temp, folder)
    return _TABLES[key]


class Models:
    """Every sized device at one process and temperature"""

    def __init__(self, devices: dict[str, Mos], process: str, temp: float, folder="build/tables"):
        self.devices = {}
        for name, mos in {**devices, "load": LOAD}.items():
            table = load_table(mos.device, process, temp, folder)
            self.devices[name] = Transistor(mos, table.slice(mos.l, mos.w))

    def __getattr__(self, name) -> Transistor:
        try:
            return self.__dict__["devices"][name]
        except KeyError:
            raise AttributeError(name) from None


@dataclass
class Solution:
    conditions: Conditions
    rb_ohm: float
    rc_ohm: float
    nodes: dict = field(default_factory=dict)
    currents: dict = field(default_factory=dict)

    @property
    def ip(self):
        return self.currents["ip"]

    @property
    def ic(self):
        return self.currents["ic"]

    @property
    def iout(self):
        return self.currents["iout"]

    @property
    def icore(self):
        return self.currents["icore"]


def _bisect(residual, what, low=2e-9, high=1e-5):
    """Find the lowest root of a residual of log current that falls through zero, above zero current."""
    step = math.log(2.0)
    x_low = math.log(low)
    try:
        if residual(low) <= 0:
            raise SizingError(f"{what} has no operating point above {low:.3g} A")
        x_high = x_low + step
        while residual(math.exp(x_high)) > 0:
            x_low, x_high = x_high, x_high + step
            if x_high > math.log(high):
                raise SizingError(f"{what} has no operating point below {high:.3g} A")
    except tables.TableError as error:
        raise SizingError(f"{what} leaves the tables before its operating point: {error}") from None
    for _ in range(BISECTIONS):
        middle = 0.5 * (x_low + x_high)
        if residual(math.exp(middle)) > 0:
            x_low = middle
        else:
            x_high = middle
    return math.exp(0.5 * (x_low + x_high))


def _settle(update, nodes: dict, what: str):
    """Repeat one pass of node updates until no node moves; refuse a solution that does not settle."""
    for _ in range(SETTLE_PASSES):
        before = dict(nodes)
        found = update(1)
        if max(abs(nodes[name] - before[name]) for name in before) < SETTLED_V:
            return found
    raise SizingError(f"{what} did not settle within {SETTLE_PASSES} passes")


def _ptat_nodes(m: Models, ip: float, vdd: float, nodes: dict, passes=PASSES) -> dict:
    """Update the nodes of the PTAT loop and its cascode bias for a current IP in RB."""
    for _ in range(passes):
        vsg = m.mp2.vgs(ip, vdd - nodes["a2"])
        i1 = m.mp1.current(vsg, vdd - nodes["a1"])
        i3 = m.mp3.current(vsg, vdd - nodes["nc"])
        nodes["nc"] = m.mnb.vgs(i3, nodes["nc"])
        ipc = m.mn3.current(nodes["nc"], nodes["pc"])
        nodes["pc"] = vdd - m.mpb.vgs(ipc, vdd - nodes["pc"])
        nodes["pg"] = vdd - vsg
        nodes["a1"] = nodes["pc"] + m.mpc1.vgs(i1, nodes["a1"] - nodes["ng"], vdd - nodes["a1"])
        nodes["a2"] = nodes["pc"] + m.mpc2.vgs(ip, nodes["a2"] - nodes["pg"], vdd - nodes["a2"])
        nodes["ng"] = m.mn1.vgs(i1, nodes["d1"])
        nodes["d1"] = nodes["nc"] - m.mnc1.vgs(i1, nodes["ng"] - nodes["d1"], nodes["d1"])
        nodes["d2"] = nodes["nc"] - m.mnc2.vgs(ip, nodes["pg"] - nodes["d2"], nodes["d2"])
    return {"i1": i1, "ip": ip, "i3": i3, "ipc": ipc}


def _ptat_guess(vdd):
    return {"nc": 1.0, "pc": vdd - 1.3, "pg": vdd - 1.0, "a1": vdd - 0.4, "a2": vdd - 0.4,
            "ng": 0.7, "d1": 0.3, "d2": 0.3}


def solve_ptat(m: Models, rb: float, vdd: float) -> tuple[dict, dict]:
    """Solve ID1(VGS) = IP and ID2(VGS - IP*RB, VSB = IP*RB) = IP with the loop's own drain voltages."""
    nodes = _ptat_guess(vdd)

    def residual(ip):
        _ptat_nodes(m, ip, vdd, nodes)
        vs = ip * rb
        i2 = m.mn2.current(nodes["ng"] - vs, nodes["d2"] - vs, vs) if nodes["ng"] > vs else 0.0
        return math.log(max(i2, 1e-30) / ip)

    ip = _bisect(residual, "the PTAT loop")
    currents = _settle(lambda passes: _ptat_nodes(m, ip, vdd, nodes, passes), nodes, "the PTAT loop")
    if abs(residual(ip)) > SETTLED_LOG:
        raise SizingError(f"the PTAT loop misses its equation by {residual(ip):.3g} in log current")
    nodes["rb"] = ip * rb
    return nodes, currents


def rb_for(m: Models, ip: float, vdd: float) -> float:
    """Give the RB that sets a current IP in the PTAT loop."""
    nodes = _ptat_guess(vdd)
    _ptat_nodes(m, ip, vdd, nodes)
    _settle(lambda passes: _ptat_nodes(m, ip, vdd, nodes, passes), nodes, "the PTAT loop")
    vs = 0.0
    for _ in range(SETTLE_PASSES):
        vgs2 = m.mn2.vgs(ip, nodes["d2"] - vs, vs)
        step, vs = nodes["ng"] - vgs2 - vs, nodes["ng"] - vgs2
        if vs <= 0:
            raise SizingError(f"MN2 needs no RB for {ip * 1e9:.3g} nA; the pair is too weak")
        if abs(step) < SETTLED_V:
            return vs / ip
    raise SizingError(f"RB for {ip * 1e9:.3g} nA did not settle within {SETTLE_PASSES} passes")


class Emitter:
    """VEB of the core's PNP at one temperature, for an emitter current scaled as the conditions say"""

    def __init__(self, curve: kit.EmitterCurve, temp: float, scale=1.0):
        self.curve = curve
        self.temp = temp
        self.scale = scale

    def voltage(self, current: float) -> float:
        return self.curve.voltage(current * self.scale, self.temp)


def _ctat_nodes(m: Models, emitter: Emitter, ptat: dict, rc, ic, vdd: float, nodes: dict,
                passes=PASSES) -> dict:
    """Update the nodes of the CTAT branch, with IC from RC or held.

    The amplifier's pair shares the tail so that the folded branch on the output side carries
    what the PMOS load gives at the follower's gate, and the difference of the pair's gate
    voltages that this split needs is the amplifier's error at the top of RC.
    """
    vsg_p = vdd - ptat["pg"]
    for _ in range(passes):
        ie = m.mpe.current(vsg_p, vdd - nodes["e"])
        nodes["e"] = emitter.voltage(ie)
        tail = m.mat.current(vsg_p, vdd - nodes["t"])
        sink1 = m.mf1.current(ptat["ng"], nodes["f1"])
        sink2 = m.mf2.current(ptat["ng"], nodes["f2"])

        # Split the tail so that the output side's sink takes what the load gives, with the
        # load's ratio k of output to diode current at their drain voltages
        vsg_load = vdd - nodes["o1"]
        k = m.ml2.current(vsg_load, vdd - nodes["ld2"]) / m.ml1.current(vsg_load, vdd - nodes["ld1"])
        ia1 = (tail - sink2 + k * sink1) / (1 + k)
        nodes["split"] = 1 - ia1 / tail
        ia1 = min(max(ia1, 1e-3 * tail), (1 - 1e-3) * tail)
        ia2 = tail - ia1
        load1 = sink1 - ia1
        if not 0 < load1:
            raise SizingError(f"the amplifier's sinks carry {sink1 * 1e9:.3g} nA, not more than the "
                              f"{ia1 * 1e9:.3g} nA of the pair's diode side")
        nodes["o1"] = vdd - m.ml1.vgs(load1, vdd - nodes["ld1"])
        load2 = m.ml2.current(vdd - nodes["o1"], vdd - nodes["ld2"])
        nodes["ld1"] = ptat["pc"] + m.mlc1.vgs(load1, nodes["ld1"] - nodes["o1"], vdd - nodes["ld1"])
        nodes["ld2"] = ptat["pc"] + m.mlc2.vgs(load2, nodes["ld2"] - nodes["fg"], vdd - nodes["ld2"])
        vsg1 = m.ma1.vgs(ia1, nodes["t"] - nodes["f1"])
        vsg2 = m.ma2.vgs(ia2, nodes["t"] - nodes["f2"])
        nodes["t"] = nodes["e"] + vsg1
        nodes["rc"] = nodes["t"] - vsg2
        nodes["f1"] = ptat["nc"] - m.mfc1.vgs(load1, nodes["o1"] - nodes["f1"], nodes["f1"])
        nodes["f2"] = ptat["nc"] - m.mfc2.vgs(load2, nodes["fg"] - nodes["f2"], nodes["f2"])
        current = nodes["rc"] / rc if ic is None else ic
        nodes["cp"] = vdd - m.mpf.vgs(current, vdd - nodes["cp"])
        nodes["fg"] = nodes["rc"] + m.mnf.vgs(current, nodes["cp"] - nodes["rc"], nodes["rc"])
    return {"ic": current, "ie": ie, "tail": tail, "load1": load1, "load2": load2,
            "error": (nodes["rc"] - nodes["e"]) / nodes["e"]}


def _ctat_guess(vdd):
    return {"e": 0.6, "t": 2.0, "f1": 0.3, "f2": 0.3, "o1": vdd - 1.0, "ld1": vdd - 0.4, "ld2": vdd - 0.4,
            "fg": 1.6, "cp": vdd - 1.0, "rc": 0.6, "split": 0.5}


def solve_ctat(m: Models, emitter: Emitter, ptat: dict, vdd: float, rc=None, ic=None) -> tuple[dict, dict]:
    """Solve IC = (VEB(IE) + the amplifier's error) / RC, or the voltage across RC for a held IC."""
    nodes = _ctat_guess(vdd)
    try:
        _ctat_nodes(m, emitter, ptat, rc, ic, vdd, nodes, 1)
        currents = _settle(lambda passes: _ctat_nodes(m, emitter, ptat, rc, ic, vdd, nodes, passes), nodes,
                           "the CTAT branch")
    except (tables.TableError, kit.KitError) as error:
        raise SizingError(f"the CTAT branch leaves its tables: {error}") from None
    split = nodes.pop("split")
    if not 0 < split < 1:
        raise SizingError(f"the amplifier leaves its range: the output side needs {100 * split:.1f} % "
                          f"of the tail from the pair")
    return nodes, currents


def rc_for(m: Models, emitter: Emitter, ptat: dict, ic: float, vdd: float) -> float:
    """Give the RC that sets a current IC in the CTAT branch."""
    nodes, _ = solve_ctat(m, emitter, ptat, vdd, ic=ic)
    return nodes["rc"] / ic


def _output(m: Models, vdd: float, nodes: dict) -> dict:
    """Copy IP and IC through the cascoded summing stage into MD, and out through one cascoded copy."""
    nodes.update({"sp": vdd - 0.3, "sc": vdd - 0.3, "sum": 1.0, "dd": 0.3, "do": 0.3, "out": vdd - 1.0})
    return _settle(lambda passes: _output_nodes(m, vdd, nodes, passes), nodes, "the summing stage")


def _output_nodes(m: Models, vdd: float, nodes: dict, passes: int) -> dict:
    vsg_p, vsg_c = vdd - nodes["pg"], vdd - nodes["cp"]
    for _ in range(passes):
        ip_copy = m.mpo.current(vsg_p, vdd - nodes["sp"])
        ic_copy = m.mco.current(vsg_c, vdd - nodes["sc"])
        isum = ip_copy + ic_copy
        nodes["sp"] = nodes["pc"] + m.mpoc.vgs(ip_copy, nodes["sp"] - nodes["sum"], vdd - nodes["sp"])
        nodes["sc"] = nodes["pc"] + m.mcoc.vgs(ic_copy, nodes["sc"] - nodes["sum"], vdd - nodes["sc"])
        nodes["sum"] = m.md.vgs(isum, nodes["dd"])
        nodes["dd"] = min(nodes["pc"] - m.mdc.vgs(isum, nodes["sum"] - nodes["dd"], nodes["dd"]), nodes["sum"])
        iout = m.mo.current(nodes["sum"], nodes["do"])
        nodes["out"] = vdd - m.load.vgs(iout, vdd - nodes["out"])
        nodes["do"] = nodes["pc"] - m.moc.vgs(iout, nodes["out"] - nodes["do"], nodes["do"])
    return {"ip_copy": ip_copy, "ic_copy": ic_copy, "isum": isum, "iout": iout}


def _leakage(m: Models, vdd: float, nodes: dict) -> dict:
    """Give the start-up's static currents while the loop runs."""
    # The sense device holds su below SU_OFF_V, so the injector leaks at that gate voltage
    return {"mpl": m.mpl.current(0.0, vdd), "mni": m.mni.current(SU_OFF_V, nodes["pg"])}


def solve(m: Models, conditions: Conditions, rb: float, rc: float, emitter: Emitter) -> Solution:
    """Solve the PTAT loop, the CTAT branch, the summing stage and the output at one set of conditions."""
    vdd = conditions.vdd
    ptat_nodes, ptat = solve_ptat(m, rb, vdd)
    ctat_nodes, ctat = solve_ctat(m, emitter, ptat_nodes, vdd, rc=rc)
    nodes = {"vdd": vdd, "vss": 0.0, **ptat_nodes, **ctat_nodes}
    summed = _output(m, vdd, nodes)
    leaks = _leakage(m, vdd, nodes)
    currents = {**ptat, **ctat, **summed, **{f"leak_{name}": value for name, value in leaks.items()}}
    currents["icore"] = (ptat["i1"] + ptat["ip"] + ptat["i3"] + ptat["ipc"] + ctat["ie"] + ctat["tail"]
                         + ctat["load1"] + ctat["load2"] + ctat["ic"] + summed["isum"] + sum(leaks.values()))
    return Solution(conditions, rb, rc, nodes, currents)


def margins(m: Models, solution: Solution) -> dict:
    """Give |VDS| - |VDSAT| and |VSB| of every device that must stay saturated."""
    nodes = solution.nodes
    found = {}
    for name, (drain, gate, source, body) in SATURATED.items():
        device = m.devices[name]
        sign = -1 if device.mos.device.startswith("p") else 1
        vgs = sign * (nodes[gate] - nodes[source])
        vds = sign * (nodes[drain] - nodes[source])
        vsb = sign * (nodes[source] - nodes[body])
        outside = not (tables.SWEEP.vds[0] <= vds <= tables.SWEEP.vds[-1]) or vsb > tables.SWEEP.vsb[-1]
        vdsat = device.vdsat(max(vgs, 0.0), vds, vsb)
        found[name] = {"vds": vds, "vdsat": vdsat, "margin": vds - vdsat, "vsb": vsb, "outside": outside}
    return found


def check_headroom(m: Models, solution: Solution, corner_name: str):
    """Refuse a solution in which a device that must be saturated lacks margin."""
    judge_margins(margins(m, solution), f"{corner_name} ({solution.conditions.label()})")


def judge_margins(found: dict, where: str):
    for name, entry in found.items():
        if entry["outside"]:
            raise SizingError(
                f"{name.upper()} at {where} has VDS = {entry['vds']:.3f} V "
                f"and VSB = {entry['vsb']:.3f} V, outside the tables"
            )
        if not entry["margin"] >= MARGIN_V:
            raise SizingError(
                f"{name.upper()} at {where} has no saturation margin: "
                f"VDS = {entry['vds']:.3f} V, VDSAT = {entry['vdsat']:.3f} V, margin {entry['margin']:.4f} V "
                f"against {MARGIN_V:g} V, VSB = {entry['vsb']:.3f} V"
            )


def least_margin(found: dict) -> str:
    """Name the device with the least saturation margin; the first of equal ones."""
    least = None
    for name, entry in found.items():
        if least is None or entry["margin"] < found[least]["margin"]:
            least = name
    if least is None:
        raise SizingError("no margins to compare")
    return least


def branch(m: Models, solution: Solution) -> dict:
    """Give the CTAT branch's stack at the follower's gate, its spare voltage and the amplifier's error."""
    nodes = solution.nodes
    vdd = nodes["vdd"]
    # Take the saturation voltages of the PMOS load and its cascode, which the gate of the follower needs
    output_stage = 0.0
    for name in ("ml2", "mlc2"):
        drain, gate, source, body = SATURATED[name]
        output_stage += m.devices[name].vdsat(nodes[source] - nodes[gate], nodes[source] - nodes[drain],
                                              nodes[body] - nodes[source])
    return {
        "veb_v": nodes["e"], "follower_vgs_v": nodes["fg"] - nodes["rc"], "output_stage_v": output_stage,
        "spare_v": vdd - nodes["fg"] - output_stage, "error_pct": 100 * solution.currents["error"],
    }


def check_branch(m: Models, solution: Solution, corner_name: str) -> dict:
    """Refuse a CTAT branch without its spare voltage, or with an amplifier error of 1 % or more."""
    found = branch(m, solution)
    judge_branch(found, f"at {corner_name} ({solution.conditions.label()})")
    return found


def judge_branch(found: dict, where: str):
    if not found["spare_v"] >= BRANCH_SPARE_V:
        raise SizingError(
            f"the CTAT branch {where} has {found['spare_v']:.3f} V spare, under {BRANCH_SPARE_V:g} V: VEB "
            f"{found['veb_v']:.3f} V, follower VGS {found['follower_vgs_v']:.3f} V, output stage "
            f"{found['output_stage_v']:.3f} V"
        )
    if not abs(found["error_pct"]) < 100 * AMPLIFIER_ERROR:
        raise SizingError(f"the amplifier's error {where} moves IC by {found['error_pct']:+.3f} %, "
                          f"not under {100 * AMPLIFIER_ERROR:g} %")


def startup(m: Models, solution: Solution) -> dict:
    """Give the sense threshold and margins of the PTAT loop's start-up at one solution."""
    vdd = solution.nodes["vdd"]
    found = {}
    for loop, sense, leaker, gate in (("ptat", "mns", "mpl", "ng"),):
        # In the zero state su rests near half the rail, so both currents are taken there
        always_on = m.devices[leaker].current(0.0, vdd / 2)
        sense_device = m.devices[sense]
        zero_state = sense_device.current(0.0, vdd / 2)
        operating = solution.nodes[gate]
        try:
            threshold = sense_device.vgs(always_on, vdd / 2)
        except tables.TableError:
            threshold = 0.0
        held = sense_device.current(operating, SU_OFF_V)
        found[loop] = {
            "threshold_v": threshold, "operating_v": operating,
            "zero_state_ratio": always_on / zero_state,
            "operating_ratio": held / m.devices[leaker].current(0.0, vdd),
        }
    return found


def check_startup(m: Models, solution: Solution, corner_name: str) -> dict:
    """Refuse a start-up whose sense threshold does not lie between the zero state and the operating point."""
    found = startup(m, solution)
    judge_startup(found, f"at {corner_name} ({solution.conditions.label()})")
    return found


def judge_startup(found: dict, where: str):
    for loop, entry in found.items():
        if not entry["zero_state_ratio"] > 1:
            raise SizingError(
                f"the {loop.upper()} start-up {where} leaves the zero state stable: the sense device "
                f"leaks {1 / entry['zero_state_ratio']:.4g} times the always-on current"
            )
        if not entry["operating_ratio"] >= SENSE_RATIO:
            raise SizingError(
                f"the {loop.upper()} start-up {where} does not let go: in operation the sense device "
                f"carries {entry['operating_ratio']:.4g} times the always-on current, "
                f"against at least {SENSE_RATIO:g}"
            )


def interpolate(temps, values, temp) -> float:
    """Give the quadratic through three solved temperatures at another temperature."""
    (t0, t1, t2), (v0, v1, v2) = temps, values
    return (v0 * (temp - t1) * (temp - t2) / ((t0 - t1) * (t0 - t2))
            + v1 * (temp - t0) * (temp - t2) / ((t1 - t0) * (t1 - t2))
            + v2 * (temp - t0) * (temp - t1) / ((t2 - t0) * (t2 - t1)))


# Resistors of a design at a corner
def resistance(resistor: Resistor, process: str, res: str | None) -> float:
    line = kit.resistor_line(process, res, resistor.w)
    return resistor.segments * line.resistance(resistor.l)


def resistor_for(name: str, ohms: float) -> Resistor:
    """Draw a resistance at the nominal corner as equal segments of at most the longest length."""
    line = kit.resistor_line("tt", None, RESISTOR_WIDTH)
    longest = line.resistance(RESISTOR_LENGTH_MAX)
    segments = max(1, math.ceil(ohms / longest))
    length = round(line.length(ohms / segments) / RESISTOR_GRID) * RESISTOR_GRID
    if length < RESISTOR_LENGTH_MIN:
        raise SizingError(f"{name.upper()} = {ohms / 1e3:.4g} kohm is shorter than one segment of "
                          f"{RESISTOR_LENGTH_MIN:g} um")
    return Resistor(name, "res_xhigh_po", RESISTOR_WIDTH, round(length, 3), segments, RESISTOR_DUMMIES)


@dataclass
class Design:
    devices: dict
    resistors: dict
    share: float
    bipolars: dict = field(default_factory=base_bipolars)


def conditions_at(corner: kit.Corner, vdd=None, temp=None, documented=False, emitter_scale=1.0) -> Conditions:
    return Conditions(corner.process, corner.temp if temp is None else float(temp),
                      corner.vdd if vdd is None else float(vdd), corner.res, documented, emitter_scale)


def emitter_at(design: Design, conditions: Conditions) -> Emitter:
    """Give the PNP of a design at a set of conditions, its emitter current scaled as they say."""
    bipolar = design.bipolars["q1"]
    curve = kit.emitter_curve(conditions.process, conditions.res, bipolar.device)
    return Emitter(curve, conditions.temp, conditions.emitter_scale / bipolar.units)


def solve_design(design: Design, conditions: Conditions, folder="build/tables") -> tuple[Models, Solution]:
    """Solve a design at a set of conditions, with the resistors as ngspice runs them or as documented."""
    m = Models(design.devices, conditions.process, conditions.temp, folder)
    rb = resistance(design.resistors["rb"], conditions.process, conditions.res)
    rc = resistance(design.resistors["rc"], conditions.process, conditions.res)
    if conditions.documented:
        factor = kit.documented_factor(conditions.temp, kit.sheet_resistance(conditions.res))
        rb, rc = rb * factor, rc * factor
    return m, solve(m, conditions, rb, rc, emitter_at(design, conditions))


@dataclass(frozen=True)
class DriftCurve:
    """The two copies over temperature at one corner, supply and resistor model

    Each copy is given against its value at the nominal corner, so that a share of IP mixes
    them into the output as the summing stage does.
    """
    corner: str
    vdd: float
    documented: bool
    temps: tuple
    ptat: tuple
    ctat: tuple
    ptat_reference: float
    ctat_reference: float

    def label(self) -> str:
        model = "documented" if self.documented else "kit"
        return f"{self.corner} at {self.vdd:g} V, {model} resistor"

    def drift(self, share: float) -> list[float]:
        reference = share * self.ptat_reference + (1 - share) * self.ctat_reference
        return [(share * p + (1 - share) * c) / reference - 1 for p, c in zip(self.ptat, self.ctat)]


@dataclass(frozen=True)
class ShareChoice:
    share: float
    window: tuple | None
    worst: float
    corner_windows: dict
    spread_worst: float | None = None


def drift_temps(spec) -> tuple:
    temps, temp = [], spec.temp_min
    while temp <= spec.temp_max + 1e-9:
        temps.append(temp)
        temp += DRIFT_STEP
    return tuple(temps)


def drift_curves(design: Design, spec, folder="build/tables", emitter_scale=1.0) -> list[DriftCurve]:
    """Solve the design at the tables' temperatures at every corner, supply and resistor model."""
    return drift_sets(design, spec, folder, (emitter_scale,))[0]


def drift_sets(design: Design, spec, folder="build/tables", emitter_scales=(1.0,)) -> list[list[DriftCurve]]:
    """Give the drift curves for each emitter current scale, solved on a pool of workers.

    A scaled emitter current stands for a PNP saturation current scaled the other way. The copies
    are then still given against the nominal corner of the kit's model, so that a share mixes them
    as the same drawn block would.
    """
    _, reference = solve_design(design, conditions_at(spec.nominal), folder)
    references = (reference.currents["ip_copy"], reference.currents["ic_copy"])
    jobs = [(design, corner, vdd, documented, scale, drift_temps(spec), references, folder)
            for scale in emitter_scales for corner in spec.corners
            for vdd in (spec.vdd_min, spec.vdd_max) for documented in (False, True)]
    curves = list(_pool().map(_drift_curve, jobs))
    count = len(curves) // len(emitter_scales)
    return [curves[index * count:(index + 1) * count] for index in range(len(emitter_scales))]


def _drift_curve(job) -> DriftCurve:
    design, corner, vdd, documented, scale, temps, (ip_ref, ic_ref), folder = job
    solved = [solve_design(design, conditions_at(corner, vdd, temp, documented, scale), folder)[1]
              for temp in tables.TEMPERATURES]
    ptat = [s.currents["ip_copy"] / ip_ref for s in solved]
    ctat = [s.currents["ic_copy"] / ic_ref for s in solved]
    return DriftCurve(
        corner.name, vdd, documented, temps,
        tuple(interpolate(tables.TEMPERATURES, ptat, temp) for temp in temps),
        tuple(interpolate(tables.TEMPERATURES, ctat, temp) for temp in temps),
        interpolate(tables.TEMPERATURES, ptat, REFERENCE_TEMP),
        interpolate(tables.TEMPERATURES, ctat, REFERENCE_TEMP),
    )


_POOL = None


# Keep one pool of workers for the whole sizing, so that each worker loads its tables once
def _pool() -> ProcessPoolExecutor:
    global _POOL
    if _POOL is None:
        _POOL = ProcessPoolExecutor(max_workers=cores())
    return _POOL


def choose_share(curves: list[DriftCurve], limit: float, step=SHARE_STEP, variants=()) -> ShareChoice:
    """Choose the share of IP in the window where every drift stays within the limit.

    Without variants the share is the centre of the window. With the curves of other PNP saturation
    currents as variants, it is the share inside the window with the least worst drift over the
    curves and every variant. Where no share keeps every curve within the limit, give the share with
    the least worst drift of the curves.
    """
    if not curves:
        raise SizingError("no drift curves to choose a share from")
    shares = [round(index * step, 9) for index in range(round(1 / step) + 1)]

    def worst(group, share):
        return max(abs(value) for curve in group for value in curve.drift(share))

    def window(group):
        inside = [share for share in shares if worst(group, share) <= limit]
        if not inside:
            return None
        # Take the widest run of neighbouring shares
        runs, run = [], [inside[0]]
        for share in inside[1:]:
            if share - run[-1] > step * 1.5:
                runs.append(run)
                run = []
            run.append(share)
        runs.append(run)
        widest = max(runs, key=lambda r: (r[-1] - r[0], -r[0]))
        return widest[0], widest[-1]

    corners = sorted({curve.corner for curve in curves})
    corner_windows = {name: window([c for c in curves if c.corner == name]) for name in corners}
    common = window(curves)
    every = list(curves) + [curve for group in variants for curve in group]
    if common is None:
        share = min(shares, key=lambda s: (worst(curves, s), s))
    elif variants:
        inside = [s for s in shares if common[0] - 1e-9 <= s <= common[1] + 1e-9]
        share = min(inside, key=lambda s: (worst(every, s), s))
    else:
        share = round(0.5 * (common[0] + common[1]) / step) * step
    spread = worst(every, share) if variants else None
    return ShareChoice(round(share, 9), common, worst(curves, share), corner_windows, spread)


def dimension(devices: dict, share: float, spec, folder="build/tables", bipolars=None) -> Design:
    """Give RB and RC that put the share of IP and the output at their targets at the nominal corner."""
    if not 0 < share < 1:
        raise SizingError(f"share of IP {share} must lie between 0 and 1")
    bipolars = base_bipolars() if bipolars is None else bipolars
    nominal = spec.nominal
    conditions = conditions_at(nominal)
    m = Models(devices, nominal.process, nominal.temp, folder)
    emitter = emitter_at(Design(devices, {}, share, bipolars), conditions)
    target = spec.iout_na * 1e-9
    ip = share * target * devices["mp2"].units / devices["mpo"].units
    ic = (1 - share) * target * devices["mpf"].units / devices["mco"].units
    for _ in range(4):
        rb = rb_for(m, ip, nominal.vdd)
        ptat_nodes, _ = solve_ptat(m, rb, nominal.vdd)
        rc = rc_for(m, emitter, ptat_nodes, ic, nominal.vdd)
        solution = solve(m, conditions, rb, rc, emitter)
        # Move each copy to its share of the sum, and the sum to the output's target
        summed = solution.currents["isum"] * target / solution.iout
        ip *= share * summed / solution.currents["ip_copy"]
        ic *= (1 - share) * summed / solution.currents["ic_copy"]
    resistors = {"rb": resistor_for("rb", rb), "rc": resistor_for("rc", rc)}
    return Design(devices, resistors, share, bipolars)
