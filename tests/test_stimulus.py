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
    assert len(lines) == 13 * 4 + 52 + 16 * 16 * 4


def test_the_sequencer_starts_awake():
    plan = stimulus.schedule(os.path.join(CASES, "macro_case.txt"))
    lines = stimulus.start_pulses(plan["start"])
    seq = open(os.path.join(os.path.dirname(__file__), "..", "build", "seq", "seq.sp")).read()
    ready = re.search(r"(?m)^(X\S+) .* READY sky130_fd_sc_hd__dfrtp_1$", seq)[1].lower()
    header = re.search(r"(?m)^(X\S+) .* HDR_N sky130_fd_sc_hd__dfstp_1$", seq)[1].lower()
    # READY's flop holds 1 (its slave node a_1108_47# high); the main header's flop holds 0 (a_1032_413# low)
    assert any(line.split()[1:3] == ["0", f"xj.xseq.{ready}.a_1108_47#"] for line in lines)
    assert any(line.split()[1:3] == [f"xj.xseq.{header}.a_1032_413#", "0"] for line in lines)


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
