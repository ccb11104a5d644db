"""Host stimulus of the macro and wake benches, from a case file in tests/cases.

A synchronous host: every input changes 200 ps after the sampling (rising) CLK edge, with 80 ps edges,
through kit buffer cells (the deck instantiates them; this module writes their PWL sources). It also writes
the initial conditions of the words that are not written, and the reference answer (the match flags that a
ternary CAM must give), which the post-processing compares against.

Run as `python3 bench/stimulus.py CASE OUT.sp OUT.json`; the deck includes OUT.sp.
"""

import json
import sys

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


def schedule(path):
    """The host's requests cycle by cycle and the reference answers, as a dictionary (also written as JSON)."""
    words, searches, refused = read_case(path)
    first = 1 + WAKE_CYCLES + WAIT_CYCLES
    cycles = {}  # edge index: {input: value}
    k = first
    writes = []
    for index in range(WORDS):
        mode, pattern = words[index]
        if mode == "write":
            cycles[k] = {"WE": 1, "SEARCH": 0, "ADDR": index, "DATA": pattern}
            writes.append({"edge": k, "word": index})
            k += 1
    found = []
    for number, key in enumerate(searches):
        cycles[k] = {"WE": 0, "SEARCH": 1, "KEY": key}
        found.append({"edge": k, "time": edge(k), "key": key,
                      "expected": [int(matches(words[w][1], key)) for w in range(WORDS)]})
        for after, word, pattern in refused:
            if after == number + 1:
                cycles[k + 1] = {"WE": 1, "SEARCH": 0, "ADDR": word, "DATA": pattern}
                found[-1]["refused_at"] = k + 1
        k += 2
    return {"period": PERIOD, "first_edge": FIRST_EDGE, "cycles": {str(c): v for c, v in cycles.items()},
            "searches": found, "writes": writes, "end_edge": k + 1,
            "stored": {str(w): words[w][1] for w in range(WORDS)},
            "ic": {str(w): words[w][1] for w in range(WORDS) if words[w][0] == "ic"},
            "written": {str(w): words[w][1] for w in range(WORDS) if words[w][0] == "write"}}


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


def sources(plan, reset_cycles=1):
    """PWL lines for every host input of the macro (the deck buffers each one).

    The value sampled at edge k is applied from 200 ps after edge k-1 until 200 ps after edge k. WE and
    SEARCH return to 0 after their cycle; ADDR, DIN, MASK and KEY hold until the next request sets them.
    """
    names = ["WE", "SEARCH"] + [f"ADDR{i}" for i in range(4)] + [f"DIN{i}" for i in range(BITS)] \
        + [f"MASK{i}" for i in range(BITS)] + [f"KEY{i}" for i in range(BITS)]
    held = dict.fromkeys(names, 0)
    levels = {name: [] for name in names}
    last = int(plan["end_edge"])
    for k in range(plan.get("clock_from", 1), last + 1):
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
    else:
        lines.append(_pwl("RST_N", "H_RST_N", [(0.0, 0), (edge(reset_cycles - 1) + SKEW, 1)]))
        lines.append(_pwl("PD", "H_PD", [(0.0, 1), (edge(reset_cycles - 1) + SKEW, 0)]))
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


def static_sources():
    """The host inputs of a power-down with CLK stopped: reset released, PD high, everything else low."""
    names = ["CLK", "WE", "SEARCH"] + [f"ADDR{i}" for i in range(4)] + [f"DIN{i}" for i in range(BITS)] \
        + [f"MASK{i}" for i in range(BITS)] + [f"KEY{i}" for i in range(BITS)]
    lines = [f"V{name} H_{name} 0 0" for name in names]
    lines.append(_pwl("RST_N", "H_RST_N", [(0.0, 0), (0.3e-9, 1)]))
    lines.append("VPD H_PD 0 {vdd}")
    return lines


def stored_measures(plan, instance="xj", at=None):
    """One measure a storage node at the end of the run: the X and Y cells of every word."""
    end = at if at is not None else edge(int(plan["end_edge"])) - 0.1e-9
    lines = []
    for w in range(WORDS):
        for i in range(BITS):
            for node in ("x", "y"):
                lines.append(f".meas tran s{node}_{w}_{i} find v({instance}.xw{w}.xb{i}.{node}) at={end:.4g}")
    return lines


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
    text = [f"* Generated by bench/stimulus.py from {argv[1]}: host sources, initial conditions, measures.",
            f".param tstop={stop:.4g}", *sources(plan), *initial_conditions(plan), *stored_measures(plan)]
    if "t0" in plan:
        text.append(f".param t0={plan['t0']:.4g}")
    else:
        text += energy_measures(plan)
    open(argv[2], "w").write("\n".join(text) + "\n")
    json.dump(plan, open(argv[3], "w"), indent=1)


if __name__ == "__main__":
    main(sys.argv)
