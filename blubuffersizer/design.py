import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import ROOT

DEFAULT = ROOT / "designs" / "bdfvf.toml"
CORE = ROOT / "designs" / "core.toml"

# schemes of the neighbours of the comparison, biased from an ideal reference current
NEIGHBOURS = ("class_a", "sf", "dtmos")


@dataclass(frozen=True)
class Device:
    name: str
    w: float
    l: float
    fingers: int

    @property
    def width(self):
        return self.w * self.fingers

    @property
    def area(self):
        return self.w * self.l * self.fingers


class DesignError(ValueError):
    pass


def size(path, owner, row, key):
    """A finite, positive length in um."""
    if key not in row:
        raise DesignError(f"{path}: {owner} has no {key}")
    value = row[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{path}: {owner} has {key} = {value!r}, not a number")
    if not math.isfinite(value) or value <= 0:
        raise DesignError(f"{path}: {owner} has {key} = {value}, not a finite positive size")
    return float(value)


def count(path, owner, row, key, default=None):
    """A whole number of one or more."""
    if key not in row:
        if default is None:
            raise DesignError(f"{path}: {owner} has no {key}")
        return default
    value = row[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{path}: {owner} has {key} = {value!r}, not a number")
    if not math.isfinite(value) or value != int(value) or value < 1:
        raise DesignError(f"{path}: {owner} has {key} = {value}, not a whole number of one or more")
    return int(value)


def table(path, data, key, owner=None):
    row = data.get(key)
    if not isinstance(row, dict):
        raise DesignError(f"{path}: {owner or key} is missing or not a table")
    return row


def read_toml(path, error):
    """The contents of a TOML file, or error naming the file."""
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as problem:
        raise error(f"{path}: {problem}") from problem


def load(path=DEFAULT):
    path = Path(path)
    data = read_toml(path, DesignError)

    rows = table(path, data, "devices")
    if not rows:
        raise DesignError(f"{path}: [devices] is empty")
    devices = {}
    for name, row in rows.items():
        row = table(path, rows, name, f"device {name}")
        owner = f"device {name}"
        devices[name] = Device(
            name, size(path, owner, row, "w"), size(path, owner, row, "l"), count(path, owner, row, "fingers")
        )

    row = table(path, data, "load", "[load]")
    load_cap = {key: size(path, "[load]", row, key) for key in ("w", "l")}
    load_cap["units"] = count(path, "[load]", row, "units")

    scheme = data.get("scheme")
    if scheme is not None and not isinstance(scheme, str):
        raise DesignError(f"{path}: scheme = {scheme!r} is not a name")

    iref = reference = None
    if scheme in NEIGHBOURS:
        row = table(path, data, "reference", "[reference]")
        reference = {"ua": size(path, "[reference]", row, "ua")}
        inputs = row.get("inputs")
        if not isinstance(inputs, list) or len(inputs) != 3:
            raise DesignError(f"{path}: [reference] inputs must list three input voltages")
        reference["inputs"] = [size(path, "[reference] inputs", {"input": value}, "input") for value in inputs]
    else:
        row = table(path, data, "iref", "[iref]")
        iref = {key: size(path, "[iref]", row, key) for key in ("w", "l")}
        iref["segments"] = count(path, "[iref]", row, "segments", default=1)

    caps = {}
    rows = data.get("caps", {})
    if not isinstance(rows, dict):
        raise DesignError(f"{path}: caps is not a table")
    for name in rows:
        owner = f"capacitor {name}"
        row = table(path, rows, name, owner)
        caps[name] = {
            "w": size(path, owner, row, "w"),
            "l": size(path, owner, row, "l"),
            "units": count(path, owner, row, "units"),
        }

    return {"devices": devices, "load": load_cap, "iref": iref, "caps": caps, "scheme": scheme, "reference": reference}
