# ------------------------------------------------------------------------------
# test_cap_dac.py    unit count and weights of the generated DAC
# ------------------------------------------------------------------------------

import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
UNIT = re.compile(r"^xc(\w+?)_\d+ top bottom(\w+) sky130_fd_pr__cap_mim_m3_1 ")


def units_per_bottom_plate(text):
    """Count unit capacitors on each bottom plate, checking each unit's own label."""
    counts = {}
    for line in text.splitlines():
        if not line.startswith("xc"):
            continue
        match = UNIT.match(line)
        if not match:
            raise ValueError(f"unparsed unit line: {line}")
        label, plate = match.groups()
        if label != plate:
            raise ValueError(f"unit {label} sits on bottom plate {plate}")
        counts[plate] = counts.get(plate, 0) + 1
    if not counts:
        raise ValueError("no unit capacitors")
    return counts


def test_committed_netlist_is_generated(tmp_path):
    target = tmp_path / "cap_dac.spice"
    subprocess.run([sys.executable, ROOT / "scripts/gen_cap_dac.py", target], check=True)
    assert target.read_text() == (ROOT / "spice/cap_dac.spice").read_text()


def test_binary_weights():
    counts = units_per_bottom_plate((ROOT / "spice/cap_dac.spice").read_text())
    assert counts.pop("_dummy") == 1
    assert counts == {str(bit): 2 ** bit for bit in range(10)}
    assert sum(counts.values()) + 1 == 1024


def test_no_ideal_capacitors():
    """The drawn DAC's wiring comes from its extracted netlist, and LVS refuses
    an ideal capacitor, so the schematic carries no estimated wire load."""
    text = (ROOT / "spice/cap_dac.spice").read_text()
    ideal = [line for line in text.splitlines() if line[:1].lower() == "c"]
    assert ideal == []


def test_swapped_plate_is_caught():
    text = "xc9_000 top bottom9 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2\n"
    text += "xc8_000 top bottom9 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2\n"
    with pytest.raises(ValueError):
        units_per_bottom_plate(text)


def test_garbled_and_empty_netlists_fail():
    with pytest.raises(ValueError):
        units_per_bottom_plate("xc9_000 top sky130_fd_pr__cap_mim_m3_1\n")
    with pytest.raises(ValueError):
        units_per_bottom_plate("")
