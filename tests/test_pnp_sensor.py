# ------------------------------------------------------------------------------
# test_pnp_sensor.py    unit count and trim wiring of the generated sensor
# ------------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
NETLIST = ROOT / "spice" / "pnp_sensor.spice"


def devices(text):
    """Instance name to (drain, gate, source) for every MOSFET line."""
    table = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("x") or "fet_01v8" not in line:
            continue
        if len(fields) < 6:
            raise ValueError(f"unparsed device line: {line}")
        table[fields[0]] = tuple(fields[1:4])
    if not table:
        raise ValueError("no devices")
    return table


def units_per_gate(text):
    """Number of mirror units whose trim switch takes each gate net."""
    table = devices(text)
    counts = {}
    for name, (_, gate, source) in table.items():
        if not name.startswith("xsw_"):
            continue
        if source != "vdd":
            raise ValueError(f"switch {name} is not on vdd")
        counts[gate] = counts.get(gate, 0) + 1
    return counts


def inverter_inputs(text):
    """Trim pin that drives each inverted switch gate."""
    table = devices(text)
    inputs = {}
    for name, (drain, gate, _) in table.items():
        if name.startswith("xinv"):
            if inputs.setdefault(drain, gate) != gate:
                raise ValueError(f"{drain} has two inverter inputs")
    return inputs


def test_committed_netlist_is_generated(tmp_path):
    target = tmp_path / "pnp_sensor.spice"
    subprocess.run([sys.executable, ROOT / "scripts/gen_pnp_sensor.py", target], check=True)
    assert target.read_text() == NETLIST.read_text()


def test_binary_legs():
    counts = units_per_gate(NETLIST.read_text())
    assert counts == {"vss": 52, **{f"trimb{bit}": 2 ** bit for bit in range(6)}}


def test_leg_follows_its_own_pin():
    inputs = inverter_inputs(NETLIST.read_text())
    assert inputs == {f"trimb{bit}": f"trim{bit}" for bit in range(6)}


def test_swapped_pins_are_seen():
    text = NETLIST.read_text()
    text = text.replace("trimb4 trim4", "trimb4 trimX").replace("trimb5 trim5", "trimb5 trim4")
    text = text.replace("trimb4 trimX", "trimb4 trim5")
    inputs = inverter_inputs(text)
    assert inputs["trimb4"] == "trim5" and inputs["trimb5"] == "trim4"


def test_missing_leg_unit_is_seen():
    lines = NETLIST.read_text().splitlines()
    first = next(i for i, line in enumerate(lines) if line.startswith("xsw_leg5_0 "))
    del lines[first]
    assert units_per_gate("\n".join(lines))["trimb5"] == 31


def test_empty_netlist_fails():
    with pytest.raises(ValueError):
        units_per_gate("* nothing here\n")


def test_garbled_device_line_fails():
    with pytest.raises(ValueError):
        devices("xsw_base0 s_base0 pfet_01v8\n")
