import csv
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import ROOT

TYPICAL = ("tt", {"temp": "27", "vdd": "1.8"})


class DatasheetError(ValueError):
    pass


@dataclass
class Row:
    name: str
    about: str
    unit: str
    least: float | None
    most: float | None
    stretch: bool
    typical: float | None = None
    worst: float | None = None
    where: str = ""
    count: int = 0

    def margin(self, value):
        """Distance inside the nearer limit; negative outside."""
        margins = []
        if self.least is not None:
            margins.append(value - self.least)
        if self.most is not None:
            margins.append(self.most - value)
        return min(margins)

    @property
    def status(self):
        if self.worst is None:
            state = "not measured"
        else:
            state = "met" if self.margin(self.worst) >= 0 else "missed"
        return f"{state} (stretch)" if self.stretch else state

    @property
    def limit(self):
        parts = []
        if self.least is not None:
            parts.append(f"at least {self.least:g}")
        if self.most is not None:
            parts.append(f"at most {self.most:g}")
        return ", ".join(parts)


def limits_file(path):
    """A configuration with the rows and corners of the file it includes, as signoff adds them up."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError as error:
        raise DatasheetError(f"{path}: no such configuration or limits file") from error
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from error
    if "include" in data:
        # include paths are the project root's, as signoff reads them
        included = Path(data["include"])
        if not included.is_absolute():
            included = next((base / included for base in (Path.cwd(), ROOT) if (base / included).is_file()), included)
        inner = limits_file(included)
        for key in ("spec", "corner"):
            data[key] = inner.get(key, []) + data.get(key, [])
    return data


def corners(path):
    """Temperature and supply of each corner of a limits file, as condition() writes them."""
    found = {}
    for entry in limits_file(path).get("corner", []):
        try:
            found[entry["name"]] = {"temp": f"{float(entry['temp']):g}", "vdd": f"{float(entry['vdd']):g}"}
        except (KeyError, TypeError, ValueError) as error:
            raise DatasheetError(f"{path}: a corner lacks a name, temp or vdd ({error})") from error
    return found


def specification(path):
    """Rows of a limits file in its order."""
    path = Path(path)
    data = limits_file(path)
    rows = []
    for entry in data.get("spec", []):
        try:
            least, most = entry.get("min"), entry.get("max")
            if least is None and most is None:
                # a stretch row without a limit is a figure of a comparison, not of the specification
                if entry.get("stretch"):
                    continue
                raise DatasheetError(f"{path}: row {entry['name']} has no limit")
            rows.append(
                Row(
                    name=entry["name"],
                    about=entry.get("about", ""),
                    unit=entry.get("unit", ""),
                    least=None if least is None else float(least),
                    most=None if most is None else float(most),
                    stretch=bool(entry.get("stretch", False)),
                )
            )
        except KeyError as error:
            raise DatasheetError(f"{path}: a row lacks {error}") from error
    if not rows:
        raise DatasheetError(f"{path}: no [[spec]] rows")
    return rows


def comparison_rows(path):
    """Names of the stretch rows without a limit, which figure in a comparison and not in the table."""
    return {
        entry.get("name")
        for entry in limits_file(path).get("spec", [])
        if entry.get("stretch") and entry.get("min") is None and entry.get("max") is None
    }


def condition(where):
    """Corner and the name=value settings of a where field of signoff's values.csv."""
    words = where.split(",")[0].split()
    if not words:
        return "", {}
    settings = {}
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if equals:
            # numbers compare by value (27 and 27.0), others as written (il=-10u)
            try:
                settings[name] = f"{float(value):g}"
            except ValueError:
                settings[name] = value
    return words[0], settings


def values(path):
    """(row, where, value) of every figure that signoff wrote for the extracted netlists."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no values file; run signoff first")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        needed = {"row", "where", "value", "netlist"}
        if reader.fieldnames is None or not needed <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: the header must name {', '.join(sorted(needed))}")
        figures = []
        for number, record in enumerate(reader, 2):
            if None in record or any(record[name] is None for name in needed):
                raise DatasheetError(f"{path}: line {number} does not match the header")
            if record["netlist"] != "layout":
                continue
            try:
                value = float(record["value"])
            except ValueError as error:
                raise DatasheetError(f"{path}: line {number} has no number for {record['row']}") from error
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: line {number} holds {record['value']} for {record['row']}")
            figures.append((record["row"], record["where"], value))
    if not figures:
        raise DatasheetError(f"{path}: no figure of an extracted netlist")
    return figures


def judge(rows, figures, typical=TYPICAL, defaults=None, ignore=()):
    """Fill each row with its worst figure and where it falls, and its worst at the typical condition.

    A setting that a where field leaves out is the corner's own, from defaults.
    """
    defaults = defaults or {}
    known = {row.name for row in rows}
    strangers = sorted({name for name, _, _ in figures} - known - set(ignore))
    if strangers:
        raise DatasheetError(f"figures of rows that the limits do not name: {', '.join(strangers)}")
    corner, settings = typical
    for row in rows:
        mine = [(where, value) for name, where, value in figures if name == row.name]
        row.count = len(mine)
        if not mine:
            continue
        row.where, row.worst = min(mine, key=lambda item: row.margin(item[1]))
        at_typical = []
        for where, value in mine:
            place, seen = condition(where)
            # a figure of no corner, such as the area, holds at every condition
            anywhere = "=" not in where and " " in where.split(",")[0]
            if not anywhere and defaults and place not in defaults:
                raise DatasheetError(f"a figure of {row.name} at {place}, a corner that the configuration does not name")
            seen = {**defaults.get(place, {}), **seen}
            if anywhere or place == corner and all(seen.get(name) == wanted for name, wanted in settings.items()):
                at_typical.append(value)
        row.typical = min(at_typical, key=row.margin) if at_typical else None
    return rows


def number(value):
    if value is None:
        return ""
    return f"{value:.0f}" if abs(value) >= 1e4 else f"{value:.4g}"


UNITS = {"temp": "{} C", "vdd": "{} V", "vin": "Vin {} V", "il": "IL {} A"}


def describe(where, defaults):
    """A where field in words: ff, 125 C, 1.98 V, Vin 1.5 V."""
    place, seen = condition(where)
    if place not in defaults:
        return where
    seen = {**defaults[place], **seen}
    words = [place] + [UNITS.get(name, name + " {}").format(seen[name]) for name in ("temp", "vdd") if name in seen]
    words += [UNITS.get(name, name + " {}").format(value) for name, value in seen.items() if name not in ("temp", "vdd")]
    rest = where.split(",", 1)[1].strip() if "," in where else ""
    return ", ".join(words + ([rest] if rest else []))


def table(rows, run, defaults=None):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Limit",
        "     - Unit",
        "     - tt, 27 C, 1.8 V",
        "     - Worst",
        "     - Where",
        "     - Status",
    ]
    for row in rows:
        where = describe(row.where, defaults or {}) if row.where else ""
        cells = [row.name, row.limit, row.unit, number(row.typical), number(row.worst), where, row.status]
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    lines += ["", f"Figures from {run}. A blank typical figure is a row that is not run at that condition."]
    return "\n".join(lines) + "\n"


def write(limits, values_path, out, run, source):
    defaults = corners(limits)
    rows = judge(specification(limits), values(values_path), defaults=defaults, ignore=comparison_rows(limits))
    text = f".. generated by {source}; do not edit\n\n" + table(rows, run, defaults)
    Path(out).write_text(text)
    return rows
