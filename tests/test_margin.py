"""The margin bench's measurements on synthetic waveforms with known answers, and the ngspice session driver."""

import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import margin  # noqa: E402
import measure  # noqa: E402
import ngsession  # noqa: E402

VDD = 1.8
STEP = 5e-12


def ramp(t, t0, slope):
    return max(0.0, (t - t0) * slope)


def table(slot, sae_at, pre_at, ml_a, ml_b, valid_at=None, flags=None, slots=8):
    """A waveform table over the given slots: SAE rises at sae_at after each slot's second edge, and so on."""
    end = margin.edge(margin.slot_edge(slots) + 1)
    times = [i * STEP for i in range(int(end / STEP) + 1)]
    cols = {name: [] for name in ("v(xf.sae)", "v(xf.mlpre)", "v(ml_a)", "v(ml_b)", "v(valid)", "v(match_a)", "v(match_b)", "v(rep_match)")}
    for t in times:
        s = max(0, min(slots - 1, int((t - margin.edge(margin.FIRST)) // (2 * 2e-9)))) if t >= margin.edge(margin.FIRST) else 0
        start = margin.edge(margin.slot_edge(s))
        sense = margin.edge(margin.slot_edge(s) + 1)
        cols["v(xf.sae)"].append(VDD if t >= sense + sae_at else 0.0)
        cols["v(xf.mlpre)"].append(VDD if t >= sense + pre_at or t < start + 0.3e-9 else 0.0)
        cols["v(ml_a)"].append(ml_a(t - start) if t >= start + 0.3e-9 else 0.0)
        cols["v(ml_b)"].append(ml_b(t - start) if t >= start + 0.3e-9 else 0.0)
        cols["v(valid)"].append(VDD if valid_at is not None and t >= sense + valid_at else 0.0)
        f = flags[s] if flags else (0, 0, 0)
        cols["v(match_a)"].append(VDD * f[0])
        cols["v(match_b)"].append(VDD * f[1])
        cols["v(rep_match)"].append(VDD * f[2])
    cols["time"] = times
    return cols


def test_match_setup_and_miss_hold_known_answer():
    # ML_A rises 1 V/ns from 0.3 ns after the slot's edge: it crosses 0.5 V at 0.8 ns; SAE at 2 + 0.4 ns
    # ML_B rises 0.2 V/ns: crosses 0.6 V at 3.3 ns, after SAE (2.4 ns) by 0.9 ns, before MLPRE (2 + 1.5 ns)
    tab = table(0, 0.4e-9, 1.5e-9, lambda x: ramp(x, 0.3e-9, 1e9), lambda x: ramp(x, 0.3e-9, 0.2e9))
    setup, hold = margin.margins(tab, VDD, 0, 0.5, 0.6)
    assert setup == pytest.approx(2.4e-9 - 0.8e-9, abs=10e-12)
    assert hold == pytest.approx(3.3e-9 - 2.4e-9, abs=10e-12)


def test_miss_line_above_threshold_at_sae_gives_a_negative_hold():
    # ML_B crosses 0.3 V at 1.8 ns, before SAE at 2.4 ns: hold = -0.6 ns
    tab = table(0, 0.4e-9, 1.5e-9, lambda x: ramp(x, 0.3e-9, 1e9), lambda x: ramp(x, 0.3e-9, 0.2e9))
    _, hold = margin.margins(tab, VDD, 0, 0.5, 0.3)
    assert hold == pytest.approx(1.8e-9 - 2.4e-9, abs=10e-12)


def test_a_miss_line_that_never_crosses_holds_to_mlpre():
    tab = table(0, 0.4e-9, 1.5e-9, lambda x: ramp(x, 0.3e-9, 1e9), lambda x: 0.1)
    _, hold = margin.margins(tab, VDD, 0, 0.5, 0.6)
    assert hold == pytest.approx(1.1e-9, abs=10e-12)


def test_no_sense_enable_fails():
    tab = table(0, 5e-9, 1.5e-9, lambda x: x, lambda x: 0.0)
    with pytest.raises(measure.MeasureError):
        margin.margins(tab, VDD, 0, 0.5, 0.6)


def test_threshold_from_the_staircase_both_ways():
    # slots 2..7 at VREF + STAIR: A turns between the 3rd and 4th level, B between the 5th and 6th
    flags = [(0, 0, 0)] * 2 + [(0, 0, 0), (0, 0, 0), (0, 0, 0), (1, 0, 0), (1, 0, 0), (1, 1, 0)]
    tab = table(0, 0.4e-9, 1.5e-9, lambda x: 0.0, lambda x: 0.0, valid_at=0.9e-9, flags=flags)
    va = margin.threshold(tab, VDD, "v(match_a)", 0.45)
    vb = margin.threshold(tab, VDD, "v(match_b)", 0.45)
    assert va == pytest.approx(0.45 + (margin.STAIR[2] + margin.STAIR[3]) / 2)
    assert vb == pytest.approx(0.45 + (margin.STAIR[4] + margin.STAIR[5]) / 2)
    assert vb > va


@pytest.mark.parametrize("decided", [[0] * 6, [1] * 6, [0, 1, 0, 1, 1, 1]])
def test_threshold_without_a_single_turn_fails(decided):
    flags = [(0, 0, 0)] * 2 + [(d, 0, 0) for d in decided]
    tab = table(0, 0.4e-9, 1.5e-9, lambda x: 0.0, lambda x: 0.0, valid_at=0.9e-9, flags=flags)
    with pytest.raises(measure.MeasureError):
        margin.threshold(tab, VDD, "v(match_a)", 0.45)


def test_readings_need_valid():
    flags = [(0, 0, 1)] * 8
    with_valid = table(0, 0.4e-9, 1.5e-9, lambda x: 0.0, lambda x: 0.0, valid_at=0.9e-9, flags=flags)
    without = table(0, 0.4e-9, 1.5e-9, lambda x: 0.0, lambda x: 0.0, valid_at=None, flags=flags)
    assert margin.readings(with_valid, VDD, 8) == [1] * 8
    assert margin.readings(without, VDD, 8) == [None] * 8


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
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
