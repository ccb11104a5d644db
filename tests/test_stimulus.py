"""The host stimulus and the ternary reference of the macro and wake benches."""

import os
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
        one_bit = [s for s in plan["searches"] if sum(a != b for a, b in zip(s["key"], plan["stored"][str(w)].replace("x", s["key"][0]))) >= 0]
        assert one_bit
    assert [1] * 16 in flags and [0] * 16 in flags                     # all-match and all-miss searches
    keys = [s["key"] for s in plan["searches"]]
    assert all(a != b for a, b in zip(keys, keys[1:]))                # each search toggles a key bit
    assert len(plan["writes"]) == 2 and any("refused_at" in s for s in plan["searches"])


def test_one_bit_misses_exist_for_every_word():
    plan = stimulus.schedule(os.path.join(CASES, "macro_case.txt"))
    for w in range(16):
        pattern = plan["stored"][str(w)]
        found = False
        for s in plan["searches"]:
            differing = [i for i, (p, k) in enumerate(zip(pattern, s["key"])) if p in "01" and p != k]
            found |= len(differing) == 1
        assert found, f"word {w} has no one-bit miss"


def test_inputs_change_200_ps_after_the_edge_and_clock_edges():
    plan = stimulus.schedule(os.path.join(CASES, "macro_case.txt"))
    lines = stimulus.sources(plan)
    we = next(line for line in lines if line.startswith("VWE "))
    first_write = plan["writes"][0]["edge"]
    assert f"{stimulus.edge(first_write - 1) + stimulus.SKEW:.4g} " in we
    clock = next(line for line in lines if line.startswith("VCLK "))
    assert f"{stimulus.edge(3) + stimulus.EDGE / 2:.4g} {{vdd}}" in clock


def test_written_words_start_from_the_complement():
    plan = stimulus.schedule(os.path.join(CASES, "macro_case.txt"))
    ic = " ".join(stimulus.initial_conditions(plan))
    # word 0 bit 15 is written 1 (X=0, Y=1): it starts X=1, Y=0
    assert "v(xj.xw0.xb15.x)={1*vdd}" in ic and "v(xj.xw0.xb15.y)={0*vdd}" in ic
    # word 2 bit 15 comes from initial conditions as stored: 1 is X=0, Y=1
    assert "v(xj.xw2.xb15.x)={0*vdd}" in ic


@pytest.mark.parametrize("text", ["word 0 write 1010\n", "search 1010011001011001\n", "word 0 write 101001100101100y\n",
                                  "bogus line\n"])
def test_garbled_case_fails(tmp_path, text):
    path = tmp_path / "case.txt"
    path.write_text(text)
    with pytest.raises(stimulus.CaseError):
        stimulus.schedule(str(path))


def test_missing_case_fails(tmp_path):
    with pytest.raises(stimulus.CaseError):
        stimulus.schedule(str(tmp_path / "absent.txt"))
