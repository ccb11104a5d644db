"""The macro and wake post-processing on synthetic waveforms with known answers."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import measure  # noqa: E402
import stored_bits  # noqa: E402
import wake_post  # noqa: E402

VDD = 1.8
STEP = 10e-12
PATTERN = "1010011001011001"


def logged(p, wrong=()):
    found = {"e_per_0": 3e-12, "e_vdd_0": 1e-12}
    found.update(stored_bits.measures(p["stored"], VDD, wrong))
    return found


# --- the wake bench (bench/wake_post.py)

T0 = 20e-9


def wake_plan(edges=(11, 13, 15, 17)):
    """Requests every two cycles; the expected flags differ between searches (word 0 alone, then word 1 alone)."""
    searches = [{"edge": k, "key": PATTERN, "expected": [int(w == n % 2) for w in range(16)]}
                for n, k in enumerate(edges)]
    return {"period": 2e-9, "first_edge": 1e-9, "t0": T0, "searches": searches, "end_edge": edges[-1] + 2,
            "stored": {str(w): PATTERN for w in range(16)}, "pins": ["CLK", "KEY0", "IREF"]}


def wake_waves(p, ready_from, err_edges=(), valid=None, flags=None):
    """READY high from ready_from; ERR high for the cycle after each edge in err_edges; for each search edge k in
    valid, VALID high from edge k+1 plus valid[k] (None: never) to 0.3 ns after edge k+2; flags[k] (default: the
    expected ones) high from 0.8 ns after edge k+1 to 0.3 ns after edge k+2."""
    edge = lambda n: p["first_edge"] + n * p["period"]
    end = edge(p["end_edge"])
    times = [i * STEP for i in range(int(round(end / STEP)) + 1)]
    valid = valid or {}
    flags = flags or {}
    windows = lambda k, start: (edge(k + 1) + start, edge(k + 2) + 0.3e-9)
    t = {"time": times, "v(ready)": [VDD if x >= ready_from else 0.0 for x in times],
         "v(err)": [VDD if any(edge(e) + 0.3e-9 <= x < edge(e + 1) + 0.3e-9 for e in err_edges) else 0.0 for x in times]}
    spans = [windows(k, d) for k, d in valid.items() if d is not None]
    t["v(valid)"] = [VDD if any(a <= x < b for a, b in spans) else 0.0 for x in times]
    for w in range(16):
        spans = [windows(s["edge"], 0.8e-9) for s in p["searches"] if flags.get(s["edge"], s["expected"])[w]]
        t[f"v(match{w})"] = [VDD if any(a <= x < b for a, b in spans) else 0.0 for x in times]
    return t


def wake_logged(p, wrong=(), i_vper=3e-6, i_vdda=-2e-6, pins=None, v_vddp=3e-3):
    found = logged(p, wrong)
    pins = pins if pins is not None else {"CLK": 0.4e-6, "KEY0": 0.2e-6, "IREF": -0.1e-6}
    found.update({"i_vper": i_vper, "i_vdda": i_vdda, "v_vddp": v_vddp})
    found.update({f"i_pin_{pin.lower()}": value for pin, value in pins.items()})
    return found


def edge_at(k):
    return 1e-9 + k * 2e-9


def test_wake_known_answer():
    # requests at 11 and 13 before READY (refused), 15 and 17 accepted and right
    p = wake_plan()
    values, _ = wake_post.figures(wake_waves(p, edge_at(14) + 0.4e-9, err_edges=(11, 13), valid={15: 1.0e-9, 17: 1.0e-9}),
                                  wake_logged(p), p, VDD)
    # VALID of the search at edge 15: edge 16 (33 ns) + 1.0 ns = 34 ns; t0 = 20 ns
    assert values["wake_ns"] == pytest.approx(14.0, abs=0.02)
    assert values["errors"] == 0
    # 3 uA into VDDPER, 2 uA out of the VDDA source, 0.5 uA into the pins (0.4 + 0.2 - 0.1)
    assert values["leak_ua"] == pytest.approx(5.5) and values["inpin_ua"] == pytest.approx(0.5)
    assert values["vddp_mv"] == pytest.approx(3.0)


@pytest.mark.parametrize("delays, wake", [((1.2e-9, 0.6e-9), 14.2), ((0.6e-9, 1.2e-9), 13.6)])
def test_wake_is_the_first_right_valid_in_time_either_order(delays, wake):
    p = wake_plan()
    waves = wake_waves(p, edge_at(14) + 0.4e-9, err_edges=(11, 13), valid={15: delays[0], 17: delays[1]})
    values, _ = wake_post.figures(waves, wake_logged(p), p, VDD)
    assert values["wake_ns"] == pytest.approx(wake, abs=0.02) and values["errors"] == 0


@pytest.mark.parametrize("wrong_edge, wake", [(15, 18.0), (17, 14.0)])
def test_wrong_flags_of_an_accepted_search_count_either_order(wrong_edge, wake):
    p = wake_plan()
    bad = {s["edge"]: [1 - f if w < 2 else f for w, f in enumerate(s["expected"])] for s in p["searches"]}
    waves = wake_waves(p, edge_at(14) + 0.4e-9, err_edges=(11, 13), valid={15: 1.0e-9, 17: 1.0e-9},
                       flags={wrong_edge: bad[wrong_edge]})
    values, _ = wake_post.figures(waves, wake_logged(p), p, VDD)
    assert values["errors"] == 2                      # two wrong flags, before or after the first right search
    assert values["wake_ns"] == pytest.approx(wake, abs=0.02)


def test_an_accepted_search_without_valid_is_an_error():
    p = wake_plan()
    waves = wake_waves(p, edge_at(14) + 0.4e-9, err_edges=(11, 13), valid={15: None, 17: 1.0e-9})
    values, lines = wake_post.figures(waves, wake_logged(p), p, VDD)
    assert values["errors"] == 1 and any("no VALID" in line for line in lines)
    assert values["wake_ns"] == pytest.approx(18.0, abs=0.02)     # edge 18 (37 ns) + 1.0 ns, from t0


def test_acceptance_reads_err():
    # READY low at edge 13 but ERR stays low: a request before READY that was not refused
    p = wake_plan()
    waves = wake_waves(p, edge_at(14) + 0.4e-9, err_edges=(11,), valid={15: 1.0e-9, 17: 1.0e-9})
    values, _ = wake_post.figures(waves, wake_logged(p), p, VDD)
    assert values["errors"] == 1 and values["wake_ns"] == pytest.approx(14.0, abs=0.02)


def test_acceptance_reads_ready():
    # READY high from before edge 13 but the request at 13 is refused (ERR): an error, and no search there
    p = wake_plan()
    waves = wake_waves(p, edge_at(12) + 0.4e-9, err_edges=(11, 13), valid={15: 1.0e-9, 17: 1.0e-9})
    values, lines = wake_post.figures(waves, wake_logged(p), p, VDD)
    assert values["errors"] == 1 and any("refused with READY high" in line for line in lines)


def test_no_right_search_gives_no_wake_figure():
    p = wake_plan()
    waves = wake_waves(p, edge_at(14) + 0.4e-9, err_edges=(11, 13), valid={15: 1.0e-9, 17: 1.0e-9},
                       flags={15: [0] * 16, 17: [0] * 16})
    values, _ = wake_post.figures(waves, wake_logged(p), p, VDD)
    assert "wake_ns" not in values
    assert values["errors"] == 2 + 1                  # one wrong flag in each search, and no wake


def test_never_ready_gives_no_wake_figure_and_an_error():
    p = wake_plan()
    waves = wake_waves(p, 1.0, err_edges=(11, 13, 15, 17))
    values, _ = wake_post.figures(waves, wake_logged(p), p, VDD)
    assert "wake_ns" not in values and values["errors"] == 1


def test_wake_counts_wrong_stored_bits():
    p = wake_plan()
    waves = wake_waves(p, edge_at(14) + 0.4e-9, err_edges=(11, 13), valid={15: 1.0e-9, 17: 1.0e-9})
    values, _ = wake_post.figures(waves, wake_logged(p, wrong=[(4, 9), (15, 0)]), p, VDD)
    assert values["errors"] == 2


@pytest.mark.parametrize("i_vper, i_vdda, pins, leak, inpin", [
    (3e-6, -2e-6, {"CLK": 0.0, "KEY0": 0.0, "IREF": 0.0}, 5.0, 0.0),
    (1e-6, -4e-6, {"CLK": 0.0, "KEY0": 0.0, "IREF": 0.0}, 5.0, 0.0),
    (1e-6, -1e-6, {"CLK": 3e-6, "KEY0": 0.0, "IREF": 0.0}, 5.0, 3.0),
    (1e-6, -1e-6, {"CLK": 0.0, "KEY0": 0.0, "IREF": 3e-6}, 5.0, 3.0)])
def test_leakage_adds_both_supplies_and_every_pin(i_vper, i_vdda, pins, leak, inpin):
    p = wake_plan()
    values = wake_post.leakage(wake_logged(p, i_vper=i_vper, i_vdda=i_vdda, pins=pins), p)
    assert values["leak_ua"] == pytest.approx(leak) and values["inpin_ua"] == pytest.approx(inpin)


@pytest.mark.parametrize("missing", ["i_vdda", "i_vper", "v_vddp", "i_pin_iref", "i_pin_key0"])
def test_missing_leakage_measure_fails(missing):
    p = wake_plan()
    found = wake_logged(p)
    del found[missing]
    with pytest.raises(measure.MeasureError):
        wake_post.leakage(found, p)


@pytest.mark.parametrize("column", ["v(err)", "v(ready)", "v(valid)", "v(match7)"])
def test_missing_wake_column_fails(column):
    p = wake_plan()
    waves = wake_waves(p, edge_at(14) + 0.4e-9, err_edges=(11, 13), valid={15: 1.0e-9, 17: 1.0e-9})
    del waves[column]
    with pytest.raises(measure.MeasureError):
        wake_post.figures(waves, wake_logged(p), p, VDD)


def test_short_wake_waveform_fails():
    p = wake_plan()
    waves = wake_waves(p, edge_at(14) + 0.4e-9, err_edges=(11, 13), valid={15: 1.0e-9, 17: 1.0e-9})
    cut = len(waves["time"]) // 2
    waves = {name: values[:cut] for name, values in waves.items()}
    with pytest.raises(measure.MeasureError):
        wake_post.figures(waves, wake_logged(p), p, VDD)


def test_garbled_wake_files_fail(tmp_path):
    (tmp_path / "wake.dat").write_text("time v(valid)\n0 0\n1e-9 x\n2e-9 1.8\n")
    (tmp_path / "run.log").write_text("i_vdda = -1e-6\n.meas tran i_vper avg i(vper) from=1e-9 to=2e-9 failed!\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "wake.dat"))
    with pytest.raises(measure.MeasureError):
        measure.read_measures(str(tmp_path / "run.log"))
