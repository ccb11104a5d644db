"""The wake post-processing on synthetic waveforms with known answers (the macro's: tests/test_macro_post.py)."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import macro_post  # noqa: E402
import measure  # noqa: E402
import stimulus  # noqa: E402
import wake_post  # noqa: E402

VDD = 1.8
STEP = 10e-12
PATTERN = "1010011001011001"


def plan(expected, key=PATTERN, edge_k=20, stored=None):
    stored = stored or {str(w): PATTERN for w in range(16)}
    return {"period": 2e-9, "first_edge": 1e-9, "cycles": {str(edge_k): {"SEARCH": 1, "WE": 0, "KEY": key}},
            "searches": [{"edge": edge_k, "key": key, "expected": expected}], "end_edge": edge_k + 3,
            "stored": stored, "t0": 4e-9}


def waves(p, flags, sl_at=0.5e-9, valid_at=1.0e-9, flag_at=0.8e-9, ready=True, err_edges=()):
    k = p["searches"][0]["edge"]
    edge = lambda n: p["first_edge"] + n * p["period"]
    end = edge(p["end_edge"])
    times = [i * STEP for i in range(int(end / STEP) + 1)]
    t = {"time": times, "v(ready)": [VDD if ready else 0.0] * len(times), "v(err)": [], "v(valid)": [], "v(xj.vref)": [],
         "v(xj.sae)": []}
    for i in range(16):
        t[f"v(xj.sl{i})"] = [VDD if (i == 0 and x >= edge(k) + sl_at) else 0.0 for x in times]
        t[f"v(xj.slb{i})"] = [0.0 if (i == 0 and x >= edge(k) + sl_at) else VDD for x in times]
    for x in times:
        t["v(err)"].append(VDD if any(edge(e) + 0.3e-9 <= x < edge(e + 1) + 0.3e-9 for e in err_edges) else 0.0)
        t["v(valid)"].append(VDD if x >= edge(k + 1) + valid_at else 0.0)
        t["v(xj.sae)"].append(VDD if x >= edge(k + 1) + 0.5e-9 else 0.0)
        t["v(xj.vref)"].append(0.48 + (0.012 if edge(k + 1) + 0.6e-9 <= x < edge(k + 1) + 0.65e-9 else 0.0))
    for w in range(16):
        t[f"v(match{w})"] = [VDD if flags[w] and x >= edge(k + 1) + flag_at else 0.0 for x in times]
    return t


def logged(p, wrong=()):
    found = {"e_per_0": 3e-12, "e_vdd_0": 1e-12}
    for w, pattern in p["stored"].items():
        for i in range(16):
            x, y = stimulus.cell_state(pattern[15 - i])
            if (int(w), i) in wrong:
                x = 1 - x
            found[f"sx_{w}_{i}"], found[f"sy_{w}_{i}"] = x * VDD, y * VDD
    return found


def test_wake_time_known_answer():
    expected = [1] + [0] * 15
    p = plan(expected)
    values, _ = wake_post.figures(waves(p, expected), logged(p), p, VDD)
    # VALID at edge 21 + 1.0 ns = 44 ns; t0 = 4 ns
    assert values["wake_ns"] == pytest.approx(40.0, abs=0.02) and values["errors"] == 0


def test_wake_without_a_right_search_fails_with_an_error():
    expected = [1] + [0] * 15
    p = plan(expected)
    values, _ = wake_post.figures(waves(p, [0] * 16), logged(p), p, VDD)
    assert values["errors"] >= 1 and values["wake_ns"] > 40.0
