"""The production trim procedure of Jerit's match-line current.

Run once per die at the tester's condition (the die's process, 1.8 V, 27 C), after READY: TRIM steps upward
from 0, one search per code, each code held at least 250 ns before the search that reads it (ml_bias turns a
trim group on over 110 to 250 ns, so a search soon after a step sees I_ML codes below the new code's value;
doc/notes.md), and REP_MATCH of the replica word (a one-bit miss k times weaker than a cell's) is read only
with VALID. The replica reads as a miss while I_ML < V_SENSE/(k*R_miss) and as a match above it. The scan
ends two codes after the first match, or at code 15 if no code matched. The procedure needs one clean
miss-to-match transition at a code c_f >= GUARD that holds for the two codes after it, and picks c_f - GUARD;
the code is then frozen in the die's fuses (R4, R5).

A die is rejected, never given code 15, when: the replica never reads as a match (no transition); it reads
as a match at a code below GUARD (the guard cannot be kept); a code after the transition reads as a miss
again (a non-monotonic step); the transition comes so late that the two codes after it do not exist (c_f 14
or 15); or a reading is missing or not a flag (VALID never rose, a garbled record), or the record is not a
scan that the procedure makes (codes 0 to c_f + 2, or 0 to 15).
"""

import dataclasses
import sys

CODES = 16
HOLD = 2   # codes after the first match that must read as matches too; the scan ends there
GUARD = 2  # codes backed off from the first false match: I_ML(c_f - 2) is 1/(1 + 2/(4 + c_f)) of the flip current


@dataclasses.dataclass(frozen=True)
class Trim:
    code: int | None  # the frozen code, None for a rejected die
    flip: int | None  # c_f, the first code read as a match, where there is one
    reason: str       # why the die was rejected, or "" for a trimmed one

    @property
    def rejected(self):
        return self.code is None


def pick(readings, guard=GUARD):
    """The trim decision from one reading a code, from code 0 upward: a shortened scan (codes 0 to c_f + 2) or
    a whole one (codes 0 to 15).

    Each reading is 1 (REP_MATCH high when VALID rose: a match), 0 (a miss), or None where VALID never rose.
    """
    if not isinstance(readings, (list, tuple)) or not 0 < len(readings) <= CODES:
        return Trim(None, None, f"garbled: from 1 to {CODES} readings are needed, one a code from code 0")
    for code, value in enumerate(readings):
        if value is None:
            return Trim(None, None, f"no reading at code {code}: VALID never rose")
        if isinstance(value, bool) or value not in (0, 1):
            return Trim(None, None, f"garbled: reading {value!r} at code {code} is not a flag")
    last = len(readings) - 1
    flip = next((code for code, value in enumerate(readings) if value == 1), None)
    if flip is None:
        if last < CODES - 1:
            return Trim(None, None, f"incomplete: the scan stops at code {last} with no match")
        return Trim(None, None, "no transition: the replica never read as a match")
    if last not in (min(flip + HOLD, CODES - 1), CODES - 1):
        return Trim(None, flip, f"garbled: the scan stops at code {last}, neither {HOLD} codes after its first match "
                                f"(code {flip}) nor at code {CODES - 1}")
    if any(value == 0 for value in readings[flip:]):
        back = next(code for code in range(flip, len(readings)) if readings[code] == 0)
        return Trim(None, flip, f"flips back: a match at code {flip}, a miss again at code {back}")
    if flip < guard:
        return Trim(None, flip, f"transition at code {flip}, below the guard of {guard}")
    if flip + HOLD > CODES - 1:
        return Trim(None, flip, f"transition at code {flip}: the scan ends at code {CODES - 1}, before the "
                                f"{HOLD} codes that must hold after it")
    return Trim(flip - guard, flip, "")


def scan_done(readings):
    """Whether the scan may stop after these readings (codes 0 up): at code 15, at a missing or garbled reading
    (the die is rejected whatever follows), or two codes after the first match."""
    if len(readings) >= CODES:
        return True
    if any(value is None or isinstance(value, bool) or value not in (0, 1) for value in readings):
        return True
    flip = next((code for code, value in enumerate(readings) if value == 1), None)
    return flip is not None and len(readings) >= flip + HOLD + 1


def read_flags(text):
    """Readings from text: one line a code, '1', '0' or '-' (no VALID). Anything else is garbled."""
    readings = []
    for line in text.split("\n"):
        word = line.split("#")[0].strip()
        if not word:
            continue
        readings.append({"1": 1, "0": 0, "-": None}.get(word, "garbled:" + word))
    return readings


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: trim.py FLAGS_FILE (one line a code: 1, 0 or -)")
    result = pick(read_flags(open(argv[1]).read()))
    if result.rejected:
        print(f"trim_rejected = 1\n# rejected: {result.reason}")
        return 1
    print(f"trim_code = {result.code}\ntrim_rejected = 0")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
