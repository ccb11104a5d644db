#!/usr/bin/env python3
"""Whether two SPICE netlists of one subcircuit are the same circuit, device for device.

    python3 tools/netlist_equal.py OLD.sp NEW.sp CELL [--report FILE]

Two checks, and both must pass:

1. netgen LVS of the two netlists (the kit's sky130A setup, which compares W and L of every MOS and merges
   parallel devices): the connectivity is the same. Each side's files are read with their .include files,
   comments taken out, into one file that netgen reads; subcircuits that only one side has are flattened by
   netgen, those that both have are compared cell by cell.
2. ngspice's `listing expand` of each side, with stand-in devices of the kit's names that pass every instance
   parameter through (l w nf ad as pd ps nrd nrs sa sb sd mult): the sorted lists of flattened devices are equal.
   A device is its model, its parameters (the junction areas too, which netgen's setup does not compare) and
   its terminals, each terminal the port's name where it is a port of CELL and "~" where it is an inner node.
   Capacitors, resistors and inductors are compared the same way, with their values.

The cell's ports must be the same names in the same order. The tool also says whether the MOS devices expand
in the same order on both sides (information only, devices told apart by their signatures above): ngspice
draws each device's mismatch as it expands the netlist, so in the same order one seed gives every device the
same draw. Exit status 0: equal; 1: different; 2: the check could not run (a missing file or cell, a tool that
failed): never a pass.
"""

import argparse
import collections
import os
import re
import shutil
import subprocess
import sys
import tempfile

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
NETGEN_SETUP = os.path.join(PDK_ROOT, "sky130A/libs.tech/netgen/sky130A_setup.tcl")
CELLS = os.path.join(PDK_ROOT, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

# The kit's MOS names, and the stand-in that passes every instance parameter into a BSIM4 card (which accepts
# them all, nf included); `listing expand` then prints each device with its parameters evaluated.
DEVICES = {"sky130_fd_pr__nfet_01v8": "nmos", "sky130_fd_pr__pfet_01v8": "pmos",
           "sky130_fd_pr__special_nfet_01v8": "nmos", "sky130_fd_pr__pfet_01v8_hvt": "pmos"}
PARAMS = ("l", "w", "nf", "ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd", "mult")
STANDINS = "".join(
    f".subckt {name} d g s b l=0.15 w=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1\n"
    f"M1 d g s b sn_{name} " + " ".join(f"{p}={{{p}}}" for p in PARAMS[:-1]) + " m={mult}\n.ends\n"
    f".model sn_{name} {kind} level=54 version=4.5\n"
    for name, kind in DEVICES.items())
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "mil": 25.4e-6}


class CannotRun(Exception):
    """The check could not be made."""


def spice_lines(path, parents=()):
    """The element and dot lines of a file and of the project's files it includes: comments out, continuation
    lines joined, control blocks dropped. The kit's own model files are not read."""
    try:
        text = open(path).read()
    except OSError as error:
        raise CannotRun(f"cannot read {path}: {error}") from None
    text = re.sub(r"(?ims)^\.control\b.*?^\.endc\b[^\n]*", "", text)
    lines = []
    for line in text.split("\n"):
        line = re.sub(r"\s\$(\s.*)?$|;.*", "", line).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    out = []
    for line in lines:
        match = re.match(r"""(?i)\.inc\w*\s+['"]?([^'"\s]+)""", line)
        if match:
            name = os.path.join(os.path.dirname(os.path.abspath(path)), os.path.expandvars(match[1]))
            if re.search(r"/libs\.tech/|/sky130_fd_pr/", name):
                continue
            if os.path.abspath(name) in parents:
                raise CannotRun(f"{path} includes {name} within itself")
            out += spice_lines(name, parents + (os.path.abspath(path),))
        elif re.match(r"(?i)\.end\s*$", line):
            continue
        else:
            out.append(line)
    return out


def ports(lines, cell):
    """The port names of a subcircuit, in order."""
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            return [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
    raise CannotRun(f"no subcircuit {cell} is defined")


def number(text):
    """A SPICE number with an optional scale suffix, as a float."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise CannotRun(f"not a number: {text}")
    return float(match[1]) * SUFFIX.get(match[2] or "", 1.0)


def rounded(value):
    """A value to 9 significant digits, so that the same written size compares equal however it was printed."""
    return float(f"{value:.9g}")


def flat_devices(lines, cell, work, tag):
    """The flattened devices of CELL as ngspice expands it: a Counter of signatures, and the MOS devices'
    signatures in the order of the expansion."""
    names = ports(lines, cell)
    deck = os.path.join(work, f"{tag}_expand.sp")
    with open(deck, "w") as file:
        file.write(f"* expansion of {cell}\n{STANDINS}")
        if any("sky130_fd_sc_hd__" in line for line in lines):
            if not os.path.exists(CELLS):
                raise CannotRun(f"the kit's standard cells are missing: {CELLS}")
            file.write(f'.include "{CELLS}"\n')
        file.write("\n".join(lines) + "\n")
        file.write(f"xtop {' '.join(names)} {cell}\n.control\nlisting expand\n.endc\n.end\n")
    try:
        done = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, timeout=900, cwd=work)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CannotRun(f"ngspice did not run: {error}") from None
    errors = [line for line in done.stderr.split("\n") + done.stdout.split("\n")
              if re.search(r"(?i)\berror\b", line) and "incomplete or empty netlist" not in line]
    if errors:
        raise CannotRun(f"ngspice could not expand {cell} ({tag}): {errors[:3]}")
    listing = [line.split(" : ", 1)[1] for line in done.stdout.split("\n") if re.match(r"\s*\d+ : ", line)]
    outer = {name.lower() for name in names} | {"0"}
    found, order = collections.Counter(), []
    for line in listing:
        words = line.split()
        if not words or words[0][0] in ".*":
            continue
        kind = words[0][0].lower()
        if kind == "m":
            nodes, model = words[1:5], words[5]
            pairs = dict(re.findall(r"(\w+)=\s*(\S+)", line.split(model, 1)[1]))
            params = tuple((key, rounded(number(pairs[key if key != "mult" else "m"]))) for key in PARAMS)
            model = model[3:] if model.startswith("sn_") else model
        elif kind in "crl":
            nodes, model = words[1:3], kind
            params = (("value", rounded(number(words[3]))),)
        else:
            raise CannotRun(f"an element this check cannot read: {line[:120]}")
        terminals = tuple(node if node in outer else "~" for node in (n.lower() for n in nodes))
        found[(model, terminals, params)] += 1
        if kind == "m":
            order.append((model, terminals, params))
    if not found:
        raise CannotRun(f"ngspice expanded no device of {cell} ({tag})")
    return found, order


def netgen(old_lines, new_lines, cell, work, report):
    """netgen LVS of the two sides: (equal, the verdict's lines)."""
    if not shutil.which("netgen"):
        raise CannotRun("netgen is not on PATH")
    if not os.path.exists(NETGEN_SETUP):
        raise CannotRun(f"netgen's setup is missing: {NETGEN_SETUP}")
    files = []
    for tag, lines in (("old", old_lines), ("new", new_lines)):
        path = os.path.join(work, f"{tag}.spice")
        with open(path, "w") as file:
            file.write("* " + tag + "\n" + "\n".join(lines) + "\n.end\n")
        files.append(path)
    try:
        done = subprocess.run(["netgen", "-batch", "lvs", f"{files[0]} {cell}", f"{files[1]} {cell}", NETGEN_SETUP, report],
                              capture_output=True, text=True, timeout=1800, cwd=work)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CannotRun(f"netgen did not run: {error}") from None
    log = done.stdout + done.stderr
    final = log.rsplit("Final result:", 1)
    if len(final) != 2:
        raise CannotRun(f"netgen gave no final result: {log[-400:]}")
    verdict = [line.strip() for line in final[1].split("\n")
               if line.strip() not in ("", ".", "LVS Done.") and not line.startswith("Logging")][:4]
    text = " ".join(verdict).lower()
    equal = text.startswith("circuits match uniquely") and "property error" not in text and "fail" not in text \
        and "do not match" not in text
    return equal, verdict


def compare(old, new, cell, report=None):
    """(equal, lines to print)."""
    out = []
    old_lines, new_lines = spice_lines(old), spice_lines(new)
    old_ports, new_ports = ports(old_lines, cell), ports(new_lines, cell)
    equal = True
    if [p.lower() for p in old_ports] != [p.lower() for p in new_ports]:
        equal = False
        out.append(f"ports differ: {' '.join(old_ports)} | {' '.join(new_ports)}")
    with tempfile.TemporaryDirectory() as work:
        (a, a_order), (b, b_order) = flat_devices(old_lines, cell, work, "old"), flat_devices(new_lines, cell, work, "new")
        if a == b:
            out.append(f"devices: {sum(a.values())} on each side, the same models, sizes, junction areas and ports")
        else:
            equal = False
            out.append(f"devices differ: {sum(a.values())} old, {sum(b.values())} new")
            for sign, diff in (("-", a - b), ("+", b - a)):
                for (model, terminals, params), count in list(diff.items())[:6]:
                    sizes = " ".join(f"{k}={v:g}" for k, v in params if v)
                    out.append(f"  {sign}{count} {model} {' '.join(terminals)} {sizes}")
        # Information, not a condition of equality: ngspice draws each device's mismatch as it expands the
        # netlist, so where the MOS devices come in the same order, one seed gives each the same draw.
        first = next((n for n, (x, y) in enumerate(zip(a_order, b_order)) if x != y), None)
        if first is None and len(a_order) == len(b_order):
            out.append("device order: the same (one seed gives every device the same mismatch draw)")
        else:
            out.append(f"device order: differs from MOS device {first if first is not None else min(len(a_order), len(b_order))}"
                       " on (the same seed draws other mismatch)")
        ok, verdict = netgen(old_lines, new_lines, cell, work, report or os.path.join(work, "lvs.txt"))
        out.append("netgen: " + " ".join(verdict))
        equal = equal and ok
    return equal, out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("old")
    parser.add_argument("new")
    parser.add_argument("cell")
    parser.add_argument("--report", help="keep netgen's comparison report in this file")
    args = parser.parse_args(argv)
    report = os.path.abspath(args.report) if args.report else None
    try:
        equal, lines = compare(args.old, args.new, args.cell, report)
    except CannotRun as error:
        print(f"{args.cell}: CANNOT RUN: {error}")
        return 2
    for line in lines:
        print(f"{args.cell}: {line}")
    print(f"{args.cell}: {'EQUAL' if equal else 'DIFFERENT'}")
    return 0 if equal else 1


if __name__ == "__main__":
    sys.exit(main())
