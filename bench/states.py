"""Stored states of a bench's starting point, set by current pulses (never by .ic).

Each latch that a bench needs in a known state at t = 0 gets a 20 uA current source into the storage node that
should be high and one out of the node that should be low, for the first 200 ps only: the operating point is
found with the pulses present, which tips every cross-coupled pair the wanted way, and from 200 ps the circuit
holds the state by itself. (2 uA was found to leave a 6T cell metastable; .ic on a thousand nodes made the
whole macro's operating point intractable.)

The instances are found by walking the subcircuit hierarchy of the project's netlists from a top cell, so a
node is named as ngspice names it: the instance path in lower case, then the node inside the leaf.
"""

import os
import re

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CURRENT = "20u"
PULSE_END = 200e-12

# Storage nodes of each latching leaf, as (node, sense): sense +1 holds the stored bit, -1 its complement.
# tcam_cell: the two 6T cells X and Y, given as the pair (x, y).
# reg_bit: the slave's inner node qb (not Q); its master is transparent while the clock is low at t = 0.
# The kit flops: the slave (the output's state) and the master, so that either phase holds the value.
LEAVES = {
    "reg_bit": [("qb", -1)],
    "sky130_fd_sc_hd__dfrtp_1": [("a_1108_47#", +1), ("a_1283_21#", -1), ("a_761_289#", +1), ("a_543_47#", -1)],
    "sky130_fd_sc_hd__dfrtn_1": [("a_1108_47#", +1), ("a_1283_21#", -1), ("a_761_289#", +1), ("a_543_47#", -1)],
    "sky130_fd_sc_hd__dfxtp_1": [("a_891_413#", +1), ("a_1059_315#", -1), ("a_634_159#", +1), ("a_466_413#", -1)],
    "sky130_fd_sc_hd__dfstp_1": [("a_1032_413#", +1), ("a_1182_261#", -1), ("a_476_47#", -1), ("a_652_21#", +1)],
}
CELL_NODES = {"x": ("x", "xb"), "y": ("y", "yb")}


class StateError(ValueError):
    """A netlist or a state that cannot be read."""


def subcircuits(paths):
    """{name: [(instance, [nodes], cell)]} of every subcircuit defined in the files (continuation lines joined)."""
    found, current = {}, None
    for path in paths:
        try:
            text = open(path).read()
        except OSError as error:
            raise StateError(f"cannot read {path}: {error}") from None
        for line in re.sub(r"\n\+", " ", text).split("\n"):
            words = re.sub(r"\s\$\s.*", "", line).split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                current = words[1].lower()
                found[current] = []
            elif head == ".ends":
                current = None
            elif current and head.startswith("x"):
                plain = [word for word in words[1:] if "=" not in word]
                found[current].append((head, [word.lower() for word in plain[:-1]], plain[-1].lower()))
    return found


def netlist_files():
    """The project's netlists and the sequencer's generated subcircuit."""
    folder = os.path.join(ROOT, "netlist")
    files = sorted(os.path.join(folder, name) for name in os.listdir(folder) if name.endswith(".sp"))
    seq = os.path.join(ROOT, "build", "seq", "seq.sp")
    if not os.path.exists(seq):
        raise StateError(f"{seq} is missing: run `make seq` first")
    return files + [seq]


def instances(tree, top, prefix, wanted):
    """[(path, cell, outer nodes)] of every instance of a wanted cell under top, depth first."""
    out = []
    for name, nodes, cell in tree.get(top.lower(), []):
        path = f"{prefix}.{name}"
        if cell in wanted:
            out.append((path, cell, nodes))
        elif cell in tree:
            out += instances(tree, cell, path, wanted)
    return out


def pulse(node, high, tag):
    """A 20 uA source into (high) or out of (low) a node, ending at 200 ps."""
    wave = f"pwl(0 {CURRENT} {PULSE_END * 0.9:.4g} {CURRENT} {PULSE_END:.4g} 0)"
    return f"IST{tag} {'0 ' + node if high else node + ' 0'} {wave}"


def latch_pulses(path, cell, value, tag):
    """The pulses that leave one latching leaf holding value (0 or 1)."""
    if cell not in LEAVES:
        raise StateError(f"{path}: no storage nodes are known for {cell}")
    return [pulse(f"{path}.{node}", (value == 1) == (sense > 0), f"{tag}_{n}") for n, (node, sense) in enumerate(LEAVES[cell])]


def cell_pulses(path, x, y, tag):
    """The pulses that leave one tcam_cell holding X = x and Y = y."""
    lines = []
    for name, value in (("x", x), ("y", y)):
        true, complement = CELL_NODES[name]
        lines.append(pulse(f"{path}.{true}", value == 1, f"{tag}{name}t"))
        lines.append(pulse(f"{path}.{complement}", value == 0, f"{tag}{name}c"))
    return lines
