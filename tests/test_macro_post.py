"""The macro bench's post-processing (bench/macro_post.py) on synthetic waveforms with known answers.

Each figure that picks one search among several is fed two searches with unequal values, in both orders.
"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import macro_post  # noqa: E402
import measure  # noqa: E402
import stored_bits  # noqa: E402

VDD = 1.8
STEP = 10e-12
PATTERN = "1010011001011001"
EDGES = (2, 4)          # the two searches' accepting edges


def edge(k):
    return 1e-9 + k * 2e-9


def plan(expected=([1] + [0] * 15, [0] * 16), energy_search=1, refused=None):
    searches = [{"edge": k, "key": PATTERN, "expected": list(e)} for k, e in zip(EDGES, expected)]
    if refused is not None:
        searches[0]["refused_at"] = refused
    return {"period": 2e-9, "first_edge": 1e-9, "end_edge": 6, "energy_search": energy_search,
            "cycles": {str(k): {"SEARCH": 1, "WE": 0, "KEY": PATTERN} for k in EDGES},
            "searches": searches, "stored": {str(w): PATTERN for w in range(16)}}


def waves(p, flags=None, sl_at=(0.5e-9, 0.5e-9), valid_at=(1.0e-9, 1.0e-9), kick=(0.012, 0.012), err_edges=(),
          valid=(True, True)):
    """SL0 and SLB0 toggle sl_at after each accepting edge; SAE rises 0.5 ns and VALID valid_at after the next edge
    (both fall 0.1 ns after the edge after that); the flags settle 0.8 ns after SAE's edge; VREF jumps by kick for
    50 ps, 0.6 ns after SAE's edge."""
    flags = flags or [s["expected"] for s in p["searches"]]
    times = [i * STEP for i in range(int(edge(p["end_edge"]) / STEP) + 1)]
    t = {"time": times, "v(ready)": [VDD] * len(times)}
    windows = [(edge(k + 1), edge(k + 2) + 0.1e-9) for k in EDGES]   # SAE's edge to the next accepting edge

    def level(x, at, n):
        return VDD if windows[n][0] + at <= x < windows[n][1] else 0.0

    def toggled(x):   # SL0 flips at each search's sl_at
        return sum(x >= edge(k) + a for k, a in zip(EDGES, sl_at)) % 2
    t["v(xj.sl0)"] = [VDD * toggled(x) for x in times]
    t["v(xj.slb0)"] = [VDD * (1 - toggled(x)) for x in times]
    for i in range(1, 16):
        t[f"v(xj.sl{i})"], t[f"v(xj.slb{i})"] = [0.0] * len(times), [VDD] * len(times)
    t["v(xj.sae)"] = [max(level(x, 0.5e-9, n) for n in range(2)) for x in times]
    t["v(valid)"] = [max(level(x, valid_at[n], n) if valid[n] else 0.0 for n in range(2)) for x in times]
    t["v(xj.vref)"] = [0.48 + sum(kick[n] for n in range(2) if windows[n][0] + 0.6e-9 <= x < windows[n][0] + 0.65e-9)
                       for x in times]
    t["v(err)"] = [VDD if any(edge(e) + 0.3e-9 <= x < edge(e + 1) + 0.3e-9 for e in err_edges) else 0.0 for x in times]
    for w in range(16):
        t[f"v(match{w})"] = [max(level(x, 0.8e-9, n) if flags[n][w] else 0.0 for n in range(2)) for x in times]
    return t


def logged(p, energies=(3e-12, 5e-12), wrong=()):
    found = {}
    for n, e in enumerate(energies):
        found[f"e_per_{n}"], found[f"e_vdd_{n}"] = e, 1e-12
    found.update(stored_bits.measures(p["stored"], VDD, wrong))
    return found


def test_known_answer():
    p = plan()
    values, _ = macro_post.figures(waves(p), logged(p), p, VDD)
    assert values["errors"] == 0
    # first SL edge 0.5 ns after the accepting edge, VALID 1.0 ns after the next: 2.5 ns
    assert values["search_ns"] == pytest.approx(2.5, abs=0.02)
    assert values["energy_pj"] == pytest.approx(5.0) and values["energy_total_pj"] == pytest.approx(6.0)
    assert values["vref_kick_mv"] == pytest.approx(12, abs=0.5)


@pytest.mark.parametrize("valid_at", [(1.0e-9, 1.3e-9), (1.3e-9, 1.0e-9)])
def test_search_time_is_the_worst_search_in_either_order(valid_at):
    p = plan()
    values, _ = macro_post.figures(waves(p, valid_at=valid_at), logged(p), p, VDD)
    assert values["search_ns"] == pytest.approx(2.8, abs=0.02)


@pytest.mark.parametrize("energies, chosen, want", [((3e-12, 5e-12), 1, 5.0), ((5e-12, 3e-12), 0, 5.0),
                                                   ((3e-12, 5e-12), 0, 3.0)])
def test_energy_is_that_of_the_full_switch_search(energies, chosen, want):
    p = plan(energy_search=chosen)
    values, _ = macro_post.figures(waves(p), logged(p, energies), p, VDD)
    assert values["energy_pj"] == pytest.approx(want)


@pytest.mark.parametrize("kick", [(0.012, 0.030), (0.030, 0.012)])
def test_vref_kick_is_the_largest_of_the_searches_in_either_order(kick):
    p = plan()
    values, _ = macro_post.figures(waves(p, kick=kick), logged(p), p, VDD)
    assert values["vref_kick_mv"] == pytest.approx(30, abs=0.5)


def test_wrong_flags_and_bits_are_counted():
    p = plan()
    flags = [[0, 1] + [0] * 14, [0] * 16]            # two flags of the first search wrong
    values, _ = macro_post.figures(waves(p, flags), logged(p, wrong=[(3, 7)]), p, VDD)
    assert values["errors"] == 3


def test_an_accepted_search_without_valid_is_an_error():
    p = plan(expected=([0] * 16, [0] * 16))
    values, lines = macro_post.figures(waves(p, valid=(True, False)), logged(p), p, VDD)
    assert values["errors"] == 1 and any("VALID never rose" in line for line in lines)
    assert values["search_ns"] == pytest.approx(4.0)


def test_a_flag_after_valid_is_an_error_and_sets_the_time():
    p = plan()
    values, _ = macro_post.figures(waves(p, valid_at=(0.6e-9, 0.6e-9)), logged(p), p, VDD)
    assert values["errors"] == 1                                    # search 0's MATCH0 rises 0.2 ns after VALID
    assert values["search_ns"] == pytest.approx(2.3, abs=0.02)     # to that flag edge: 2 + 0.8 - 0.5 ns


def test_err_must_follow_the_refused_request_only():
    p = plan(refused=3)
    ok, _ = macro_post.figures(waves(p, err_edges=(3,)), logged(p), p, VDD)
    missing, _ = macro_post.figures(waves(p), logged(p), p, VDD)
    spurious, _ = macro_post.figures(waves(p, err_edges=(3, 5)), logged(p), p, VDD)
    assert (ok["errors"], missing["errors"], spurious["errors"]) == (0, 1, 1)


@pytest.mark.parametrize("drop", ["sx_5_5", "e_per_1", "e_vdd_1"])
def test_a_missing_measure_fails(drop):
    p = plan()
    found = logged(p)
    del found[drop]
    with pytest.raises(measure.MeasureError):
        macro_post.figures(waves(p), found, p, VDD)


def test_a_plan_without_the_energy_search_fails():
    p = plan()
    del p["energy_search"]
    with pytest.raises(measure.MeasureError):
        macro_post.figures(waves(p), logged(p), p, VDD)


def test_a_missing_waveform_fails():
    p = plan()
    table = waves(p)
    del table["v(match7)"]
    with pytest.raises(measure.MeasureError):
        macro_post.figures(table, logged(p), p, VDD)
