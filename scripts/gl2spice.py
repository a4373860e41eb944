#!/usr/bin/env python3
#==============================================================================
# gl2spice.py  synthesised sequencer as a kit-cell SPICE subcircuit
#==============================================================================

"""Writes the subcircuit vibra_logic from Yosys JSON, with the ports of the
d_cosim view, so that a deck can hold the sequencer as kit transistors."""

import json
import re
import sys
from pathlib import Path

SUPPLY = {"VGND": "VSS", "VNB": "VSS", "VPB": "VDDL", "VPWR": "VDDL"}

# Ports of vibra_logic against the RTL's, in the order of the subcircuit line
PORTS = [
    ("VDDL", None), ("VSS", None),
    ("CLK_L", "clk"), ("RSTN_L", "rst_n"), ("PEAK_L", "peak"), ("OV_L", "ov"),
    ("POL_L", "pol"), ("ZVS_L", "zvs"), ("ZCS_L", "zcs"), ("RCI_L", "rci_en"),
    *[(f"INV_L{bit}", f"inv_len[{bit}]") for bit in range(7)],
    ("CLKREQ_L", "clkreq"), ("BUSY_L", "busy"), ("RESET_L", "pd_reset"),
    ("BOOST_L", "boost"), ("ARM_L", "zcs_arm"), ("EN_S", "en_s"), ("EN_X1", "en_x1"),
    ("EN_X2", "en_x2"), ("EN_PA", "en_pa"), ("EN_D1", "en_d1"), ("EN_D2", "en_d2"),
]


def cell_pins(spice_library):
    """Pin order of every kit cell, from its .subckt line."""
    pins, text = {}, Path(spice_library).read_text().replace("\n+", " ")
    for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+([^\n]*)", text):
        pins[match[1]] = [word for word in match[2].split() if "=" not in word]
    return pins


def convert(design, pins, top="vibra_sequencer"):
    module = design["modules"][top]
    names = {}
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            names[bit] = name if len(bits) == 1 else f"{name}[{index}]"
    for name, net in module["netnames"].items():
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                names[bit] = name if len(net["bits"]) == 1 else f"{name}[{index}]"

    spice_name = {}
    port_nets = {rtl: port for port, rtl in PORTS if rtl}
    outputs = {name for name, port in module["ports"].items() if port["direction"] == "output"}

    def net(bit):
        if bit in ("0", "1"):
            raise ValueError(f"constant {bit} on a cell pin; map it to a tie cell")
        if bit not in spice_name:
            rtl = names[bit]
            if rtl in port_nets and rtl.split("[")[0] not in outputs:
                spice_name[bit] = port_nets[rtl]
            else:
                spice_name[bit] = "n_" + re.sub(r"[^\w]", "_", rtl).strip("_")
        return spice_name[bit]

    lines = []
    for index, (name, cell) in enumerate(sorted(module["cells"].items()), start=1):
        kind = cell["type"]
        if kind not in pins:
            raise ValueError(f"cell {name} is a {kind}, which the kit library does not hold")
        nodes = []
        for pin in pins[kind]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pin in cell["connections"]:
                nodes.append(net(cell["connections"][pin][0]))
            else:
                nodes.append(f"n_open_{index}_{pin.lower()}")
        lines.append(f"xg{index} {' '.join(nodes)} {kind}")

    # Output buffers, as in the d_cosim view
    for port, rtl in PORTS:
        if rtl in outputs:
            bit = module["ports"][rtl]["bits"][0]
            lines.append(f"xb_{port.lower()} {net(bit)} VSS VSS VDDL VDDL {port} sky130_fd_sc_hd__buf_2")

    head = ".subckt vibra_logic " + " ".join(port for port, _ in PORTS)
    return "\n".join([
        "*" + "=" * 78,
        "* vibra_logic  sequencer as kit cells, written by scripts/gl2spice.py",
        "*" + "=" * 78,
        "",
        head,
        *lines,
        ".ends vibra_logic",
        "",
    ])


def main(argv):
    if len(argv) != 4:
        print("usage: gl2spice.py DESIGN.json KIT_CELLS.spice OUT.spice", file=sys.stderr)
        return 2
    design = json.loads(Path(argv[1]).read_text())
    Path(argv[3]).write_text(convert(design, cell_pins(argv[2])))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
