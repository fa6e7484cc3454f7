# ------------------------------------------------------------------------------
# test_sar_logic.py    d_cosim vectors against the cosimulation wrapper
# ------------------------------------------------------------------------------

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WRAPPER = ROOT / "rtl" / "sar_control_cosim.sv"
LOGIC = ROOT / "spice" / "sar_logic.inc"

WIDTHS = {
    "avg1": 1, "avg0": 1, "en": 1, "cmp": 1, "rst_n": 1, "clk": 1,
    "sample": 1, "dac": 10, "code": 10, "done": 1, "sum": 16, "sum_done": 1,
}
SPICE_NAMES = {"dac": "d"}

INPUTS = ["clk", "rst_n", "en", "avg0", "avg1", "cmp"]
OUTPUTS = (["sample"] + [f"d{i}" for i in range(10)] + [f"code{i}" for i in range(10)]
           + ["done"] + [f"sum{i}" for i in range(16)] + ["sum_done"])
PORTS = ["vdd", "vss", *INPUTS, *OUTPUTS]


def wrapper_port(name):
    """Spice node names of one wrapper port, MSB first."""
    text = WRAPPER.read_text()
    width = int(re.search(rf"logic \[(\d+):0\]\s+{name}\b", text).group(1)) + 1

    if name == "d_in":
        fields = re.search(r"//\s*\{([^}]*)\}", text.split("d_in")[1]).group(1)
    else:
        fields = re.search(rf"assign {name}\s*= \{{([^}}]*)\}}", text).group(1)

    nodes = []
    for field in (f.strip() for f in fields.split(",")):
        stem = SPICE_NAMES.get(field, field)
        if WIDTHS[field] == 1:
            nodes.append(f"{stem}_d")
        else:
            nodes += [f"{stem}{i}_d" for i in reversed(range(WIDTHS[field]))]
    assert len(nodes) == width
    return nodes


def wrapper_ports(direction):
    """Names of the wrapper's ports of one direction, in declaration order."""
    return re.findall(rf"{direction}\s+logic \[\d+:0\]\s+(\w+)", WRAPPER.read_text())


def card(path, first_word):
    """The card that begins with first_word, its continuation lines joined."""
    lines = path.read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.split()[:1] == [first_word])
    text = lines[start]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        text += " " + line[1:]
    return text


def instance_vectors():
    """Input and output vectors of the d_cosim instance in sar_logic."""
    vectors = re.findall(r"\[([^\]]*)\]", card(LOGIC, "acontrol"))
    assert len(vectors) == 2
    return [v.split() for v in vectors]


def test_inputs_match_wrapper():
    inputs, _ = instance_vectors()
    assert wrapper_ports("input") == ["d_in"]
    assert inputs == wrapper_port("d_in")


def test_outputs_match_wrapper():
    # d_cosim takes the output ports one after the other, in the order in
    # which Verilator declares them.
    _, outputs = instance_vectors()
    assert wrapper_ports("output") == ["d_out_high", "d_out_low"]
    assert outputs == wrapper_port("d_out_high") + wrapper_port("d_out_low")


def test_wrapper_ports_fit_the_shim():
    for name in wrapper_ports("input") + wrapper_ports("output"):
        assert len(wrapper_port(name)) <= 32, name


def test_clock_is_bit_zero():
    inputs, outputs = instance_vectors()
    assert inputs[-1] == "clk_d"
    assert outputs[-1] == "sample_d"


def test_subcircuit_ports():
    assert card(LOGIC, ".subckt").split()[2:] == PORTS


def test_every_input_bridged_and_loaded():
    text = LOGIC.read_text()
    for pin in INPUTS:
        assert re.search(rf"^c\w+\s+{pin}\s+vss\s+2f$", text, re.M), pin
        assert re.search(rf"^a\w+\s+\[%vd\({pin} vss\)\]\s+\[{pin}_d\]\s+sar_in$", text, re.M), pin


def test_every_output_driven_through_1k():
    text = LOGIC.read_text()
    for pin in OUTPUTS:
        assert re.search(rf"^r\w+\s+{pin}_s\s+{pin}\s+1k$", text, re.M), pin


def test_output_bridge_order():
    bridge = re.findall(r"\[([^\]]*)\]", card(LOGIC, "aout"))
    assert bridge[0].split() == [f"{pin}_d" for pin in OUTPUTS]
    assert re.findall(r"%vd\((\w+)_s vss\)", bridge[1]) == OUTPUTS


def test_every_instance_has_every_port():
    for path in [ROOT / "benches" / "convert.inc", ROOT / "benches" / "sar_cosim_check.sp"]:
        nodes = card(path, "xlogic").split()[1:]
        assert nodes[-1] == "sar_logic", path
        assert len(nodes) - 1 == len(PORTS), path
