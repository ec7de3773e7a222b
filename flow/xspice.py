#!/usr/bin/env python3
# ======================================================================
# xspice.py  generic-gate netlist of argkmod_digital to XSPICE primitives
# ======================================================================
# Reads the Yosys JSON written by flow/generic.tcl and writes one .subckt
# of XSPICE digital primitives with the ports of argkmod_digital, bits
# most significant first. The whole-readout benches run the logic as
# this netlist, inside ngspice's own event-driven kernel (see the design
# note "Logic in the loop as native XSPICE gates").
#
#   usage: xspice.py NETLIST.json OUT.sp
#
# Every gate has the same delay; flip-flops have a clock-to-output delay
# and an asynchronous reset or set. A cell type outside the table, a
# missing port or a net without a driver stops the script.

import json
import sys

TOP = "argkmod_digital"
GATE_DELAY = "50p"       # two-input gate, about an sg13g2 nand2 at 1.2 V
FLOP_DELAY = "150p"      # clock to output, about an sg13g2 dfrbpq

# cell type -> (XSPICE model, input pins with their inversion)
GATES = {
    "$_NOT_":    ("xs_inv",  [("A", "")]),
    "$_BUF_":    ("xs_buf",  [("A", "")]),
    "$_AND_":    ("xs_and",  [("A", ""), ("B", "")]),
    "$_NAND_":   ("xs_nand", [("A", ""), ("B", "")]),
    "$_OR_":     ("xs_or",   [("A", ""), ("B", "")]),
    "$_NOR_":    ("xs_nor",  [("A", ""), ("B", "")]),
    "$_XOR_":    ("xs_xor",  [("A", ""), ("B", "")]),
    "$_XNOR_":   ("xs_xnor", [("A", ""), ("B", "")]),
    "$_ANDNOT_": ("xs_and",  [("A", ""), ("B", "~")]),   # A & ~B
    "$_ORNOT_":  ("xs_or",   [("A", ""), ("B", "~")]),   # A | ~B
}

# flip-flop type -> (set pin, reset pin), pins active low
FLOPS = {
    "$_DFF_P_":   (None, None),
    "$_DFF_PN0_": (None, "R"),
    "$_DFF_PN1_": ("R", None),
}

MODELS = f"""\
.model xs_inv  d_inverter rise_delay={GATE_DELAY} fall_delay={GATE_DELAY}
.model xs_buf  d_buffer   rise_delay={GATE_DELAY} fall_delay={GATE_DELAY}
.model xs_and  d_and      rise_delay={GATE_DELAY} fall_delay={GATE_DELAY}
.model xs_nand d_nand     rise_delay={GATE_DELAY} fall_delay={GATE_DELAY}
.model xs_or   d_or       rise_delay={GATE_DELAY} fall_delay={GATE_DELAY}
.model xs_nor  d_nor      rise_delay={GATE_DELAY} fall_delay={GATE_DELAY}
.model xs_xor  d_xor      rise_delay={GATE_DELAY} fall_delay={GATE_DELAY}
.model xs_xnor d_xnor     rise_delay={GATE_DELAY} fall_delay={GATE_DELAY}
.model xs_dff  d_dff      clk_delay={FLOP_DELAY} set_delay={FLOP_DELAY} reset_delay={FLOP_DELAY}
.model xs_hi   d_pullup
.model xs_lo   d_pulldown
"""


def fail(message):
    sys.exit(f"xspice.py: {message}")


def net(bit):
    """Node name of one bit of the JSON netlist; constants have their own."""
    if bit == "0":
        return "c_lo"
    if bit == "1":
        return "c_hi"
    if isinstance(bit, int):
        return f"n{bit}"
    fail(f"cannot map bit {bit!r} (x or z in the netlist)")


def convert(netlist):
    modules = netlist.get("modules", {})
    if TOP not in modules:
        fail(f"module {TOP} not in the netlist")
    module = modules[TOP]

    ports = []      # (subckt node, internal net, direction)
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index in reversed(range(len(bits))):
            node = f"{name}[{index}]" if len(bits) > 1 else name
            node = node.replace("[", "_").replace("]", "")
            ports.append((node, bits[index], port["direction"]))
    if any(direction not in ("input", "output") for _, _, direction in ports):
        fail("only input and output ports are handled")

    lines = []
    driven = set()
    used = set()
    # Inputs enter, and outputs leave, through buffers, so that a port
    # name never doubles as an internal net and an output may be fed by
    # a constant or by another port.
    for node, bit, direction in ports:
        if direction == "input":
            lines.append(f"ain_{node} {node} {net(bit)} xs_buf")
            driven.add(net(bit))
        else:
            lines.append(f"aout_{node} {net(bit)} {node} xs_buf")
            used.add(net(bit))

    for name, cell in module["cells"].items():
        kind = cell["type"]
        pins = {pin: bits for pin, bits in cell["connections"].items()}
        for pin, bits in pins.items():
            if len(bits) != 1:
                fail(f"cell {name} pin {pin} is {len(bits)} bits wide")
        label = f"a{len(lines)}"
        if kind in GATES:
            model, inputs = GATES[kind]
            nodes = [invert + net(pins[pin][0]) for pin, invert in inputs]
            used.update(net(pins[pin][0]) for pin, _ in inputs)
            out = net(pins["Y"][0])
            if len(nodes) == 1:
                lines.append(f"{label} {nodes[0]} {out} {model}")
            else:
                lines.append(f"{label} [{' '.join(nodes)}] {out} {model}")
        elif kind in FLOPS:
            set_pin, reset_pin = FLOPS[kind]
            d, c, out = net(pins["D"][0]), net(pins["C"][0]), net(pins["Q"][0])
            set_node = "~" + net(pins[set_pin][0]) if set_pin else "NULL"
            reset_node = "~" + net(pins[reset_pin][0]) if reset_pin else "NULL"
            used.update({d, c})
            used.update(net(pins[p][0]) for p in (set_pin, reset_pin) if p)
            lines.append(f"{label} {d} {c} {set_node} {reset_node} {out} NULL xs_dff")
        else:
            fail(f"cell {name} has type {kind}, which has no XSPICE primitive here")
        driven.add(out)

    undriven = sorted(used - driven - {"c_lo", "c_hi"})
    if undriven:
        fail(f"nets without a driver: {' '.join(undriven)}")

    head = [
        "* Generated by flow/xspice.py from the Yosys netlist of flow/generic.tcl;",
        "* do not edit. argkmod_digital as XSPICE digital primitives.",
        f".subckt {TOP}_xspice {' '.join(node for node, _, _ in ports)}",
    ]
    consts = []
    if "c_hi" in used:
        consts.append("ahi c_hi xs_hi")
    if "c_lo" in used:
        consts.append("alo c_lo xs_lo")
    return "\n".join(head + consts + lines + [MODELS.rstrip(), f".ends {TOP}_xspice", ""])


def main(argv):
    if len(argv) != 3:
        fail("usage: xspice.py NETLIST.json OUT.sp")
    with open(argv[1]) as handle:
        netlist = json.load(handle)
    text = convert(netlist)
    with open(argv[2], "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main(sys.argv)
