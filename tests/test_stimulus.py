"""The host stimulus and the ternary reference of the macro and wake benches."""

import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import stimulus  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_ternary_reference():
    assert stimulus.matches("10x0" + "0" * 12, "1010" + "0" * 12)       # a don't care takes either key bit
    assert stimulus.matches("10x0" + "0" * 12, "1000" + "0" * 12)
    assert not stimulus.matches("1000" + "0" * 12, "1010" + "0" * 12)   # one bit off is a miss
    assert not stimulus.matches("n" + "0" * 15, "0" * 16)               # a never-match bit misses both keys
    assert not stimulus.matches("n" + "0" * 15, "1" + "0" * 15)


def test_encoding_matches_the_write_driver():
    # X = DIN XNOR MASK, Y = DIN, for each ternary value
    for char in "01xn":
        din, mask = stimulus.din_mask(char)
        assert stimulus.cell_state(char) == (int(din == mask), din)


def test_macro_case_covers_the_plan():
    plan = stimulus.schedule(os.path.join(CASES, "macro_case.txt"))
    flags = [s["expected"] for s in plan["searches"]]
    assert len(flags) == 8
    for w in range(16):
        assert any(f[w] for f in flags), f"word {w} never matches"
    assert [1] * 16 in flags and [0] * 16 in flags                     # all-match and all-miss searches
    keys = [s["key"] for s in plan["searches"]]
    assert all(a != b for a, b in zip(keys, keys[1:]))                # each search toggles a key bit
    assert any("refused_at" in s for s in plan["searches"])
    energy = plan["searches"][plan["energy_search"]]
    previous = plan["searches"][plan["energy_search"] - 1]
    assert all(a != b for a, b in zip(energy["key"], previous["key"]))  # every search-line pair switches
    assert stimulus.edge(plan["end_edge"]) <= 45e-9                    # the plan's 45 ns


def test_one_bit_misses_exist_for_every_word_through_both_stacks():
    plan = stimulus.schedule(os.path.join(CASES, "macro_case.txt"))
    for w in range(16):
        pattern = plan["stored"][str(w)]
        stacks = set()
        for s in plan["searches"]:
            differing = [(p, k) for p, k in zip(pattern, s["key"]) if p in "01" and p != k]
            if len(differing) == 1:
                stacks.add("SL" if differing[0][1] == "1" else "SLB")   # key 1 on a stored 0 conducts through SL
        assert stacks == {"SL", "SLB"}, f"word {w}: one-bit misses only through {stacks}"


def test_writes_overturn_every_cell_and_flip_each_column_both_ways():
    plan = stimulus.schedule(os.path.join(CASES, "macro_case.txt"))
    moves = {}   # (column, cell): set of (from, to)
    for write in plan["writes"]:
        data = plan["cycles"][str(write["edge"])]["DATA"]
        for i in range(16):
            before = stimulus.cell_state(write["from"][15 - i])
            after = stimulus.cell_state(data[15 - i])
            for n, cell in enumerate("XY"):
                if before[n] != after[n]:
                    moves.setdefault((i, cell), set()).add((before[n], after[n]))
    first = [w for w in plan["writes"] if w["word"] in (0, 1)][:2]
    for write in first:   # the first write of words 0 and 1 overturns every X and Y cell
        data = plan["cycles"][str(write["edge"])]["DATA"]
        assert all(a != b for c, d in zip(write["from"], data)
                   for a, b in zip(stimulus.cell_state(c), stimulus.cell_state(d)))
    for i in range(16):
        for cell in "XY":
            assert moves.get((i, cell)) == {(0, 1), (1, 0)}, f"column {i} cell {cell}: {moves.get((i, cell))}"


def test_inputs_change_200_ps_after_the_edge_and_clock_edges():
    plan = stimulus.schedule(os.path.join(CASES, "macro_case.txt"))
    lines = stimulus.sources(plan)
    we = next(line for line in lines if line.startswith("VWE "))
    first_write = plan["writes"][0]["edge"]
    assert f"{stimulus.edge(first_write - 1) + stimulus.SKEW:.4g} {{0*vdd}} {stimulus.edge(first_write - 1) + stimulus.SKEW + stimulus.EDGE:.4g} {{1*vdd}}" in we
    clock = next(line for line in lines if line.startswith("VCLK "))
    assert f"{stimulus.edge(3) - stimulus.EDGE / 2:.6g} 0 {stimulus.edge(3) + stimulus.EDGE / 2:.6g} {{vdd}}" in clock
    assert "VRST_N H_RST_N 0 {vdd}" in lines and "VPD H_PD 0 0" in lines   # awake from the start


def test_written_words_start_from_the_complement_by_pulses():
    plan = stimulus.schedule(os.path.join(CASES, "macro_case.txt"))
    lines = stimulus.start_pulses(plan["start"])
    assert not any(line.startswith(".ic") for line in lines)
    into = lambda node: any(line.split()[1:3] == ["0", node] for line in lines)
    out_of = lambda node: any(line.split()[1:3] == [node, "0"] for line in lines)
    # word 0 bit 15 is first written 1 (X=0, Y=1): it starts X=1, Y=0
    assert into("xj.xw0.xb15.x") and out_of("xj.xw0.xb15.xb") and out_of("xj.xw0.xb15.y") and into("xj.xw0.xb15.yb")
    # word 2 bit 15 is held as stored: 1 is X=0, Y=1
    assert out_of("xj.xw2.xb15.x") and into("xj.xw2.xb15.y")
    # every pulse is 20 uA and ends at 200 ps
    assert all(line.endswith("pwl(0 20u 1.8e-10 20u 2e-10 0)") for line in lines)
    assert len(lines) == 31 * 4 + 52 + 16 * 16 * 4


def test_the_sequencer_starts_awake():
    plan = stimulus.schedule(os.path.join(CASES, "macro_case.txt"))
    lines = stimulus.start_pulses(plan["start"])
    seq = open(os.path.join(os.path.dirname(__file__), "..", "build", "seq", "seq.sp")).read()
    ready = re.search(r"(?m)^(X\S+) .* READY sky130_fd_sc_hd__dfrtp_1$", seq)[1].lower()
    header = re.search(r"(?m)^(X\S+) .* hdr_on_q sky130_fd_sc_hd__dfrtp_1$", seq)[1].lower()
    busy = re.search(r"(?m)^(X\S+) .* s1_q sky130_fd_sc_hd__dfrtp_1$", seq)[1].lower()
    count = re.search(r"(?m)^(X\S+) .* jc_q_0 sky130_fd_sc_hd__dfxtp_1$", seq)[1].lower()
    # READY's and the main header's flops hold 1 (the slave node a_1108_47# high; HDR_N = NOT hdr_on_q); the
    # search's first-cycle flop holds 0 (a_1108_47# low); the wake counter's first stage (no reset) holds 0
    assert any(line.split()[1:3] == ["0", f"xj.xseq.{ready}.a_1108_47#"] for line in lines)
    assert any(line.split()[1:3] == ["0", f"xj.xseq.{header}.a_1108_47#"] for line in lines)
    assert any(line.split()[1:3] == [f"xj.xseq.{busy}.a_1108_47#", "0"] for line in lines)
    assert any(line.split()[1:3] == [f"xj.xseq.{count}.a_891_413#", "0"] for line in lines)


@pytest.mark.parametrize("text", ["write 0 1010\n", "search 1010011001011001\n", "write 0 101001100101100y\n",
                                  "bogus line\n", "hold 16 1010011001011001\n", "refuse 2 1010011001011001\n"])
def test_garbled_case_fails(tmp_path, text):
    path = tmp_path / "case.txt"
    path.write_text(text)
    with pytest.raises(stimulus.CaseError):
        stimulus.schedule(str(path))


def test_missing_case_fails(tmp_path):
    with pytest.raises(stimulus.CaseError):
        stimulus.schedule(str(tmp_path / "absent.txt"))


# --- the wake bench's schedule (bench/stimulus.py: wake_schedule, wake_sources, wake_host)

WAKE_CASE = os.path.join(CASES, "wake_case.txt")
HOST = os.path.join(os.path.dirname(__file__), "..", "bench", "host.sp")


def pwl_value(line, t, vdd=1.8):
    """The value at time t of a PWL source line whose levels are numbers, {vdd} or {k*vdd} (or 20u)."""
    points = re.search(r"pwl\(([^)]*)\)", line)[1].split()
    level = lambda text: (float(text.strip("{}").split("*")[0]) * vdd if "vdd" in text and "*" in text
                          else vdd if text == "{vdd}" else float(text.replace("u", "e-6")))
    pairs = [(float(points[i]), level(points[i + 1])) for i in range(0, len(points), 2)]
    if t <= pairs[0][0]:
        return pairs[0][1]
    for (t1, v1), (t2, v2) in zip(pairs, pairs[1:]):
        if t1 <= t <= t2:
            return v1 + (v2 - v1) * (t - t1) / (t2 - t1) if t2 > t1 else v2
    return pairs[-1][1]


def wake_lines():
    plan = stimulus.wake_schedule(WAKE_CASE)
    return plan, stimulus.wake_sources(plan)


def source(lines, name):
    return next(line for line in lines if line.split()[0] == name)


def samples(start, stop, n=200):
    return [start + (stop - start) * i / n for i in range(n + 1)]


def test_wake_clock_stops_right_after_the_accepting_edge():
    plan, lines = wake_lines()
    clock, pd = source(lines, "VCLK"), source(lines, "VPD")
    k, k0, e = plan["pd_edge"], plan["clock_from"], stimulus.edge
    rises = [n for n in range(int(plan["end_edge"]) + 1)
             if pwl_value(clock, e(n) - 0.1e-9) < 0.1 and pwl_value(clock, e(n) + 0.1e-9) > 1.7]
    assert rises == list(range(0, k + 1)) + list(range(k0, int(plan["end_edge"]) + 1))
    # PD is high at the accepting edge (the first edge) and stays high until t0
    # (PD is applied 200 ps after the edge before, as a synchronous host's inputs change)
    assert k == 0 and pwl_value(pd, e(k - 1) + 0.1e-9) == pytest.approx(0.0)
    assert pwl_value(pd, e(k - 1) + 0.3e-9) == pytest.approx(1.8) and pwl_value(pd, e(k)) == pytest.approx(1.8)
    assert all(pwl_value(pd, t) == pytest.approx(1.8) for t in samples(e(k), plan["t0"]))
    assert pwl_value(pd, e(k0)) == 0
    # CLK falls at the end of the accepting edge's high phase and stays low until t0's half period has passed
    low_from = e(k) + stimulus.PERIOD / 2 + stimulus.EDGE / 2
    assert pwl_value(clock, low_from - 0.2e-9) == pytest.approx(1.8)
    assert all(abs(pwl_value(clock, t)) < 1e-6 for t in samples(low_from + 1e-12, e(k0) - stimulus.EDGE / 2))
    # no request at the accepting edge: WE and SEARCH low there
    assert pwl_value(source(lines, "VWE"), e(k)) == 0 and pwl_value(source(lines, "VSEARCH"), e(k)) == 0


def test_wake_inputs_held_at_1_in_power_down():
    plan, lines = wake_lines()
    hold, t0 = plan["hold_from"], plan["t0"]
    assert hold == pytest.approx(stimulus.edge(plan["pd_edge"]) + stimulus.SKEW)
    held = [f"V{pin}" for pin in stimulus.REQUEST_PINS]
    for name in held:
        line = source(lines, name)
        assert all(pwl_value(line, t) == pytest.approx(1.8) for t in samples(hold + stimulus.EDGE, t0)), name
        assert pwl_value(line, hold - 0.1e-9) == 0 and pwl_value(line, t0 + stimulus.EDGE) == 0, name
    assert "VRST_N H_RST_N 0 {vdd}" in lines
    # the TRIM lines: the die's code (here 6 = 0110) before the power-down and after t0, all four at 1 between
    trim = stimulus.trim_sources(6, plan)
    for i, bit in enumerate((0, 1, 1, 0)):
        line = source(trim, f"VTRIM{i}")
        assert line.split()[1] == f"H_TRIM{i}"
        assert all(pwl_value(line, t) == pytest.approx(1.8) for t in samples(hold + stimulus.EDGE, t0)), i
        assert pwl_value(line, hold - 0.1e-9) == pytest.approx(1.8 * bit), i
        assert pwl_value(line, t0 + stimulus.EDGE) == pytest.approx(1.8 * bit), i
    # the host has no TRIM source of its own; each TRIM pin's buffer has its own source node
    host = stimulus.wake_host(open(HOST).read())
    assert not re.search(r"(?m)^VTRIM", host)
    assert all(re.search(rf"(?m)^XBT{i} H_TRIM{i} ", host) for i in range(4))
    # every host input is held at 1 but CLK (low) and IREF (off)
    assert set(stimulus.INPUT_PINS) - {"CLK"} == set(stimulus.REQUEST_PINS) | {"RST_N", "PD"} | {f"TRIM{i}" for i in range(4)}


def test_wake_iref_is_off_in_power_down():
    plan, lines = wake_lines()
    iref = source(lines, "IHOST_IREF")
    assert pwl_value(iref, plan["hold_from"] - 0.1e-9) == pytest.approx(20e-6)
    assert all(abs(pwl_value(iref, t)) < 1e-12 for t in samples(plan["hold_from"] + stimulus.EDGE, plan["t0"]))
    assert pwl_value(iref, plan["t0"] + stimulus.EDGE) == pytest.approx(20e-6)
    assert "VI_IREF HIREF IREF 0" in lines and "RIREF HIREF 0 1meg" in lines and "CIREF HIREF 0 1p" in lines


def test_wake_leak_window_and_requests():
    plan = stimulus.wake_schedule(WAKE_CASE)
    e = stimulus.edge
    # the window lies in the power-down, at least 11 ns after the accepting edge, and ends before t0
    assert e(plan["pd_edge"]) + 11e-9 <= plan["leak_from"] < plan["leak_to"] < plan["t0"]
    assert plan["leak_to"] - plan["leak_from"] == pytest.approx(5e-9)
    edges = [s["edge"] for s in plan["searches"]]
    assert edges[0] > plan["clock_from"] and all(b - a == 2 for a, b in zip(edges, edges[1:]))
    assert plan["ready_edge"] == plan["clock_from"] + stimulus.WAKE_CYCLES + 1 and plan["ready_edge"] in edges
    after = [s for s in plan["searches"] if s["edge"] >= plan["ready_edge"]]
    assert [s["key"] for s in after] == ["1010011001010001", "1010011001011001"]
    assert after[0]["expected"] == [int(w == 3) for w in range(16)] and after[1]["expected"] == [1] * 16
    assert edges[-1] + 2 == plan["end_edge"] and e(plan["end_edge"]) - e(0) < 65.01e-9
    # the plan's 65 ns, counted from the first clock edge: before it VDDA rises from 0 (bench/host.sp)
    assert plan["pins"] == stimulus.INPUT_PINS + ["IREF"] and len(plan["pins"]) == 62


def test_wake_host_taps_every_input_pin():
    host = stimulus.wake_host(open(HOST).read())
    for pin in stimulus.INPUT_PINS:
        assert len(re.findall(rf"(?m)^X\S+ H_\S+ 0 0 HVDD HVDD P_{pin} sky130_fd_sc_hd__\S+$", host)) == 1, pin
        assert re.search(rf"(?m)^VI_{pin} P_{pin} {pin} 0$", host), pin
    assert re.search(r"(?m)^XL_MATCH0 MATCH0 ", host)      # output loads untouched


def test_wake_host_without_a_pin_buffer_fails():
    text = open(HOST).read()
    with pytest.raises(stimulus.CaseError):
        stimulus.wake_host(re.sub(r"(?m)^XB_KEY7 .*\n", "", text))
    with pytest.raises(stimulus.CaseError):
        stimulus.wake_host(text + "VTRIM0 H_TRIM0 0 0\n")


def test_trim_sources_static_bits_in_both_orders():
    # 9 = 1001 and 6 = 0110: each bit high in one and low in the other
    for code, bits in ((9, (1, 0, 0, 1)), (6, (0, 1, 1, 0))):
        lines = stimulus.trim_sources(code)
        assert lines == [f"VTRIM{i} H_TRIM{i} 0 {{{b}*vdd}}" for i, b in enumerate(bits)]


@pytest.mark.parametrize("code", [-1, 16, 8.0, "8", True, None])
def test_trim_sources_garbled_code_fails(code):
    with pytest.raises(stimulus.CaseError):
        stimulus.trim_sources(code)


def test_wake_stimulus_file(tmp_path):
    out, plan = tmp_path / "wake_stim.sp", tmp_path / "wake_plan.json"
    stimulus.main(["stimulus.py", WAKE_CASE, str(out), str(plan), "wake"])
    text = out.read_text()
    assert not re.search(r"(?im)^\.ic", text)
    saved = set(" ".join(re.findall(r"(?m)^\.save (.*)$", text)).split())
    measured = set(re.findall(r"(?m)^\.meas tran \w+ \w+ ([vi]\([^)]+\))", text))
    assert len(measured) == 512 + 3 + 62 and measured <= saved
    assert len(re.findall(r"(?m)^IST", text)) == 31 * 4 + 52 + 16 * 16 * 4        # the macro bench's pulses


@pytest.mark.parametrize("text", ["search 1010011001011001\nwrite 0 1010011001011001\n",
                                  "search 1010011001011001\nsearch 1010011001011001\n", "",
                                  "search 1010011001011001\nrefuse 2 1010011001011001\n",
                                  "search 10100110010110\n", "search 101001100101100x\n"])
def test_garbled_wake_case_fails(tmp_path, text):
    path = tmp_path / "case.txt"
    body = "".join(f"hold {w} 1010011001011001\n" for w in range(16))
    path.write_text(body + "search 1010011001011001\n" + text)
    with pytest.raises(stimulus.CaseError):
        stimulus.wake_schedule(str(path))


def test_wake_case_missing_a_word_fails(tmp_path):
    path = tmp_path / "case.txt"
    path.write_text("".join(f"hold {w} 1010011001011001\n" for w in range(15)) + "search 1010011001011001\n" * 2)
    with pytest.raises(stimulus.CaseError):
        stimulus.wake_schedule(str(path))
    with pytest.raises(stimulus.CaseError):
        stimulus.wake_schedule(str(tmp_path / "absent.txt"))
