"""No node of any transistor bench is a parameter in braces, as ngspice reads the bench.

signoff's header defines `.param vdd`, and ngspice substitutes a parameter of the same name for a node on long
instance lines (from about the 99th node on): a net called VDD then becomes the undriven node `{vdd}`. Each
bench's netlist is expanded here as ngspice reads it (`listing expand`), with `.param vdd` defined as signoff
defines it and small stand-in device models in place of the kit's (so the expansion takes seconds), and every
node of every expanded element is checked.
"""

import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import margin  # noqa: E402

CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

# Stand-ins for the kit's devices: the same names and instance parameters, a level-1 model inside.
STANDINS = "\n".join(
    f".subckt {name} d g s b l=0.15 w=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1\n"
    f"M1 d g s b standin_{kind} l={{l*1e-6}} w={{w*1e-6}}\n.ends"
    for name, kind in (("sky130_fd_pr__nfet_01v8", "n"), ("sky130_fd_pr__special_nfet_01v8", "n"),
                       ("sky130_fd_pr__pfet_01v8", "p"), ("sky130_fd_pr__pfet_01v8_hvt", "p")))
STANDINS += "\n.model standin_n nmos level=1\n.model standin_p pmos level=1\n"

# Nodes of each element letter, in an expanded listing (a subcircuit call has gone; M lines are the stand-ins').
NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "d": 2, "m": 4, "e": 4, "g": 4, "s": 4, "w": 2, "f": 2, "h": 2}


def expanded_listing(deck_text, folder, work):
    """ngspice's `listing expand` of a deck (its analyses and control block taken out, relative includes made
    absolute against the deck's own folder), read with signoff's `.param vdd` and the stand-in devices."""
    body = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", deck_text)
    body = re.sub(r"(?im)^\.(tran|op|dc|ac|noise|end)\b.*$", "", body)
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    body = re.sub(r"""(?im)^(\.include\s+)["']?([^"'\s]+)["']?""",
                  lambda m: f'{m[1]}"{os.path.normpath(os.path.join(folder, m[2].replace("$PDK_ROOT", kit)))}"', body)
    with open(os.path.join(work, "standins.sp"), "w") as file:
        file.write(STANDINS)
    deck = os.path.join(work, "expand.sp")
    with open(deck, "w") as file:
        file.write(f"* brace test\n.param vdd=1.8\n.include \"{os.path.join(work, 'standins.sp')}\"\n"
                   f".include \"{CELLS}\"\n{body}\n.control\nlisting expand\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, timeout=300, cwd=work)
    # with its analyses taken out, ngspice ends on "no simulations run"; any other error line fails
    other = [line for line in done.stderr.split("\n") if re.search(r"(?i)\berror\b", line)
             and "incomplete or empty netlist" not in line]
    if other:
        raise AssertionError(f"ngspice could not expand the deck: {other[:3]}")
    lines = [line for line in done.stdout.split("\n") if re.match(r"\s*\d+ : ", line)]
    if not lines:
        raise AssertionError(f"ngspice printed no expanded listing: {done.stdout[-600:]}")
    return [line.split(" : ", 1)[1] for line in lines]


def braced_nodes(listing):
    """The element lines of an expanded listing with a node written in braces, and how many elements were read."""
    bad, read = [], 0
    for line in listing:
        words = line.split()
        if not words or words[0][0] in ".*+":
            continue
        count = NODES.get(words[0][0].lower())
        if count is None:
            raise AssertionError(f"an element the test cannot read: {line[:120]}")
        read += 1
        if any("{" in node for node in words[1:1 + count]):
            bad.append(line.strip()[:160])
    return bad, read


def bench_decks():
    decks = [os.path.join(ROOT, "bench", name) for name in ("macro.sp", "wake.sp")]
    decks += sorted(os.path.join(ROOT, "bench", "blocks", name) for name in os.listdir(os.path.join(ROOT, "bench", "blocks"))
                    if name.endswith(".sp"))
    return decks


@pytest.mark.parametrize("path", bench_decks(), ids=os.path.basename)
def test_no_node_in_braces(path, tmp_path):
    listing = expanded_listing(open(path).read(), os.path.dirname(path), str(tmp_path))
    bad, read = braced_nodes(listing)
    # at least as many elements as the deck writes at its top level, and more than 20 for a deck that includes a
    # netlist (the expansion adds the subcircuits' devices); a deck of its own devices only may be smaller
    text = open(path).read()
    written = len(re.findall(r"(?m)^[XxMmRrCcLlVvIiBbEeGgFfHh]\S*\s", re.sub(r"(?ims)^\.(subckt|control)\b.*?^\.(ends|endc)\b", "", text)))
    least = 21 if re.search(r"(?im)^\s*\.include\b", text) else 1
    assert read >= max(written, least), f"only {read} elements expanded, the deck writes {written}"
    assert not bad, f"{len(bad)} element(s) with a node in braces, first: {bad[:3]}"


# the schematics of the cells that signoff gives the margin bench (its netlist, $SIGNOFF_NETLIST)
MARGIN_CELLS = ["build/seq/seq.sp", "netlist/ctl_drv.sp", "netlist/sl_drv.sp", "netlist/ml_bias.sp", "netlist/header.sp",
                "netlist/word_rep.sp", "netlist/word.sp"]


def test_no_node_in_braces_margin_fixture(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text("".join(f'.include "{os.path.join(ROOT, path)}"\n' for path in MARGIN_CELLS))
    text = margin.deck(str(tmp_path / "none.sp"), str(netlist), margin.scan_plan())
    text = re.sub(r"(?im)^\.include\s+\S*none\.sp\S*$", "", text)
    bad, read = braced_nodes(expanded_listing(text, str(tmp_path), str(tmp_path)))
    assert read > 20, f"only {read} elements expanded"
    assert not bad, f"{len(bad)} element(s) with a node in braces, first: {bad[:3]}"


# ---- the check itself, on a deck with a known answer

LONG = " ".join(f"n{i}" for i in range(1, 110))
KNOWN = f"""* a 110-port call whose last ports are a net named like signoff's parameter
.subckt big {' '.join(f'a{i}' for i in range(1, 111))} pw
R1 a1 pw 1k
R2 a110 pw 1k
.ends
X1 {LONG} {{net}} {{net}} big
V1 {{net}} 0 1
"""


@pytest.mark.parametrize("net, braced", [("VDD", 2), ("VDDA", 0)])
def test_the_check_finds_a_substituted_node(tmp_path, net, braced):
    text = KNOWN.replace("{net}", net)
    bad, read = braced_nodes(expanded_listing(text, str(tmp_path), str(tmp_path)))
    assert read == 3 and len(bad) == braced


def test_an_unknown_element_fails():
    with pytest.raises(AssertionError):
        braced_nodes(["1 : q1 c b e npn"])
