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


# ---- shortened scans: the scan ends two codes after the first match (or at code 15 with no match)

def shortened(flip, after=(1, 1)):
    return [0] * flip + [1] + list(after)


def test_shortened_clean_scan_picks_flip_less_guard():
    result = trim.pick(shortened(5))                 # codes 0-7: miss to code 4, match at 5, 6, 7
    assert (result.code, result.flip, result.reason) == (3, 5, "")
    assert trim.pick(shortened(9)).code == 7 and trim.pick(shortened(13)).code == 11


def test_shortened_flip_back_rejects_in_either_code_after():
    first = trim.pick(shortened(6, (0, 1)))
    second = trim.pick(shortened(6, (1, 0)))
    assert first.rejected and "code 7" in first.reason
    assert second.rejected and "code 8" in second.reason


def test_shortened_transition_below_guard_rejects():
    for flip in range(trim.GUARD):
        result = trim.pick(shortened(flip))
        assert result.rejected and "below the guard" in result.reason
    assert trim.pick(shortened(trim.GUARD)).code == 0


def test_transition_too_late_to_hold_two_codes_rejects():
    for readings in ([0] * 14 + [1, 1], [0] * 15 + [1]):
        result = trim.pick(readings)
        assert result.rejected and "before the 2 codes" in result.reason


def test_a_scan_that_stops_early_or_late_is_garbled():
    assert "garbled" in trim.pick(shortened(5)[:-1]).reason          # stops one code after the first match
    assert "garbled" in trim.pick(shortened(5) + [1]).reason          # goes on a code past the end
    assert "incomplete" in trim.pick([0] * 9).reason                  # stops with no match before code 15
    assert trim.pick([]).rejected and trim.pick([0] * 17).rejected


def test_a_missing_reading_in_a_shortened_scan_rejects():
    readings = shortened(5)
    readings[6] = None
    assert "VALID never rose" in trim.pick(readings).reason


def test_scan_done():
    assert not trim.scan_done([0] * 5 + [1])                          # first match: two codes to go
    assert not trim.scan_done([0] * 5 + [1, 0])                       # a flip back still runs to c_f + 2
    assert trim.scan_done(shortened(5)) and trim.scan_done(shortened(5, (0, 0)))
    assert not trim.scan_done([0] * 15) and trim.scan_done([0] * 16)
    assert trim.scan_done([0, 0, None]) and trim.scan_done([0, "x"])
    assert not trim.scan_done([])
