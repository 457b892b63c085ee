"""gm/ID tables"""

import bisect
import json
import math
import multiprocessing
import os
import re
import shutil
import subprocess
import time
import zipfile
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from pacebias import cores
from pacebias.sizes import MOS_DEVICES as DEVICES

# Processes and temperatures of the tables
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 125)

# Tables that sizing and prediction read
SIZING_TABLES = tuple(
    (device, process, temp)
    for device in DEVICES
    for process in ("tt", "ss", "ff")
    for temp in TEMPERATURES
)

# Stored quantities
QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "vth", "vdsat")
UNITS = {
    "id": "A", "gm": "S", "gds": "S", "gmb": "S", "cgg": "F", "cgs": "F", "cgd": "F",
    "vth": "V", "vdsat": "V", "gm_id": "/V", "id_w": "A/um", "gm_gds": "", "ft": "Hz",
}

# Operating-point quantities read from the model instance
PROBES = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cgso", "cgdo", "cgbo", "vth", "vdsat")


def _combine(probe: dict) -> dict:
    """Turn the model's quantities into the stored ones.

    The model's cgg, cgs and cgd are intrinsic, and the latter two are transcapacitances
    -dQg/dVs and -dQg/dVd. The overlap capacitances are added so that Cgg is what the gate
    presents to a circuit, which an AC run of the device alone gives.
    """
    return {
        "id": probe["id"],
        "gm": probe["gm"],
        "gds": probe["gds"],
        "gmb": probe["gmbs"],
        "cgg": probe["cgg"] + probe["cgso"] + probe["cgdo"] + probe["cgbo"],
        "cgs": probe["cgso"] - probe["cgs"],
        "cgd": probe["cgdo"] - probe["cgd"],
        "vth": probe["vth"],
        "vdsat": probe["vdsat"],
    }


# Quantities that stay positive are interpolated in their logarithm, because ID and its
# conductances are exponential in VGS and VSB below threshold.
LOGARITHMIC = ("id", "gm", "gds", "gmb", "cgg")

FORMAT = 2
LIBRARY = "libs.tech/combined/sky130.lib.spice"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
UNREADABLE = (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile)


class TableError(ValueError):
    """Error in building, reading or querying a table"""


@dataclass(frozen=True)
class Built:
    state: str
    peak_mb: float


@dataclass(frozen=True)
class Sweep:
    lengths: tuple = (0.5, 1.0, 2.0, 4.0, 8.0, 12.0, 16.0, 20.0)
    widths: tuple = (0.42, 1.0, 2.0, 4.0)
    vgs_stop: float = 3.3
    vgs_step: float = 0.025
    vds: tuple = (0.05, 0.1, 0.2, 0.3, 0.5, 0.8, 1.2, 1.8, 2.5, 3.3, 3.8)
    vsb: tuple = (0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.4, 1.6, 1.8, 2.0, 2.2, 2.4)

    def vgs(self) -> np.ndarray:
        count = round(self.vgs_stop / self.vgs_step)
        return np.round(np.arange(count + 1) * self.vgs_step, 6)


SWEEP = Sweep()


def table_name(device: str, process: str, temp: float) -> str:
    return f"{device}_{process}_{temp:g}"


# Kit and simulator

def kit_library(kit: str = "sky130A") -> Path:
    """Return the kit's model library, or fail naming what is missing."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT is not set")
    folder = Path(root) / kit
    if not folder.is_dir():
        raise TableError(f"no kit {kit} under PDK_ROOT ({root})")
    library = folder / LIBRARY
    if not library.is_file():
        raise TableError(f"kit {kit} has no model library {LIBRARY}")
    return library


def kit_version(library: Path) -> str:
    """Read the kit's build and model versions from its nodeinfo file."""
    info = library.parents[2] / ".config" / "nodeinfo.json"
    try:
        node = json.loads(info.read_text())
        return f"open_pdks {node['build']['open_pdks']}, sky130_fd_pr {node['primitive']['sky130_fd_pr']}"
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TableError(f"{info}: the kit's version cannot be read ({error})") from None


def ngspice_version(ngspice: str = "ngspice") -> str:
    if shutil.which(ngspice) is None:
        raise TableError(f"{ngspice} is not installed")
    done = subprocess.run([ngspice, "-v"], capture_output=True, text=True)
    match = re.search(r"ngspice-(\S+)", done.stdout)
    if not match:
        raise TableError(f"{ngspice} -v printed no version")
    return f"ngspice-{match[1]}"


def settings(device, process, temp, sweep: Sweep, library: Path, ngspice: str) -> dict:
    """Collect everything that decides a table's content."""
    if device not in DEVICES:
        raise TableError(f"no device {device}; the tables hold {', '.join(DEVICES)}")
    if process not in PROCESSES:
        raise TableError(f"no process {process}; the kit has {', '.join(PROCESSES)}")
    if not TEMPERATURES[0] <= temp <= TEMPERATURES[-1]:
        raise TableError(
            f"{temp:g} C is outside the tables' range of {TEMPERATURES[0]} to {TEMPERATURES[-1]} C"
        )
    chosen = {
        "format": FORMAT,
        "device": device,
        "process": process,
        "temp": float(temp),
        "sweep": asdict(sweep),
        "library": str(library),
        "kit": kit_version(library),
        "ngspice": ngspice,
    }

    # Compare as stored, where tuples come back as lists
    return json.loads(json.dumps(chosen))


# Deck

def deck(device: str, process: str, temp: float, sweep: Sweep, library: Path) -> str:
    """Write the ngspice deck that sweeps every length and width of one table."""
    sign = 1 if device.startswith("n") else -1
    lines = [
        f"* table {table_name(device, process, temp)}",
        f".lib {library} {process}",
        f".temp {temp:g}",
        "vg g 0 0",
        "vd d 0 0",
        "vb b 0 0",
    ]
    probes = []
    for i, length in enumerate(sweep.lengths):
        for j, width in enumerate(sweep.widths):
            name = f"xl{i}w{j}"
            lines.append(f"{name} d g 0 b sky130_fd_pr__{device} w={width:g} l={length:g}")
            for probe in PROBES:
                probes.append(f"@m.{name}.msky130_fd_pr__{device}[{probe}]")
    lines.append(".control")
    lines += ["save " + " ".join(probes[k : k + 12]) for k in range(0, len(probes), 12)]
    lines.append("set filetype=binary")

    # Sweep VGS at each VSB and VDS
    for a, vsb in enumerate(sweep.vsb):
        lines.append(f"alter vb {-sign * vsb:g}")
        for b, vds in enumerate(sweep.vds):
            lines.append(f"alter vd {sign * vds:g}")
            lines.append(f"dc vg 0 {sign * sweep.vgs_stop:g} {sign * sweep.vgs_step:g}")
            lines.append(f"write sweep_{a}_{b}.raw")
            lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_raw(path: Path) -> tuple[list, np.ndarray]:
    """Read an ngspice binary raw file of real data."""
    try:
        data = path.read_bytes()
        start = data.index(b"Binary:\n")
        head = data[:start].decode().splitlines()
        fields = dict(line.split(":", 1) for line in head if ":" in line and not line.startswith("\t"))
        if fields["Flags"].strip() != "real":
            raise ValueError(f"flags {fields['Flags'].strip()}")
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        first = head.index("Variables:") + 1
        names = [line.split()[1] for line in head[first : first + count]]
        values = np.frombuffer(data[start + 8 :], dtype="<f8")
        if values.size != count * points:
            raise ValueError(f"{values.size} values for {count} vectors of {points} points")
        return names, values.reshape(points, count)
    except (OSError, ValueError, KeyError, IndexError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: not a readable raw file ({error})") from None


PROBE = re.compile(r"@m\.xl(\d+)w(\d+)\.m\w+\[(\w+)\]")


def collect(folder: Path, sweep: Sweep) -> dict:
    """Gather the raw files of one run into arrays indexed (L, W, VSB, VDS, VGS)."""
    vgs = sweep.vgs()
    shape = (len(sweep.lengths), len(sweep.widths), len(sweep.vsb), len(sweep.vds), len(vgs))
    probed = {probe: np.full(shape, np.nan) for probe in PROBES}
    for a in range(len(sweep.vsb)):
        for b in range(len(sweep.vds)):
            names, values = read_raw(folder / f"sweep_{a}_{b}.raw")
            if values.shape[0] != len(vgs):
                raise TableError(
                    f"{folder}/sweep_{a}_{b}.raw: {values.shape[0]} points, {len(vgs)} expected"
                )
            swept = np.abs(values[:, 0])
            if not np.allclose(swept, vgs, atol=1e-9):
                raise TableError(f"{folder}/sweep_{a}_{b}.raw: VGS points differ from the sweep")
            for column, name in enumerate(names[1:], start=1):
                match = PROBE.search(name)
                if not match or match[3] not in probed:
                    raise TableError(f"{folder}/sweep_{a}_{b}.raw: unexpected vector {name}")
                probed[match[3]][int(match[1]), int(match[2]), a, b] = values[:, column]
    for probe, array in probed.items():
        if not np.all(np.isfinite(array)):
            raise TableError(f"{folder}: the run left {probe} incomplete")
    return _combine(probed)


ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|doAnalyses|Timestep too small|singular matrix", re.I | re.M)


def build(device, process, temp, out: Path, *, sweep=SWEEP, kit="sky130A", ngspice="ngspice",
          run_folder: Path | None = None, force=False, log=print) -> Built:
    """Build one table unless an equal one is stored."""
    library = kit_library(kit)
    wanted = settings(device, process, temp, sweep, library, ngspice_version(ngspice))
    name = table_name(device, process, temp)
    path = Path(out) / f"{name}.npz"

    # Skip a table whose settings are unchanged
    if path.exists() and not force:
        try:
            if stored_settings(path) == wanted:
                return Built("up to date", 0.0)
        except TableError:
            log(f"tables: {path} cannot be read and is rebuilt")

    # Run ngspice in the worker's folder
    folder = Path(run_folder) if run_folder else Path(out) / "run" / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "table.sp").write_text(deck(device, process, temp, sweep, library))
    code, text, peak = run_ngspice(folder, "table.sp", ngspice)
    if code != 0 or ERROR_LINE.search(text):
        line = next((line for line in text.splitlines() if ERROR_LINE.search(line)), "")
        raise TableError(f"ngspice failed on {name} (exit {code}): {line.strip()}; see {folder}/table.log")
    arrays = collect(folder, sweep)

    # Write to a temporary name and rename
    save(path, wanted, sweep.vgs(), arrays)
    shutil.rmtree(folder)
    return Built("built", peak)


def run_ngspice(folder: Path, deck_name: str, ngspice="ngspice") -> tuple[int, str, float]:
    """Run a deck in batch mode and give the exit code, the log and the peak memory in MB."""
    log = folder / f"{Path(deck_name).stem}.log"
    with open(log, "w") as output:
        process = subprocess.Popen(
            [ngspice, "-b", deck_name], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
            env={**os.environ, "OMP_NUM_THREADS": "1"},
        )
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, log.read_text(errors="replace"), usage.ru_maxrss / 1024


def save(path: Path, table_settings: dict, vgs: np.ndarray, arrays: dict):
    """Store a table so that an interrupted write leaves no damaged file behind."""
    sweep = table_settings["sweep"]

    # Refuse values that single precision would lose
    stored = {}
    for quantity in QUANTITIES:
        values = np.asarray(arrays[quantity], dtype=float)
        single = values.astype(np.float32)
        lost = (values != 0) & (np.abs(single) < np.finfo(np.float32).tiny)
        if np.any(lost) or not np.all(np.isfinite(single)):
            raise TableError(f"{path.name}: {quantity} holds values outside single precision")
        stored[quantity] = single

    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        with open(temporary, "wb") as file:
            np.savez_compressed(
                file,
                settings=np.array(json.dumps(table_settings, sort_keys=True)),
                lengths=np.array(sweep["lengths"], dtype=float),
                widths=np.array(sweep["widths"], dtype=float),
                vgs=np.asarray(vgs, dtype=float),
                vds=np.array(sweep["vds"], dtype=float),
                vsb=np.array(sweep["vsb"], dtype=float),
                **stored,
            )
        os.replace(temporary, path)
    finally:
        if temporary.exists():
            temporary.unlink()


# Parallel build

_worker = None


def _start_worker(counter):
    global _worker
    with counter.get_lock():
        counter.value += 1
        _worker = counter.value


def _build_in_worker(job):
    device, process, temp, out, sweep, kit, force = job
    start = time.monotonic()
    folder = Path(out) / "run" / f"worker{_worker}"
    try:
        built = build(device, process, temp, out, sweep=sweep, kit=kit, run_folder=folder, force=force)
    except TableError as error:
        return _worker, None, str(error), time.monotonic() - start
    return _worker, built, None, time.monotonic() - start


def build_many(jobs, out, *, workers=None, sweep=SWEEP, kit="sky130A", force=False, log=print) -> dict:
    """Build tables on a pool of workers, each with its own run folder, and report each one."""

    # Check the kit and simulator once, before any worker starts
    kit_library(kit)
    ngspice_version()
    jobs = list(dict.fromkeys((device, process, float(temp)) for device, process, temp in jobs))
    workers = max(1, min(workers or cores(), len(jobs)))
    log(f"tables: {len(jobs)} tables on {workers} workers into {out}")
    start = time.monotonic()
    states, failures = {}, []
    counter = multiprocessing.Value("i", 0)
    with ProcessPoolExecutor(workers, initializer=_start_worker, initargs=(counter,)) as pool:
        futures = {
            pool.submit(_build_in_worker, (device, process, temp, str(out), sweep, kit, force)):
            table_name(device, process, temp)
            for device, process, temp in jobs
        }
        for count, future in enumerate(as_completed(futures), start=1):
            name = futures[future]
            worker, built, error, seconds = future.result()
            elapsed = time.monotonic() - start
            if error:
                failures.append(error)
                log(f"tables: [{count}/{len(jobs)}] {name} failed on worker {worker} after {seconds:.1f} s: {error}")
            else:
                states[name] = built
                memory = f", {built.peak_mb:.0f} MB" if built.state == "built" else ""
                log(f"tables: [{count}/{len(jobs)}] {name} {built.state}, worker {worker}, "
                    f"{seconds:.1f} s{memory}, elapsed {elapsed:.1f} s")
    run = Path(out) / "run"
    if run.is_dir() and not failures:
        shutil.rmtree(run)
    if failures:
        raise TableError(f"{len(failures)} of {len(jobs)} tables failed; the first: {failures[0]}")
    return states


# Lookup

def stored_settings(path) -> dict:
    """Read only the settings of a stored table."""
    try:
        with np.load(path, allow_pickle=False) as file:
            return json.loads(str(file["settings"]))
    except UNREADABLE as error:
        raise TableError(f"{path}: not a readable table ({error})") from None


class Table:
    """One device at one process and temperature"""

    def __init__(self, path, table_settings, lengths, widths, vgs, vds, vsb, data):
        self.path = Path(path)
        self.settings = table_settings
        self.device = table_settings["device"]
        self.process = table_settings["process"]
        self.temp = table_settings["temp"]
        self.lengths = lengths
        self.widths = widths
        self.vgs = vgs
        self.vds = vds
        self.vsb = vsb
        self.data = data

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"no table {path.stem} in {path.parent}")
        try:
            with np.load(path, allow_pickle=False) as file:
                table_settings = json.loads(str(file["settings"]))
                axes = [np.asarray(file[key], dtype=float) for key in ("lengths", "widths", "vgs", "vds", "vsb")]
                data = {quantity: np.asarray(file[quantity], dtype=float) for quantity in QUANTITIES}
        except UNREADABLE as error:
            raise TableError(f"{path}: not a readable table ({error})") from None
        shape = tuple(len(axis) for axis in axes[:2]) + (len(axes[4]), len(axes[3]), len(axes[2]))
        for quantity, array in data.items():
            if array.shape != shape:
                raise TableError(f"{path}: {quantity} has shape {array.shape}, the axes give {shape}")
            if not np.all(np.isfinite(array)):
                raise TableError(f"{path}: {quantity} holds values that are not numbers")
        for name, axis in zip(("lengths", "widths", "VGS", "VDS", "VSB"), axes):
            if axis.ndim != 1 or axis.size == 0 or np.any(np.diff(axis) <= 0):
                raise TableError(f"{path}: the {name} axis is not increasing")
        if not isinstance(table_settings, dict) or not {"device", "process", "temp"} <= table_settings.keys():
            raise TableError(f"{path}: the settings do not name the device, process and temperature")
        return cls(path, table_settings, *axes, data)

    def _index(self, values, value, name, unit):
        found = np.flatnonzero(np.isclose(values, value, rtol=0, atol=1e-6))
        if found.size == 0:
            stored = ", ".join(f"{v:g}" for v in values)
            raise TableError(f"{self.path.stem}: {name} = {value:g} {unit} is not stored (stored: {stored})")
        return int(found[0])

    def _bracket(self, axis, value, name):
        if not math.isfinite(value):
            raise TableError(f"{self.path.stem}: {name} = {value} is not a number")
        if value < axis[0] - 1e-9:
            raise TableError(f"{self.path.stem}: {name} = {value:g} V is below the table's limit of {axis[0]:g} V")
        if value > axis[-1] + 1e-9:
            raise TableError(f"{self.path.stem}: {name} = {value:g} V is above the table's limit of {axis[-1]:g} V")
        if axis.size == 1:
            return 0, 0, 0.0
        upper = int(np.clip(np.searchsorted(axis, value), 1, axis.size - 1))
        fraction = (value - axis[upper - 1]) / (axis[upper] - axis[upper - 1])
        return upper - 1, upper, float(np.clip(fraction, 0.0, 1.0))

    def curve(self, quantity, l, w, vds, vsb):
        """Give the VGS curve of a quantity at one VDS and VSB, interpolated in both."""
        i = self._index(self.lengths, l, "L", "um")
        j = self._index(self.widths, w, "W", "um")
        a0, a1, fa = self._bracket(self.vsb, vsb, "VSB")
        b0, b1, fb = self._bracket(self.vds, vds, "VDS")
        block = self.data[quantity][i, j][[a0, a1]][:, [b0, b1]]
        weights = np.array([[(1 - fa) * (1 - fb), (1 - fa) * fb], [fa * (1 - fb), fa * fb]])
        if quantity in LOGARITHMIC and np.all(block > 0):
            return np.exp(np.tensordot(weights, np.log(block), axes=([0, 1], [0, 1])))
        return np.tensordot(weights, block, axes=([0, 1], [0, 1]))

    def slice(self, l, w) -> "Slice":
        """Give the stored data of one length and width, for fast repeated lookups."""
        i = self._index(self.lengths, l, "L", "um")
        j = self._index(self.widths, w, "W", "um")
        return Slice(self, l, w, {quantity: array[i, j] for quantity, array in self.data.items()})

    def lookup(self, quantity, l, w, vgs, vds, vsb) -> float:
        """Give a stored or derived quantity at a bias point."""
        if quantity in ("gm_id", "id_w", "gm_gds", "ft"):
            return self.point(l, w, vgs, vds, vsb)[quantity]
        if quantity not in QUANTITIES:
            raise TableError(f"no quantity {quantity}; the tables hold {', '.join(QUANTITIES)}")
        curve = self.curve(quantity, l, w, vds, vsb)
        c0, c1, fc = self._bracket(self.vgs, vgs, "VGS")
        if quantity in LOGARITHMIC and curve[c0] > 0 and curve[c1] > 0:
            return float(math.exp((1 - fc) * math.log(curve[c0]) + fc * math.log(curve[c1])))
        return float((1 - fc) * curve[c0] + fc * curve[c1])

    def point(self, l, w, vgs, vds, vsb) -> dict:
        """Give every quantity and the derived figures at a bias point."""
        result = {quantity: self.lookup(quantity, l, w, vgs, vds, vsb) for quantity in QUANTITIES}
        result.update(_derived(result, w))
        result["vgs"] = float(vgs)
        return result

    def gm_id_curve(self, l, w, vds, vsb) -> np.ndarray:
        with np.errstate(divide="ignore", invalid="ignore"):
            return self.curve("gm", l, w, vds, vsb) / self.curve("id", l, w, vds, vsb)

    def at_gm_id(self, target, l, w, vds, vsb) -> dict:
        """Give VGS, ID/W, gm/gds, fT and the rest where gm/ID meets a target.

        At the lowest currents the kit's gm/ID can rise and fall more than once, so a target
        may be met at several VGS. The search takes the highest of them, above which gm/ID
        stays below the target.
        """
        if not math.isfinite(target) or target <= 0:
            raise TableError(f"{self.path.stem}: gm/ID = {target} /V is not a positive number")
        curve = self.gm_id_curve(l, w, vds, vsb)
        if not np.all(np.isfinite(curve)):
            raise TableError(f"{self.path.stem}: gm/ID is not defined along VGS at L = {l:g} um, W = {w:g} um")
        peak = int(np.argmax(curve))
        if target > curve[peak] * (1 + 1e-9):
            raise TableError(
                f"{self.path.stem}: gm/ID = {target:g} /V is above the largest, "
                f"{curve[peak]:.4g} /V at VGS = {self.vgs[peak]:g} V"
            )
        if target < curve[-1] * (1 - 1e-9):
            raise TableError(
                f"{self.path.stem}: gm/ID = {target:g} /V is below the smallest, "
                f"{curve[-1]:.4g} /V at VGS = {self.vgs[-1]:g} V"
            )
        last = int(np.flatnonzero(curve >= target * (1 - 1e-9))[-1])
        if last == self.vgs.size - 1:
            return self.point(l, w, float(self.vgs[last]), vds, vsb)

        # Bisect between the grid points, on the same interpolation that the lookups use
        low, high = float(self.vgs[last]), float(self.vgs[last + 1])
        for _ in range(40):
            middle = 0.5 * (low + high)
            ratio = self.lookup("gm", l, w, middle, vds, vsb) / self.lookup("id", l, w, middle, vds, vsb)
            low, high = (middle, high) if ratio >= target else (low, middle)
        return self.point(l, w, 0.5 * (low + high), vds, vsb)


class Slice:
    """One length and width of a table, for the sizing equations, which call it thousands of times

    It holds the logarithms of the logarithmic quantities that stay positive over the whole slice,
    such as ID, and brackets the axes with bisect. For those and for the linear quantities it gives
    what Table.lookup gives. Where a logarithmic quantity crosses zero somewhere in the slice, it
    interpolates that quantity linearly everywhere, while Table.lookup decides block by block.
    """

    def __init__(self, table: Table, l, w, data: dict):
        self.table = table
        self.name = f"{table.path.stem} at L = {l:g} um, W = {w:g} um"
        self.vgs_axis = table.vgs
        self.axes = {"VGS": list(table.vgs), "VDS": list(table.vds), "VSB": list(table.vsb)}
        self.data = data
        with np.errstate(divide="ignore"):
            self.logs = {q: np.log(data[q]) for q in LOGARITHMIC if np.all(data[q] > 0)}

    def _bracket(self, name, value):
        axis = self.axes[name]
        if not value >= axis[0] - 1e-9:
            raise TableError(f"{self.name}: {name} = {value:g} V is below the table's limit of {axis[0]:g} V")
        if not value <= axis[-1] + 1e-9:
            raise TableError(f"{self.name}: {name} = {value:g} V is above the table's limit of {axis[-1]:g} V")
        upper = min(max(bisect.bisect_left(axis, value), 1), len(axis) - 1)
        fraction = (value - axis[upper - 1]) / (axis[upper] - axis[upper - 1])
        return upper - 1, upper, min(max(fraction, 0.0), 1.0)

    def curve(self, quantity, vds, vsb) -> np.ndarray:
        """Give a quantity along VGS at one VDS and VSB."""
        a0, a1, fa = self._bracket("VSB", vsb)
        b0, b1, fb = self._bracket("VDS", vds)
        logarithmic = quantity in self.logs
        array = self.logs[quantity] if logarithmic else self.data[quantity]
        values = ((1 - fa) * (1 - fb) * array[a0, b0] + (1 - fa) * fb * array[a0, b1]
                  + fa * (1 - fb) * array[a1, b0] + fa * fb * array[a1, b1])
        return np.exp(values) if logarithmic else values

    def value(self, quantity, vgs, vds, vsb) -> float:
        """Give a stored quantity at a bias point."""
        c0, c1, fc = self._bracket("VGS", vgs)
        a0, a1, fa = self._bracket("VSB", vsb)
        b0, b1, fb = self._bracket("VDS", vds)
        logarithmic = quantity in self.logs
        array = self.logs[quantity] if logarithmic else self.data[quantity]
        total = 0.0
        for a, wa in ((a0, 1 - fa), (a1, fa)):
            for b, wb in ((b0, 1 - fb), (b1, fb)):
                row = array[a, b]
                total += wa * wb * ((1 - fc) * row[c0] + fc * row[c1])
        return math.exp(total) if logarithmic else float(total)

    def vgs_at(self, current, vds, vsb) -> float:
        """Give the VGS at which ID meets a current, on the lookups' interpolation."""
        if not current > 0:
            raise TableError(f"{self.name}: ID = {current} A is not a positive current")
        logs = np.log(self.curve("id", vds, vsb))
        target = math.log(current)
        if target < logs[0]:
            raise TableError(f"{self.name}: ID = {current:.4g} A lies below the current at VGS = 0 "
                             f"at VDS = {vds:g} V, VSB = {vsb:g} V")
        if target > logs[-1]:
            raise TableError(f"{self.name}: ID = {current:.4g} A lies above the current at the table's "
                             f"highest VGS at VDS = {vds:g} V, VSB = {vsb:g} V")
        # Take the highest crossing, where the kit's current is rising for good
        upper = int(np.flatnonzero(logs < target)[-1]) + 1 if logs[0] < target else 0
        if upper == 0:
            return float(self.vgs_axis[0])
        fraction = (target - logs[upper - 1]) / (logs[upper] - logs[upper - 1])
        return float(self.vgs_axis[upper - 1] + fraction * (self.vgs_axis[upper] - self.vgs_axis[upper - 1]))


def _derived(values: dict, w: float) -> dict:
    try:
        return {
            "gm_id": values["gm"] / values["id"],
            "id_w": values["id"] / w,
            "gm_gds": values["gm"] / values["gds"],
            "ft": values["gm"] / (2 * math.pi * values["cgg"]),
        }
    except ZeroDivisionError:
        zero = next(name for name in ("id", "gds", "cgg") if values[name] == 0)
        raise TableError(f"{zero} is zero at this point, so the derived figures are not defined") from None


def load(device, process, temp, folder="build/tables") -> Table:
    """Load a table by device, process and temperature; never another one in its place."""
    name = table_name(device, process, float(temp))
    path = Path(folder) / f"{name}.npz"
    if not path.is_file():
        raise TableError(
            f"no table {name} in {folder}; build it with "
            f"pacebias tables --device {device} --process {process} --temp {float(temp):g}"
        )
    table = Table.load(path)
    found = (table.device, table.process, table.temp)
    if found != (device, process, float(temp)):
        raise TableError(f"{path} holds {table_name(*found)}, not {name}")
    return table
