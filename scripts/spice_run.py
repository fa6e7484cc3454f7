# ------------------------------------------------------------------------------
# spice_run.py    ngspice runs inside signoff command benches
# ------------------------------------------------------------------------------

import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import spice  # noqa: E402

# The model's runner serves these benches too: the same run folder settings,
# leaf cells and failure checks.
SpiceError = spice.SimulationError


class Corner:
    """The corner that signoff hands to a command bench."""

    def __init__(self):
        try:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            self.process = os.environ["SIGNOFF_PROCESS"]
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.vref = float(os.environ["SIGNOFF_VREF"])
        except KeyError as missing:
            raise SpiceError(f"not run by signoff: {missing.args[0]} is not set") from None
        self.seed = os.environ.get("SIGNOFF_SEED", "")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SpiceError(f"missing {path}")

    def includes(self):
        return [f".include {self.header}", f".include {self.netlist}"]


# The cells come from the signoff netlist, which holds the extracted views, so
# the benches' own includes of these files are left out.
CELL_FILES = {ROOT / "spice" / f"{cell}.spice" for cell in spice.CELLS}

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
PARAM = re.compile(r"^\s*\.param\s+(\w+)\s*=", re.IGNORECASE)


def fixture(name, params=None, devices=None):
    """A bench fixture with its includes expanded and $ROOT filled in.

    params replaces the value of each .param line of that name, and devices
    the whole line of each device of that name. Every one must be found.
    """
    params = dict(params or {})
    devices = dict(devices or {})
    lines = _expand(ROOT / "benches" / name, params, devices)
    if params or devices:
        raise SpiceError(f"{name} has no {', '.join([*params, *devices])}")
    return lines


def _expand(path, params, devices):
    lines = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() in devices:
            lines.append(devices.pop(fields[0].lower()))
            continue
        line = line.replace("$ROOT", str(ROOT))
        include = INCLUDE.match(line)
        if include:
            target = (path.parent / include.group(1).strip("'\"")).resolve()
            if target not in CELL_FILES:
                lines += _expand(target, params, devices)
            continue
        param = PARAM.match(line)
        if param and param.group(1) in params:
            lines.append(f".param {param.group(1)} = {params.pop(param.group(1))}")
            continue
        lines.append(line)
    return lines


def run(deck_lines, name, folder):
    """Run a deck in batch mode in folder and return its output."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return spice.execute(folder, name, "\n".join(deck_lines) + "\n")


def read_columns(path, count):
    """Rows of a wrdata file with the scale written once."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SpiceError(f"ngspice wrote no {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or number == 1 and not _is_number(fields[0]):
            continue
        if len(fields) != count or not all(_is_number(field) for field in fields):
            raise SpiceError(f"{path}:{number}: unreadable row '{line.strip()}'")
        rows.append([float(field) for field in fields])
    if not rows:
        raise SpiceError(f"{path} holds no rows")
    return rows


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
