"""The margin bench's host schedule and measurements on synthetic waveforms with known answers, and the ngspice
session driver."""

import os
import re
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "trim"))
import margin  # noqa: E402
import measure  # noqa: E402
import ngsession  # noqa: E402
import trim  # noqa: E402

VDD = 1.8
STEP = 5e-12
PERIOD = margin.PERIOD
COLUMNS = ["v(valid)", "v(rep_match)", "v(xf.sae)", "v(xf.mlpre)", "v(xf.ml)", "v(xf.xw.xsa.a)", "v(xf.xw.xsa.b)",
           "v(xf.vref)"]


def level_at(points, t):
    """A PWL source's value at t."""
    return measure.value_at([p[0] for p in points], [p[1] for p in points], t)


def waves(plan, spec, step=STEP):
    """A waveform table over a plan. spec[slot name] sets: race (MLPRE falls this long after the accepting edge),
    sae and pre (SAE and MLPRE rise this long after the second edge), ml(t since the race's start), decision (of
    word 0's latch, 0.3 ns after SAE; None: both nodes half-way), valid (VALID rises this long after the second
    edge; None: never), rep (REP_MATCH with the latch). SAE, VALID and the latch hold until 0.3 ns after the
    reading edge."""
    end = plan.end() + PERIOD
    times = [i * step for i in range(int(end / step) + 1)]
    cols = {name: [0.0] * len(times) for name in COLUMNS}
    cols["v(xf.mlpre)"] = [VDD] * len(times)
    cols["v(xf.vref)"] = [0.48] * len(times)
    for slot in plan.slots:
        s = spec.get(slot.name)
        if s is None:
            continue
        a, b, r = plan.edges[slot.edge], plan.edges[slot.edge + 1], plan.read_time(slot)
        race, sae, pre, hold = a + s.get("race", 0.6e-9), b + s["sae"], b + s["pre"], r + 0.3e-9
        valid = None if s.get("valid", 1.0e-9) is None else b + s.get("valid", 1.0e-9)
        for i, t in enumerate(times):
            if race <= t < pre:
                cols["v(xf.mlpre)"][i] = 0.0
                cols["v(xf.ml)"][i] = s["ml"](t - race)
            if sae <= t < hold:
                cols["v(xf.sae)"][i] = VDD
                if t >= sae + 0.3e-9:
                    d = s.get("decision", 1)
                    cols["v(xf.xw.xsa.a)"][i] = VDD / 2 if d is None else VDD * (1 - d)
                    cols["v(xf.xw.xsa.b)"][i] = VDD / 2 if d is None else VDD * d
                    cols["v(rep_match)"][i] = VDD * s.get("rep", 0)
            if valid is not None and valid <= t < hold:
                cols["v(valid)"][i] = VDD
    cols["time"] = times
    return cols


def ramp(slope, top=1.5):
    return lambda x: min(top, slope * x)


# ---- the host's schedule

def test_scan_plan_changes_trim_after_each_reading_edge():
    plan = margin.scan_plan(gap=1)
    src = margin.sources(plan, VDD)
    for code in (1, 5, 15):
        slot = plan.slot(f"scan{code}")
        assert plan.edges[slot.edge] == pytest.approx(margin.FIRST_EDGE + 3 * code * PERIOD)
        previous = plan.read_time(plan.slot(f"scan{code - 1}"))
        assert previous == pytest.approx(plan.edges[slot.edge] - PERIOD)
        for b in range(4):
            old, new = (code - 1) >> b & 1, code >> b & 1
            assert level_at(src[f"VTRIM{b}"], previous + margin.SKEW - 1e-12) == pytest.approx(old * VDD)
            assert level_at(src[f"VTRIM{b}"], previous + margin.SKEW + margin.EDGE) == pytest.approx(new * VDD)


def test_scan_plan_gap_adds_idle_cycles_at_the_new_code():
    plan = margin.scan_plan(gap=3)
    assert plan.edges[plan.slot("scan1").edge] - plan.edges[plan.slot("scan0").edge] == pytest.approx(5 * PERIOD)
    src = margin.sources(plan, VDD)
    read = plan.read_time(plan.slot("scan0"))
    assert level_at(src["VTRIM0"], read + margin.SKEW + margin.EDGE) == pytest.approx(VDD)        # code 1 from there


def test_scan_plan_back_to_back_steps_trim_inside_the_next_search():
    # gap 0: the next search is accepted at the reading edge, and TRIM steps 200 ps after that edge
    plan = margin.scan_plan(gap=0)
    src = margin.sources(plan, VDD)
    code = lambda t: sum(round(level_at(src[f"VTRIM{b}"], t) / VDD) << b for b in range(4))
    for n in (1, 6, 15):
        slot, before = plan.slot(f"scan{n}"), plan.slot(f"scan{n - 1}")
        assert plan.edges[slot.edge] == pytest.approx(plan.read_time(before))
        assert plan.edges[slot.edge] == pytest.approx(margin.FIRST_EDGE + 2 * n * PERIOD)
        assert code(plan.read_time(before) + margin.SKEW - 1e-12) == n - 1
        assert code(plan.read_time(before) + margin.SKEW + margin.EDGE) == n
        assert level_at(src["VSEARCH"], plan.edges[slot.edge] - 1e-12) == pytest.approx(VDD)
    assert plan.end() > plan.read_time(plan.slot("scan15"))


@pytest.mark.parametrize("gap", [-1, 1.5, True, "1"])
def test_scan_plan_garbled_gap_fails(gap):
    with pytest.raises(ValueError):
        margin.scan_plan(gap=gap)


def test_measure_plan_keys_codes_and_order():
    plan = margin.measure_plan(5, [0.3e-9, -0.2e-9])
    slots = {slot.name: slot for slot in plan.slots}
    assert [s.name for s in plan.slots] == ["P", "S1", "S0", "B0", "B1", "U1", "U0"]
    assert (slots["P"].code, slots["S0"].code, slots["S1"].code, slots["B1"].code) == (margin.SLOW, 5, 5, 5)
    assert (slots["U0"].code, slots["U1"].code) == (margin.MID, margin.MID)
    assert slots["S0"].key == slots["U0"].key == margin.KEY_MATCH and slots["S1"].key == slots["U1"].key == margin.KEY_MISS
    # each margin slot follows a search of the other key
    order = plan.slots
    for name in ("S0", "S1", "U0", "U1"):
        i = order.index(slots[name])
        assert order[i - 1].key != order[i].key
    # a probe's first cycle is shortened by its shift, the second is a whole period
    b0, b1 = slots["B0"].edge, slots["B1"].edge
    assert plan.edges[b0 + 1] - plan.edges[b0] == pytest.approx(PERIOD - 0.3e-9)
    assert plan.edges[b0 + 2] - plan.edges[b0 + 1] == pytest.approx(PERIOD)
    assert plan.edges[b1 + 1] - plan.edges[b1] == pytest.approx(PERIOD + 0.2e-9)


def test_trim_changes_only_after_a_search_has_been_read():
    plan = margin.measure_plan(5, [0.0])
    src = margin.sources(plan, VDD)
    code = lambda t: sum(round(level_at(src[f"VTRIM{b}"], t) / VDD) << b for b in range(4))
    for name, want in (("P", margin.SLOW), ("S1", 5), ("S0", 5), ("B0", 5), ("U1", margin.MID), ("U0", margin.MID)):
        slot = plan.slot(name)
        # from 200 ps after the edge before the accepting edge to the reading edge, the code is the slot's
        assert code(plan.edges[slot.edge - 1] + margin.SKEW + margin.EDGE if slot.edge else 0.5e-9) == want
        assert code(plan.read_time(slot) + margin.SKEW - 1e-12) == want


def test_key_holds_for_the_cycle_after_its_search():
    plan = margin.measure_plan(5, [])
    key0 = margin.sources(plan, VDD)["VKEY0"]
    s1, s0 = plan.slot("S1"), plan.slot("S0")
    # KEY_MISS bit 0 is 1, KEY_MATCH bit 0 is 0: KEY0 must stay 1 through S1's second cycle
    assert level_at(key0, plan.edges[s1.edge] + margin.SKEW + margin.EDGE) == pytest.approx(VDD)
    assert level_at(key0, plan.edges[s0.edge - 1] + margin.SKEW - 1e-12) == pytest.approx(VDD)
    assert level_at(key0, plan.edges[s0.edge - 1] + margin.SKEW + margin.EDGE) == pytest.approx(0.0)


def test_idle_cycles_hold_the_last_searchs_key():
    cycles = [margin.Cycle(PERIOD, 1, "A", 0), margin.Cycle(PERIOD, 0, "B", 0), margin.Cycle(PERIOD, 0, "C", 0),
              margin.Cycle(PERIOD, 1, "D", 0), margin.Cycle(PERIOD, 0, "E", 0)]
    assert [c.key for c in margin._with_keys(cycles, "Z")] == ["A", "A", "A", "D", "D"]
    assert [c.key for c in margin._with_keys([margin.Cycle(PERIOD, 0, "B", 0)], "Z")] == ["Z"]


def test_host_starts_in_the_stored_state_and_changes_at_start():
    plan = margin.measure_plan(5, [])
    plan.slots[0].key = plan.cycles[0].key = margin.KEY_MISS                 # a first search that sets bit 0
    src = margin.sources(plan, VDD)
    assert level_at(src["VSEARCH"], 0.0) == 0.0 and level_at(src["VKEY0"], 0.0) == 0.0      # register at 0
    assert level_at(src["VSEARCH"], margin.START - 1e-12) == 0.0                            # until the pulses end
    assert level_at(src["VKEY0"], margin.START - 1e-12) == 0.0
    assert level_at(src["VSEARCH"], margin.START + margin.EDGE) == pytest.approx(VDD)
    assert level_at(src["VKEY0"], margin.START + margin.EDGE) == pytest.approx(VDD)         # KEY_MISS bit 0 is 1


def test_host_drives_only_the_toggling_key_bit():
    src = margin.sources(margin.measure_plan(5, [0.0]), VDD)
    assert sorted(name for name in src if name.startswith("VKEY")) == ["VKEY0"]
    # the deck: one KEY buffer, and a source for every buffered input, into the fixture's one KEY port
    lines = margin.deck("header.sp", "cells.sp", margin.scan_plan()).split("\n")
    buffered = sorted(line.split()[1] for line in lines if line.startswith("XB_"))
    sourced = sorted(line.split()[1] for line in lines if line[:1] == "V" and line.split()[1].startswith("H_"))
    assert [name for name in buffered if "KEY" in name] == ["H_KEY0"] and set(buffered) <= set(sourced)
    assert [line for line in lines if line.startswith("XF ")][0].split()[1:6] == ["CLK", "RST_N", "PD", "SEARCH", "KEY0"]
    assert margin.KEY_START == margin.KEY_MATCH and margin.held_bits(margin.KEY_MISS) == margin.held_bits(margin.KEY_MATCH)
    assert margin.KEY_MATCH != margin.KEY_MISS


def test_a_key_that_moves_a_held_bit_fails():
    plan = margin.measure_plan(5, [])
    plan.cycles[3].key = "1010011001010110"                                   # bit 1 differs from the fixture's tie
    with pytest.raises(ValueError):
        margin.sources(plan, VDD)


def test_the_fixture_holds_the_lines_as_the_key_sets_them():
    margin.check_held_lines()                                                  # the fixture as committed
    assert margin.held_bits("1000000000000001") == {15: 1} | {i: 0 for i in range(1, 15)}


def fixture_with(tmp_path, old, new):
    text = open(margin.FIXTURE).read()
    assert old in text
    path = tmp_path / "fixture.sp"
    path.write_text(text.replace(old, new, 1))
    return str(path)


@pytest.mark.parametrize("old, new", [
    ("+ SL0 SLB0 VSS VDDP VDDP VSS", "+ SL0 SLB0 VDDP VSS VDDP VSS"),          # pair 1 tied as a 1, the key has 0
    ("+ SL0 SLB0 VSS VDDP VDDP VSS", "+ SL0 SLB0 VSS VDDP VSS VDDP"),          # pair 2 swapped
    ("+ SL0 SLB0 VSS VDDP", "+ SLB0 SL0 VSS VDDP"),                            # pair 0 crossed
    ("XSL0 KEY0 CK CKB SL0 SLB0", "XSL0 KEY1 CK CKB SL0 SLB0"),                # the column on another key bit
    ("XSL0 KEY0 CK CKB SL0 SLB0 VDDP VSS sl_drv_col", "* no column"),          # no column
])
def test_a_fixture_tied_against_the_key_fails(tmp_path, old, new):
    with pytest.raises(margin.states.StateError):
        margin.check_held_lines(fixture_with(tmp_path, old, new))


def test_held_lines_against_another_key_fail():
    with pytest.raises(margin.states.StateError):
        margin.check_held_lines(key="1010011001010000")                         # bit 2 at 0: pair 2 is tied to 1


def test_clock_follows_the_cycles():
    plan = margin.measure_plan(5, [0.4e-9])
    clk = margin.sources(plan, 1.62)["VCLK"]
    b0 = plan.slot("B0").edge
    rise, fall = plan.edges[b0], plan.edges[b0] + (PERIOD - 0.4e-9) / 2
    assert level_at(clk, rise + margin.EDGE / 2) == pytest.approx(1.62)
    assert level_at(clk, fall - margin.EDGE / 2 - 1e-12) == pytest.approx(1.62)
    assert level_at(clk, fall + margin.EDGE / 2) == pytest.approx(0.0)


def test_alter_lines_only_for_changed_sources_and_bounded():
    plan = margin.measure_plan(5, [0.0, 0.0])
    old = margin.sources(plan, VDD)
    new = margin.sources(margin.measure_plan(5, [0.0, 0.3e-9]), VDD)
    lines = margin.alter_lines(old, new)
    # B1's shorter first cycle moves the clock and every later change of SEARCH, KEY0 and the TRIM bits that move
    # to MID (8: bit 3 rises; 5 = 0101: bits 0 and 2 fall); bit 1 and the static key bits do not change
    assert sorted(line.split("[")[0] for line in lines) == sorted(
        f"alter @{name}" for name in ("vclk", "vsearch", "vkey0", "vtrim0", "vtrim2", "vtrim3"))
    assert margin.alter_lines(new, new) == []
    with pytest.raises(ngsession.SessionError):
        margin.alter_lines(None, {"VCLK": [(i * 1e-12, 1.0) for i in range(400)]})


# ---- reading the waveforms

def test_flag_read_with_valid_only():
    plan = margin.scan_plan()
    spec = {f"scan{c}": {"sae": 0.8e-9, "pre": 1.1e-9, "ml": ramp(0.5e9), "rep": int(c >= 2)} for c in range(4)}
    tab = waves(plan, spec)
    assert [margin.flag_with_valid(tab, VDD, plan, plan.slot(f"scan{c}")) for c in range(4)] == [0, 0, 1, 1]
    for c in range(4):
        spec[f"scan{c}"]["valid"] = None
    spec["scan1"]["valid"] = 1.0e-9
    tab = waves(plan, spec)
    assert [margin.flag_with_valid(tab, VDD, plan, plan.slot(f"scan{c}")) for c in range(4)] == [None, 0, None, None]
    # VALID still high from code 1 (it never fell) is no VALID for code 2
    since = plan.edges[plan.slot("scan1").edge + 1] + 1.0e-9
    tab["v(valid)"] = [VDD if t >= since else 0.0 for t in tab["time"]]
    assert [margin.flag_with_valid(tab, VDD, plan, plan.slot(f"scan{c}")) for c in range(4)] == [None, 0, None, None]


def test_flag_after_the_reading_edge_is_not_read():
    plan = margin.scan_plan()
    tab = waves(plan, {"scan0": {"sae": 0.8e-9, "pre": 1.1e-9, "ml": ramp(0.5e9), "rep": 1}})
    read = plan.read_time(plan.slot("scan0")) - margin.READ_SETUP
    tab["v(rep_match)"] = [VDD if t > read + 10e-12 else 0.0 for t in tab["time"]]
    assert margin.flag_with_valid(tab, VDD, plan, plan.slot("scan0")) == 0


def test_latch_decision():
    plan = margin.measure_plan(5, [])
    spec = {"S0": {"sae": 0.8e-9, "pre": 1.2e-9, "ml": ramp(0.5e9), "decision": 1},
            "S1": {"sae": 0.8e-9, "pre": 1.2e-9, "ml": ramp(0.05e9), "decision": 0},
            "U0": {"sae": 0.8e-9, "pre": 1.2e-9, "ml": ramp(0.5e9), "decision": None}}
    tab = waves(plan, spec)
    got = [margin.latch_decision(tab, VDD, plan.read_time(plan.slot(n))) for n in ("S0", "S1", "U0")]
    assert got == [1, 0, None]


def test_match_setup_known_answer_and_sign():
    plan = margin.measure_plan(5, [])
    # race 0.6 ns after the accepting edge, SAE 0.8 ns after the second: 2.2 ns of race; 0.5 V/ns crosses 0.6 V at
    # 1.2 ns, so SAE comes 1.0 ns after the crossing; 0.25 V/ns crosses 0.6 V at 2.4 ns: 0.2 ns after SAE
    tab = waves(plan, {"S0": {"sae": 0.8e-9, "pre": 1.2e-9, "ml": ramp(0.5e9)},
                       "U0": {"sae": 0.8e-9, "pre": 1.2e-9, "ml": ramp(0.25e9)}})
    value, why = margin.match_setup(tab, margin.slot_times(tab, VDD, plan, plan.slot("S0")), 0.6)
    assert value == pytest.approx(1.0e-9, abs=6e-12) and why == ""
    value, why = margin.match_setup(tab, margin.slot_times(tab, VDD, plan, plan.slot("U0")), 0.6)
    assert value == pytest.approx(-0.2e-9, abs=6e-12) and "after SAE" in why


def test_match_setup_line_never_crossing_runs_to_the_window_end():
    plan = margin.measure_plan(5, [])
    tab = waves(plan, {"S0": {"sae": 0.8e-9, "pre": 1.2e-9, "ml": ramp(0.1e9)}})
    value, why = margin.match_setup(tab, margin.slot_times(tab, VDD, plan, plan.slot("S0")), 0.6)
    assert value == pytest.approx(-0.4e-9, abs=6e-12) and "until the window's end" in why


def test_miss_hold_known_answers():
    plan = margin.measure_plan(5, [])
    # 0.2 V/ns: at SAE (2.2 ns of race) 0.44 V; crosses 0.5 V at 2.5 ns, 0.3 ns after SAE; MLPRE at 0.6 ns after SAE
    tab = waves(plan, {"S1": {"sae": 0.8e-9, "pre": 1.4e-9, "ml": ramp(0.2e9)},
                       "U1": {"sae": 0.8e-9, "pre": 1.4e-9, "ml": ramp(0.02e9)}})
    st = margin.slot_times(tab, VDD, plan, plan.slot("S1"))
    assert margin.miss_hold(tab, st, 0.5)[0] == pytest.approx(0.3e-9, abs=6e-12)
    # above the threshold at SAE: crossed 0.4 V at 2.0 ns, 0.2 ns before SAE
    assert margin.miss_hold(tab, st, 0.4)[0] == pytest.approx(-0.2e-9, abs=6e-12)
    # never crosses: holds to MLPRE's rise, 0.6 ns after SAE
    st = margin.slot_times(tab, VDD, plan, plan.slot("U1"))
    assert margin.miss_hold(tab, st, 0.5)[0] == pytest.approx(0.6e-9, abs=6e-12)


def test_miss_window_reaches_past_the_reading_edge():
    plan = margin.measure_plan(5, [])
    # MLPRE rises 2.3 ns after the second edge, 0.3 ns after the reading edge
    tab = waves(plan, {"U1": {"sae": 0.8e-9, "pre": 2.3e-9, "ml": ramp(0.02e9)}})
    st = margin.slot_times(tab, VDD, plan, plan.slot("U1"))
    assert st.pre_found and margin.miss_hold(tab, st, 0.5)[0] == pytest.approx(1.5e-9, abs=6e-12)


def test_missing_or_garbled_waveforms_fail():
    plan = margin.measure_plan(5, [])
    tab = waves(plan, {"S0": {"sae": 0.8e-9, "pre": 1.2e-9, "ml": ramp(0.5e9)}})
    with pytest.raises(measure.MeasureError):
        margin.slot_times(tab, VDD, plan, plan.slot("U0"))          # no SAE in that slot
    del tab["v(xf.sae)"]
    with pytest.raises(measure.MeasureError):
        margin.slot_times(tab, VDD, plan, plan.slot("S0"))
    with pytest.raises(measure.MeasureError):
        margin.latch_decision({"time": [0.0, 1e-9], "v(xf.xw.xsa.a)": [0.0, 0.0]}, VDD, 0.5e-9)


def test_shift_for_level_known_answer_and_limits():
    plan = margin.measure_plan(5, [])
    tab = waves(plan, {"S0": {"sae": 0.8e-9, "pre": 1.2e-9, "ml": ramp(0.5e9)}})
    st = margin.slot_times(tab, VDD, plan, plan.slot("S0"))
    assert margin.shift_for_level(tab, st, 0.8) == pytest.approx(0.6e-9, abs=6e-12)      # 1.1 V at SAE
    assert margin.shift_for_level(tab, st, 1.2) == pytest.approx(-0.2e-9, abs=6e-12)     # reached after SAE
    assert margin.shift_for_level(tab, st, 0.2) == margin.SHIFT_MAX                      # 1.8 ns before: the limit
    assert margin.shift_for_level(tab, st, 1.6) == -margin.SHIFT_MAX                    # never reached


# ---- the latch's threshold from its decisions

P = margin.Probe


def test_bounds_in_either_order():
    probes = [P(0.40, 0, True), P(0.52, 1, True), P(0.45, 0, True), P(0.60, 1, True), P(0.35, None, False)]
    for order in (probes, probes[::-1]):
        assert margin.bounds(order) == (0.45, 0.52, 0.45)
    slow = [P(0.50, 0, False), P(0.30, 0, True), P(0.55, 1, True)]
    assert margin.bounds(slow) == (0.50, 0.55, 0.30)          # a slow line's miss bounds only the flat threshold
    # an undecided latch fails a matched line but says nothing of the flat threshold
    undecided = [P(0.30, 0, True), P(0.50, None, True), P(0.55, 1, True)]
    assert margin.bounds(undecided) == (0.30, 0.55, 0.50) and margin.bounds(undecided[::-1]) == (0.30, 0.55, 0.50)


def test_next_level_steps():
    vref = 0.48
    # only matches: VREF first, then VREF - 32, 64, 128 mV as probes are taken (S0 has no shift, the B probes have)
    assert margin.next_level([P(0.80, 1, True)], vref) == vref
    assert margin.next_level([P(0.80, 1, True), P(0.47, 1, True, 0.5e-9)], vref) == pytest.approx(0.48 - 0.032)
    two = [P(0.80, 1, True), P(0.47, 1, True, 0.5e-9), P(0.45, 1, True, 0.6e-9)]
    assert margin.next_level(two, vref) == pytest.approx(0.48 - 0.064)
    assert margin.next_level(two + [P(0.41, 1, True, 0.7e-9)], vref) == pytest.approx(0.48 - 0.128)
    # always below the lowest match
    assert margin.next_level([P(0.80, 1, True), P(0.43, 1, True, 0.5e-9)], vref) == pytest.approx(0.43 - 0.008)
    assert margin.next_level([P(0.40, 1, True)], vref) == pytest.approx(0.40 - 0.008)
    # only misses: VREF first, then up
    assert margin.next_level([P(0.30, 0, True)], vref) == vref
    assert margin.next_level([P(0.30, 0, True), P(0.49, 0, True, -0.5e-9)], vref) == pytest.approx(0.48 + 0.032)
    assert margin.next_level([P(0.30, None, True), P(0.49, 0, True, -0.5e-9), P(0.51, None, True, -0.6e-9)],
                             vref) == pytest.approx(0.48 + 0.064)
    # a bracket: halve it, until RESOLUTION
    assert margin.next_level([P(0.50, 1, True), P(0.46, 0, True)], vref) == pytest.approx(0.48)
    assert margin.next_level([P(0.483, 1, True), P(0.480, 0, True)], vref) is None
    # a slow line's match bounds the frozen line from above too (VREF above it: the bracket's middle); its miss
    # does not bound it from below
    assert margin.next_level([P(0.46, 1, False), P(0.40, 0, True)], vref) == pytest.approx(0.43)
    assert margin.next_level([P(0.50, 1, False), P(0.40, 0, True)], vref) == pytest.approx(vref)
    assert margin.next_level([P(0.40, 0, False), P(0.60, 1, True)], vref) == vref
    # P, the slow line with its SAE early, is no step outward
    assert margin.next_level([P(0.41, 0, False, margin.SHIFT_MAX), P(0.80, 1, True)], vref) == vref


def test_next_level_steps_out_from_vref_until_the_moved_probes_disagree():
    vref = 0.48
    # S0 (a match far above) and a miss at VREF: a step up from VREF, not the middle of S0 and VREF
    assert margin.next_level([P(0.70, 1, True), P(0.478, 0, True, 0.6e-9)], vref) == pytest.approx(0.48 + 0.032)
    # a step that would pass the lowest match: the bracket's middle
    assert margin.next_level([P(0.50, 1, True), P(0.478, 0, True, 0.6e-9)], vref) == pytest.approx(0.489)
    # the moved probes disagree: halve, in either order
    both = [P(0.70, 1, True), P(0.478, 0, True, 0.6e-9), P(0.51, 1, True, 0.55e-9)]
    for order in (both, both[::-1]):
        assert margin.next_level(order, vref) == pytest.approx(0.494)
    down = [P(0.70, 1, True), P(0.47, 1, True, 0.6e-9), P(0.45, 0, True, 0.7e-9)]
    for order in (down, down[::-1]):
        assert margin.next_level(order, vref) == pytest.approx(0.46)


def test_next_level_stops_when_the_shift_is_used_up():
    assert margin.next_level([P(0.80, 1, True), P(0.43, 1, True, margin.SHIFT_MAX)], 0.48) is None
    assert margin.next_level([P(0.30, 0, True), P(0.60, 0, True, -margin.SHIFT_MAX)], 0.48) is None


# ---- the figures

def full_plan_waves(s0=0.5e9, s1=0.02e9, u0=0.6e9, u1=0.03e9, decisions=None):
    plan = margin.measure_plan(5, [])
    d = {"S0": 1, "S1": 0, "U0": 1, "U1": 0} | (decisions or {})
    spec = {name: {"sae": 0.8e-9, "pre": 1.2e-9, "ml": ramp(slope), "decision": d[name]}
            for name, slope in (("S0", s0), ("S1", s1), ("U0", u0), ("U1", u1))}
    return plan, waves(plan, spec)


GOOD = trim.Trim(5, 7, "")


def test_figures_known_answer_use_each_margins_own_bound():
    plan, tab = full_plan_waves()
    probes = [P(1.1, 1, True), P(0.6, 1, True), P(0.5, 0, True), P(0.2, 0, False)]
    values, notes = margin.figures(tab, VDD, plan, probes, 0.48, GOOD)
    # match against hi = 0.6 V: S0 at 0.5 V/ns crosses at 1.2 ns, SAE at 2.2 ns: 1000 ps; U0 at 0.6 V/ns: 1200 ps
    assert values["match_setup_ps"] == pytest.approx(1000, abs=6)
    assert values["match_setup_untrimmed_ps"] == pytest.approx(1200, abs=6)
    # miss against lo = 0.5 V: S1 at 0.02 V/ns never gets there: MLPRE 0.4 ns after SAE
    assert values["miss_hold_ps"] == pytest.approx(400, abs=6)
    assert values["miss_hold_untrimmed_ps"] == pytest.approx(400, abs=6)
    assert (values["vsense_hi_mv"], values["vsense_lo_mv"], values["vsense_mv"]) == pytest.approx((600, 500, 550))
    # the bracket's 100 mV over S0's 0.5 V/ns at the crossing: 200 ps
    assert values["match_setup_err_ps"] == pytest.approx(200, rel=0.05)
    assert (values["trim_code"], values["trim_rejected"], values["trim_flip"]) == (5, 0, 7)


def test_figures_miss_uses_the_lower_bound():
    plan, tab = full_plan_waves(s1=0.25e9, u1=0.25e9)       # S1 and U1 at 0.55 V at SAE
    probes = [P(1.1, 1, True), P(0.6, 1, True), P(0.5, 0, True)]
    values, _ = margin.figures(tab, VDD, plan, probes, 0.48, GOOD)
    # above lo = 0.5 V at SAE: crossed it at 2.0 ns, 0.2 ns before SAE (against hi = 0.6 V it would be +200 ps)
    assert values["miss_hold_ps"] == pytest.approx(-200, abs=6)
    assert values["miss_hold_untrimmed_ps"] == pytest.approx(-200, abs=6)


def test_rejected_trim_fails_both_trimmed_rows_only():
    plan, tab = full_plan_waves()
    probes = [P(1.1, 1, True), P(0.6, 1, True), P(0.5, 0, True)]
    rejected = trim.Trim(None, 1, "transition at code 1, below the guard of 2")
    values, notes = margin.figures(tab, VDD, plan, probes, 0.48, rejected)
    assert values["match_setup_ps"] == values["miss_hold_ps"] == margin.REJECTED_PS
    assert values["match_setup_untrimmed_ps"] == pytest.approx(1200, abs=6)
    assert values["trim_rejected"] == 1 and values["trim_code"] == -1
    assert any("rejected" in note for note in notes)


@pytest.mark.parametrize("name, figure", [("S0", "match_setup_ps"), ("S1", "miss_hold_ps"), ("U0", "match_setup_untrimmed_ps"),
                                          ("U1", "miss_hold_untrimmed_ps")])
@pytest.mark.parametrize("decision", ["wrong", None])
def test_a_wrong_or_missing_decision_fails_its_row(name, figure, decision):
    want = 1 if name in ("S0", "U0") else 0
    plan, tab = full_plan_waves(decisions={name: (1 - want) if decision == "wrong" else None})
    probes = [P(1.1, 1, True), P(0.6, 1, True), P(0.5, 0, True)]
    values, notes = margin.figures(tab, VDD, plan, probes, 0.48, GOOD)
    # minus the time from SAE (0.8 ns after the second edge) to the reading edge (2 ns after it)
    assert values[figure] == pytest.approx(-1200, abs=6)
    assert any(name in note and "latch" in note for note in notes)


def test_no_bound_fails_the_rows_that_need_it():
    plan, tab = full_plan_waves()
    values, notes = margin.figures(tab, VDD, plan, [P(1.1, 1, True), P(0.6, 1, True)], 0.48, GOOD)
    assert values["miss_hold_ps"] == pytest.approx(-1200, abs=6) and values["match_setup_ps"] > 0
    assert "vsense_lo_mv" not in values and "match_setup_err_ps" not in values
    values, _ = margin.figures(tab, VDD, plan, [P(0.3, 0, True)], 0.48, GOOD)
    assert values["match_setup_ps"] == pytest.approx(-1200, abs=6) and values["miss_hold_ps"] > 0


def test_phase_check():
    tab = {"time": [0.0, 1e-9], "v(vdda_s)": [1.62, 1.62], "v(vddper_s)": [1.62, 1.62], "v(hvdd)": [1.62, 1.62]}
    margin._check_phase("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000", tab, -40, 1.62, "corner")
    with pytest.raises(ngsession.SessionError):
        margin._check_phase("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", tab, -40, 1.62, "corner")
    with pytest.raises(ngsession.SessionError):
        margin._check_phase("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000", tab, -40, 1.8, "corner")
    with pytest.raises(ngsession.SessionError):     # one stretch at another temperature is enough to fail
        margin._check_phase("Doing analysis at TEMP = -40.000000\nDoing analysis at TEMP = 27.000000", tab, -40, 1.62, "c")
    with pytest.raises(ngsession.SessionError):
        margin._check_phase("", tab, -40, 1.62, "corner")


# ---- the session

@pytest.mark.usefixtures("needs_ngspice")
def test_session_measures_and_fails_loudly(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text("* rc\n.param rr=1k\nV1 a 0 pulse(0 1 0 10p 10p 1n 2n)\nR1 a b {rr}\nC1 b 0 1p\n.tran 1p 2n\n.end\n")
    session = ngsession.Session(str(tmp_path))
    try:
        session.command(f"source {deck}")
        session.command("run")
        t50 = session.measure("meas tran t50 when v(b)=0.5 rise=1")
        assert t50 == pytest.approx(0.693e-9, rel=0.02)          # R C ln 2
        session.command("alterparam rr=500\nreset")
        session.command("run")
        assert session.measure("meas tran t50 when v(b)=0.5 rise=1") == pytest.approx(0.347e-9, rel=0.02)
        with pytest.raises(ngsession.SessionError):
            session.command("bogus_command_x")
    finally:
        session.close()


@pytest.mark.usefixtures("needs_ngspice")
def test_session_pauses_alters_a_source_and_resumes(tmp_path):
    # the bench's mechanism: stop, rewrite a PWL source ahead of the paused time, resume; then a new transient at
    # another temperature and supply in the same session
    deck = tmp_path / "rc.sp"
    deck.write_text("* rc\nVS s 0 dc 1\nV1 a 0 pwl(0 0 1n 1 6n 1)\nR1 a b 1k\nC1 b 0 10f\nRT s t 1k\nCT t 0 1p\n.end\n")
    session = ngsession.Session(str(tmp_path))
    run = margin.Run(session, str(tmp_path))
    margin.SAVED, saved = ["v(a)", "v(b)", "v(s)"], margin.SAVED
    try:
        session.command(f"set wr_singlescale\nset wr_vecnames\nsource {deck}\nsave v(a) v(b) v(s)")
        output, tab = run.until(2e-9, "tran 10p 6n")
        assert 2e-9 <= tab["time"][-1] < 2.1e-9 and "TEMP = 27.000000" in output
        session.command("alter @v1[pwl] = [ 0 0 1n 1 3n 1 3.1n 0 6n 0 ]")
        _, tab = run.until(5e-9)
        assert measure.value_at(tab["time"], tab["v(a)"], 2.5e-9) == pytest.approx(1.0)
        assert measure.value_at(tab["time"], tab["v(a)"], 4e-9) == pytest.approx(0.0)
        session.command("alter vs dc=1.62\noption temp=-40")
        output, tab = run.until(1e-9, "tran 10p 2n")
        assert "TEMP = -40.000000" in output and tab["v(s)"][0] == pytest.approx(1.62)
    finally:
        margin.SAVED = saved
        session.close()


def test_vdda_rises_from_zero_before_the_first_edge():
    points = margin.vdda_points(1.62)
    assert points[0] == (0.0, 0.0) and level_at(points, margin.RAMP) == pytest.approx(1.62)
    assert all(b[1] >= a[1] for a, b in zip(points, points[1:]))
    assert level_at(points, margin.states.PULSE_END) < 0.05 * 1.62          # the pulses act on an unpowered array
    assert margin.RAMP < margin.FIRST_EDGE - 1e-9
    assert margin.sources(margin.scan_plan(), 1.62)["VSUP"] == points


def test_a_slow_lines_miss_above_a_match_is_no_contradiction():
    plan, tab = full_plan_waves()
    # P (slow) read a miss at 0.53 V, the frozen line a match at 0.50 V: consistent, the slow line decides higher
    _, notes = margin.figures(tab, VDD, plan, [P(0.53, 0, False, margin.SHIFT_MAX), P(1.1, 1, True), P(0.50, 1, True)],
                              0.48, GOOD)
    assert not any("monotonic" in note for note in notes)
    _, notes = margin.figures(tab, VDD, plan, [P(1.1, 1, True), P(0.50, 1, True), P(0.53, 0, True)], 0.48, GOOD)
    assert any("monotonic" in note for note in notes)


@pytest.fixture
def needs_ngspice():
    """The session tests run ngspice: where it is missing they fail, never skip."""
    assert shutil.which("ngspice"), "ngspice is not installed"


# ---- the next probe's aim and the settle measurement's schedule

def test_probe_step_known_answers():
    vref = 0.48
    shift_of = lambda level: max(-margin.SHIFT_MAX, min(margin.SHIFT_MAX, (0.70 - level) / 0.35e9))   # 0.35 V/ns line
    # VREF is 0.22 V below S0's level at SAE: 629 ps earlier, within reach; more probes may follow
    target, shift, last = margin.probe_step([P(0.70, 1, True)], vref, shift_of)
    assert (target, last) == (vref, False) and shift == pytest.approx(0.6286e-9, abs=1e-13)
    # VREF - 32 mV: 720 ps; VREF - 64 mV: 811 ps, beyond reach: the limit, and no probe after it
    two = [P(0.70, 1, True), P(0.48, 1, True, 0.63e-9)]
    assert margin.probe_step(two, vref, shift_of)[1:] == (pytest.approx(0.72e-9), False)
    three = two + [P(0.448, 1, True, 0.72e-9)]
    target, shift, last = margin.probe_step(three, vref, shift_of)
    assert target == pytest.approx(0.416) and shift == margin.SHIFT_MAX and last
    # already probed at the limit and still a match: nothing left, S0 repeated
    assert margin.probe_step(three + [P(0.42, 1, True, margin.SHIFT_MAX)], vref, shift_of) == (None, 0.0, True)
    # upward, out of reach after a miss at the limit
    up = [P(0.70, 0, True), P(0.95, 0, True, -margin.SHIFT_MAX)]
    assert margin.probe_step(up, vref, shift_of) == (None, 0.0, True)


def test_settle_plan_both_gaps():
    import margin_settle
    for gap in (0, 1):
        plan = margin_settle.settle_plan(7, gap)
        src = margin.sources(plan, VDD)
        code = lambda t: sum(round(level_at(src[f"VTRIM{b}"], t) / VDD) << b for b in range(4))
        h1, a = plan.slot("H1"), plan.slot("A")
        read = plan.read_time(h1)
        assert plan.edges[a.edge] == pytest.approx(read + gap * PERIOD)
        assert code(read + margin.SKEW - 1e-12) == 7 and code(read + margin.SKEW + margin.EDGE) == 8
        assert [s.name for s in plan.slots] == ["H0", "H1", "A", "B", "C", "D"]
        c, d = plan.slot("C"), plan.slot("D")
        assert plan.edges[d.edge] - plan.read_time(c) == pytest.approx(PERIOD)       # D after one idle cycle
        assert plan.edges[plan.slot("B").edge] == pytest.approx(plan.read_time(a))    # B and C back to back
    with pytest.raises(ValueError):
        margin_settle.settle_plan(7, 2)


def test_settle_report_takes_the_reference_that_follows_what_a_follows():
    import margin_settle
    found = {"H1": (0.500, 0, 0), "A": (0.545, 0, 0), "B": (0.531, 0, 0), "C": (0.530, 0, 0), "D": (0.540, 0, 0)}
    # gap 1: A (after an idle cycle) against D: +5 mV of a 30 mV code; gap 0: against C: +15 mV
    assert "+5.00 mV from D (+16.7 % of a code)" in margin_settle.report(found, 7, 1)
    assert "+15.00 mV from C (+50.0 % of a code)" in margin_settle.report(found, 7, 0)
    with pytest.raises(ValueError):
        margin_settle.report(found | {"C": (0.49, 0, 0)}, 7, 1)       # a code step that lowers the level


RUSAGE_TEXT = """Total iterations = 4040
Transient iterations = 3825
Transient timepoints = 893
Accepted timepoints = 720
Rejected timepoints = 173
Transient analysis time = 41.5
Transient load time = 31.125
Transient iterations for the last time point = 0
"""


def test_rusage_and_the_phase_cost():
    now = margin.rusage(RUSAGE_TEXT)
    assert now == {"points": 893, "rejected": 173, "iterations": 3825, "analysis": 41.5, "load": 31.125}
    line = margin.cost_line("scan", now, None, 16e-9, 50.0)
    assert "41.5 s for 16.0 ns (2.59 s a simulated ns)" in line and "893 time points (173 rejected, 56 a ns)" in line
    assert "4.3 Newton iterations a point, 10.8 ms an iteration, device load 75 %" in line
    # the second phase is the difference of the totals
    later = {"points": 1893, "rejected": 273, "iterations": 7825, "analysis": 91.5, "load": 71.125}
    assert "50.0 s for 20.0 ns (2.50 s a simulated ns), 1000 time points (100 rejected" in \
        margin.cost_line("corner", later, now, 20e-9, 60.0)
    with pytest.raises(ngsession.SessionError):
        margin.rusage(RUSAGE_TEXT.replace("Transient load time", "Transient lode time"))
    with pytest.raises(ngsession.SessionError):
        margin.cost_line("corner", now, now, 20e-9, 1.0)            # nothing counted in the phase


# ---- the fixture's share of sl_drv

ROOT = os.path.join(os.path.dirname(__file__), "..")


def devices(path, subckt=None):
    """[(name, [nodes], model, {param: value})] of the kit devices in a file (or in one subcircuit of it)."""
    found, inside = [], subckt is None
    for line in re.sub(r"\n\+", " ", open(path).read()).split("\n"):
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = subckt is None or words[1] == subckt
        elif words[0].lower() == ".ends":
            inside = subckt is None
        elif inside and words[0][0] in "Xx" and len(words) > 5 and words[5].startswith("sky130_fd_pr__"):
            params = dict(word.split("=") for word in words[6:])
            found.append((words[0], words[1:5], words[5], {k: float(v) for k, v in params.items()}))
    return found


def test_the_fixture_clock_buffer_is_sl_drvs():
    bank = {name: (nodes, model, params) for name, nodes, model, params in devices(os.path.join(ROOT, "netlist", "sl_drv.sp"), "sl_drv")}
    fixture = {name: (nodes, model, params) for name, nodes, model, params in devices(margin.FIXTURE)}
    for ours, theirs in (("XSLB1N", "XCB1N"), ("XSLB1P", "XCB1P"), ("XSLB2N", "XCB2N"), ("XSLB2P", "XCB2P")):
        assert fixture[ours] == bank[theirs]
    assert len(bank) == 4


def test_the_held_columns_clock_loads_are_15_register_bits():
    per_bit = {}
    for _, (d, g, s, b), model, params in devices(os.path.join(ROOT, "netlist", "reg_bit.sp")):
        if g in ("CK", "CKB"):
            assert params["l"] == 0.15
            key = (g, model)
            per_bit[key] = per_bit.get(key, 0.0) + params["w"]
    loads = {(nodes[1], model): params for name, nodes, model, params in devices(margin.FIXTURE) if name.startswith("XLCK")}
    assert set(loads) == set(per_bit) and len(loads) == 4
    for key, w in per_bit.items():
        assert loads[key]["w"] == pytest.approx(15 * w) and loads[key]["l"] == 0.15
