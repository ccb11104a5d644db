"""Host stimulus of the macro and wake benches, from a case file in tests/cases.

A synchronous host: every input changes 200 ps after the sampling (rising) CLK edge, with 80 ps edges,
through kit buffer cells (the deck instantiates them; this module writes their PWL sources). It also writes
the 20 uA current pulses that set the starting states (never .ic), and the reference answer (the match flags
that a ternary CAM must give), which the post-processing compares against. For the wake bench it also writes
the host itself (bench/host.sp with a 0 V source on every input pin) and the leakage window's measures.

Run as `python3 bench/stimulus.py CASE OUT.sp OUT.json [macro|wake]`; the deck includes OUT.sp.
"""

import json
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import states  # noqa: E402

PERIOD = 2e-9          # 500 MHz bench clock
FIRST_EDGE = 3.6e-9    # the first rising CLK edge, once VDDA has risen from 0 (bench/host.sp) and rung down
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


# The wake bench. The macro starts awake (as the macro bench does) with PD already high, so the first edge
# (edge WAKE_PD_EDGE) accepts it; CLK stops low after that edge's high phase; IREF goes off and every other host
# input goes to 1, 200 ps after the edge, as a synchronous host's inputs change; the periphery powers down with no
# further edge. The supply and input-pin currents are averaged over LEAK_WINDOW ending LEAK_GAP before t0. At t0
# (half a period before edge WAKE_T0_EDGE) the host restores CLK and IREF and lowers PD; it requests a search every
# two cycles, in the phase that puts a request on the first edge at which READY is high (WAKE_CYCLES + 1 edges
# after the first edge that sees PD low), and makes WAKE_AFTER requests from that edge on; the requests before it
# are refused.
WAKE_PD_EDGE = 0       # PD high from the start: the first edge accepts it
WAKE_T0_EDGE = 13      # t0 = 26 ns: the leakage window (20.5 to 25.5 ns) starts once VDDP has discharged (about
                       # 19 ns at tt: the main header's gate rises in about 12 ns, and the clamp follows it)
WAKE_AFTER = 2         # searches from the first edge with READY high: the case's keys, in order
LEAK_WINDOW = 5e-9
LEAK_GAP = 0.5e-9
IREF_ON = "20u"        # the host's reference current while the macro is awake
REQUEST_PINS = ["WE", "SEARCH"] + [f"ADDR{i}" for i in range(4)] + [f"DIN{i}" for i in range(BITS)] \
    + [f"MASK{i}" for i in range(BITS)] + [f"KEY{i}" for i in range(BITS)]
INPUT_PINS = ["CLK", "RST_N", "PD"] + REQUEST_PINS + [f"TRIM{i}" for i in range(4)]


def wake_schedule(path):
    """The wake bench's plan: every word held from the start (set by pulses), the power-down edge, t0, the
    leakage window and the search requests with their reference flags. The case holds the 16 words and lists
    WAKE_AFTER keys: the first is requested from t0 until the first edge with READY high, then the others."""
    held, program = read_program(path)
    if any(op[0] != "search" for op in program):
        raise CaseError(f"{path}: the wake case holds every word and lists only searches")
    keys = [op[1] for op in program]
    if len(keys) != WAKE_AFTER:
        raise CaseError(f"{path}: the wake case lists {WAKE_AFTER} keys, not {len(keys)}")
    t0 = edge(WAKE_T0_EDGE) - PERIOD / 2
    ready_edge = WAKE_T0_EDGE + WAKE_CYCLES + 1        # the first edge at which READY is high
    first = WAKE_T0_EDGE + 2 - (ready_edge - WAKE_T0_EDGE) % 2
    cycles, found = {}, []
    for k in range(first, ready_edge + 2 * WAKE_AFTER, 2):
        key = keys[max(0, (k - ready_edge) // 2)]
        cycles[k] = {"WE": 0, "SEARCH": 1, "KEY": key}
        found.append({"edge": k, "key": key, "expected": [int(matches(held[w], key)) for w in range(WORDS)]})
    hold = edge(WAKE_PD_EDGE) + SKEW
    return {"period": PERIOD, "first_edge": FIRST_EDGE, "pd_edge": WAKE_PD_EDGE, "hold_from": hold,
            "t0": t0, "clock_from": WAKE_T0_EDGE, "leak_from": t0 - LEAK_GAP - LEAK_WINDOW, "leak_to": t0 - LEAK_GAP,
            "ready_edge": ready_edge, "cycles": {str(c): v for c, v in cycles.items()}, "searches": found,
            "writes": [], "end_edge": found[-1]["edge"] + 2, "pins": INPUT_PINS + ["IREF"],
            "start": {str(w): held[w] for w in range(WORDS)}, "stored": {str(w): held[w] for w in range(WORDS)}}


def wake_sources(plan):
    """Sources of every host input of the wake bench. Awake and idle (every request input at 0, RST_N high) up
    to the power-down; PD high from 200 ps after the edge before its accepting edge (from the start when that is
    the first edge); from 200 ps after the accepting edge every request input at 1 and IREF off, until t0 (the
    TRIM lines, held at 1 there too, come with the die's code from trim_sources); CLK low from the accepting
    edge's falling edge to t0.
    From t0 the requests of the plan, each applied from 200 ps after the edge before its own, as in the macro
    bench."""
    hold, t0, k0 = plan["hold_from"], plan["t0"], plan["clock_from"]
    if not edge(plan["pd_edge"]) < hold < t0 < edge(k0):
        raise CaseError("the wake plan's power-down, t0 and restart are out of order")
    levels = {name: [(0.0, 0), (hold, 1), (t0, 0)] for name in REQUEST_PINS}
    held = dict.fromkeys(REQUEST_PINS, 0)
    for k in range(k0 + 1, int(plan["end_edge"]) + 1):
        request = plan["cycles"].get(str(k), {})
        held["WE"], held["SEARCH"] = request.get("WE", 0), request.get("SEARCH", 0)
        if "KEY" in request:
            for i in range(BITS):
                held[f"KEY{i}"] = int(request["KEY"][BITS - 1 - i])
        for name in REQUEST_PINS:
            levels[name].append((edge(k - 1) + SKEW, held[name]))
    lines = [_pwl(name, f"H_{name}", levels[name]) for name in REQUEST_PINS]
    lines.append("VRST_N H_RST_N 0 {vdd}")
    requested = edge(plan["pd_edge"] - 1) + SKEW         # PD is applied 200 ps after the edge before its own
    lines.append(_pwl("PD", "H_PD", ([(0.0, 1)] if requested <= 0 else [(0.0, 0), (requested, 1)]) + [(t0, 0)]))
    lines.append(clock_source(0, int(plan["end_edge"]), skip=range(plan["pd_edge"] + 1, k0)))
    # IREF: the host sinks 20 uA from the pin, through its 1 Mohm and 1 pF, off from the power-down to t0
    lines += [f"IHOST_IREF HIREF 0 pwl(0 {IREF_ON} {hold:.4g} {IREF_ON} {hold + EDGE:.4g} 0 {t0:.4g} 0 "
              f"{t0 + EDGE:.4g} {IREF_ON})", "RIREF HIREF 0 1meg", "CIREF HIREF 0 1p", "VI_IREF HIREF IREF 0"]
    return lines


def trim_sources(code, plan=None):
    """The host's TRIM sources (H_TRIM0..3) for the die's frozen code (0 to 15): static for the macro bench; for
    the wake bench (plan given), held at 1 from the power-down's hold time to t0 like every host input."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 15:
        raise CaseError(f"a trim code is 0 to 15, not {code!r}")
    lines = []
    for i in range(4):
        bit = (code >> i) & 1
        if plan is None:
            lines.append(f"VTRIM{i} H_TRIM{i} 0 {{{bit}*vdd}}")
        else:
            lines.append(_pwl(f"TRIM{i}", f"H_TRIM{i}", [(0.0, bit), (plan["hold_from"], 1), (plan["t0"], bit)]))
    return lines


HOST_BUFFER = re.compile(r"(?m)^(X\S+) (H_\S+) 0 0 HVDD HVDD (\S+) (sky130_fd_sc_hd__\S+)$")


def wake_host(text):
    """The host of bench/host.sp with a 0 V source between each input buffer and its pin (VI_<pin>, current into
    the macro), so that the bench reads every input pin's current. Fails unless every input pin has exactly one
    buffer, or if the host has a TRIM source of its own (they come with the die's code from trim_sources)."""
    found = {}

    def tap(match):
        pin = match[3]
        if pin not in INPUT_PINS:
            return match[0]
        found[pin] = found.get(pin, 0) + 1
        return f"{match[1]} {match[2]} 0 0 HVDD HVDD P_{pin} {match[4]}\nVI_{pin} P_{pin} {pin} 0"

    out = HOST_BUFFER.sub(tap, text)
    if sorted(found) != sorted(INPUT_PINS) or any(n != 1 for n in found.values()):
        raise CaseError(f"bench/host.sp: the input buffers drive {sorted(found)}, not each of {sorted(INPUT_PINS)} once")
    if re.search(r"(?m)^VTRIM", out):
        raise CaseError("bench/host.sp: a TRIM source of its own; the die's code comes from trim_sources")
    return out


def leak_measures(plan):
    """Means over the leakage window: both supplies' currents, every input pin's current and VDDP."""
    window = f"from={plan['leak_from']:.4g} to={plan['leak_to']:.4g}"
    lines = [f".meas tran i_vdda avg i(VSUP) {window}", f".meas tran i_vper avg i(VPER) {window}",
             f".meas tran v_vddp avg v(xj.VDDP) {window}"]
    lines += [f".meas tran i_pin_{pin} avg i(VI_{pin}) {window}" for pin in plan["pins"]]
    return lines


def measured_saves(measures):
    """.save lines for every vector that the measures read: a deck whose .control saves a short list otherwise
    logs each such measure as failed before it reads it."""
    vectors = list(dict.fromkeys(re.findall(r"\b[vi]\([^)]+\)", "\n".join(measures))))
    return [".save " + " ".join(vectors[i:i + 8]) for i in range(0, len(vectors), 8)]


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
    for k in range(0, last + 1):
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
    lines += ["VRST_N H_RST_N 0 {vdd}", "VPD H_PD 0 0"]   # awake from the start: reset released, PD low
    lines.append(clock_source(0, last))
    return lines


def clock_source(first, last, skip=()):
    """The host clock's PWL source: high from each edge first..last (but those in skip) for half a period, 80 ps
    edges."""
    points = ["0 0"]
    for k in range(first, last + 1):
        if k in skip:
            continue
        t = edge(k)
        points += [f"{t - EDGE / 2:.6g} 0", f"{t + EDGE / 2:.6g} {{vdd}}",
                   f"{t + PERIOD / 2 - EDGE / 2:.6g} {{vdd}}", f"{t + PERIOD / 2 + EDGE / 2:.6g} 0"]
    return f"VCLK H_CLK 0 pwl({' '.join(points)})"


# The sequencer's flip-flops in the awake, idle state (READY high, both header sections on, nothing in flight),
# by the net that each drives; every other flop of rtl/jerit_seq.sv idles at 0.
AWAKE = {"on_q": 1, "hdr_on_q": 1, "ready": 1, "ok_q": 1, "rst_m_q": 1, "rst_n_q": 1, "ok_k_q": 1, "ok_w_q": 1,
         "on_c_q": 1, "on_e_q": 1, "rdy_x_q": 1}
SEQ_FLOPS = {"s1_q", "race_q", "sae_q", "wren", "we_q", "se_q", "jc_q_0", "jc_q_1", "jc_q_2", "jc_q_3", "jc_q_4",
             "jc_q_5", "jc_q_6", "rst_m_q", "rst_n_q", "on_q", "hdr_on_q", "ok_q", "pd_pend_q", "ready", "soft_q",
             "u_next_wake", "pre_q", "sae", "acc_q", "ok_k_q", "ok_w_q", "on_c_q", "on_e_q", "pd_pend_o_q", "rdy_x_q"}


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
    if len(argv) not in (4, 5) or len(argv) == 5 and argv[4] not in ("macro", "wake"):
        raise SystemExit("usage: stimulus.py CASE OUT.sp OUT.json [macro|wake]")
    mode = argv[4] if len(argv) == 5 else "macro"
    plan = {"macro": schedule, "wake": wake_schedule}[mode](argv[1])
    stop = edge(int(plan["end_edge"]))
    if mode == "wake":
        host = os.path.join(os.path.dirname(os.path.abspath(__file__)), "host.sp")
        try:
            host_text = open(host).read()
        except OSError as error:
            raise CaseError(f"cannot read {host}: {error}") from None
        measures = [*stored_measures(plan), *leak_measures(plan)]
        text = [f"* Generated by bench/stimulus.py from {argv[1]} and bench/host.sp: the host with a 0 V source on",
                "* every input pin, its sources, the starting states' current pulses, measures.",
                f".param tstop={stop:.4g}",
                wake_host(host_text).rstrip("\n"), *wake_sources(plan), *start_pulses(plan["start"]),
                *measured_saves(measures), *measures]
    else:
        text = [f"* Generated by bench/stimulus.py from {argv[1]}: host sources, the starting states' current pulses,",
                "* measures.", f".param tstop={stop:.4g}", *sources(plan), *start_pulses(plan["start"]),
                *stored_measures(plan), *energy_measures(plan)]
    open(argv[2], "w").write("\n".join(text) + "\n")
    json.dump(plan, open(argv[3], "w"), indent=1)


if __name__ == "__main__":
    main(sys.argv)
