"""Trim of RB and RC from one run of the schematic"""

from dataclasses import dataclass
from pathlib import Path

from pacebias import core, kit, predict, schematic
from pacebias.sizes import Cell, Layout, Sizes

TRIM_LIMIT = 0.01
CELL = "bias_core"


@dataclass(frozen=True)
class Trim:
    design: core.Design
    record: dict


def sizes_of(design: core.Design, layout: dict, source: str) -> Sizes:
    """Give a design as the sizes that the schematic writer reads."""
    return Sizes(source, Cell(CELL, 0.0), design.devices, design.resistors, Layout(**layout), design.bipolars)


def draw(design: core.Design, layout: dict, folder: Path) -> Path:
    """Write the schematics of a design into a run folder and netlist the core with xschem."""
    sizes = sizes_of(design, layout, "the untrimmed sizing")
    schematic.write_cells(sizes, "the untrimmed sizing", folder / "xschem")
    return schematic.xschem_netlist(folder / "xschem" / f"{CELL}.sch", folder / f"{CELL}.spice")


def simulate(netlist: Path, design: core.Design, corner: kit.Corner, folder: Path) -> dict:
    """Run the operating point of a netlist of the core once, and give IP, IC, the output and the core current."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit.header(corner))
    cell_ports = predict.ports(netlist, CELL)
    body, prints = predict.deck(header.resolve(), netlist.resolve(), CELL, cell_ports, corner.vdd, design)
    try:
        values, _ = predict.operating_point(folder, body, prints, corner.vdd, name="trim")
    except predict.PredictError as error:
        raise core.SizingError(f"the trim run of the schematic failed: {error}") from None
    return predict.measured(values, [port for port in cell_ports if predict.PORT.match(port)])


def trim(design: core.Design, netlist: Path, spec, folder="build/tables", run_folder=Path("build/sizing/trim"),
         log=print) -> Trim:
    """Trim the lengths of RB and RC so that the output of the schematic lands on its target at tt.

    The run gives how far the tables put IP and IC from ngspice, and the copies' common error. The
    model then sizes RB and RC for the currents that, with those errors, put the output on its target.
    """
    nominal = spec.nominal
    target = spec.iout_na * 1e-9
    conditions = core.conditions_at(nominal)
    m, model = core.solve_design(design, conditions, folder)
    found = simulate(netlist, design, nominal, Path(run_folder))
    log(f"size: trim run of the schematic at {nominal.name}: IP {1e9 * found['ip']:.3f} nA, "
        f"IC {1e9 * found['ic']:.3f} nA, output {1e9 * found['iout']:.3f} nA")

    # Split the error into the tables' errors of IP and IC and the copies' common one
    ip_factor, ic_factor = found["ip"] / model.ip, found["ic"] / model.ic
    copies = found["iout"] / _output(model, ip_factor, ic_factor)

    # Size RB and RC in the model for the share's currents, corrected for all three errors
    summed = model.currents["isum"] * target / model.iout
    ip_wanted = model.ip * design.share * summed / model.currents["ip_copy"] / (copies * ip_factor)
    ic_wanted = model.ic * (1 - design.share) * summed / model.currents["ic_copy"] / (copies * ic_factor)
    emitter = core.emitter_at(design, conditions)
    rb = core.rb_for(m, ip_wanted, nominal.vdd)
    ptat_nodes, _ = core.solve_ptat(m, rb, nominal.vdd)
    rc = core.rc_for(m, emitter, ptat_nodes, ic_wanted, nominal.vdd)
    resistors = {"rb": core.resistor_for("rb", rb), "rc": core.resistor_for("rc", rc)}
    trimmed = core.Design(design.devices, resistors, design.share, design.bipolars)

    # Expect the output of the trimmed schematic from the model and the run's errors
    _, after = core.solve_design(trimmed, conditions, folder)
    expected = copies * _output(after, ip_factor, ic_factor)
    error = expected / target - 1
    if not abs(error) <= TRIM_LIMIT:
        raise core.SizingError(f"the trimmed output is expected at {1e9 * expected:.2f} nA, "
                               f"{100 * error:+.2f} % from {spec.iout_na:g} nA")
    log(f"size: trimmed RB to {resistors['rb'].segments} x {resistors['rb'].l:g} um and RC to "
        f"{resistors['rc'].segments} x {resistors['rc'].l:g} um; the schematic's output is expected at "
        f"{1e9 * expected:.2f} nA")
    record = {
        "corner": nominal.name,
        "untrimmed": {"rb": _resistor(design.resistors["rb"]), "rc": _resistor(design.resistors["rc"])},
        "ngspice_na": {key: round(1e9 * found[key], 3) for key in ("ip", "ic", "iout", "icore")},
        "model_na": {"ip": round(1e9 * model.ip, 3), "ic": round(1e9 * model.ic, 3),
                     "iout": round(1e9 * model.iout, 3)},
        "expected_iout_na": round(1e9 * expected, 3),
    }
    return Trim(trimmed, record)


def _output(solution, ip_factor: float, ic_factor: float) -> float:
    """Give the model's output with IP and IC scaled by the given factors."""
    ptat = solution.currents["ip_copy"] / solution.currents["isum"]
    return solution.iout * (ptat * ip_factor + (1 - ptat) * ic_factor)


def _resistor(resistor) -> dict:
    return {"segments": resistor.segments, "l": resistor.l}
