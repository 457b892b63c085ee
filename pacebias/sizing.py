"""Sizing of the core from a specification"""

import json
import math
from dataclasses import replace
from pathlib import Path

from pacebias import core, kit, mirror, trim
from pacebias.sizes import Bipolar, Cell, Layout, Mos, Resistor, Sizes

CORE_CELL = "bias_core"
FORMAT = 2

# Dummies at each end of the pair and mirror rows
LAYOUT = {"pair_dummies": 1, "mirror_dummies": 1}


class SizingFileError(ValueError):
    """Error in a sizing file"""


def size(specification, folder="build/tables", log=print, run_folder=Path("build/sizing/trim")) -> dict:
    """Size the core for a specification, trim it from one run of its schematic, and check it at every corner."""
    spec = specification
    drift_limit = min(bound for row in ("tempco", "tempco_rtc")
                      for bound in (kit.limit(row, "max", spec.limits), -kit.limit(row, "min", spec.limits))) / 100

    # Check the PNP model over process
    spread = kit.process_spread()
    same = "the same" if spread <= PNP_SAME_V else "not the same"
    log(f"size: the kit's PNP gives {same} VEB at tt, ss and ff, {1e3 * spread:.2f} mV apart at most "
        f"over the measured currents and temperatures")

    # Size MD and the sinks of the distribution mirror
    devices = core.base_devices()
    sink = _size_mirror(spec, folder, log)
    devices.update(md=replace(sink.sink, name="md"), mo=sink.sink)

    # Place the share of IP, choose the cascode bias at that share, and place the share again
    design, curves, choice = _centre_share(devices, INITIAL_SHARE, drift_limit, spec, folder, log)
    devices = choose_bias(devices, design.share, spec, folder, log)
    design, curves, choice = choose_emitter(devices, design.share, drift_limit, spec, folder, log)

    # Report a closed window by corner, with both drifts
    drifts = _drifts(curves, design.share)
    if choice.window is None:
        closing = closing_corners(choice.corner_windows)
        if closing:
            (low_name, low), (high_name, high) = closing
            log(f"size: no common window of the share: {low_name} allows at most {low:.3f}, "
                f"{high_name} needs at least {high:.3f}")
        for name, window in choice.corner_windows.items():
            own = "none" if window is None else f"{window[0]:.3f} to {window[1]:.3f}"
            log(f"size: no common window of the share; {name} alone allows {own}, and at share "
                f"{design.share:.3f} drifts {_span(drifts[name]['kit'])} with the kit's resistor and "
                f"{_span(drifts[name]['documented'])} with the documented coefficients")

    design = choose_sense(design, spec, folder, log)

    # Trim RB and RC from one ngspice run of the schematic at the nominal corner (review finding R7)
    run_folder = Path(run_folder)
    netlist = trim.draw(design, LAYOUT, run_folder)
    trimmed = trim.trim(design, netlist, spec, folder, run_folder, log)
    design = trimmed.design

    # Check every corner at both ends of the supply
    predictions, headroom, startups, branches, icore, leaks = {}, {}, {}, {}, {}, {}
    lines, shortfalls = {}, []
    for corner in spec.corners:
        for vdd in (spec.vdd_min, spec.vdd_max):
            m, solution = core.solve_design(design, core.conditions_at(corner, vdd=vdd), folder)
            core.check_headroom(m, solution, corner.name)
            found = core.check_startup(m, solution, corner.name)
            line = lines.setdefault(corner.name, {"startup_us": None, "rout_gohm": []})
            # Name an output resistance short of the row rout
            resistance = mirror.output_resistance(m, solution)
            shortfall = mirror.output_resistance_shortfall(
                resistance, 1e9 * kit.limit("rout", "min", spec.limits), f"{corner.name} and {vdd:g} V")
            if shortfall:
                log(f"size: {shortfall}")
                shortfalls.append(shortfall)
            line["rout_gohm"].append(_round(1e-9 * resistance))
            if vdd == spec.vdd_min:
                where = f"{corner.name} and {vdd:g} V"
                line["startup_us"] = _round(1e6 * mirror.check_startup(m, solution, spec.outputs, where))
                headroom[corner.name] = _least_margin(m, solution)
                startups[corner.name] = found
                branches[corner.name] = core.check_branch(m, solution, corner.name)
                log(f"size: CTAT branch at {corner.name} and {vdd:g} V: " + _branch_line(branches[corner.name]))
            else:
                icore[corner.name] = _icore(design, corner, solution, folder)
                leaks[corner.name] = solution.currents["leak_mni"]
                check_leakage(leaks[corner.name], solution.iout, f"{corner.name} and {vdd:g} V")
        predictions[corner.name] = predict(design, corner, folder=folder)
    limit = kit.limit("icore", "max", spec.limits)
    bounds = {corner.name: limit for corner in spec.corners}
    # Hold the typical corner to the specification's tighter design target
    bounds[spec.nominal.name] = min(limit, spec.icore_tt_na)
    check_icore(icore, bounds, spec.vdd_max)
    name, model, value = binding_icore(icore, bounds)
    log(f"size: core current at {spec.vdd_max:g} V is highest against its bound at {name} with the "
        f"{model} resistor model, {value:.1f} nA against {bounds[name]:g} nA")

    nominal = predictions[spec.nominal.name]
    log(f"size: share {design.share:.3f}, RB {design.resistors['rb'].segments} x {design.resistors['rb'].l:g} um, "
        f"RC {design.resistors['rc'].segments} x {design.resistors['rc'].l:g} um, at {spec.nominal.name} "
        f"IP {nominal['ip_na']:.2f} nA, IC {nominal['ic_na']:.2f} nA, output {nominal['iout_na']:.2f} nA")
    data = _to_json(spec, design, choice, drifts, predictions, headroom, startups, branches, icore, leaks)
    data["mirror"] = {"gm_id": _round(sink.gm_id), "pair_error_pct": _round(100 * sink.pair_error),
                      "pair_budget_pct": 100 * mirror.PAIR_BUDGET, "startup_budget_us": 1e6 * mirror.STARTUP_BUDGET_S,
                      "corners": lines, "shortfalls": shortfalls}
    data["trim"] = trimmed.record
    return data


def _size_mirror(spec, folder, log) -> mirror.Choice:
    """Size the sink at the typical corner, with its start-up budget at the slow, cold corner."""
    slow = min((corner for corner in spec.corners if corner.process == "ss"), key=lambda corner: corner.temp,
               default=None)
    if slow is None:
        raise core.SizingError(f"{spec.source}: reference.corners holds no slow corner for the mirror's start-up")
    nominal = spec.nominal
    typical = core.load_table(mirror.DEVICE, nominal.process, nominal.temp, folder)
    cold = core.load_table(mirror.DEVICE, slow.process, slow.temp, folder)
    return mirror.size(1e-9 * spec.iout_na, spec.outputs, typical, cold, log)


INITIAL_SHARE = 0.28
SHARE_TOLERANCE = 0.002

# PNP: largest VEB difference over process that counts as the same model, and the emitter current
# scales that stand for a saturation current of half and twice the model's
PNP_SAME_V = 1e-3
EMITTER_SCALES = (2.0, 0.5)


def _centre_share(devices, share, drift_limit, spec, folder, log):
    """Repeat the dimensioning until the share of IP sits where the drifts put it."""
    for step in range(1, core.SHARE_PASSES + 1):
        design = core.dimension(devices, share, spec, folder)
        curves, *variants = core.drift_sets(design, spec, folder, (1.0,) + EMITTER_SCALES)
        choice = core.choose_share(curves, drift_limit, variants=variants)
        found = "no common window" if choice.window is None else \
            f"window {choice.window[0]:.3f} to {choice.window[1]:.3f}"
        log(f"size: pass {step}, share {share:.3f}: {found}, next share {choice.share:.3f}, "
            f"worst drift {100 * choice.worst:.2f} %, {100 * choice.spread_worst:.2f} % over the PNP's "
            f"saturation current, half and twice it")
        if abs(choice.share - share) <= SHARE_TOLERANCE:
            return design, curves, choice
        share = choice.share
    raise core.SizingError(f"the share of IP did not settle in {core.SHARE_PASSES} passes")

# Stack counts of the cascode bias, lengths of the sense devices and unit counts of the emitter
# copy that the sizing chooses from
BIAS_STACKS = (2, 3, 4)
EMITTER_UNITS = (1, 2, 4)
SENSE_LENGTHS = (2.0, 4.0, 8.0, 12.0, 16.0, 20.0)


def closing_corners(windows: dict):
    """Name the corner whose window ends lowest and the one whose window starts highest.

    A corner without a window of its own closes the common one by itself and is named by the caller's
    per-corner lines instead, so this gives None when any corner lacks a window.
    """
    if not windows or any(window is None for window in windows.values()):
        return None
    low = min(windows.items(), key=lambda item: (item[1][1], item[0]))
    high = max(windows.items(), key=lambda item: (item[1][0], item[0]))
    return (low[0], low[1][1]), (high[0], high[1][0])


def best_candidate(scored: list):
    """Give the candidate with the greatest score; the first of equal ones."""
    best = None
    for score, candidate in scored:
        if best is None or score > best[0]:
            best = (score, candidate)
    if best is None:
        raise core.SizingError("no candidates to choose from")
    return best


def choose_bias(devices: dict, share: float, spec, folder="build/tables", log=print) -> dict:
    """Choose the stacks of the nc and pc bias diodes for the most saturation margin at the low supply."""
    scored = []
    for nc_stack in BIAS_STACKS:
        for pc_stack in BIAS_STACKS:
            trial = dict(devices, mnb=replace(devices["mnb"], stack=nc_stack),
                         mn3=replace(devices["mn3"], stack=nc_stack), mpb=replace(devices["mpb"], stack=pc_stack))
            try:
                design = core.dimension(trial, share, spec, folder)
                least = min(_margin_at(design, corner, spec.vdd_min, folder) for corner in spec.corners)
            except core.SizingError as error:
                log(f"size: cascode bias of {nc_stack} and {pc_stack} devices refused: {error}")
                continue
            scored.append((least, (nc_stack, pc_stack, trial)))
    least, (nc_stack, pc_stack, chosen) = best_candidate(scored)
    log(f"size: cascode bias stacks of {nc_stack} (nc) and {pc_stack} (pc) devices, "
        f"least saturation margin {least:.3f} V at {spec.vdd_min:g} V")
    return chosen


def _margin_at(design, corner, vdd, folder) -> float:
    m, solution = core.solve_design(design, core.conditions_at(corner, vdd=vdd), folder)
    margins = core.margins(m, solution)
    if any(entry["outside"] for entry in margins.values()):
        return -math.inf
    return min(entry["margin"] for entry in margins.values())


def choose_emitter(devices: dict, share: float, drift_limit: float, spec, folder="build/tables", log=print):
    """Choose the emitter copy of IP with the least worst drift over the PNP's three saturation currents.

    A share window counts ahead of any worst drift, and of equal drifts the smaller emitter current wins.
    """
    scored = []
    for units in EMITTER_UNITS:
        trial = dict(devices, mpe=replace(devices["mpe"], units=units))
        log(f"size: emitter copy at {units / devices['mp2'].units:g} of IP, {units} against "
            f"{devices['mp2'].units} units of MP2")
        design, curves, choice = _centre_share(trial, share, drift_limit, spec, folder, log)
        score = (choice.window is not None, -round(choice.spread_worst, 6), -units)
        scored.append((score, (units, design, curves, choice)))
    _, (units, design, curves, choice) = best_candidate(scored)
    log(f"size: emitter copy at {units / devices['mp2'].units:g} of IP, worst drift "
        f"{100 * choice.spread_worst:.2f} % over the PNP's saturation current, half and twice it")
    return design, curves, choice


def choose_sense(design: core.Design, spec, folder="build/tables", log=print) -> core.Design:
    """Choose the length of the sense device that balances its two start-up margins at every corner.

    A longer sense device leaks less in the zero state but carries less in operation, so the score of
    a length is the smaller of the zero-state ratio and the operating ratio over its least value.
    """
    solutions = [core.solve_design(design, core.conditions_at(corner, vdd=vdd), folder)
                 for corner in spec.corners for vdd in (spec.vdd_min, spec.vdd_max)]
    scored = []
    for length in SENSE_LENGTHS:
        devices = dict(design.devices, mns=replace(design.devices["mns"], l=length))
        score = math.inf
        for _, solution in solutions:
            trial = core.Models(devices, solution.conditions.process, solution.conditions.temp, folder)
            for entry in core.startup(trial, solution).values():
                score = min(score, entry["zero_state_ratio"], entry["operating_ratio"] / core.SENSE_RATIO)
        scored.append((score, (length, devices)))
    score, (length, devices) = best_candidate(scored)
    log(f"size: sense devices of {design.devices['mns'].w:g} um by {length:g} um, "
        f"least start-up margin {score:.3g}")
    return core.Design(devices, design.resistors, design.share, design.bipolars)


def predict(design: core.Design, corner: kit.Corner, vdd=None, temp=None, folder="build/tables") -> dict:
    """Predict IP, IC, the output and the core current at a corner, with the resistors as ngspice runs them."""
    _, solution = core.solve_design(design, core.conditions_at(corner, vdd=vdd, temp=temp), folder)
    return {
        "vdd": solution.conditions.vdd, "temp": solution.conditions.temp, "res": corner.resistors,
        "ip_na": 1e9 * solution.ip, "ic_na": 1e9 * solution.ic, "iout_na": 1e9 * solution.iout,
        "icore_na": 1e9 * solution.icore, "rb_kohm": solution.rb_ohm / 1e3, "rc_kohm": solution.rc_ohm / 1e3,
        "nodes": {name: round(value, 4) for name, value in solution.nodes.items() if name not in ("vdd", "vss")},
    }


def _drifts(curves, share) -> dict:
    found = {}
    for curve in curves:
        entry = found.setdefault(curve.corner, {"kit": [], "documented": []})
        entry["documented" if curve.documented else "kit"].extend(curve.drift(share))
    return {name: {model: [100 * min(values), 100 * max(values)] for model, values in entry.items()}
            for name, entry in found.items()}


def _span(values) -> str:
    return f"{values[0]:+.1f} % to {values[1]:+.1f} %"


def _least_margin(m, solution) -> dict:
    margins = core.margins(m, solution)
    name = core.least_margin(margins)
    return {"device": name, "margin_v": round(margins[name]["margin"], 4), "vsb_v": round(margins[name]["vsb"], 4)}


def _icore(design, corner, solution, folder) -> dict:
    # Hold the core current with the documented coefficients too, at the corner's temperature
    conditions = core.conditions_at(corner, vdd=solution.conditions.vdd, documented=True)
    _, documented = core.solve_design(design, conditions, folder)
    return {"kit_na": 1e9 * solution.icore, "documented_na": 1e9 * documented.icore}


def check_leakage(leak: float, iout: float, where: str):
    """Refuse injectors whose off-state leakage reaches the share of the output that the start-up may take."""
    if not leak < core.LEAK_SHARE * iout:
        raise core.SizingError(f"the injectors leak {leak * 1e9:.4g} nA at {where}, "
                               f"not under {100 * core.LEAK_SHARE:g} % of the output's {iout * 1e9:.4g} nA")


def binding_icore(icore: dict, bounds: dict) -> tuple:
    """Name the corner and resistor model whose core current comes closest to its bound; the first of equal ones."""
    found = None
    for name, entry in icore.items():
        for model, value in entry.items():
            if found is None or value / bounds[name] > found[2] / bounds[found[0]]:
                found = (name, model, value)
    if found is None:
        raise core.SizingError("no core currents to compare")
    return found[0], found[1].removesuffix("_na"), found[2]


def _branch_line(entry: dict) -> str:
    return (f"VEB {entry['veb_v']:.3f} V, follower VGS {entry['follower_vgs_v']:.3f} V, output stage "
            f"{entry['output_stage_v']:.3f} V, spare {entry['spare_v']:.3f} V, amplifier error "
            f"{entry['error_pct']:+.3f} % of IC")


def check_icore(icore: dict, bounds: dict, vdd: float):
    """Refuse a core current over its bound at any corner, with either resistor model."""
    for name, entry in icore.items():
        model = max(entry, key=lambda key: entry[key])
        if not entry[model] <= bounds[name]:
            raise core.SizingError(f"the core current at {name} and {vdd:g} V is {entry[model]:.1f} nA "
                                   f"({model.removesuffix('_na')} resistor model), over {bounds[name]:g} nA")


def _to_json(spec, design, choice, drifts, predictions, headroom, startups, branches, icore, leaks) -> dict:
    return {
        "format": FORMAT,
        "cell": CORE_CELL,
        "spec": spec.to_json(),
        "share": design.share,
        "share_window": list(choice.window) if choice.window else None,
        "share_corner_windows": {name: list(window) if window else None
                                 for name, window in choice.corner_windows.items()},
        "worst_drift_pct": round(100 * choice.worst, 3),
        "worst_drift_pnp_pct": round(100 * choice.spread_worst, 3),
        "mos": {name: _fields(mos) for name, mos in design.devices.items()},
        "bjt": {name: _fields(bipolar) for name, bipolar in design.bipolars.items()},
        "res": {name: _fields(resistor) for name, resistor in design.resistors.items()},
        "layout": dict(LAYOUT),
        "drift_pct": {name: {model: [round(v, 3) for v in span] for model, span in entry.items()}
                      for name, entry in drifts.items()},
        "predictions": {name: _rounded(entry) for name, entry in predictions.items()},
        "headroom": headroom,
        "ctat_branch": {name: {key: _round(value) for key, value in entry.items()} for name, entry in branches.items()},
        "startup": {name: {loop: {key: _round(value) for key, value in entry.items()} for loop, entry in found.items()}
                    for name, found in startups.items()},
        "icore_vdd_max_na": {name: {key: round(value, 2) for key, value in entry.items()} for name, entry in icore.items()},
        "injector_leak_vdd_max_na": {name: _round(1e9 * value) for name, value in leaks.items()},
    }


def _fields(device) -> dict:
    fields = dict(device.__dict__)
    del fields["name"]
    return fields


def _round(value):
    return float(f"{value:.5g}")


def _rounded(entry: dict) -> dict:
    return {key: _round(value) if isinstance(value, float) else value for key, value in entry.items()}


def write(data: dict, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(json.dumps(data, indent=2) + "\n")
    partial.replace(path)


def read(path) -> tuple[dict, core.Design]:
    """Read a sizing file back into a design."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise SizingFileError(f"{path}: no such file; run pacebias size first") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise SizingFileError(f"{path}: not a readable sizing file ({error})") from None
    if not isinstance(data, dict) or data.get("format") != FORMAT:
        found = data.get("format") if isinstance(data, dict) else None
        raise SizingFileError(f"{path}: format {found}, the tool reads {FORMAT}")
    try:
        devices = {name: Mos(name, **fields) for name, fields in data["mos"].items()}
        resistors = {name: Resistor(name, **fields) for name, fields in data["res"].items()}
        bipolars = {name: Bipolar(name, **fields) for name, fields in data["bjt"].items()}
        share = float(data["share"])
    except (KeyError, TypeError, ValueError) as error:
        raise SizingFileError(f"{path}: lacks or garbles {error}") from None
    if not math.isfinite(share):
        raise SizingFileError(f"{path}: share {share} is not a number")
    return data, core.Design(devices, resistors, share, bipolars)


def to_sizes(data: dict, design: core.Design, source: str) -> Sizes:
    """Give a sizing as the sizes that the netlist writer reads."""
    cell = Cell(data.get("cell", CORE_CELL), data["predictions"][data["spec"]["corners"][0]]["ip_na"])
    return Sizes(source, cell, design.devices, design.resistors, Layout(**data["layout"]), design.bipolars)
