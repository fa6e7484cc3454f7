# ------------------------------------------------------------------------------
# spice_run.py    ngspice runs inside signoff command benches
# ------------------------------------------------------------------------------

import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]

# The kit's own spinit settings, and one thread a run as in the configuration
SPICE_INIT = ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"]

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE | re.MULTILINE)


class SpiceError(RuntimeError):
    """An ngspice run that failed or left its results incomplete."""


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
CELL_FILES = {ROOT / "spice" / f"{cell}.spice"
              for cell in ("reference", "pnp_sensor", "input_mux", "cap_dac", "comparator")}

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
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(deck_lines) + "\n")
    log = folder / f"{name}.log"

    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode}, see {log}")
    found = ERROR_LINE.search(output)
    if found:
        line = output[found.start():].splitlines()[0]
        raise SpiceError(f"ngspice reported '{line.strip()}', see {log}")
    return output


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
