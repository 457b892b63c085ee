"""Kit corners, model loading and resistors"""

import math
import os
import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from pacebias.sizes import load_toml

# Kits that the tool knows, by the name that the specification uses
KITS = {"sky130": "sky130A"}
LIMITS = Path("signoff/bias_ref.limits.toml")

# Resistor settings of a corner and the kit's parameter files that hold them
RESISTOR_FILES = {"low": "low", "high": "high", None: "nom"}
RESCAP_NAMES = {"low": "low", "high": "high", None: "typical"}
RESISTOR_PROBE_LENGTHS = (10.0, 20.0)

# Documented coefficients of res_xhigh_po, which ngspice drops from the kit's model
TC1_BASE = -1.47e-3
TC1_PER_RS = -5e-7
TC2 = 2.7e-6
TC_NOMINAL = 25.0


class KitError(ValueError):
    """Error in a kit, a corner or a resistor measurement"""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str | None = None
    cap: str | None = None

    @property
    def resistors(self) -> str:
        return self.res or "nominal"


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def kit_folder(kit: str) -> Path:
    if kit not in KITS:
        raise KitError(f"kit {kit} is not known (known: {', '.join(KITS)})")
    folder = pdk_root() / KITS[kit]
    if not folder.is_dir():
        raise KitError(f"kit {kit}: {folder} does not exist")
    return folder


def read_corners(path=LIMITS) -> dict[str, Corner]:
    """Read the corners of a limits file by name."""
    path = Path(path)
    entries = load_toml(path, str(path), KitError).get("corner")
    if not isinstance(entries, list) or not entries:
        raise KitError(f"{path}: no [[corner]] entries")
    corners = {}
    for index, entry in enumerate(entries, start=1):
        try:
            corner = Corner(
                str(entry["name"]), str(entry["process"]), float(entry["vdd"]), float(entry["temp"]),
                entry.get("res"), entry.get("cap"),
            )
        except (KeyError, TypeError, ValueError) as error:
            raise KitError(f"{path}: corner {index} lacks or garbles {error}") from None
        if corner.res not in RESISTOR_FILES:
            raise KitError(f"{path}: corner {corner.name} has res = {corner.res!r}, not low or high")
        corners[corner.name] = corner
    return corners


def corner(name: str, path=LIMITS) -> Corner:
    """Give one corner of a limits file; a name that the file lacks is an error."""
    corners = read_corners(path)
    if name not in corners:
        raise KitError(f"corner {name} is not in {path} (its corners: {', '.join(corners)})")
    return corners[name]


def limit(row: str, bound: str, path=LIMITS) -> float:
    """Give the min or max of a row of a limits file."""
    try:
        rows = {spec["name"]: spec for spec in load_toml(Path(path), str(path), KitError).get("spec", [])}
    except (KeyError, TypeError) as error:
        raise KitError(f"{path}: a [[spec]] row lacks or garbles its name ({error})") from None
    if row not in rows or bound not in rows[row]:
        raise KitError(f"{path}: row {row} has no {bound}")
    return float(rows[row][bound])


def header(corner: Corner, vdd=None, temp=None, kit="sky130") -> str:
    """Load the kit's models at a corner, with its resistor setting, as signoff does."""
    combined = kit_folder(kit) / "libs.tech/combined"
    process = corner.process
    rescap = f"res_{RESCAP_NAMES[corner.res]}__cap_{RESCAP_NAMES[corner.cap]}"
    lines = [
        f"* models at {corner.name}",
        ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {combined}/continuous/parameters_fet_{process}.spice",
        f".include {combined}/continuous/parameters_res_{RESISTOR_FILES[corner.res]}.spice",
        f".include {combined}/continuous/parameters_cap_{RESISTOR_FILES[corner.cap]}.spice",
    ]
    lines += [f".include {combined}/continuous/models_{name}.spice"
              for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [
        f".include {combined}/corners/{process}.spice",
        f".include {combined}/corners/{process}/specialized_cells.spice",
        f".include {combined}/rescap/{rescap}.spice",
        f".include {combined}/rescap/{rescap}__lin.spice",
        f".temp {corner.temp if temp is None else temp:g}",
        f".param vdd={corner.vdd if vdd is None else vdd:g}",
    ]
    return "\n".join(lines) + "\n"


def sheet_resistance(res: str | None, kit="sky130") -> float:
    """Read the sheet resistance of res_xhigh_po at a resistor setting from the kit."""
    path = kit_folder(kit) / f"libs.tech/combined/continuous/parameters_res_{RESISTOR_FILES[res]}.spice"
    text = path.read_text()
    match = re.search(
        r"sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}",
        text,
    )
    if match is None:
        raise KitError(f"{path}: no sheet resistance of res_xhigh_po")
    return float(match[1]) + float(match[2])


def length_offset(kit="sky130") -> float:
    """Read how much shorter than drawn the body of res_xhigh_po is in the kit's model."""
    path = kit_folder(kit) / "libs.tech/combined/continuous/models_resistors.spice"
    text = path.read_text()
    model = re.search(r"^\.subckt\s+sky130_fd_pr__res_xhigh_po\s", text, re.M)
    effective = re.compile(r"leff\s*=\s*\{\s*l\s*-\s*([0-9.eE+-]+)\s*\}")
    match = model and effective.search(text, model.end())
    if not match:
        raise KitError(f"{path}: no effective length of res_xhigh_po")
    return float(match[1])


def documented_factor(temp: float, rs: float) -> float:
    """Give R(temp) / R(25 C) of res_xhigh_po with the kit's documented coefficients."""
    tc1 = TC1_BASE + TC1_PER_RS * rs
    delta = temp - TC_NOMINAL
    return 1 + tc1 * delta + TC2 * delta * delta


def _ngspice(name: str, lines: list[str]) -> subprocess.CompletedProcess:
    """Run a measurement deck in ngspice, one thread, in a folder of its own."""
    with tempfile.TemporaryDirectory(prefix=f"pacebias-{name}-") as folder:
        (Path(folder) / f"{name}.sp").write_text("\n".join(lines) + "\n")
        (Path(folder) / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
        try:
            return subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                                  text=True, timeout=120)
        except FileNotFoundError:
            raise KitError("ngspice is not installed") from None


@dataclass(frozen=True)
class ResistorLine:
    """Resistance of one res_xhigh_po width as ends plus a slope in length"""
    width: float
    ends: float
    per_um: float

    def resistance(self, length: float) -> float:
        return self.ends + self.per_um * length

    def length(self, resistance: float) -> float:
        return (resistance - self.ends) / self.per_um


_MEASURED: dict = {}


def resistor_line(process: str, res: str | None, width: float, kit="sky130") -> ResistorLine:
    """Measure one width of res_xhigh_po in ngspice at two lengths, at a process and resistor setting.

    The kit's model holds a head resistance at each end and a body that grows with length, so two
    lengths give both. The fet parameters are read too, because the poly width bias lives there.
    """
    key = (kit, process, res, width)
    if key in _MEASURED:
        return _MEASURED[key]
    combined = kit_folder(kit) / "libs.tech/combined"
    width_name = f"{width:.2f}".replace(".", "p")
    lines = [
        "* res_xhigh_po measurement",
        ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {combined}/continuous/parameters_fet_{process}.spice",
        f".include {combined}/continuous/parameters_res_{RESISTOR_FILES[res]}.spice",
        f".include {combined}/continuous/parameters_cap_{RESISTOR_FILES[res]}.spice",
        f".include {combined}/continuous/models_global.spice",
        f".include {combined}/continuous/models_resistors.spice",
        f".include {combined}/continuous/models_capacitors.spice",
        f".include {combined}/rescap/sky130_fd_pr__model__res.model.spice",
    ]
    for index, length in enumerate(RESISTOR_PROBE_LENGTHS):
        lines += [f"v{index} r{index} 0 0.1",
                  f"x{index} r{index} 0 0 sky130_fd_pr__res_xhigh_po_{width_name} l={length}"]
    lines += [".control", "op"] + [f"print v{index}#branch" for index in range(len(RESISTOR_PROBE_LENGTHS))]
    lines += [".endc", ".end"]
    done = _ngspice("res", lines)
    currents = [float(value) for value in re.findall(r"v\d#branch = (\S+)", done.stdout)]
    if done.returncode != 0 or len(currents) != len(RESISTOR_PROBE_LENGTHS) or \
            not all(math.isfinite(current) and current < 0 for current in currents):
        raise KitError(f"the resistor measurement at {process}, res {res or 'nominal'} failed:\n"
                       + (done.stdout + done.stderr)[-2000:])
    short, long = (0.1 / -current for current in currents)
    per_um = (long - short) / (RESISTOR_PROBE_LENGTHS[1] - RESISTOR_PROBE_LENGTHS[0])
    line = ResistorLine(width, short - per_um * RESISTOR_PROBE_LENGTHS[0], per_um)
    _MEASURED[key] = line
    return line


# Vertical PNPs of the kit; the first is the one that the core uses
PNP_DEVICES = ("pnp_05v5_W0p68L0p68", "pnp_05v5_W3p40L3p40")
PNP_TEMPS = (-40.0, 27.0, 125.0)
PNP_DECADES = (-9, -6)
PNP_PER_DECADE = 10


def emitter_currents() -> tuple:
    low, high = PNP_DECADES
    count = (high - low) * PNP_PER_DECADE
    return tuple(10.0 ** (low + index / PNP_PER_DECADE) for index in range(count + 1))


@dataclass(frozen=True)
class EmitterCurve:
    """VEB of a diode-connected vertical PNP against emitter current, base and collector on vss"""
    device: str
    process: str
    res: str | None
    currents: tuple
    veb: dict

    def _points(self, temp: float):
        for measured, values in self.veb.items():
            if abs(measured - temp) < 1e-9:
                return values
        raise KitError(f"VEB of {self.device} is measured at {', '.join(f'{t:g}' for t in self.veb)} C, "
                       f"not at {temp:g} C")

    def _segment(self, current: float) -> int:
        if not self.currents[0] <= current <= self.currents[-1]:
            raise KitError(f"emitter current {current:.4g} A lies outside the measured "
                           f"{self.currents[0]:.3g} to {self.currents[-1]:.3g} A of {self.device}")
        for index in range(len(self.currents) - 1):
            if current <= self.currents[index + 1]:
                return index
        return len(self.currents) - 2

    def voltage(self, current: float, temp: float) -> float:
        """Interpolate VEB in the logarithm of the emitter current."""
        values = self._points(temp)
        index = self._segment(current)
        x0, x1 = math.log(self.currents[index]), math.log(self.currents[index + 1])
        fraction = (math.log(current) - x0) / (x1 - x0)
        return values[index] + fraction * (values[index + 1] - values[index])

    def slope(self, current: float, temp: float) -> float:
        """Give dVEB / d(ln IE) of the measured segment that holds a current."""
        values = self._points(temp)
        index = self._segment(current)
        return (values[index + 1] - values[index]) / math.log(self.currents[index + 1] / self.currents[index])


_EMITTERS: dict = {}


def emitter_curve(process: str, res: str | None, device=PNP_DEVICES[0], kit="sky130") -> EmitterCurve:
    """Measure VEB of a PNP in ngspice at the measured temperatures, one instance a current.

    The kit's PNP takes its saturation current from the resistor parameters (sw_rdp), so the
    curve belongs to a process and a resistor setting together.
    """
    if device not in PNP_DEVICES:
        raise KitError(f"{device} is not a PNP of the kit (known: {', '.join(PNP_DEVICES)})")
    key = (kit, process, res, device)
    if key in _EMITTERS:
        return _EMITTERS[key]
    combined = kit_folder(kit) / "libs.tech/combined"
    currents = emitter_currents()
    lines = [
        f"* VEB of {device}",
        ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {combined}/continuous/parameters_fet_{process}.spice",
        f".include {combined}/continuous/parameters_res_{RESISTOR_FILES[res]}.spice",
        f".include {combined}/continuous/parameters_cap_{RESISTOR_FILES[res]}.spice",
        f".include {combined}/continuous/models_global.spice",
        f".include {combined}/continuous/models_bjt.spice",
    ]
    for index, current in enumerate(currents):
        lines += [f"i{index} 0 e{index} {current:.6e}", f"xq{index} 0 0 e{index} sky130_fd_pr__{device}"]
    lines += [".control"]
    for temp in PNP_TEMPS:
        lines += [f"option temp={temp:g}", "op"] + [f"print v(e{index})" for index in range(len(currents))]
    lines += [".endc", ".end"]
    done = _ngspice("pnp", lines)
    values = [float(value) for value in re.findall(r"^v\(e\d+\) = (\S+)$", done.stdout, re.M)]
    count = len(currents)
    if done.returncode != 0 or len(values) != count * len(PNP_TEMPS) or \
            not all(math.isfinite(value) and 0.1 < value < 1.2 for value in values):
        raise KitError(f"the PNP measurement at {process}, res {res or 'nominal'} failed:\n"
                       + (done.stdout + done.stderr)[-2000:])
    veb = {temp: tuple(values[step * count:(step + 1) * count]) for step, temp in enumerate(PNP_TEMPS)}
    curve = EmitterCurve(device, process, res, currents, veb)
    _EMITTERS[key] = curve
    return curve


def process_spread(processes=("tt", "ss", "ff"), res=None, device=PNP_DEVICES[0]) -> float:
    """Give the largest difference of VEB between processes over every measured current and temperature."""
    curves = [emitter_curve(process, res, device) for process in processes]
    spread = 0.0
    for temp in PNP_TEMPS:
        for index in range(len(curves[0].currents)):
            values = [curve.veb[temp][index] for curve in curves]
            spread = max(spread, max(values) - min(values))
    return spread
