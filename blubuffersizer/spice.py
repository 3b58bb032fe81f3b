import os
import re
import shutil
import subprocess
from pathlib import Path

from spicelib import RawRead

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# ngspice prints these and may still exit 0 with numbers that mean nothing
FAILURES = [
    re.compile(pattern, re.I)
    for pattern in (
        r"singular matrix",
        r"gmin stepping failed",
        r"source stepping failed",
        r"timestep too small",
        r"could not find a valid modelname",
        r"no simulations run",
        r"simulation interrupted",
        r"^\s*error\b",
        r"\berror on line\b",
        r"unknown (subckt|model|parameter)",
        r"doAnalyses: .*",
        r"iteration limit reached",
    )
]


class SpiceError(RuntimeError):
    pass


# process kits the tool can simulate, by their folder under PDK_ROOT
KITS = ("sky130A",)
DEFAULT_KIT = "sky130A"


def kit_root(kit=None):
    kit = kit or DEFAULT_KIT
    if kit not in KITS:
        raise SpiceError(f"unknown kit {kit}; the tool knows {', '.join(KITS)}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(root) / kit
    if not path.is_dir():
        raise SpiceError(f"kit {kit} is missing under PDK_ROOT ({root})")
    return path


def kit_library(kit=None):
    path = kit_root(kit) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SpiceError(f"kit model library {path} is missing")
    return path


# resistor and capacitor corner of each process corner, as the specification pairs them
RESCAP = {"tt": ("nom", "nom"), "ss": ("high", "high"), "ff": ("low", "low")}
RESCAP_FILES = {"nom": "typical", "high": "high", "low": "low"}


def corner_lines(process, res=None, cap=None, kit=None):
    """Model includes of one process corner with its resistor and capacitor corners."""
    library = kit_library(kit).parent
    res, cap = res or RESCAP[process][0], cap or RESCAP[process][1]
    for value in (res, cap):
        if value not in RESCAP_FILES:
            raise SpiceError(f"unknown resistor or capacitor corner {value}; the kit has {', '.join(RESCAP_FILES)}")
    continuous = library / "continuous"
    rescap = library / "rescap" / f"res_{RESCAP_FILES[res]}__cap_{RESCAP_FILES[cap]}"
    lines = [f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    includes = [
        continuous / f"parameters_fet_{process}.spice",
        continuous / f"parameters_res_{res}.spice",
        continuous / f"parameters_cap_{cap}.spice",
        *(continuous / f"models_{name}.spice" for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
        library / "corners" / f"{process}.spice",
        library / "corners" / process / "specialized_cells.spice",
        rescap.with_name(rescap.name + ".spice"),
        rescap.with_name(rescap.name + "__lin.spice"),
    ]
    for path in includes:
        if not path.is_file():
            raise SpiceError(f"kit model file {path} is missing")
    return lines + [f'.include "{path}"' for path in includes]


def check_log(text):
    for line in text.splitlines():
        for pattern in FAILURES:
            if pattern.search(line):
                raise SpiceError(f"ngspice failed: {line.strip()}")


def run(deck, folder, name="run", steps=None):
    """Run one deck in batch mode in its own folder and return the log text."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    log_path = folder / f"{name}.log"
    env = dict(os.environ, HOME=str(folder))
    result = subprocess.run(
        ["ngspice", "-b", deck_path.name],
        cwd=folder,
        env=env,
        stdin=subprocess.DEVNULL,
        capture_output=True,
        text=True,
    )
    text = result.stdout + result.stderr
    log_path.write_text(text)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited {result.returncode}; see {log_path}")
    check_log(text)
    return text


def read_raw(path, names):
    """Traces of a binary raw file as lists, every name required."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path} was not written")
    try:
        raw = RawRead(str(path), traces_to_read="*", dialect="ngspice", verbose=False)
    except Exception as error:  # spicelib raises bare exceptions on damaged files
        raise SpiceError(f"{path}: unreadable raw file ({error})") from error
    present = {}
    for trace in raw.get_trace_names():
        present[trace.lower()] = trace
        # spicelib wraps a plain vector name as v(name) or i(name)
        bare = re.fullmatch(r"[vi]\((.*)\)", trace.lower())
        if bare:
            present.setdefault(bare.group(1), trace)
    traces = {}
    for name in names:
        key = name.lower()
        if key not in present:
            raise SpiceError(f"{path}: trace {name} is missing")
        values = raw.get_trace(present[key]).get_wave(0)
        traces[name] = [float(abs(value) if isinstance(value, complex) else value) for value in values]
    lengths = {len(values) for values in traces.values()}
    if len(lengths) != 1 or 0 in lengths:
        raise SpiceError(f"{path}: traces are empty or of unequal length")
    return traces
