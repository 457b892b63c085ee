"""Sizing of the distribution mirror"""

import math
from dataclasses import dataclass

from pacebias import tables
from pacebias.core import Models, Solution, SizingError, Transistor
from pacebias.sizes import Mos

DEVICE = "nfet_g5v0d10v5"

# Mismatch of the pair difference of two nfet_g5v0d10v5, sigma(dVTH) * sqrt(W * L)
AVT_PAIR_V_UM = 11.6e-3

# Budgets: 3 sigma pair error of outputs 1 and 8, and the slew of the gate line at the slow, cold corner
PAIR_BUDGET = 0.035
STARTUP_BUDGET_S = 20e-6

# The width comes from this gm/ID at the typical corner, at the drain voltage below
GM_ID_TARGET = 7.0
SIZING_VDS = 0.3

# Each device of a stack is drawn at the kit's longest length; fingers narrower than 1 um are not used
DEVICE_LENGTH = 20.0
FINGER_WIDTHS = tuple(width for width in tables.SWEEP.widths if width >= 1.0)
MAX_STACK = 4
MAX_UNITS = 8

# Least predicted output resistance against the row rout. The prediction read 20.7 Gohm where the
# extracted block gave 16.2 Gohm, at ss_cold_res_low and 2.6 V.
ROUT_MARGIN = 1.3


@dataclass(frozen=True)
class Choice:
    sink: Mos
    gm_id: float
    pair_error: float
    startup_s: float
    cgg_line_f: float


def pair_error(gm_id: float, width_um: float, length_um: float, avt=AVT_PAIR_V_UM) -> float:
    """Give the 3 sigma current error of a pair, 3 * gm/ID * AVT / sqrt(W * L), as a fraction."""
    if width_um <= 0 or length_um <= 0:
        raise SizingError(f"a pair of {width_um:g} by {length_um:g} um has no area")
    return 3 * gm_id * avt / math.sqrt(width_um * length_um)


def startup_time(cgg_line_f: float, vgs_v: float, current_a: float) -> float:
    """Give the time in which the current of MD alone charges the gate line to VGS."""
    if current_a <= 0:
        raise SizingError(f"MD carries {current_a:.3g} A, which never charges the gate line")
    return cgg_line_f * vgs_v / current_a


def gm_id(transistor: Transistor, current: float, vds=SIZING_VDS) -> float:
    """Give gm/ID of a device, a stack read as one device at the stack's current density."""
    per_device = current / transistor.scale
    vgs = transistor.data.vgs_at(per_device, vds, 0.0)
    return transistor.data.value("gm", vgs, vds, 0.0) / transistor.data.value("id", vgs, vds, 0.0)


def cgg_line(transistor: Transistor, current: float, outputs: int, vds=SIZING_VDS) -> tuple[float, float]:
    """Give the gate capacitance of MD and every sink on the line, and VGS of MD.

    Every device of every stack is counted at MD's gate voltage and the lowest device's drain voltage.
    """
    mos = transistor.mos
    vgs = transistor.vgs(current, vds)
    per_device = transistor.data.value("cgg", vgs, vds, 0.0)
    return (outputs + 1) * mos.stack * mos.units * per_device, vgs


def candidates(typical: tables.Table, current: float) -> list[Mos]:
    """Give every stack and finger width, with the units that come nearest the gm/ID target.

    The shortest stack comes first, and within a stack the width nearest the target.
    """
    found = []
    for stack in range(1, MAX_STACK + 1):
        for finger in FINGER_WIDTHS:
            density = typical.at_gm_id(GM_ID_TARGET, DEVICE_LENGTH, finger, SIZING_VDS, 0.0)["id"] / finger
            width = current * stack / density
            units = min(max(1, round(width / finger)), MAX_UNITS)
            found.append((stack, abs(units * finger - width) / width,
                          Mos("mo", DEVICE, finger, DEVICE_LENGTH, units, stack)))
    found.sort(key=lambda entry: entry[:2])
    return [mos for _, _, mos in found]


def size(current: float, outputs: int, typical: tables.Table, slow: tables.Table, log=print) -> Choice:
    """Size the sink that MD and every output share.

    The length is the shortest stack that meets the pair budget, the width the one nearest the gm/ID
    target, and a width whose gate line MD cannot charge within the start-up budget at the slow, cold
    corner is passed over.
    """
    refused = []
    for sink in candidates(typical, current):
        area = sink.w * sink.units, sink.l * sink.stack
        found = gm_id(Transistor(sink, typical.slice(sink.l, sink.w)), current)
        error = pair_error(found, *area)
        if error > PAIR_BUDGET:
            refused.append(f"{_describe(sink)}: pair error {100 * error:.2f} %")
            continue
        line, vgs = cgg_line(Transistor(sink, slow.slice(sink.l, sink.w)), current, outputs)
        time = startup_time(line, vgs, current)
        if time > STARTUP_BUDGET_S:
            refused.append(f"{_describe(sink)}: gate line {1e6 * time:.1f} us")
            continue
        log(f"size: mirror sink {_describe(sink)}, gm/ID {found:.2f} /V, pair error {100 * error:.2f} % "
            f"(3 sigma), gate line {1e12 * line:.2f} pF charged in {1e6 * time:.1f} us")
        return Choice(sink, found, error, time, line)
    raise SizingError("no mirror sink meets the pair budget of "
                      f"{100 * PAIR_BUDGET:g} % and the start-up budget of {1e6 * STARTUP_BUDGET_S:g} us: "
                      + "; ".join(refused))


def _describe(mos: Mos) -> str:
    return f"{mos.units} x {mos.w:g}/{mos.l:g} um, {mos.stack} in stack"


def check_startup(m: Models, solution: Solution, outputs: int, where: str) -> float:
    """Refuse a gate line that MD charges too slowly at a solved corner, and give the time."""
    current = solution.currents["isum"]
    line, vgs = cgg_line(m.md, current, outputs, vds=solution.nodes["dd"])
    time = startup_time(line, vgs, current)
    if time > STARTUP_BUDGET_S:
        raise SizingError(f"MD charges the gate line of {1e12 * line:.2f} pF in {1e6 * time:.1f} us at "
                          f"{where}, over the budget of {1e6 * STARTUP_BUDGET_S:g} us")
    return time


def output_resistance_shortfall(resistance_ohm: float, least_ohm: float, where: str) -> str | None:
    """Name an output resistance under the row's least value with the margin of the model's error."""
    if resistance_ohm >= ROUT_MARGIN * least_ohm:
        return None
    return (f"an output's resistance at {where} is {resistance_ohm / 1e9:.2f} Gohm, under {ROUT_MARGIN:g} "
            f"times the least {least_ohm / 1e9:g} Gohm")


def output_resistance(m: Models, solution: Solution) -> float:
    """Give an output's resistance, ro(sink) * (1 + (gm + gmb) * ro(cascode)) + ro(cascode).

    The sink's stack is read as one device at its whole drain voltage, and its output conductance is
    divided by the stack count, as of a device of the stack's whole length.
    """
    nodes = solution.nodes
    sink, cascode = m.mo, m.moc
    gds_sink = sink.scale * sink.data.value("gds", nodes["sum"], nodes["do"], 0.0)
    ro_sink = sink.mos.stack / gds_sink
    vgs, vds, vsb = nodes["pc"] - nodes["do"], nodes["out"] - nodes["do"], nodes["do"]
    point = {quantity: cascode.scale * cascode.data.value(quantity, vgs, vds, vsb) for quantity in ("gm", "gmb", "gds")}
    ro_cascode = 1.0 / point["gds"]
    return ro_sink * (1 + (point["gm"] + point["gmb"]) * ro_cascode) + ro_cascode
