#!/usr/bin/env python3
"""Write a Yosys gate netlist (write_json) as one SPICE subcircuit of kit standard cells.

Each cell instance is written with the pin order of its .subckt in the kit's cell SPICE; the cells'
supply pins go to the subcircuit's rails (VPWR and VPB to the power rail, VGND and VNB to ground).
The subcircuit's ports are the module's ports (in the order given by --ports, which must name
exactly the module's ports) followed by the two rails. Anything the netlist cannot say in SPICE fails
with a message and a non-zero exit: a cell missing from the kit's SPICE, an unconnected cell input,
a port driven by a constant or tied to another port, a garbled or truncated JSON file.

usage: yosys2spice.py NETLIST.json --cells KIT.spice --top MODULE [--name SUBCKT]
                      [--ports "P1 P2 ..."] [--power VDDA] [--ground VSS] -o OUT.sp
"""

import argparse
import json
import re
import sys

POWER_PINS = ("VPWR", "VPB")
GROUND_PINS = ("VGND", "VNB")


class NetlistError(Exception):
    """The netlist or the cell library cannot be written as the requested subcircuit."""


def read_cell_pins(path):
    """Pin order and device count of every .subckt in a SPICE library: {name: (pins, devices)}."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise NetlistError(f"cannot read cell SPICE {path}: {e.strerror}") from e
    # join continuation lines
    lines = []
    for raw in text.splitlines():
        s = raw.strip()
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        else:
            lines.append(s)
    cells = {}
    name = None
    for s in lines:
        low = s.lower()
        if low.startswith(".subckt"):
            words = s.split()
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt without a name")
            name = words[1]
            pins = [w for w in words[2:] if "=" not in w]
            cells[name] = [pins, 0]
        elif low.startswith(".ends"):
            name = None
        elif name is not None and s[:1].upper() in ("X", "M"):
            cells[name][1] += 1
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return {k: (tuple(v[0]), v[1]) for k, v in cells.items()}


def spice_name(name):
    """A node or instance name that SPICE reads as one word."""
    s = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))
    return s.strip("_") or "n"


def load_module(path, top):
    try:
        with open(path) as f:
            data = json.load(f)
    except OSError as e:
        raise NetlistError(f"cannot read netlist {path}: {e.strerror}") from e
    except json.JSONDecodeError as e:
        raise NetlistError(f"{path}: not valid JSON ({e.msg} at line {e.lineno})") from e
    if not isinstance(data, dict) or not isinstance(data.get("modules"), dict):
        raise NetlistError(f"{path}: no 'modules' in the Yosys JSON")
    if top not in data["modules"]:
        raise NetlistError(f"{path}: module {top} not found")
    mod = data["modules"][top]
    for key in ("ports", "cells"):
        if not isinstance(mod.get(key), dict):
            raise NetlistError(f"{path}: module {top} has no '{key}'")
    return mod


def convert(mod, cells, name, port_order=None, power="VDDA", ground="VSS"):
    """Return (lines, n_cells, n_devices) of the subcircuit."""
    # ---- ports ----
    node = {}  # bit id -> node name
    port_names = []
    for pname, p in mod["ports"].items():
        bits = p.get("bits")
        if not isinstance(bits, list) or not bits:
            raise NetlistError(f"port {pname}: no bits")
        for i, b in enumerate(bits):
            pn = pname if len(bits) == 1 else f"{pname}[{i}]"
            sp = spice_name(pn)
            if isinstance(b, str):
                raise NetlistError(f"port {pn} is the constant {b}: insert a tie cell in synthesis")
            if b in node:
                raise NetlistError(f"port {pn} is the same net as port {node[b]}: insert a buffer")
            node[b] = sp
            port_names.append(sp)
    if power in port_names or ground in port_names:
        raise NetlistError(f"a module port is named like a rail ({power}, {ground})")
    if port_order is not None:
        if sorted(port_order) != sorted(port_names) or len(set(port_order)) != len(port_order):
            missing = sorted(set(port_names) - set(port_order))
            extra = sorted(set(port_order) - set(port_names))
            raise NetlistError(f"--ports does not match the module: missing {missing}, unknown {extra}")
        port_names = list(port_order)

    # ---- internal nets: a public name where Yosys has one ----
    used = set(port_names) | {power, ground}
    names = sorted(mod.get("netnames", {}).items(), key=lambda kv: (kv[1].get("hide_name", 0), kv[0]))
    for nname, n in names:
        bits = n.get("bits", [])
        for i, b in enumerate(bits):
            if isinstance(b, str) or b in node:
                continue
            cand = spice_name(nname if len(bits) == 1 else f"{nname}[{i}]")
            if n.get("hide_name", 0) or cand in used:
                cand = f"n{b}"
            if cand in used:
                raise NetlistError(f"net name clash on {cand}")
            node[b] = cand
            used.add(cand)

    def net(b):
        if b == "0":
            return ground
        if b == "1":
            return power
        if isinstance(b, str):
            raise NetlistError(f"undefined bit {b!r} in the netlist")
        if b not in node:
            node[b] = f"n{b}"
        return node[b]

    # ---- cells ----
    body = []
    driven = set()
    n_dev = 0
    inst_used = set()
    for k, (cname, c) in enumerate(mod["cells"].items()):
        ctype = c.get("type", "")
        if ctype not in cells:
            raise NetlistError(f"cell {cname}: type {ctype} is not in the kit's cell SPICE")
        pins, ndev = cells[ctype]
        conn = c.get("connections", {})
        dirs = c.get("port_directions", {})
        unknown = set(conn) - set(pins)
        if unknown:
            raise NetlistError(f"cell {cname} ({ctype}): pins {sorted(unknown)} not in its .subckt")
        words = []
        for pin in pins:
            if pin in POWER_PINS:
                words.append(power)
            elif pin in GROUND_PINS:
                words.append(ground)
            elif pin in conn:
                bits = conn[pin]
                if not isinstance(bits, list) or len(bits) != 1:
                    raise NetlistError(f"cell {cname} pin {pin}: expected one bit, got {bits!r}")
                if dirs.get(pin) == "output":
                    if isinstance(bits[0], str):
                        raise NetlistError(f"cell {cname} output {pin} is a constant")
                    if bits[0] in driven:
                        raise NetlistError(f"net {net(bits[0])} has two drivers")
                    driven.add(bits[0])
                words.append(net(bits[0]))
            elif dirs.get(pin) == "output":
                words.append(f"nc_{k}_{pin}")  # an unused output gets its own node
            else:
                raise NetlistError(f"cell {cname} ({ctype}): input {pin} not connected")
        inst = "X" + (f"c{k}" if c.get("hide_name", 0) else spice_name(cname))
        if inst in inst_used:
            inst = f"Xc{k}"
        inst_used.add(inst)
        body.append(f"{inst} {' '.join(words)} {ctype}")
        n_dev += ndev
    for pname, p in mod["ports"].items():
        if p.get("direction") == "output":
            for b in p["bits"]:
                if b not in driven:
                    raise NetlistError(f"output port {node[b]} is not driven by a cell")

    lines = [f".subckt {name} {' '.join(port_names)} {power} {ground}"]
    lines.append(f"* {len(body)} cells, {n_dev} transistors")
    lines += body
    lines.append(f".ends {name}")
    return lines, len(body), n_dev


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("netlist")
    ap.add_argument("--cells", required=True, help="the kit's cell SPICE library")
    ap.add_argument("--top", required=True)
    ap.add_argument("--name", help="subcircuit name (default: the module name)")
    ap.add_argument("--ports", help="port order, space separated; must name every module port")
    ap.add_argument("--power", default="VDDA")
    ap.add_argument("--ground", default="VSS")
    ap.add_argument("-o", "--output", required=True)
    a = ap.parse_args(argv)
    try:
        cells = read_cell_pins(a.cells)
        mod = load_module(a.netlist, a.top)
        order = a.ports.split() if a.ports else None
        lines, n_cells, n_dev = convert(mod, cells, a.name or a.top, order, a.power, a.ground)
    except NetlistError as e:
        print(f"yosys2spice: error: {e}", file=sys.stderr)
        return 1
    head = [f"* {a.output}: generated by tools/yosys2spice.py from {a.netlist} (module {a.top});"
            " do not edit",
            f"* kit cells from {a.cells}: VPWR, VPB to {a.power}; VGND, VNB to {a.ground}"]
    with open(a.output, "w") as f:
        f.write("\n".join(head + lines) + "\n")
    print(f"yosys2spice: {a.output}: {n_cells} cells, {n_dev} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
