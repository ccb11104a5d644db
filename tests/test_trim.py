"""The trim procedure's decision rules (R5) on synthetic REP_MATCH sequences."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "trim"))
import trim  # noqa: E402


def flags(flip):
    return [0] * flip + [1] * (trim.CODES - flip)


def test_clean_transition_picks_flip_less_guard():
    result = trim.pick(flags(9))
    assert (result.code, result.flip, result.reason) == (7, 9, "")


def test_transition_at_the_guard_gives_code_zero():
    assert trim.pick(flags(trim.GUARD)).code == 0


def test_no_transition_rejects_never_code_15():
    result = trim.pick([0] * trim.CODES)
    assert result.rejected and "no transition" in result.reason


def test_transition_below_guard_rejects():
    for flip in range(trim.GUARD):
        result = trim.pick(flags(flip))
        assert result.rejected and "below the guard" in result.reason


def test_flip_back_rejects():
    readings = flags(6)
    readings[11] = 0
    result = trim.pick(readings)
    assert result.rejected and "flips back" in result.reason and "code 11" in result.reason


def test_missing_valid_rejects():
    readings = flags(6)
    readings[3] = None
    assert "VALID never rose" in trim.pick(readings).reason


def test_garbled_inputs_reject():
    assert trim.pick(flags(6)[:-1]).rejected
    assert trim.pick("1111").rejected
    assert trim.pick([0, 2] + flags(6)[2:]).rejected
    assert trim.pick([True] + flags(6)[1:]).rejected
    assert trim.pick(trim.read_flags("0\n0\nx\n" + "1\n" * 13)).rejected


def test_read_flags_text():
    text = "# code 0 first\n0\n0\n0\n-\n" + "1\n" * 12
    readings = trim.read_flags(text)
    assert readings[:4] == [0, 0, 0, None] and len(readings) == 16


def test_codes_in_both_orders_do_not_pass():
    # a replica that reads match first and miss later (a swapped sign) is a flip-back, never a code
    assert trim.pick([1] * 8 + [0] * 8).rejected
