# ------------------------------------------------------------------------------
# test_sar_logic.py    d_cosim vectors against the cosimulation wrapper
# ------------------------------------------------------------------------------

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WRAPPER = ROOT / "rtl" / "sar_control_cosim.sv"
LOGIC = ROOT / "spice" / "sar_logic.inc"

WIDTHS = {"cmp": 1, "rst_n": 1, "clk": 1, "sample": 1, "dac": 10, "code": 10, "done": 1}
SPICE_NAMES = {"dac": "d"}


def wrapper_vector(name):
    """Spice node names of one wrapper vector, MSB first."""
    text = WRAPPER.read_text()
    width = int(re.search(rf"logic \[(\d+):0\]\s+{name}\b", text).group(1)) + 1

    if name == "d_in":
        fields = re.search(r"//\s*\{([^}]*)\}", text.split("d_in")[1]).group(1)
    else:
        fields = re.search(rf"assign {name} = \{{([^}}]*)\}}", text).group(1)

    nodes = []
    for field in (f.strip() for f in fields.split(",")):
        stem = SPICE_NAMES.get(field, field)
        if WIDTHS[field] == 1:
            nodes.append(f"{stem}_d")
        else:
            nodes += [f"{stem}{i}_d" for i in reversed(range(WIDTHS[field]))]
    assert len(nodes) == width
    return nodes


def instance_vectors():
    """Input and output vectors of the d_cosim instance in sar_logic."""
    lines = LOGIC.read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith("acontrol"))
    card = lines[start]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        card += " " + line[1:]
    vectors = re.findall(r"\[([^\]]*)\]", card)
    assert len(vectors) == 2
    return [v.split() for v in vectors]


def test_inputs_match_wrapper():
    inputs, _ = instance_vectors()
    assert inputs == wrapper_vector("d_in")


def test_outputs_match_wrapper():
    _, outputs = instance_vectors()
    assert outputs == wrapper_vector("d_out")


def test_clock_is_bit_zero():
    inputs, outputs = instance_vectors()
    assert inputs[-1] == "clk_d"
    assert outputs[-1] == "sample_d"
