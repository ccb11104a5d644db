"""Host stimulus of the macro and wake benches, from a case file in tests/cases.

A synchronous host: every input changes 200 ps after the sampling (rising) CLK edge, with 80 ps edges,
through kit buffer cells (the deck instantiates them; this module writes their PWL sources). It also writes
the initial conditions of the words that are not written, and the reference answer (the match flags that a
ternary CAM must give), which the post-processing compares against.

Run as `python3 bench/stimulus.py CASE OUT.sp OUT.json`; the deck includes OUT.sp.
"""

import json
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import states  # noqa: E402

PERIOD = 2e-9          # 500 MHz bench clock
FIRST_EDGE = 1e-9      # the first rising CLK edge
SKEW = 200e-12         # inputs change this long after a sampling edge
EDGE = 80e-12          # input and clock rise and fall times
WAKE_CYCLES = 14       # the sequencer's fixed wake count (rtl/jerit_seq.sv, parameter WAKE)
WAIT_CYCLES = 3        # cycles the host waits beyond the wake count before its first request
BITS = 16
WORDS = 16


class CaseError(ValueError):
    """The case file cannot be read."""


def edge(k):
    return FIRST_EDGE + k * PERIOD


def parse_pattern(text, what):
    if len(text) != BITS or any(c not in "01xn" for c in text):
        raise CaseError(f"{what}: a pattern is {BITS} characters of 0, 1, x, n, bit 15 first: {text!r}")
    return text


def cell_state(char):
    """(X, Y) of one stored ternary bit: 0 is X=1 Y=0, 1 is X=0 Y=1, x is X=Y=0, n is X=Y=1."""
    return {"0": (1, 0), "1": (0, 1), "x": (0, 0), "n": (1, 1)}[char]


def din_mask(char):
    """The write port's DIN and MASK bits for one stored ternary bit (X = DIN XNOR MASK, Y = DIN)."""
    return {"0": (0, 0), "1": (1, 0), "x": (0, 1), "n": (1, 1)}[char]


def matches(pattern, key):
    """A NOR TCAM word matches when no compare stack conducts: for each bit, the key's SL side meets X and
    its SLB side meets Y, so bit b conducts when (key=1 and X=1) or (key=0 and Y=1)."""
    for p, k in zip(pattern, key):
        x, y = cell_state(p)
        if (k == "1" and x) or (k == "0" and y):
            return False
    return True


def read_case(path):
    words, searches, refused = {}, [], []
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise CaseError(f"cannot read {path}: {error}") from None
    for number, line in enumerate(lines, 1):
        words_of_line = line.split("#")[0].split()
        if not words_of_line:
            continue
        what = f"{path}:{number}"
        kind = words_of_line[0]
        if kind == "word" and len(words_of_line) == 4 and words_of_line[2] in ("write", "ic"):
            index = int(words_of_line[1])
            if not 0 <= index < WORDS or index in words:
                raise CaseError(f"{what}: word {index} is out of range or given twice")
            words[index] = (words_of_line[2], parse_pattern(words_of_line[3], what))
        elif kind == "search" and len(words_of_line) == 2:
            key = parse_pattern(words_of_line[1], what)
            if set(key) - set("01"):
                raise CaseError(f"{what}: a key has only 0 and 1")
            searches.append(key)
        elif kind == "refuse" and len(words_of_line) == 3:
            refused.append((len(searches), int(words_of_line[1]), parse_pattern(words_of_line[2], what)))
        else:
            raise CaseError(f"{what}: cannot read {line.strip()!r}")
    if sorted(words) != list(range(WORDS)):
        raise CaseError(f"{path}: every word 0 to {WORDS - 1} needs a line")
    if not searches:
        raise CaseError(f"{path}: no search")
    return words, searches, refused


IDLE_EDGES = 1          # the macro bench: edges before the first request, while the pulses' states settle


def read_program(path):
    """The macro bench's case: {word: pattern} held from the start, and the requests in order, each
    ("write", word, pattern), ("search", key) or ("refuse", word, pattern) (a write in the previous search's
    second cycle, which must be refused)."""
    held, program = {}, []
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise CaseError(f"cannot read {path}: {error}") from None
    for number, line in enumerate(lines, 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        what = f"{path}:{number}"
        if words[0] in ("hold", "write", "refuse") and len(words) == 3:
            index = int(words[1]) if words[1].isdigit() else -1
            if not 0 <= index < WORDS:
                raise CaseError(f"{what}: word {words[1]!r} is out of range")
            pattern = parse_pattern(words[2], what)
            if words[0] == "hold":
                if index in held:
                    raise CaseError(f"{what}: word {index} is held twice")
                held[index] = pattern
            elif words[0] == "refuse" and (not program or program[-1][0] != "search"):
                raise CaseError(f"{what}: a refused request follows a search")
            else:
                program.append((words[0], index, pattern))
        elif words[0] == "search" and len(words) == 2:
            key = parse_pattern(words[1], what)
            if set(key) - set("01"):
                raise CaseError(f"{what}: a key has only 0 and 1")
            program.append(("search", key))
        else:
            raise CaseError(f"{what}: cannot read {line.strip()!r}")
    written = {op[1] for op in program if op[0] == "write"}
    if held.keys() & written or sorted(held.keys() | written) != list(range(WORDS)):
        raise CaseError(f"{path}: every word 0 to {WORDS - 1} is either held or written, not both")
    if not any(op[0] == "search" for op in program):
        raise CaseError(f"{path}: no search")
    return held, program


def complement(pattern):
    """The ternary complement: every X and Y cell the other way (0 and 1 swap, as do x and n)."""
    return "".join({"0": "1", "1": "0", "x": "n", "n": "x"}[c] for c in pattern)


def schedule(path):
    """The macro bench's requests cycle by cycle, the reference answers and the starting states, as a dictionary
    (also written as JSON). The macro starts awake; a write takes one cycle and a search two."""
    held, program = read_program(path)
    stored = dict(held)
    start = dict(held)
    for op in program:
        if op[0] == "write" and op[1] not in start:
            start[op[1]] = complement(op[2])      # a written word starts from the complement of its first data
    cycles, searches, writes, k = {}, [], [], IDLE_EDGES
    for op in program:
        if op[0] == "write":
            cycles[k] = {"WE": 1, "SEARCH": 0, "ADDR": op[1], "DATA": op[2]}
            writes.append({"edge": k, "word": op[1], "from": stored.get(op[1], start[op[1]])})
            stored[op[1]] = op[2]
            k += 1
        elif op[0] == "search":
            previous = searches[-1]["key"] if searches else None
            cycles[k] = {"WE": 0, "SEARCH": 1, "KEY": op[1]}
            searches.append({"edge": k, "time": edge(k), "key": op[1],
                             "full_switch": previous is not None and all(a != b for a, b in zip(op[1], previous)),
                             "expected": [int(matches(stored[w], op[1])) for w in range(WORDS)]})
            k += 2
        else:  # refused: requested in the second cycle of the search just scheduled
            cycles[k - 1] = {"WE": 1, "SEARCH": 0, "ADDR": op[1], "DATA": op[2]}
            searches[-1]["refused_at"] = k - 1
    full = [n for n, search in enumerate(searches) if search["full_switch"]]
    if not full:
        raise CaseError(f"{path}: no search switches every search-line pair (the energy figure's search)")
    return {"period": PERIOD, "first_edge": FIRST_EDGE, "cycles": {str(c): v for c, v in cycles.items()},
            "searches": searches, "writes": writes, "end_edge": k, "energy_search": full[0],
            "start": {str(w): start[w] for w in range(WORDS)}, "stored": {str(w): stored[w] for w in range(WORDS)}}


WAKE_T0_EDGE = 2     # the wake bench: CLK is held low before this edge's half period, then runs
WAKE_REQUESTS = 12   # search requests (every two cycles) the wake bench makes from t0; the first ones are refused


def wake_schedule(path):
    """The wake bench: all words from initial conditions; from t0 the host requests a search every two cycles,
    the first key repeated until the last two requests, which use the case's other keys."""
    words, searches, _ = read_case(path)
    if any(mode != "ic" for mode, _ in words.values()) or len(searches) < 2:
        raise CaseError(f"{path}: the wake case starts every word from initial conditions and has two or more keys")
    keys = [searches[0]] * (WAKE_REQUESTS - len(searches) + 1) + searches[1:]
    t0 = edge(WAKE_T0_EDGE) - PERIOD / 2
    cycles, found = {}, []
    for n, key in enumerate(keys):
        k = WAKE_T0_EDGE + 2 * n
        cycles[k] = {"WE": 0, "SEARCH": 1, "KEY": key}
        found.append({"edge": k, "key": key, "expected": [int(matches(words[w][1], key)) for w in range(WORDS)]})
    end = WAKE_T0_EDGE + 2 * len(keys) + 1
    return {"period": PERIOD, "first_edge": FIRST_EDGE, "t0": t0, "clock_from": WAKE_T0_EDGE, "cycles": {str(c): v for c, v in cycles.items()},
            "searches": found, "writes": [], "end_edge": end, "stored": {str(w): words[w][1] for w in range(WORDS)},
            "ic": {str(w): words[w][1] for w in range(WORDS)}, "written": {}}


LEAK_STOP = 30e-9   # the leakage bench's run


def leak_schedule(path):
    """The leakage bench: the wake case's data, reset's power-down, no clock and no request."""
    plan = wake_schedule(path)
    plan.update({"cycles": {}, "searches": [], "clock_from": None, "t0": LEAK_STOP, "end_edge": None})
    return plan


def _pwl(name, node, levels, vdd="vdd"):
    """A PWL source from (time, level 0/1) changes; the level starts at levels[0][1]."""
    points = [f"0 {{{levels[0][1]}*{vdd}}}"]
    last = levels[0][1]
    for time, level in levels[1:]:
        if level != last:
            points += [f"{time:.4g} {{{last}*{vdd}}}", f"{time + EDGE:.4g} {{{level}*{vdd}}}"]
            last = level
    return f"V{name} {node} 0 pwl({' '.join(points)})"


def sources(plan):
    """PWL lines for every host input of the macro (the deck buffers each one).

    The value sampled at edge k is applied from 200 ps after edge k-1 until 200 ps after edge k. WE and
    SEARCH return to 0 after their cycle; ADDR, DIN, MASK and KEY hold until the next request sets them.
    """
    names = ["WE", "SEARCH"] + [f"ADDR{i}" for i in range(4)] + [f"DIN{i}" for i in range(BITS)] \
        + [f"MASK{i}" for i in range(BITS)] + [f"KEY{i}" for i in range(BITS)]
    held = dict.fromkeys(names, 0)
    levels = {name: [] for name in names}
    last = int(plan["end_edge"])
    for k in range(plan.get("clock_from", 0), last + 1):
        request = plan["cycles"].get(str(k), {})
        held["WE"], held["SEARCH"] = request.get("WE", 0), request.get("SEARCH", 0)
        if "ADDR" in request:
            for i in range(4):
                held[f"ADDR{i}"] = (request["ADDR"] >> i) & 1
            for i in range(BITS):
                held[f"DIN{i}"], held[f"MASK{i}"] = din_mask(request["DATA"][BITS - 1 - i])
        if "KEY" in request:
            for i in range(BITS):
                held[f"KEY{i}"] = int(request["KEY"][BITS - 1 - i])
        for name in names:
            levels[name].append((edge(k - 1) + SKEW, held[name]))
    lines = [_pwl(name, f"H_{name}", [(0.0, 0)] + levels[name]) for name in names]
    if "t0" in plan:  # the wake bench: reset at the start, powered down with CLK stopped until t0
        lines.append(_pwl("RST_N", "H_RST_N", [(0.0, 0), (0.3e-9, 1)]))
        lines.append(_pwl("PD", "H_PD", [(0.0, 1), (plan["t0"], 0)]))
    else:  # the macro bench starts awake: reset released and PD low throughout
        lines += ["VRST_N H_RST_N 0 {vdd}", "VPD H_PD 0 0"]
    lines.append(clock_source(plan.get("clock_from", 0), last))
    return lines


def clock_source(first, last):
    """The host clock's PWL source: high from each edge first..last for half a period, 80 ps edges."""
    points = ["0 0"]
    for k in range(first, last + 1):
        t = edge(k)
        points += [f"{t - EDGE / 2:.6g} 0", f"{t + EDGE / 2:.6g} {{vdd}}",
                   f"{t + PERIOD / 2 - EDGE / 2:.6g} {{vdd}}", f"{t + PERIOD / 2 + EDGE / 2:.6g} 0"]
    return f"VCLK H_CLK 0 pwl({' '.join(points)})"


def initial_conditions(plan, instance="xj"):
    """.ic of the storage nodes: ic words hold their pattern; written words start from its complement."""
    values = []
    for group, invert in (("ic", False), ("written", True)):
        for w, pattern in plan[group].items():
            for i in range(BITS):
                x, y = cell_state(pattern[BITS - 1 - i])
                if invert:
                    x, y = 1 - x, 1 - y
                cell = f"{instance}.xw{w}.xb{i}"
                values += [f"v({cell}.x)={{{x}*vdd}}", f"v({cell}.xb)={{{1 - x}*vdd}}",
                           f"v({cell}.y)={{{y}*vdd}}", f"v({cell}.yb)={{{1 - y}*vdd}}"]
    return [".ic " + " ".join(values[i:i + 8]) for i in range(0, len(values), 8)]


# The sequencer's flip-flops in the awake, idle state (READY high, both header sections on, nothing in flight),
# by the net that each drives; every other flop of rtl/jerit_seq.sv idles at 0.
AWAKE = {"hdr_wk_n": 0, "hdr_n": 0, "ready": 1}
SEQ_FLOPS = {"hdr_wk_n", "hdr_n", "ready", "pd_pend_q", "cnt_q_0", "cnt_q_1", "cnt_q_2", "cnt_q_3", "s1_q", "sae",
             "wren", "err", "s2n_q"}


def start_pulses(start, instance="xj"):
    """The current pulses that start the macro awake: the sequencer idle and awake, every input register at 0,
    and each word holding its starting pattern ({word: pattern})."""
    tree = states.subcircuits(states.netlist_files())
    lines = []
    flops = states.instances(tree, "jerit", instance, [cell for cell in states.LEAVES if cell.startswith("sky130")])
    found = {nodes[-1] for _, _, nodes in flops}
    if found != SEQ_FLOPS:
        raise CaseError(f"the sequencer's flip-flops drive {sorted(found)}, not the known {sorted(SEQ_FLOPS)}")
    for n, (path, cell, nodes) in enumerate(flops):
        lines += states.latch_pulses(path, cell, AWAKE.get(nodes[-1], 0), f"f{n}")
    for n, (path, cell, _) in enumerate(states.instances(tree, "jerit", instance, ["reg_bit"])):
        lines += states.latch_pulses(path, cell, 0, f"r{n}")
    cells = states.instances(tree, "jerit", instance, ["tcam_cell"])
    if len(cells) != WORDS * BITS:
        raise CaseError(f"the macro has {len(cells)} tcam_cells, not {WORDS * BITS}")
    for path, _, _ in cells:
        word, bit = map(int, re.fullmatch(rf"{instance}\.xw(\d+)\.xb(\d+)", path).groups())
        x, y = cell_state(start[str(word)][BITS - 1 - bit])
        lines += states.cell_pulses(path, x, y, f"w{word}_{bit}")
    return lines


def static_sources():
    """The host inputs of a power-down with CLK stopped: reset released, PD high, everything else low."""
    names = ["CLK", "WE", "SEARCH"] + [f"ADDR{i}" for i in range(4)] + [f"DIN{i}" for i in range(BITS)] \
        + [f"MASK{i}" for i in range(BITS)] + [f"KEY{i}" for i in range(BITS)]
    lines = [f"V{name} H_{name} 0 0" for name in names]
    lines.append(_pwl("RST_N", "H_RST_N", [(0.0, 0), (0.3e-9, 1)]))
    lines.append("VPD H_PD 0 {vdd}")
    return lines


def stored_measures(plan, instance="xj", at=None):
    """One measure a storage node at the end of the run, the X and Y cells of every word, and the .save of those
    nodes (a measure reads only a saved vector)."""
    end = at if at is not None else edge(int(plan["end_edge"])) - 0.1e-9
    lines, nodes = [], []
    for w in range(WORDS):
        for i in range(BITS):
            for node in ("x", "y"):
                nodes.append(f"v({instance}.xw{w}.xb{i}.{node})")
                lines.append(f".meas tran s{node}_{w}_{i} find {nodes[-1]} at={end:.4g}")
    return [".save " + " ".join(nodes[i:i + 16]) for i in range(0, len(nodes), 16)] + lines


def energy_measures(plan):
    """The energy drawn from VDDPER and from VDD over each search's two cycles."""
    lines = []
    for n, search in enumerate(plan["searches"]):
        start, stop = edge(search["edge"]), edge(search["edge"] + 2)
        lines.append(f".meas tran e_per_{n} integ v(PPER) from={start:.4g} to={stop:.4g}")
        lines.append(f".meas tran e_vdd_{n} integ v(PVDDA) from={start:.4g} to={stop:.4g}")
    return lines


def main(argv):
    if len(argv) not in (4, 5) or len(argv) == 5 and argv[4] not in ("macro", "wake", "leak"):
        raise SystemExit("usage: stimulus.py CASE OUT.sp OUT.json [macro|wake|leak]")
    mode = argv[4] if len(argv) == 5 else "macro"
    plan = {"macro": schedule, "wake": wake_schedule, "leak": leak_schedule}[mode](argv[1])
    if mode == "leak":
        text = [f"* Generated by bench/stimulus.py from {argv[1]}: static host inputs, initial conditions, measures.",
                *static_sources(), *initial_conditions(plan), *stored_measures(plan, at=LEAK_STOP - 1e-9)]
        open(argv[2], "w").write("\n".join(text) + "\n")
        json.dump(plan, open(argv[3], "w"), indent=1)
        return
    stop = edge(int(plan["end_edge"]))
    if "t0" in plan:
        text = [f"* Generated by bench/stimulus.py from {argv[1]}: host sources, initial conditions, measures.",
                f".param tstop={stop:.4g}", *sources(plan), *initial_conditions(plan), *stored_measures(plan),
                f".param t0={plan['t0']:.4g}"]
    else:
        text = [f"* Generated by bench/stimulus.py from {argv[1]}: host sources, the starting states' current pulses,",
                "* measures.", f".param tstop={stop:.4g}", *sources(plan), *start_pulses(plan["start"]),
                *stored_measures(plan), *energy_measures(plan)]
    open(argv[2], "w").write("\n".join(text) + "\n")
    json.dump(plan, open(argv[3], "w"), indent=1)


if __name__ == "__main__":
    main(sys.argv)
