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
COLUMNS = ["v(valid)", "v(rep_match)", "v(xf.sae)", "v(xf.mlpre)", "v(xf.ml)", "v(xf.xw.xsa.om)", "v(xf.xw.xsa.or)",
           "v(xf.vref)"]
S = margin.SHIFT_MAX


def level_at(points, t):
    """A PWL source's value at t."""
    return measure.value_at([p[0] for p in points], [p[1] for p in points], t)


def waves(plan, spec, step=STEP, end=None):
    """A waveform table over a plan. spec[slot name] sets: race (MLPRE falls this long after the accepting edge),
    sae and pre (SAE and MLPRE rise this long after the second edge), ml(t since the race's start) until MLPRE
    rises (0 after it), decision (of word 0's latch, 0.3 ns after SAE: OM low for a match, OR low for a miss; None:
    both nodes half-way), valid (VALID rises this long after the second edge; None: never), rep (REP_MATCH with the
    latch). SAE, VALID and the latch hold until 0.3 ns after the reading edge; both latch nodes sit high (precharged)
    otherwise. The table ends a period after the plan's end, or at `end`."""
    end = plan.end() + PERIOD if end is None else end
    times = [i * step for i in range(int(end / step) + 1)]
    cols = {name: [0.0] * len(times) for name in COLUMNS}
    cols["v(xf.mlpre)"] = [VDD] * len(times)
    cols["v(xf.vref)"] = [0.85] * len(times)
    cols["v(xf.xw.xsa.om)"] = [VDD] * len(times)
    cols["v(xf.xw.xsa.or)"] = [VDD] * len(times)
    for slot in plan.slots:
        s = spec.get(slot.name)
        if s is None:
            continue
        a, b, r = plan.edges[slot.edge], plan.edges[slot.edge + 1], plan.read_time(slot)
        race, sae, pre, hold = a + s.get("race", 0.6e-9), b + s["sae"], b + s.get("pre", 1.2e-9), r + 0.3e-9
        valid = None if s.get("valid", 1.0e-9) is None else b + s.get("valid", 1.0e-9)
        for i, t in enumerate(times):
            if race <= t < pre:
                cols["v(xf.mlpre)"][i] = 0.0
                cols["v(xf.ml)"][i] = s["ml"](t - race)
            if sae <= t < hold:
                cols["v(xf.sae)"][i] = VDD
                if t >= sae + 0.3e-9:
                    d = s.get("decision", 1)
                    cols["v(xf.xw.xsa.om)"][i] = VDD / 2 if d is None else VDD * (1 - d)
                    cols["v(xf.xw.xsa.or)"][i] = VDD / 2 if d is None else VDD * d
                    cols["v(rep_match)"][i] = VDD * s.get("rep", 0)
            if valid is not None and valid <= t < hold:
                cols["v(valid)"][i] = VDD
    cols["time"] = times
    return cols


def ramp(slope, top=1.5):
    return lambda x: min(top, slope * x)


def trim_code(src, t):
    return sum(round(level_at(src[f"VTRIM{b}"], t) / VDD) << b for b in range(4))


# ---- the host's schedule

@pytest.mark.parametrize("code", [0, 5, 15])
def test_scan_plan_holds_its_code_from_the_start(code):
    plan = margin.scan_plan(code)
    src = margin.sources(plan, VDD)
    assert [s.name for s in plan.slots] == [f"scan{code}"] and plan.slots[0].edge == 0
    # the search's two cycles, then its reading edge's cycle, idle: the plan ends at the reading edge
    assert plan.edges[:3] == pytest.approx([margin.FIRST_EDGE, margin.FIRST_EDGE + PERIOD, margin.FIRST_EDGE + 2 * PERIOD])
    assert plan.end() == pytest.approx(plan.read_time(plan.slots[0])) == pytest.approx(plan.edges[2])
    assert [c.search for c in plan.cycles] == [1, 0, 0]
    for t in (0.0, margin.START, plan.edges[1], plan.end(), margin.HOLD_UNTIL):
        assert trim_code(src, t) == code                 # the operating point settles the bias at the code
    assert level_at(src["VSEARCH"], margin.START - 1e-12) == 0.0
    assert level_at(src["VSEARCH"], margin.START + margin.EDGE) == pytest.approx(VDD)
    assert level_at(src["VSEARCH"], plan.edges[0] + margin.SKEW + margin.EDGE) == 0.0


@pytest.mark.parametrize("code", [-1, 16, 1.5, True, "1"])
def test_scan_plan_garbled_code_fails(code):
    with pytest.raises(ValueError):
        margin.scan_plan(code)


def test_a_transient_holds_one_code():
    with pytest.raises(ValueError):
        margin._searches([("A", margin.KEY_MATCH, 5, 0.0), ("B", margin.KEY_MATCH, 6, 0.0)])
    with pytest.raises(ValueError):
        margin._searches([("A", margin.KEY_MATCH, 5, PERIOD)])               # no first cycle left


def test_corner_plans_keys_codes_and_order():
    plan = margin.frozen_plan(5)
    slots = {slot.name: slot for slot in plan.slots}
    assert [(s.name, s.key, s.code) for s in plan.slots] == [("S1", margin.KEY_MISS, 5), ("S0", margin.KEY_MATCH, 5)]
    mid = margin.mid_plan()
    assert [(s.name, s.key, s.code) for s in mid.slots] == [("U1", margin.KEY_MISS, margin.MID),
                                                           ("U0", margin.KEY_MATCH, margin.MID)]
    # each margin slot follows the other key: S1 and U1 the starting register (KEY_START), S0 and U0 their miss
    assert margin.KEY_START == margin.KEY_MATCH
    for order in (plan.slots, mid.slots):
        keys = [margin.KEY_START] + [s.key for s in order]
        assert keys[1] != keys[0] and keys[2] != keys[1]
    # a search follows the one before it after an idle cycle: accepted a period after its reading edge
    for p in (plan, mid):
        first, second = p.slots
        assert p.edges[second.edge] == pytest.approx(p.read_time(first) + PERIOD)
        assert p.cycles[first.edge + 2].search == 0
        assert p.end() == pytest.approx(p.read_time(second))
    src = margin.sources(plan, VDD)
    # S0's request is presented 200 ps after S1's reading edge, for the edge after it
    assert level_at(src["VSEARCH"], plan.read_time(plan.slot("S1")) + margin.SKEW - 1e-12) == 0.0
    assert level_at(src["VSEARCH"], plan.read_time(plan.slot("S1")) + margin.SKEW + margin.EDGE) == pytest.approx(VDD)


def test_mid_scale_reads_the_frozen_transient_when_the_codes_agree():
    frozen, mid = margin.frozen_plan(margin.MID), margin.mid_plan()
    assert frozen.edges == mid.edges and [c.__dict__ for c in frozen.cycles] == [c.__dict__ for c in mid.cycles]
    assert [(s.edge, s.key, s.code) for s in frozen.slots] == [(s.edge, s.key, s.code) for s in mid.slots]
    assert margin.sources(frozen, VDD) == margin.sources(mid, VDD)


def test_probe_plan_shifts_each_probes_sae_edge():
    plan = margin.probe_plan([0.3e-9, -0.8e-9])
    assert [(s.name, s.key, s.code) for s in plan.slots] == [("P0", margin.KEY_MATCH, margin.SLOW),
                                                            ("P1", margin.KEY_MATCH, margin.SLOW),
                                                            ("P2", margin.KEY_MATCH, margin.SLOW)]
    p0, p1, p2 = (plan.slot(n).edge for n in ("P0", "P1", "P2"))
    # a probe's first cycle is shortened by its shift, the second is a whole period, the idle cycle too
    assert plan.edges[p0 + 1] - plan.edges[p0] == pytest.approx(PERIOD)
    assert plan.edges[p1 + 1] - plan.edges[p1] == pytest.approx(PERIOD - 0.3e-9)
    assert plan.edges[p1 + 2] - plan.edges[p1 + 1] == pytest.approx(PERIOD)
    assert plan.edges[p2 + 1] - plan.edges[p2] == pytest.approx(PERIOD + 0.8e-9)
    assert plan.edges[p2] == pytest.approx(plan.read_time(plan.slot("P1")) + PERIOD)
    # the request of P1 comes 200 ps after P0's reading edge: chosen while the transient pauses at that edge
    src = margin.sources(plan, VDD)
    read = plan.read_time(plan.slot("P0"))
    assert level_at(src["VSEARCH"], read + margin.SKEW - 1e-12) == 0.0
    assert level_at(src["VSEARCH"], read + margin.SKEW + margin.EDGE) == pytest.approx(VDD)
    # no probe changes anything that the host presents up to the reading edge before it
    old = margin.sources(margin.probe_plan([0.3e-9]), VDD)
    for name, points in src.items():
        for t in (read, plan.read_time(plan.slot("P1")) + margin.SKEW - 1e-12):
            assert level_at(points, t) == pytest.approx(level_at(old[name], t)), name


def test_key_holds_for_the_cycle_after_its_search():
    plan = margin.frozen_plan(5)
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
    src = margin.sources(margin.frozen_plan(5), VDD)                      # S1 first: a key that sets bit 0
    assert level_at(src["VSEARCH"], 0.0) == 0.0 and level_at(src["VKEY0"], 0.0) == 0.0      # register at 0
    assert level_at(src["VSEARCH"], margin.START - 1e-12) == 0.0                            # until the pulses end
    assert level_at(src["VKEY0"], margin.START - 1e-12) == 0.0
    assert level_at(src["VSEARCH"], margin.START + margin.EDGE) == pytest.approx(VDD)
    assert level_at(src["VKEY0"], margin.START + margin.EDGE) == pytest.approx(VDD)         # KEY_MISS bit 0 is 1


def test_host_drives_only_the_toggling_key_bit():
    src = margin.sources(margin.frozen_plan(5), VDD)
    assert sorted(name for name in src if name.startswith("VKEY")) == ["VKEY0"]
    # the deck: one KEY buffer, and a source for every buffered input, into the fixture's one KEY port
    lines = margin.deck("header.sp", "cells.sp", margin.scan_plan(0)).split("\n")
    buffered = sorted(line.split()[1] for line in lines if line.startswith("XB_"))
    sourced = sorted(line.split()[1] for line in lines if line[:1] == "V" and line.split()[1].startswith("H_"))
    assert [name for name in buffered if "KEY" in name] == ["H_KEY0"] and set(buffered) <= set(sourced)
    assert [line for line in lines if line.startswith("XF ")][0].split()[1:6] == ["CLK", "RST_N", "PD", "SEARCH", "KEY0"]
    assert margin.held_bits(margin.KEY_MISS) == margin.held_bits(margin.KEY_MATCH)
    assert margin.KEY_MATCH != margin.KEY_MISS


def test_a_key_that_moves_a_held_bit_fails():
    plan = margin.frozen_plan(5)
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
    plan = margin.probe_plan([0.4e-9])
    clk = margin.sources(plan, 1.62)["VCLK"]
    p1 = plan.slot("P1").edge
    rise, fall = plan.edges[p1], plan.edges[p1] + (PERIOD - 0.4e-9) / 2
    assert level_at(clk, rise + margin.EDGE / 2) == pytest.approx(1.62)
    assert level_at(clk, fall - margin.EDGE / 2 - 1e-12) == pytest.approx(1.62)
    assert level_at(clk, fall + margin.EDGE / 2) == pytest.approx(0.0)
    # an idle stretch with its own high time: the clock falls after it and stays low to the next edge
    cycles = [margin.Cycle(PERIOD, 1, margin.KEY_MATCH, 3), margin.Cycle(50e-9, 0, margin.KEY_MATCH, 3, high=1e-9)]
    clk = margin.sources(margin.Plan(cycles, []), VDD)["VCLK"]
    second = margin.FIRST_EDGE + PERIOD
    assert level_at(clk, second + 0.9e-9) == pytest.approx(VDD) and level_at(clk, second + 1.1e-9) == 0.0
    assert level_at(clk, second + 49e-9) == 0.0


def test_alter_lines_only_for_changed_sources_and_bounded():
    old = margin.sources(margin.probe_plan([0.0, 0.0]), VDD)
    new = margin.sources(margin.probe_plan([0.0, 0.3e-9]), VDD)
    # P2's shorter first cycle moves the clock only: the host's inputs change 200 ps after edges before it
    assert [line.split("[")[0] for line in margin.alter_lines(old, new)] == ["alter @vclk"]
    assert margin.alter_lines(new, new) == []
    # one scan code to the next: the TRIM bits that differ (3 = 0011 to 4 = 0100), nothing else
    three, four = margin.sources(margin.scan_plan(3), VDD), margin.sources(margin.scan_plan(4), VDD)
    assert sorted(line.split("[")[0] for line in margin.alter_lines(three, four)) == [
        "alter @vtrim0", "alter @vtrim1", "alter @vtrim2"]
    with pytest.raises(ngsession.SessionError):
        margin.alter_lines(None, {"VCLK": [(i * 1e-12, 1.0) for i in range(400)]})


# ---- reading the waveforms

def test_flag_read_with_valid_only():
    plan = margin.scan_plan(4)
    slot = plan.slots[0]
    base = {"sae": 0.8e-9, "ml": ramp(0.5e9)}
    assert margin.flag_with_valid(waves(plan, {"scan4": base | {"rep": 1}}), VDD, plan, slot) == 1
    assert margin.flag_with_valid(waves(plan, {"scan4": base | {"rep": 0}}), VDD, plan, slot) == 0
    assert margin.flag_with_valid(waves(plan, {"scan4": base | {"rep": 1, "valid": None}}), VDD, plan, slot) is None
    # VALID high from before the accepting edge (it never rose in the search) is no VALID
    tab = waves(plan, {"scan4": base | {"rep": 1}})
    tab["v(valid)"] = [VDD] * len(tab["time"])
    assert margin.flag_with_valid(tab, VDD, plan, slot) is None


def test_flag_after_the_reading_edge_is_not_read():
    plan = margin.scan_plan(0)
    tab = waves(plan, {"scan0": {"sae": 0.8e-9, "ml": ramp(0.5e9), "rep": 1}})
    read = plan.read_time(plan.slots[0]) - margin.READ_SETUP
    tab["v(rep_match)"] = [VDD if t > read + 10e-12 else 0.0 for t in tab["time"]]
    assert margin.flag_with_valid(tab, VDD, plan, plan.slots[0]) == 0


def test_latch_decision_on_om_and_or():
    plan = margin.frozen_plan(5)
    spec = {"S0": {"sae": 0.8e-9, "ml": ramp(0.5e9), "decision": 1},
            "S1": {"sae": 0.8e-9, "ml": ramp(0.05e9), "decision": 0}}
    tab = waves(plan, spec)
    got = [margin.latch_decision(tab, VDD, plan.read_time(plan.slot(n))) for n in ("S0", "S1")]
    assert got == [1, 0]
    t = {"time": [0.0, 1e-9]}
    for om, orr, want in ((0.1, 1.7, 1), (1.7, 0.1, 0), (0.9, 0.9, None), (0.1, 0.1, None), (1.7, 1.7, None),
                          (0.1, 1.1, None), (0.7, 1.7, None)):
        t["v(xf.xw.xsa.om)"], t["v(xf.xw.xsa.or)"] = [om, om], [orr, orr]
        assert margin.latch_decision(t, VDD, 0.5e-9) == want, (om, orr)


def test_match_setup_known_answer_and_sign():
    plan, mid = margin.frozen_plan(5), margin.mid_plan()
    # race 0.6 ns after the accepting edge, SAE 0.8 ns after the second: 2.2 ns of race; 0.5 V/ns crosses 0.6 V at
    # 1.2 ns, so SAE comes 1.0 ns after the crossing; 0.25 V/ns crosses 0.6 V at 2.4 ns: 0.2 ns after SAE
    tab = waves(plan, {"S0": {"sae": 0.8e-9, "ml": ramp(0.5e9)}})
    value, why = margin.match_setup(tab, margin.slot_times(tab, VDD, plan, plan.slot("S0")), 0.6)
    assert value == pytest.approx(1.0e-9, abs=6e-12) and why == ""
    tab = waves(mid, {"U0": {"sae": 0.8e-9, "pre": 1.9e-9, "ml": ramp(0.25e9)}})
    value, why = margin.match_setup(tab, margin.slot_times(tab, VDD, mid, mid.slot("U0")), 0.6)
    assert value == pytest.approx(-0.2e-9, abs=6e-12) and "after SAE" in why


def test_match_setup_line_never_crossing_runs_to_the_reading_edge():
    plan = margin.frozen_plan(5)
    tab = waves(plan, {"S0": {"sae": 0.8e-9, "ml": ramp(0.1e9)}})
    value, why = margin.match_setup(tab, margin.slot_times(tab, VDD, plan, plan.slot("S0")), 0.6)
    # SAE 0.8 ns after the second edge, the reading edge 2.0 ns after it
    assert value == pytest.approx(-1.2e-9, abs=6e-12) and "until the reading edge" in why


def test_miss_hold_window_rule():
    plan = margin.frozen_plan(5)
    # 0.2 V/ns: at SAE (2.2 ns of race) 0.44 V; crosses 0.5 V at 2.5 ns, 0.3 ns after SAE (MLPRE only at 1.9 ns)
    tab = waves(plan, {"S1": {"sae": 0.8e-9, "pre": 1.9e-9, "ml": ramp(0.2e9)}})
    st = margin.slot_times(tab, VDD, plan, plan.slot("S1"))
    assert margin.miss_hold(tab, st, 0.5)[0] == pytest.approx(0.3e-9, abs=6e-12)
    # a line that never crosses before the reading edge (MLPRE grounds it 0.4 ns after SAE): the whole window,
    # SAE (0.8 ns after the second edge) to the reading edge (2.0 ns after it)
    tab = waves(plan, {"S1": {"sae": 0.8e-9, "pre": 1.2e-9, "ml": ramp(0.02e9)}})
    st = margin.slot_times(tab, VDD, plan, plan.slot("S1"))
    assert margin.miss_hold(tab, st, 0.5) == (pytest.approx(1.2e-9, abs=6e-12), "")
    # the window ends at the reading edge whatever MLPRE does: a line still rising after it does not count
    tab = waves(plan, {"S1": {"sae": 0.8e-9, "pre": 3.0e-9, "ml": ramp(0.2e9, top=0.49)}})
    tab["v(xf.ml)"] = [0.6 if t > st.read + 0.1e-9 else v for t, v in zip(tab["time"], tab["v(xf.ml)"])]
    assert margin.miss_hold(tab, margin.slot_times(tab, VDD, plan, plan.slot("S1")), 0.5)[0] == \
        pytest.approx(1.2e-9, abs=6e-12)
    # above the threshold at SAE: crossed 0.4 V at 2.0 ns, 0.2 ns before SAE
    tab = waves(plan, {"S1": {"sae": 0.8e-9, "pre": 1.9e-9, "ml": ramp(0.2e9)}})
    assert margin.miss_hold(tab, st, 0.4)[0] == pytest.approx(-0.2e-9, abs=6e-12)
    # the same line and threshold in a search whose SAE comes later: a longer window, the same crossing
    tab = waves(plan, {"S1": {"sae": 1.0e-9, "pre": 1.2e-9, "ml": ramp(0.02e9)}})
    assert margin.miss_hold(tab, margin.slot_times(tab, VDD, plan, plan.slot("S1")), 0.5)[0] == \
        pytest.approx(1.0e-9, abs=6e-12)


def test_miss_hold_without_sae_or_reading_edge_fails():
    plan = margin.frozen_plan(5)
    tab = waves(plan, {"S1": {"sae": 0.8e-9, "ml": ramp(0.02e9), "decision": 0}})
    no_sae = dict(tab, **{"v(xf.sae)": [0.0] * len(tab["time"])})
    with pytest.raises(measure.MeasureError):
        margin.slot_times(no_sae, VDD, plan, plan.slot("S1"))
    short = waves(plan, {"S1": {"sae": 0.8e-9, "ml": ramp(0.02e9), "decision": 0}},
                  end=plan.read_time(plan.slot("S1")) - 0.1e-9)                  # ends before the reading edge
    with pytest.raises(measure.MeasureError):
        margin.slot_times(short, VDD, plan, plan.slot("S1"))
    # as a figure, either is a failing number with its reason, never a pass or a dropped sample
    for table in (no_sae, short):
        value, notes = margin.margin_slot(margin.Waves(plan, table), VDD, "S1", 0, 0.5)
        assert value == -PERIOD and notes
    value, notes = margin.margin_slot(None, VDD, "S1", 0, 0.5)
    assert value == -PERIOD and "no waveform" in notes[0]


def test_missing_or_garbled_waveforms_fail():
    plan = margin.frozen_plan(5)
    tab = waves(plan, {"S0": {"sae": 0.8e-9, "ml": ramp(0.5e9)}})
    with pytest.raises(measure.MeasureError):
        margin.slot_times(tab, VDD, plan, plan.slot("S1"))          # no SAE in that slot
    with pytest.raises(measure.MeasureError):
        margin.slot_times(tab, VDD, plan, plan.slot("U0"))          # no such slot in this plan
    del tab["v(xf.sae)"]
    with pytest.raises(measure.MeasureError):
        margin.slot_times(tab, VDD, plan, plan.slot("S0"))
    with pytest.raises(measure.MeasureError):
        margin.latch_decision({"time": [0.0, 1e-9], "v(xf.xw.xsa.om)": [0.0, 0.0]}, VDD, 0.5e-9)


def test_shift_for_level_known_answer_and_limits():
    plan = margin.frozen_plan(5)
    tab = waves(plan, {"S0": {"sae": 0.8e-9, "pre": 1.2e-9, "ml": ramp(0.5e9)}})
    st = margin.slot_times(tab, VDD, plan, plan.slot("S0"))
    # 1.1 V at SAE (2.2 ns of race); 0.95 V was reached 0.3 ns before SAE
    assert margin.shift_for_level(tab, st, 0.95) == pytest.approx(min(0.3e-9, S), abs=6e-12)
    assert margin.shift_for_level(tab, st, 1.2) == pytest.approx(-0.2e-9, abs=6e-12)     # reached after SAE
    assert margin.shift_for_level(tab, st, 0.2) == S                                     # 1.8 ns before: the limit
    # above the line's peak (it turns back when MLPRE rises 0.4 ns after SAE): later at its slope before SAE,
    # 0.5 V/ns: 1.45 V is 0.7 ns after SAE; far above, the late limit
    assert margin.shift_for_level(tab, st, 1.45) == pytest.approx(-0.7e-9, rel=0.02)
    assert margin.shift_for_level(tab, st, 3.0) == -margin.SHIFT_LATE


# ---- the latch's threshold from its decisions

P = margin.Probe


def test_bounds_in_either_order():
    probes = [P(0.80, 0, True), P(0.92, 1, True), P(0.85, 0, True), P(1.00, 1, True), P(0.75, None, False)]
    for order in (probes, probes[::-1]):
        assert margin.bounds(order) == (0.85, 0.92, 0.85, 0.92)
    # the frozen code's line (S0, not slow): its match bounds the match margins, not the slow line's bracket
    mixed = [P(0.90, 1, False), P(0.70, 0, True), P(0.95, 1, True), P(0.93, 0, True)]
    for order in (mixed, mixed[::-1]):
        assert margin.bounds(order) == (0.93, 0.90, 0.93, 0.95)
    # an undecided latch fails a matched line but says nothing of the flat threshold
    undecided = [P(0.70, 0, True), P(0.90, None, True), P(0.95, 1, True)]
    assert margin.bounds(undecided) == (0.70, 0.95, 0.90, 0.95) == margin.bounds(undecided[::-1])
    assert margin.bounds([]) == (None, None, None, None)


def test_next_level_steps():
    centre = 0.85
    # only matches: the centre first, then VREF - 32, 64, 128 mV as probes are taken (P0 has no shift, the others have)
    assert margin.next_level([P(1.10, 1, True)], centre) == centre
    assert margin.next_level([P(1.10, 1, True), P(0.84, 1, True, 0.25 * S)], centre) == pytest.approx(0.85 - 0.032)
    two = [P(1.10, 1, True), P(0.84, 1, True, 0.25 * S), P(0.82, 1, True, 0.5 * S)]
    assert margin.next_level(two, centre) == pytest.approx(0.85 - 0.064)
    assert margin.next_level(two + [P(0.78, 1, True, 0.75 * S)], centre) == pytest.approx(0.85 - 0.128)
    # always below the lowest match
    assert margin.next_level([P(1.10, 1, True), P(0.80, 1, True, 0.25 * S)], centre) == pytest.approx(0.80 - 0.008)
    assert margin.next_level([P(0.77, 1, True)], centre) == pytest.approx(0.77 - 0.008)
    # only misses: the centre first, then up (late SAE)
    assert margin.next_level([P(0.67, 0, True)], centre) == centre
    assert margin.next_level([P(0.67, 0, True), P(0.86, 0, True, -0.5e-9)], centre) == pytest.approx(0.85 + 0.032)
    assert margin.next_level([P(0.67, None, True), P(0.86, 0, True, -0.5e-9), P(0.88, None, True, -0.9e-9)],
                             centre) == pytest.approx(0.85 + 0.064)
    # a bracket: halve it, until RESOLUTION
    assert margin.next_level([P(0.87, 1, True), P(0.83, 0, True)], centre) == pytest.approx(0.85)
    assert margin.next_level([P(0.853, 1, True), P(0.850, 0, True)], centre) is None
    # S0's match (the frozen code's line) and decisions on it do not narrow the slow line's bracket
    assert margin.next_level([P(0.83, 1, False), P(0.77, 0, True)], centre) == centre
    assert margin.next_level([P(0.83, 0, False), P(0.97, 1, True)], centre) == centre
    assert margin.next_level([P(0.78, 0, True), P(1.17, 1, False)], centre) == centre


def test_next_level_steps_out_from_centre_until_the_moved_probes_disagree():
    centre = 0.85
    # P0 (a match far above) and a miss at the centre: a step up from the centre, not the middle of P0 and VREF
    assert margin.next_level([P(1.07, 1, True), P(0.848, 0, True, 0.5 * S)], centre) == pytest.approx(0.85 + 0.032)
    # a step that would pass the lowest match: the bracket's middle
    assert margin.next_level([P(0.87, 1, True), P(0.848, 0, True, 0.5 * S)], centre) == pytest.approx(0.859)
    # the moved probes disagree: halve, in either order
    both = [P(1.07, 1, True), P(0.848, 0, True, 0.5 * S), P(0.88, 1, True, 0.4 * S)]
    for order in (both, both[::-1]):
        assert margin.next_level(order, centre) == pytest.approx(0.864)
    down = [P(1.07, 1, True), P(0.84, 1, True, 0.5 * S), P(0.82, 0, True, 0.75 * S)]
    for order in (down, down[::-1]):
        assert margin.next_level(order, centre) == pytest.approx(0.83)
    up = [P(0.60, 0, True), P(0.85, 0, True, -0.9e-9), P(0.90, 1, True, -1.1e-9)]
    for order in (up, up[::-1]):
        assert margin.next_level(order, centre) == pytest.approx(0.875)


def test_next_level_stops_when_the_shift_is_used_up():
    assert margin.next_level([P(1.10, 1, True), P(0.80, 1, True, S)], 0.85) is None
    assert margin.next_level([P(0.67, 0, True), P(0.97, 0, True, -margin.SHIFT_LATE)], 0.85) is None
    # a limit on the other side stops nothing
    assert margin.next_level([P(0.67, 0, True), P(0.60, 0, True, S)], 0.85) is not None


def test_probe_step_known_answers():
    centre = 0.85
    late = margin.SHIFT_LATE
    shift_of = lambda level: max(-late, min(S, (0.60 - level) / 0.3e9))      # P0 at 0.60 V at SAE, a 0.3 V/ns line
    # the centre is 0.25 V above P0's level: 833 ps later, within reach
    target, shift, last = margin.probe_step([P(0.60, 0, True)], centre, shift_of)
    assert target == centre and shift == pytest.approx(-0.25 / 0.3e9) and not last
    # a target beyond reach: the limit, and no probe after it
    far = [P(0.60, 0, True), P(0.85, 0, True, -0.83e-9), P(0.882, 0, True, -0.94e-9)]
    target, shift, last = margin.probe_step(far, centre, lambda level: -late)
    assert target == pytest.approx(0.85 + 0.064) and shift == -late and last
    # already probed at the limit and still a miss: nothing left
    assert margin.probe_step(far + [P(0.90, 0, True, -late)], centre, shift_of) == (None, 0.0, True)
    # downward, out of reach after a match at the early limit
    down = [P(1.00, 1, True), P(0.95, 1, True, S)]
    assert margin.probe_step(down, centre, shift_of) == (None, 0.0, True)


# ---- the figures

def corner_waves(s0=0.5e9, s1=0.02e9, u0=0.6e9, u1=0.03e9, decisions=None):
    """{slot: Waves} of the corner's frozen and mid-scale transients, SAE 0.8 ns after each second edge (2.2 ns of
    race), the reading edge 1.2 ns after SAE, MLPRE up 0.4 ns after SAE."""
    d = {"S0": 1, "S1": 0, "U0": 1, "U1": 0} | (decisions or {})
    found = {}
    for plan, names in ((margin.frozen_plan(5), (("S1", s1), ("S0", s0))), (margin.mid_plan(), (("U1", u1), ("U0", u0)))):
        spec = {name: {"sae": 0.8e-9, "pre": 1.2e-9, "ml": ramp(slope), "decision": d[name]} for name, slope in names}
        table = waves(plan, spec)
        for name, _ in names:
            found[name] = margin.Waves(plan, table)
    return found


GOOD = trim.Trim(5, 7, "")
PROBES = [P(1.1, 1, True), P(0.9, 1, True), P(0.8, 0, True), P(0.5, 0, False)]


def test_figures_known_answer_use_each_margins_own_bound():
    values, notes = margin.figures(corner_waves(), VDD, PROBES, 0.85, GOOD)
    # match against hi = 0.9 V: S0 at 0.5 V/ns crosses at 1.8 ns, SAE at 2.2 ns: 400 ps; U0 at 0.6 V/ns: 700 ps
    assert values["match_setup_ps"] == pytest.approx(400, abs=6)
    assert values["match_setup_untrimmed_ps"] == pytest.approx(700, abs=6)
    # miss against lo = 0.8 V: S1 at 0.02 V/ns never gets there: the whole window, SAE to the reading edge
    assert values["miss_hold_ps"] == pytest.approx(1200, abs=6)
    assert values["miss_hold_untrimmed_ps"] == pytest.approx(1200, abs=6)
    assert (values["vsense_hi_mv"], values["vsense_lo_mv"], values["vsense_mv"]) == pytest.approx((900, 800, 850))
    # the bracket's 100 mV over S0's 0.5 V/ns at the crossing: 200 ps
    assert values["match_setup_err_ps"] == pytest.approx(200, rel=0.05)
    assert (values["trim_code"], values["trim_rejected"], values["trim_flip"], values["vref_mv"]) == (5, 0, 7, 850)


def test_figures_miss_uses_the_lower_bound_and_each_lines_own_crossing():
    # S1 at 0.4 V/ns: 0.88 V at SAE, above lo = 0.8 V since 2.0 ns: -200 ps (against hi it would be +50 ps);
    # U1 at 0.35 V/ns: 0.77 V at SAE, crosses 0.8 V at 2.286 ns, 86 ps after SAE
    values, _ = margin.figures(corner_waves(s1=0.4e9, u1=0.35e9), VDD, PROBES, 0.85, GOOD)
    assert values["miss_hold_ps"] == pytest.approx(-200, abs=6)
    assert values["miss_hold_untrimmed_ps"] == pytest.approx(86, abs=6)
    values, _ = margin.figures(corner_waves(s1=0.35e9, u1=0.4e9), VDD, PROBES, 0.85, GOOD)   # the other order
    assert values["miss_hold_ps"] == pytest.approx(86, abs=6)
    assert values["miss_hold_untrimmed_ps"] == pytest.approx(-200, abs=6)


def test_the_untrimmed_match_uses_s0_only_where_u0_is_no_slower():
    # only S0 (the frozen line, 1.05 V at SAE) read a match; the slow line read misses up to 0.8 V
    probes = [P(1.05, 1, False), P(0.8, 0, True), P(0.6, 0, True)]
    # frozen code 5, below mid-scale: U0 rises faster than S0, so S0's match bounds U0's threshold too
    values, _ = margin.figures(corner_waves(), VDD, probes, 0.85, GOOD)
    assert values["match_setup_ps"] == pytest.approx(100, abs=6)               # 0.5 V/ns: 1.05 V at 2.1 ns
    assert values["match_setup_untrimmed_ps"] == pytest.approx(450, abs=6)     # 0.6 V/ns: at 1.75 ns
    # frozen code 10, above it: U0 is slower than S0, and no match on the slow line bounds it
    values, notes = margin.figures(corner_waves(), VDD, probes, 0.85, trim.Trim(10, 12, ""))
    assert values["match_setup_ps"] == pytest.approx(100, abs=6)
    assert values["match_setup_untrimmed_ps"] == pytest.approx(-1200, abs=6)
    assert any("U0" in note and "no match" in note for note in notes)


def test_rejected_trim_fails_both_trimmed_rows_only():
    rejected = trim.Trim(None, 1, "transition at code 1, below the guard of 2")
    values, notes = margin.figures(corner_waves(), VDD, PROBES, 0.85, rejected)
    assert values["match_setup_ps"] == values["miss_hold_ps"] == margin.REJECTED_PS == -1000
    assert values["match_setup_untrimmed_ps"] == pytest.approx(700, abs=6)
    assert values["miss_hold_untrimmed_ps"] == pytest.approx(1200, abs=6)
    assert values["trim_rejected"] == 1 and values["trim_code"] == -1 and values["trim_flip"] == 1
    assert any("rejected" in note for note in notes)


@pytest.mark.parametrize("name, figure", [("S0", "match_setup_ps"), ("S1", "miss_hold_ps"), ("U0", "match_setup_untrimmed_ps"),
                                          ("U1", "miss_hold_untrimmed_ps")])
@pytest.mark.parametrize("decision", ["wrong", None])
def test_a_wrong_or_missing_decision_fails_its_row(name, figure, decision):
    want = 1 if name in ("S0", "U0") else 0
    found = corner_waves(decisions={name: (1 - want) if decision == "wrong" else None})
    values, notes = margin.figures(found, VDD, PROBES, 0.85, GOOD)
    # minus the time from SAE (0.8 ns after the second edge) to the reading edge (2 ns after it)
    assert values[figure] == pytest.approx(-1200, abs=6)
    assert any(name in note and "latch" in note for note in notes)
    others = {"match_setup_ps", "miss_hold_ps", "match_setup_untrimmed_ps", "miss_hold_untrimmed_ps"} - {figure}
    assert all(values[other] > 0 for other in others)


def test_no_bound_fails_the_rows_that_need_it():
    values, notes = margin.figures(corner_waves(), VDD, [P(1.1, 1, True), P(0.9, 1, True)], 0.85, GOOD)
    assert values["miss_hold_ps"] == pytest.approx(-1200, abs=6) and values["match_setup_ps"] > 0
    assert "vsense_lo_mv" not in values and "match_setup_err_ps" not in values
    values, _ = margin.figures(corner_waves(), VDD, [P(0.7, 0, True)], 0.85, GOOD)
    assert values["match_setup_ps"] == pytest.approx(-1200, abs=6) and values["miss_hold_ps"] > 0


def test_a_missing_transient_fails_its_rows():
    found = corner_waves()
    del found["U0"], found["U1"]
    values, notes = margin.figures(found, VDD, PROBES, 0.85, GOOD)
    assert values["match_setup_untrimmed_ps"] == values["miss_hold_untrimmed_ps"] == pytest.approx(-PERIOD * 1e12)
    assert values["match_setup_ps"] > 0 and sum("no waveform" in note for note in notes) == 2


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


def test_a_slow_lines_miss_above_a_match_is_no_contradiction():
    found = corner_waves()
    # the slow line read a miss at 0.93 V, the frozen line (S0) a match at 0.90 V: consistent, the slow line decides
    # higher; the same on the slow line alone is not
    values, notes = margin.figures(found, VDD, [P(0.93, 0, True), P(1.1, 1, True), P(0.90, 1, False)], 0.85, GOOD)
    assert not any("monotonic" in note for note in notes)
    assert (values["vsense_hi_mv"], values["vsense_lo_mv"], values["vsense_mv"]) == pytest.approx((900, 930, 1015))
    assert "match_setup_err_ps" not in values            # lo above hi: no width to give
    _, notes = margin.figures(found, VDD, [P(1.1, 1, True), P(0.90, 1, True), P(0.93, 0, True)], 0.85, GOOD)
    assert any("monotonic" in note for note in notes)


# ---- the session

@pytest.fixture
def needs_ngspice():
    """The session tests run ngspice: where it is missing they fail, never skip."""
    assert shutil.which("ngspice"), "ngspice is not installed"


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
def test_session_pauses_alters_a_source_and_starts_anew(tmp_path, monkeypatch):
    # the bench's mechanisms: stop, rewrite a PWL source ahead of the paused time, resume; a new transient from its
    # own operating point after a source was altered; then one at another temperature and supply in the session
    deck = tmp_path / "rc.sp"
    deck.write_text("* rc\nVS s 0 dc 1\nV1 a 0 pwl(0 0 1n 1 6n 1)\nR1 a b 1k\nC1 b 0 10f\nRT s t 1k\nCT t 0 1p\n.end\n")
    session = ngsession.Session(str(tmp_path))
    run = margin.Run(session, str(tmp_path))
    monkeypatch.setattr(margin, "SAVED", ["v(a)", "v(b)", "v(s)"])
    try:
        session.command(f"set wr_singlescale\nset wr_vecnames\nsource {deck}\nsave v(a) v(b) v(s)")
        output, tab = run.until(2e-9, "tran 10p 6n")
        assert 2e-9 <= tab["time"][-1] < 2.1e-9 and "TEMP = 27.000000" in output
        session.command("alter @v1[pwl] = [ 0 0 1n 1 3n 1 3.1n 0 6n 0 ]")
        _, tab = run.until(5e-9)
        assert measure.value_at(tab["time"], tab["v(a)"], 2.5e-9) == pytest.approx(1.0)
        assert measure.value_at(tab["time"], tab["v(a)"], 4e-9) == pytest.approx(0.0)
        # a new transient starts from the operating point of the sources as altered: V1 at 0.7 V from t = 0
        session.command("alter @v1[pwl] = [ 0 0.7 6n 0.7 ]")

        class Plan:
            def end(self):
                return 2e-9
        output, tab = run.transient(Plan())
        assert tab["time"][-1] == pytest.approx(2e-9 + margin.TAIL, abs=11e-12)
        assert tab["v(b)"][0] == pytest.approx(0.7) and "TEMP = 27.000000" in output
        session.command("alter vs dc=1.62\noption temp=-40")
        output, tab = run.until(1e-9, "tran 10p 2n")
        assert "TEMP = -40.000000" in output and tab["v(s)"][0] == pytest.approx(1.62)
    finally:
        session.close()


def test_vdda_rises_from_zero_before_the_first_edge():
    points = margin.vdda_points(1.62)
    assert points[0] == (0.0, 0.0) and level_at(points, margin.RAMP) == pytest.approx(1.62)
    assert all(b[1] >= a[1] for a, b in zip(points, points[1:]))
    assert level_at(points, margin.states.PULSE_END) < 0.05 * 1.62          # the pulses act on an unpowered array
    assert margin.RAMP < margin.FIRST_EDGE - 1e-9
    assert margin.sources(margin.scan_plan(0), 1.62)["VSUP"] == points


# ---- the settle measurement's schedule and verdict

def test_settle_plans():
    import margin_settle
    plan, step_edge = margin_settle.change_plan(7, settled=20e-9, after=[10e-9, 30e-9])
    src = margin.sources(plan, VDD)
    assert [s.name for s in plan.slots] == ["H0", "H1", "H2", "A0", "A1", "A2", "A3"]
    h2, a0, a1 = plan.slot("H2"), plan.slot("A0"), plan.slot("A1")
    assert plan.edges[plan.slot("H0").edge] == pytest.approx(margin.FIRST_EDGE)
    assert plan.edges[plan.slot("H1").edge] == pytest.approx(margin.FIRST_EDGE + 20e-9)
    assert step_edge == pytest.approx(plan.read_time(h2)) == pytest.approx(plan.edges[a0.edge])
    assert plan.edges[a1.edge] == pytest.approx(plan.read_time(a0))                   # back to back
    for name, delay in (("A2", 10e-9), ("A3", 30e-9)):
        assert plan.edges[plan.slot(name).edge] == pytest.approx(step_edge + delay)
    # the code: 7 up to 200 ps after the step's edge, 8 from then on
    assert trim_code(src, step_edge + margin.SKEW - 1e-12) == 7
    assert trim_code(src, step_edge + margin.SKEW + margin.EDGE) == 8 == trim_code(src, plan.end())
    # an idle stretch holds the clock low after half a period
    clk = src["VCLK"]
    assert level_at(clk, plan.edges[plan.slot("A3").edge] - 5e-9) == 0.0
    ref = margin_settle.reference_plan(8, settled=20e-9)
    assert [s.name for s in ref.slots] == ["R0", "R1", "R2"] and {s.code for s in ref.slots} == {8}
    assert trim_code(margin.sources(ref, VDD), 0.0) == 8
    with pytest.raises(ValueError):
        margin_settle.change_plan(15)
    with pytest.raises(ValueError):
        margin_settle.change_plan(7, after=[30e-9, 10e-9])


def test_settle_report_against_the_settled_reference():
    import margin_settle
    row = lambda mlr, ml, race=0.0: (mlr, ml, 0, 0, 0, race)
    found = {"H0": row(0.505, 1.00), "H2": row(0.500, 1.01), "R0": row(0.540, 1.10), "R2": row(0.530, 1.12),
             "A0": row(0.410, 0.80, 0.5e-9), "A1": row(0.545, 1.15, 4.5e-9)}
    lines = margin_settle.report(found, 7, 0.0)
    assert "moves by 30.00 mV" in lines[0]
    assert "A0, race 0.5 ns after the step's edge: -120.00 mV from R2 (-400.0 % of a code); word 0 -320.0 mV" in lines[1]
    assert "A1, race 4.5 ns after the step's edge: +15.00 mV from R2 (+50.0 % of a code)" in lines[2]
    assert "H0 (first search from the operating point) against H2: replica +5.00 mV (+16.7 % of a code)" in lines[3]
    assert "R0 (first search from the operating point) against R2: replica +10.00 mV (+33.3 % of a code)" in lines[4]
    with pytest.raises(ValueError):
        margin_settle.report(found | {"R2": row(0.49, 1.0)}, 7, 0.0)       # a code step that lowers the level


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


# ---- the fixture against the netlists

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


def word_gates():
    """{(line, model, L): W} of one word's gates on the lines that the 15 left-out words share: its slice's units,
    its latch and its clamp, read from the netlists (units as ml_slice instantiates them)."""
    net = os.path.join(ROOT, "netlist")
    found = {}

    def add(line, model, params, times=1):
        key = (line, model, params["l"])
        found[key] = found.get(key, 0.0) + times * params["w"]

    unit = {name: (nodes, model, params) for name, nodes, model, params in devices(os.path.join(net, "ml_unit.sp"))}
    for line in re.sub(r"\n\+", " ", open(os.path.join(net, "ml_slice.sp")).read()).split("\n"):
        words = line.split()
        if words and words[-1] == "ml_unit" and words[0][0] == "X":
            d, en, vbp, vbc, _ = words[1:6]
            for name, (nodes, model, params) in unit.items():
                gate = {"EN": en, "VBP": vbp, "VBC": vbc}.get(nodes[1])
                if gate and gate != "VSS":
                    add(gate, model, params)
    for name, (d, g, s, b), model, params in devices(os.path.join(net, "ml_sa.sp")):
        if g in ("VREF", "SAE"):
            add(g, model, params)
    for name, (d, g, s, b), model, params in devices(os.path.join(net, "word.sp")):
        if g == "MLPRE":
            add(g, model, params)
    return found


def test_the_left_out_words_loads_are_15_words_gates():
    want = {key: 15 * w for key, w in word_gates().items()}
    assert {key[0] for key in want} == {"VBP", "VBC", "VREF", "SAE", "MLPRE", "TRIMB0", "TRIMB1", "TRIMB2", "TRIMB3"}
    got = {}
    for name, (d, g, s, b), model, params in devices(margin.FIXTURE):
        if name.startswith("XL") and not name.startswith("XLCK"):
            assert d == s == b, f"{name}: a gate load has its channel and body on one rail"
            assert (b == "VDDP") == model.endswith("pfet_01v8") and b in ("VDDP", "VSS")
            key = (g, model, params["l"])
            got[key] = got.get(key, 0.0) + params["w"]
    # the input pair's W 2 and the kick-return W 0.64 share L 0.3 on VREF: one lump of their sum
    assert got == pytest.approx(want)
    assert "MLENB" not in open(margin.FIXTURE).read()


def test_the_fixture_ties_the_left_out_completions_high():
    body = margin.states.subcircuits([margin.FIXTURE])["margin_fixture"]
    ctl = [nodes for _, nodes, cell in body if cell == "ctl_drv"]
    assert len(ctl) == 1 and len(ctl[0]) == 24
    cmpl = ctl[0][2:19]
    assert cmpl[0] == "cmpl0" and cmpl[16] == "cmplr" and cmpl[1:16] == ["vddp"] * 15
    word = [nodes for _, nodes, cell in body if cell == "word"][0]
    rep = [nodes for _, nodes, cell in body if cell == "word_rep"][0]
    assert word[margin.word_ports().index("cmpl")] == "cmpl0" and rep[-3] == "cmplr"
