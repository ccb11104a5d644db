"""Known-answer stored-bit measures, as the macro and wake decks log them (sx_W_I, sy_W_I), shared by the
post-processing tests."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import stimulus  # noqa: E402


def measures(stored, vdd, wrong=()):
    """{sx_W_I, sy_W_I: volts} of every cell holding its pattern; the cells in wrong ((word, bit)) hold X inverted."""
    found = {}
    for w, pattern in stored.items():
        for i in range(16):
            x, y = stimulus.cell_state(pattern[15 - i])
            if (int(w), i) in wrong:
                x = 1 - x
            found[f"sx_{w}_{i}"], found[f"sy_{w}_{i}"] = x * vdd, y * vdd
    return found
