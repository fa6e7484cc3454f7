#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gen_cap_dac.py    types out the binary MIM DAC netlist
# ------------------------------------------------------------------------------
"""Write spice/cap_dac.spice: 1024 unit MIM capacitors in ten binary bits plus
one dummy unit, their bottom-plate switches and the break-before-make drivers.

Run from the project root: python3 scripts/gen_cap_dac.py
"""

import pathlib
import sys

from spice_lines import mos

BITS = 10

# unit capacitor, 2 fF/um2 x (w + 0.15)(l + 0.15) = 11.0 fF
UNIT_W = 2.2
UNIT_L = 2.2


def switch_widths(bit):
    """Switch widths of one bit, scaled with its weight down to the minimum."""
    weight = 2 ** bit / 2 ** (BITS - 1)
    vref_w = max(0.55, round(4.0 * weight, 2))
    vss_w = max(0.42, round(2.0 * weight, 2))
    vin_w = max(0.42, round(2.0 * weight, 2))
    return vref_w, vss_w, vin_w


def gates():
    return """\
* ==============================================================================
* Driver gates
* ==============================================================================

.subckt cap_dac_inv vdd vss a y
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends cap_dac_inv

* Long-channel inverter, one stage of the sample delay chain
.subckt cap_dac_slow vdd vss a y
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends cap_dac_slow

.subckt cap_dac_nand vdd vss a b y
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends cap_dac_nand

.subckt cap_dac_nor vdd vss a b y
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends cap_dac_nor
"""


def control():
    lines = [
        "* sample timing",
        "* The top plate lets go on sample's fall at once, the bottom plates leave vin",
        "* four slow stages later and meet vref or vss two stages after that, so the",
        "* sampled charge never depends on vin and no bit shorts vin to a reference.",
        "xsample_b  vdd vss sample    sample_b  cap_dac_inv",
        "xdelay1    vdd vss sample_b  delay1    cap_dac_slow",
        "xdelay2    vdd vss delay1    delay2    cap_dac_slow",
        "xdelay3    vdd vss delay2    delay3    cap_dac_slow",
        "xdelay4    vdd vss delay3    hold_b    cap_dac_slow",
        "xhold      vdd vss hold_b    hold      cap_dac_inv",
        "xdelay5    vdd vss hold      delay5    cap_dac_slow",
        "xdelay6    vdd vss delay5    delay6    cap_dac_slow",
        "xenable    vdd vss sample    delay6    enable    cap_dac_nor",
        "xenable_b  vdd vss enable    enable_b  cap_dac_inv",
        "",
        "* top-plate reset",
        mos("xtop", "top", "sample_b", "vref", "vdd", "pfet_01v8_lvt", 1, 0.35,
            "lvt, passes 1.0 V at ss 1.7 V 0 C; 19 kOhm x 11.5 pF settles in sampling"),
        "",
    ]
    return lines


def bit(index, units, data, vref_w, vss_w, vin_w, label):
    node = f"bottom{label}"
    lines = [
        "* " + "=" * 78,
        f"* {'Dummy unit' if data is None else f'Bit {index}'}, {units} unit{'s' if units > 1 else ''}",
        "* " + "=" * 78,
        "",
        mos(f"xin{label}", node, "hold", "vin", "vss", "nfet_01v8_lvt", vin_w, 0.15,
            "lvt for vin up to 0.76 V at ss 1.7 V"),
    ]
    if data is None:
        lines.append(mos(f"xss{label}", node, "enable", "vss", "vss", "nfet_01v8", vss_w, 0.15,
                         "unit size"))
    else:
        lines += [
            f"xgate_ref{label} vdd vss enable {data} ref_on_b{label} cap_dac_nand",
            f"xgate_vss{label} vdd vss enable_b {data} vss_on{label} cap_dac_nor",
            mos(f"xref{label}", node, f"ref_on_b{label}", "vref", "vdd", "pfet_01v8_lvt", vref_w, 0.35,
                "lvt, width with the bit weight, settles in 6.15 us at ss"),
            mos(f"xss{label}", node, f"vss_on{label}", "vss", "vss", "nfet_01v8", vss_w, 0.15,
                "width with the bit weight"),
        ]
    lines.append("")
    for unit in range(units):
        lines.append(f"xc{label}_{unit:03d} top {node} sky130_fd_pr__cap_mim_m3_1 w={UNIT_W} l={UNIT_L}")
    lines.append("")
    return lines


def netlist():
    ports = " ".join(["vdd vss vin vref sample"] + [f"d{k}" for k in range(BITS)] + ["top"])
    out = [
        "* " + "-" * 78,
        "* cap_dac.spice    10-bit bottom-plate-sampled MIM DAC",
        "* " + "-" * 78,
        "* Generated by scripts/gen_cap_dac.py; edit the script, not this file.",
        "",
        gates(),
        "* " + "=" * 78,
        "* DAC",
        "* " + "=" * 78,
        "",
        f".subckt cap_dac {ports}",
        "",
    ]
    out += control()
    for k in reversed(range(BITS)):
        out += bit(k, 2 ** k, f"d{k}", *switch_widths(k), label=str(k))
    out += bit(None, 1, None, 0.55, 0.42, 0.42, label="_dummy")
    out.append(".ends cap_dac")
    return "\n".join(out) + "\n"


def main():
    target = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "spice/cap_dac.spice")
    target.write_text(netlist())


if __name__ == "__main__":
    main()
