import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import ROOT

DEFAULT = ROOT / "designs" / "bdfvf.toml"
CORE = ROOT / "designs" / "core.toml"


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


def load(path=DEFAULT):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DesignError(f"{path}: {error}") from error
    try:
        devices = {
            name: Device(name, float(row["w"]), float(row["l"]), int(row["fingers"]))
            for name, row in data["devices"].items()
        }
        load_cap = {key: data["load"][key] for key in ("w", "l", "units")}
        iref = {key: data["iref"][key] for key in ("w", "l")}
        iref["segments"] = int(data["iref"].get("segments", 1))
        caps = {
            name: {"w": float(row["w"]), "l": float(row["l"]), "units": int(row["units"])}
            for name, row in data.get("caps", {}).items()
        }
        scheme = str(data["scheme"]) if "scheme" in data else None
    except (KeyError, TypeError, ValueError) as error:
        raise DesignError(f"{path}: missing or bad entry {error}") from error
    for device in devices.values():
        if device.w <= 0 or device.l <= 0 or device.fingers < 1:
            raise DesignError(f"{path}: {device.name} has a size that is not positive")
    if iref["segments"] < 1:
        raise DesignError(f"{path}: iref has no segments")
    for name, cap in caps.items():
        if cap["w"] <= 0 or cap["l"] <= 0 or cap["units"] < 1:
            raise DesignError(f"{path}: capacitor {name} has a size that is not positive")
    return {"devices": devices, "load": load_cap, "iref": iref, "caps": caps, "scheme": scheme}
