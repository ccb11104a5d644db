"""trim/frozen.py's table: each process's frozen code and flip from trim.pick, in both orders of unequal codes; a
die that the trim rejects fails the table (no code is ever written for it)."""

import os
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "trim"))
import frozen  # noqa: E402
import trim  # noqa: E402


def scan(flip):
    """Readings of a scan whose first match is at code flip, ending two codes after it."""
    return [0] * flip + [1] * (trim.HOLD + 1)


def test_codes_per_process_both_orders():
    for a, b in ((9, 6), (6, 9)):
        results = {"ss": (trim.pick(scan(a)), scan(a)), "ff": (trim.pick(scan(b)), scan(b))}
        table = frozen.codes_table(results)
        assert table["codes"] == {"ss": a - trim.GUARD, "ff": b - trim.GUARD}
        assert table["flips"] == {"ss": a, "ff": b}
        assert table["readings"]["ss"] == scan(a)


def test_a_rejected_die_fails():
    bad = [0] * 16                       # never a match: rejected
    results = {"tt": (trim.pick(scan(8)), scan(8)), "fs": (trim.pick(bad), bad)}
    with pytest.raises(frozen.FrozenError, match="fs"):
        frozen.codes_table(results)
