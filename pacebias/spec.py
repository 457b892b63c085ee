"""Specification file reader"""

import math
from dataclasses import dataclass
from pathlib import Path

from pacebias import kit
from pacebias.tables import TEMPERATURES as TABLE_TEMPS
from pacebias.sizes import CELL_NAME, _kind, _number, load_toml

REFERENCE_TEMP = 27.0
KEYS = {
    "name": str, "kit": str, "limits": str, "iout_na": float, "outputs": int, "vdd_min": float,
    "vdd_max": float, "temp_min": float, "temp_max": float, "icore_tt_na": float, "corners": list,
}


class SpecError(ValueError):
    """Error in a specification file"""


@dataclass(frozen=True)
class Spec:
    source: str
    name: str
    kit: str
    limits: Path
    iout_na: float
    outputs: int
    vdd_min: float
    vdd_max: float
    temp_min: float
    temp_max: float
    icore_tt_na: float
    corners: tuple[kit.Corner, ...]

    @property
    def nominal(self) -> kit.Corner:
        return next(corner for corner in self.corners if corner.process == "tt" and corner.res is None)

    def to_json(self) -> dict:
        return {
            "name": self.name, "kit": self.kit, "limits": self.limits.as_posix(), "iout_na": self.iout_na,
            "outputs": self.outputs, "vdd_min": self.vdd_min, "vdd_max": self.vdd_max,
            "temp_min": self.temp_min, "temp_max": self.temp_max, "icore_tt_na": self.icore_tt_na,
            "corners": [corner.name for corner in self.corners],
        }


def read(path) -> Spec:
    source = str(path)
    data = load_toml(Path(path), source, SpecError)

    # Check tables and keys
    if set(data) != {"reference"}:
        extra = sorted(set(data) - {"reference"})
        raise SpecError(f"{source}: unknown table [{extra[0]}]" if extra else f"{source}: no table [reference]")
    table = data["reference"]
    if not isinstance(table, dict):
        raise SpecError(f"{source}: reference must be a table, not {_kind(table)}")
    for key in table:
        if key not in KEYS:
            raise SpecError(f"{source}: reference has unknown key '{key}'")
    for key, kind in KEYS.items():
        if key not in table:
            raise SpecError(f"{source}: reference has no key '{key}'")
        value = table[key]
        if kind is float:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SpecError(f"{source}: reference.{key} must be a finite number, not {_kind(value)}")
        elif kind is int:
            if isinstance(value, bool) or not isinstance(value, int):
                raise SpecError(f"{source}: reference.{key} must be an integer, not {_kind(value)}")
        elif not isinstance(value, kind):
            raise SpecError(f"{source}: reference.{key} must be {'a string' if kind is str else 'an array'}, "
                            f"not {_kind(value)}")

    # Check values
    name = table["name"]
    if not CELL_NAME.fullmatch(name):
        raise SpecError(f"{source}: reference.name '{name}' must be letters, digits and underscores")
    if table["kit"] not in kit.KITS:
        raise SpecError(f"{source}: reference.kit '{table['kit']}' is not known (known: {', '.join(kit.KITS)})")
    for key in ("iout_na", "icore_tt_na"):
        if table[key] <= 0:
            raise SpecError(f"{source}: reference.{key} = {_number(table[key])} nA must be positive")
    if table["outputs"] < 1:
        raise SpecError(f"{source}: reference.outputs = {table['outputs']} must be at least 1")
    if not 0 < table["vdd_min"] < table["vdd_max"]:
        raise SpecError(f"{source}: reference.vdd_min and vdd_max must rise from above 0 V")
    if not TABLE_TEMPS[0] <= table["temp_min"] < REFERENCE_TEMP < table["temp_max"] <= TABLE_TEMPS[-1]:
        raise SpecError(f"{source}: reference.temp_min and temp_max must enclose 27 C "
                        f"within the tables' {TABLE_TEMPS[0]:g} to {TABLE_TEMPS[-1]:g} C")

    # Read the corners by name from the limits file
    # Paths in the file are relative to the project's root, where the tool runs
    limits = Path(table["limits"])
    try:
        known = kit.read_corners(limits)
    except kit.KitError as error:
        raise SpecError(f"{source}: {error}") from None
    names = table["corners"]
    if not names or not all(isinstance(corner, str) for corner in names):
        raise SpecError(f"{source}: reference.corners must name at least one corner")
    for corner in names:
        if corner not in known:
            raise SpecError(f"{source}: corner {corner} is not in {table['limits']} "
                            f"(its corners: {', '.join(known)})")
    if len(set(names)) != len(names):
        raise SpecError(f"{source}: reference.corners names a corner twice")
    corners = tuple(known[corner] for corner in names)
    if not any(corner.process == "tt" and corner.res is None for corner in corners):
        raise SpecError(f"{source}: reference.corners holds no typical corner with nominal resistors")
    return Spec(source, name, table["kit"], Path(table["limits"]), float(table["iout_na"]), table["outputs"],
                float(table["vdd_min"]), float(table["vdd_max"]), float(table["temp_min"]),
                float(table["temp_max"]), float(table["icore_tt_na"]), corners)
