"""Margin bench: the production trim and the current-race margins of one mismatch sample, in one ngspice session
with one netlist expansion.

Fixture (bench/margin_fixture.sp): the macro's search path around word 0, about 1,550 transistors with the host's
buffers: sequencer (758), control-line drivers, bias, header, trim replica and one word, whole; of the search-line
drivers, the KEY register's clock buffer and the one column of the bit that the two keys change (TOGGLE), whose
other 15 columns' clock gates load CK and CKB. KEY_MATCH and KEY_MISS differ in bit 0 only, so search-line pairs
1 to 15 hold one level for the whole run; the fixture ties them to the rails as the key sets them, with their wire
and the left-out words' compare gates kept (check_held_lines checks the ties against the key; a key that moves a
held bit fails). The 15 other words' slices, latches and compare gates load the shared lines as one kit device a
line and gate type. Against the whole sl_drv, on a tt run without mismatch: the replica's levels at SAE in the
scan within 2.1 mV, VREF within 0.9 mV, S0's and S1's levels at SAE within 0.3 mV, U0's margin within 1 ps. P
moved (below). It starts awake from 20 uA current pulses that end at 200 ps (the sequencer's flip-flops idle and
awake, the KEY register bit at 0, word 0 holding WORD), never from .ic and never through the 17-cycle wake; until
the pulses end the host's inputs agree with that state. VDDA (array and sequencer) starts at 0 V and rises over
RAMP (vdda_points: the operating point at the full supply was not unique, and the solver left cells half-way or
wrong in ff at 105 C), and the first clock edge comes at FIRST_EDGE. Host inputs come from PWL sources through
kit buffers and change 200 ps after a rising edge; the clock comes through a kit clock buffer; each supply pin
through 1 ohm and 0.5 nH with 100 pF (VDDA's returned to the host's ground, VDDPER's to the VSS pin, which has 1
ohm and 0.5 nH too).

One session: `source` once (one expansion, one mismatch draw), then two transients of that same circuit.
1. Trim scan at the tester's condition, 1.8 V and 27 C (`option temp=27`, the supply sources at 1.8 V). TRIM
   steps up from code 0, one search a code. The code changes 200 ps after the reading edge of the previous code
   (the edge after that search's second cycle, when its latch has decided), and the search starts at the next
   edge, 1.8 ns later (SCAN_GAP = 1: three cycles a code). bench/margin_settle.py, on tt sample 1 after the
   7-to-8 step (every trim switch turns; one code 30 mV there): with gap 1 the first search at the new code reads
   2.9 mV (10 % of a code) above a search at the settled code that also follows an idle cycle, and a search that
   follows an idle cycle reads 11 mV above one that follows a search (every scan search follows one idle cycle);
   with gap 0 (two cycles a code: the next search accepted at the reading edge, the step landing 0.5 ns before
   its race starts) it reads 87 mV (3 codes) above a settled search that also follows a search, so the scan keeps
   three cycles a code. A step at the falling edge of the second cycle would come before VALID (1.4 ns after the
   second edge at tt). REP_MATCH is read 50 ps before the reading edge, and only if VALID rose after the
   search's accepting edge and is high then. The
   transient pauses at each reading (`stop when time > t`, then `resume`), and the scan ends two codes after the
   first match, at code 15, or at the first missing reading (trim.scan_done); trim/trim.py decides from it.
2. At the corner's supply and temperature, the same draw: `alter` sets the supply and host supply sources,
   `option temp` the temperature, `alter @V[pwl]` rewrites the host's PWL sources, and a new transient starts from
   its own operating point. Searches, every two cycles: P (KEY_MATCH at code SLOW, its SAE edge SHIFT_MAX early: a
   probe, see below), TRIM to the frozen code, S1 (KEY_MISS), S0 (KEY_MATCH), the
   probes B (KEY_MATCH), TRIM to 8, U1 (KEY_MISS), U0 (KEY_MATCH). Each margin slot follows a search of the other
   key, so bit 0's search lines switch in every one of them, and the trimmed and untrimmed slots use the same keys.
   KEY holds through the cycle after its search, as the macro bench's host holds it (the KEY register samples on
   the gated CKK, about 0.6 ns after the host's edge at tt: a key changed 200 ps after the edge is taken instead).
   A die that the trim rejects runs these slots at code 8.
ngspice prints "Doing analysis at TEMP = ..." at each transient and resume; the bench checks it against the
phase's temperature, and the supply sources in the waveform against the phase's supply, and says so in its output
("# phase ...") besides the session log's echo lines. The session log (session.log) gives each command's
wall time.

V_SENSE from word 0's own latch on its own match line (nothing but the circuit touches the line). A probe is S0
again (the frozen code, KEY_MATCH, the same slope of the matched line) with the clock edge that launches SAE moved
by a shift: the cycle from the probe's accepting edge is PERIOD - shift long, the next one PERIOD, so the latch
has the same time from SAE to MLPRE's rise and to its reading as in S0. The line stands at another level when SAE
reaches the latch, and the latch's nodes A and B at the reading edge say how it decided. While the transient
pauses at each reading, the next probe's level is chosen (next_level, probe_step): first VREF, then outward,
VREF -+ 32, 64 mV, while the probes decide one way, then halving; a target level becomes a shift through S0's own
waveform (each aim corrected by how far the previous probe landed from its target), and the level recorded is
the line's measured level at the probe's SAE. A probe's request is made a cycle before its level is known, so a
probe with nothing left to narrow repeats S0, and a probe taken as far as the shift goes is the last (at tt and
ff_hot the frozen line read a match at every level within reach). At most PROBES = 3 probes, the shift within
+-SHIFT_MAX (a 1.2 ns cycle, above the sequencer's s1-to-SAE path): where the threshold lies within 32 mV of VREF
the bracket is 16 mV, within 64 mV 32 mV; the matched line rises 0.36 to 0.39 mV/ps where it crosses (tt and
ff_hot), so match_setup_err_ps is at most about 45 and 90 ps, always on the short side (a margin printed at or
above 150 ps holds), against measured match margins of 740 to 1,230 ps. The miss margins use lo (from P, 289 to
371 mV at tt and ff_hot), above the miss lines' highest level in the window (S1 118 to 155 mV, U1 163 to 188
mV, the latch's kick at SAE included), so they run to MLPRE's rise whatever the bracket.
P adds the lowest level that a matched line reaches (the slowest code, SAE early). With the held key lines its
search no longer loads seven key bits, whose edges had lifted the line by about 140 mV at tt: it stands at 290
mV at SAE at tt and 370 mV at ff_hot (435 and 540 mV before), where word 0's latch decided it nearly
metastably at ff_hot (both nodes near 0.8 V 150 ps after SAE, in both fixtures). At ff_hot sample 2 it read a
match at 369 mV (sample 1 a miss at 371 mV): no level within reach was read as a miss, and the miss margins fail
there for want of a lower bound (below).
A line that rises more slowly is decided at a higher level (it gains less during the decision), and a flat one
higher still. So each margin takes the bound that errs on its own unfavourable side: the match margins use hi,
the lowest level read as a match on the frozen code's line or a slower one (an upper bound of the frozen code's
threshold; U0 at code 8 rises faster still); the miss margins use lo, the highest level read as a miss on any
probed line (a lower bound of a flat line's threshold). Printed: vsense_hi_mv, vsense_lo_mv, and where the frozen
code's line was read both ways, vsense_mv (the middle of that bracket), vsense_bracket_mv (its width) and
match_setup_err_ps (the width over the line's slope where it crosses hi: how much shorter than the true one the
match margin may be; never longer). Where every probed level read a match, the match margins are lower bounds,
said so. No decided miss leaves the miss margins without a bound: they fail, with the reason. The kickback of the
15 left-out latches on VREF is not in the fixture (the macro bench's vref_kick_mv measures it).

Figures, each printed once a sample (`name = number`):
- match_setup_ps: t(SAE) - t(the matched line crosses hi), S0; match_setup_untrimmed_ps: the same, U0.
- miss_hold_ps: how long after SAE the one-bit-miss line stays below lo, S1, the window ending when MLPRE rises
  (up to a period after the reading edge; the reading edge if it does not); negative if the line is above lo at
  SAE (minus the time since it crossed). miss_hold_untrimmed_ps: the same, U1.
- trim_code (-1 for a rejected die), trim_rejected, trim_flip (c_f, -1 if none), vref_mv (VREF at S0's SAE) and
  the V_SENSE values above.
A margin slot whose latch has not decided by its reading edge, or decided the wrong way, prints its measured
figure if that already fails, else minus the time from SAE to the reading edge; a slot with no SAE prints minus a
period; a reason line goes with each. A die that the trim rejects prints REJECTED_PS for both trimmed margins; a
sample never drops out of the rows.

Steps: 50 ps in both phases. Against 20 ps (scan) and 10 ps (phase 2) on one tt sample, the replica's levels at
SAE moved by under 0.5 mV (one code is 40 to 80 mV) and the margins by under 5 ps; a 100 ps scan step moved the
levels by up to 4.5 mV and was not taken.
Cost, measured with two samples side by side (`signoff sim -j 2 ... --samples 2` at tt, ff_hot and ss_cold; this
bench prints each phase's share from ngspice's rusage): 184 to 229 s of CPU a sample and 1.25 to 1.35 GB (270 to
400 s and 1.9 GB with the whole sl_drv and four probes), against the plan's budget of about 60 s. Load and
expansion 4 to 7 s; the scan 92 to 142 s (6 ns a code, 8 or 9 codes, 50 to 56 ns); phase 2 74 to 88 s (32 to 41
ns). Where the time goes: 1.8 to 2.6 s of CPU a simulated ns, that is 44 to 69 time points a ns (a fifth of them
rejected by the truncation-error test; a larger iteration limit changed none of them), 4.3 to 5.0 Newton
iterations a point and 8 to 9 ms an iteration, three quarters of it evaluating the devices (the kit's BSIM4 with
its body-resistor network, about 5.4 equations a transistor); the points cluster at the clock's edges, once a
ns, where the sequencer switches. The sequencer is half of the transistors and stays whole, and the protocol sets
the simulated time (three cycles a code, above), so no further cut of the fixture or the schedule reaches 60 s.
Tried and not taken: a 100 ps scan step (15 % less scan time, the replica's levels moved 4.5 mV), ngspice's
bypass option (20 % less time a ns in one trial, none in the whole bench, the levels moved up to 7.7 mV), looser
vntol, abstol and chgtol (more iterations, not fewer), the host's sources as behavioural sources without
breakpoints (12 % fewer iterations on a 16 ns stretch, but the probes rewrite the host's PWL sources by alter).
"""

import dataclasses
import math
import os
import re
import resource
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "trim"))
import measure  # noqa: E402
import ngsession  # noqa: E402
import states  # noqa: E402
import stimulus  # noqa: E402
import trim  # noqa: E402

FIXTURE = os.path.join(HERE, "margin_fixture.sp")
WORD = "101001100101x100"          # word 0, bit 15 first: bit 0 a stored 0 (X=1, Y=0), bit 2 a don't care
KEY_MATCH = "1010011001010100"
KEY_MISS = "1010011001010101"      # bit 0 flipped: SL0 meets X0 = 1, a one-bit miss through one compare stack
TOGGLE = 0                         # the one key bit that the searches change; the fixture holds the others on the rails
KEY_START = KEY_MATCH[:15 - TOGGLE] + "0" + KEY_MATCH[16 - TOGGLE:]   # the key seen at t = 0: the register bit at 0
MID = 8                            # the untrimmed mid-scale code
SLOW = 0                           # the lead-in probe's code: the slowest matched line
PERIOD, SKEW, EDGE = stimulus.PERIOD, stimulus.SKEW, stimulus.EDGE
START = states.PULSE_END           # the host presents the first edge's inputs once the starting pulses have ended
FIRST_EDGE = 3.6e-9                # the first rising clock edge: VDDA has risen (RAMP) and rung down to within 1.5 %
RAMP = 2.5e-9                      # s: VDDA's rise from 0 at the start of each transient (vdda_points)
SCAN_VDD, SCAN_TEMP = 1.8, 27.0
SETTLE = 0                         # phase 2: idle cycles after the one in which TRIM changes
SCAN_GAP = 1                       # the scan: cycles from a code's reading edge to the next code's search (margin_settle.py)
SCAN_STEP, MEASURE_STEP = 50e-12, 50e-12   # ngspice's maximum time step in the two phases (see the docstring)
PROBES = 3                         # probe searches at the frozen code, at most
FIRST_STEP = 0.032                 # V: the first step away from a known decision while no bracket exists
RESOLUTION = 0.004                 # V: no more probes once the frozen-code bracket is this narrow
SHIFT_MAX = 0.8e-9                 # s: the most by which a probe moves its SAE edge either way (a 1.2 ns cycle)
READ_SETUP = 50e-12                # a flag is read this long before the host's sampling edge
REJECTED_PS = -1000.0
SAVED = ["v(clk)", "v(valid)", "v(rep_match)", "v(match)", "v(xf.sae)", "v(xf.mlpre)", "v(xf.ml)", "v(xf.mlr)",
         "v(xf.vref)", "v(xf.vbp)", "v(xf.vbc)", "v(xf.xw.xsa.a)", "v(xf.xw.xsa.b)", "v(vdda_s)", "v(vddper_s)",
         "v(hvdd)"]
INPUTS = ["SEARCH", f"KEY{TOGGLE}"] + [f"TRIM{b}" for b in range(4)]
HOLD_UNTIL = 1e-6                  # s: every PWL source ends on a point this late (after any phase's end)
ALTER_LIMIT = 3000                 # characters: ngspice drops the tail of a longer `alter` vector silently


# ---------------------------------------------------------------- the host's schedule

@dataclasses.dataclass
class Cycle:
    """One clock cycle: its length and what the host presents for the edge that starts it."""
    length: float
    search: int
    key: str
    code: int


@dataclasses.dataclass
class Slot:
    """One search: its accepting edge (index), key, code and what it is for."""
    name: str
    edge: int
    key: str
    code: int


class Plan:
    """A phase's host schedule: cycles from the first rising edge at FIRST_EDGE, and the searches in them. Until
    START the host's inputs agree with the starting state (no request, the KEY register's bit at 0, the first
    cycle's code), so that the operating point holds what the pulses store."""

    def __init__(self, cycles, slots):
        self.cycles, self.slots = cycles, slots
        self.initial = Cycle(0.0, 0, KEY_START, cycles[0].code)
        self.edges = [FIRST_EDGE]
        for cycle in cycles:
            self.edges.append(self.edges[-1] + cycle.length)

    def slot(self, name):
        return next(slot for slot in self.slots if slot.name == name)

    def read_time(self, slot):
        """The host's sampling edge after the search's second cycle."""
        return self.edges[slot.edge + 2]

    def end(self):
        return self.edges[-1]


def _with_keys(cycles, initial=KEY_START):
    """Each idle cycle holds the last search's key, as the macro bench's host does (KEY holds until the next
    request sets it): the KEY register samples on the gated clock CKK, which reaches it after the host's 200 ps."""
    held = initial
    for cycle in cycles:
        if cycle.search:
            held = cycle.key
        cycle.key = held
    return cycles


def scan_plan(gap=SCAN_GAP, codes=trim.CODES):
    """Phase 1: one search a code from 0 up. TRIM steps 200 ps after the reading edge of the previous code's search,
    and the next search is accepted `gap` cycles after that edge: with gap 0 at the reading edge itself (back to back,
    the step landing 200 ps into the search's first cycle, before its race starts), with gap 1 after the reading
    edge's cycle, idle; each gap cycle after the first is idle at the new code. A cycle's code is what the host
    presents for the edge that starts it, from 200 ps after the edge before."""
    if isinstance(gap, bool) or not isinstance(gap, int) or gap < 0:
        raise ValueError(f"gap {gap!r}: a whole number of cycles")
    cycles, slots = [], []
    for code in range(codes):
        slots.append(Slot(f"scan{code}", len(cycles), KEY_MATCH, code))
        first = max(code - 1, 0) if gap == 0 else code        # gap 0: the previous code until 200 ps after this edge
        cycles += [Cycle(PERIOD, 1, KEY_MATCH, first), Cycle(PERIOD, 0, KEY_MATCH, code)]
        if gap:
            cycles.append(Cycle(PERIOD, 0, KEY_MATCH, code))
            cycles += [Cycle(PERIOD, 0, KEY_MATCH, min(code + 1, codes - 1)) for _ in range(gap - 1)]
    if gap == 0:
        cycles.append(Cycle(PERIOD, 0, KEY_MATCH, codes - 1))          # the last reading edge's cycle
    return Plan(_with_keys(cycles), slots)


def measure_plan(frozen, shifts, settle=SETTLE):
    """Phase 2: P (KEY_MATCH at code SLOW with its SAE edge SHIFT_MAX early: the lowest level a matched line
    reaches, a probe of the latch; it also loads the KEY register), TRIM to the frozen code, S1 (KEY_MISS), S0 (KEY_MATCH) and the probes B (KEY_MATCH) at the frozen
    code, TRIM to MID, U1 (KEY_MISS) and U0 (KEY_MATCH). Each margin slot follows a search of the other key.
    shifts[i] moves probe Bi's SAE edge earlier (positive) or later (negative)."""
    cycles, slots = [], []

    def search(name, key, code, length=PERIOD):
        slots.append(Slot(name, len(cycles), key, code))
        cycles.extend([Cycle(length, 1, key, code), Cycle(PERIOD, 0, key, code)])

    def change(old, new):
        """The reading edge's cycle at the old code, then `settle` idle cycles at the new one."""
        cycles.append(Cycle(PERIOD, 0, KEY_MATCH, old))
        cycles.extend(Cycle(PERIOD, 0, KEY_MATCH, new) for _ in range(settle))

    search("P", KEY_MATCH, SLOW, PERIOD - SHIFT_MAX)
    change(SLOW, frozen)
    search("S1", KEY_MISS, frozen)
    search("S0", KEY_MATCH, frozen)
    for i, shift in enumerate(shifts):
        search(f"B{i}", KEY_MATCH, frozen, PERIOD - shift)
    change(frozen, MID)
    search("U1", KEY_MISS, MID)
    search("U0", KEY_MATCH, MID)
    cycles.append(Cycle(PERIOD, 0, KEY_MATCH, MID))                          # U0's reading edge
    return Plan(_with_keys(cycles), slots)


def _bit(key, i):
    return int(key[15 - i])


def held_bits(key):
    """The key's bits that the fixture holds on the rails: {bit: level}, every bit but TOGGLE."""
    return {i: _bit(key, i) for i in range(16) if i != TOGGLE}


def input_levels(plan):
    """{input: [level (0 or 1) at t = 0, then for each edge]}, the levels that the host presents."""
    cycles = [plan.initial] + plan.cycles
    levels = {"SEARCH": [c.search for c in cycles]}
    for cycle in cycles:
        if held_bits(cycle.key) != held_bits(KEY_MATCH):
            raise ValueError(f"key {cycle.key}: the fixture holds every bit but {TOGGLE} as in {KEY_MATCH}")
    levels[f"KEY{TOGGLE}"] = [_bit(c.key, TOGGLE) for c in cycles]
    for b in range(4):
        levels[f"TRIM{b}"] = [(c.code >> b) & 1 for c in cycles]
    return levels


def _ps(t):
    return f"{t * 1e12:.1f}p"


def pwl_points(plan, levels, vdd):
    """A synchronous host's input from its levels (input_levels): the starting level, then the level for edge j
    applied from 200 ps after edge j-1 (from START for the first edge), with 80 ps edges."""
    points = [(0.0, levels[0])]
    for j in range(1, len(levels)):
        if levels[j] != levels[j - 1]:
            t = START if j == 1 else plan.edges[j - 2] + SKEW
            points += [(t, levels[j - 1]), (t + EDGE, levels[j])]
    points.append((HOLD_UNTIL, levels[-1]))
    return [(t, level * vdd) for t, level in points]


def clock_points(plan, vdd):
    """The host clock: rising at each edge, falling half-way through each cycle, 80 ps edges."""
    points = [(0.0, 0.0)]
    for t, cycle in zip(plan.edges, plan.cycles):
        half = cycle.length / 2
        points += [(t - EDGE / 2, 0.0), (t + EDGE / 2, vdd), (t + half - EDGE / 2, vdd), (t + half + EDGE / 2, 0.0)]
    return points


def vdda_points(vdd):
    """VDDA's source: 0 V at the operating point, then half a cosine up to vdd over RAMP (slow against the pin's
    0.5 nH and 100 pF, which ring at about 700 MHz). With VDDA at 0 no latch on it is bistable, so the operating
    point is unique; the 20 uA pulses push each 6T cell's and flip-flop's nodes apart before they end at 200 ps,
    and the rising rail regenerates that state. Found at the full supply by the solver, the same pulses left cells
    half-way or on the wrong side in ff at 105 C with 1.4, 1.8 and 1.98 V and at 27 C with 1.98 V (and the
    sequencer's s2n flip-flop at 1), by the path that the solver took."""
    steps = 8
    return [(RAMP * k / steps, vdd * (1 - math.cos(math.pi * k / steps)) / 2) for k in range(steps + 1)] + [(HOLD_UNTIL, vdd)]


def sources(plan, vdd):
    """{source name: [(time, volts)]} of every PWL source: VDDA's and the host's."""
    found = {"VSUP": vdda_points(vdd), "VCLK": clock_points(plan, vdd)}
    for name, levels in input_levels(plan).items():
        found[f"V{name}"] = pwl_points(plan, levels, vdd)
    return found


def _vector(points):
    return " ".join(f"{_ps(t)} {v:.4g}" for t, v in points)


def alter_lines(old, new):
    """The `alter` commands that turn the sources `old` into `new` (only those that differ)."""
    lines = []
    for name, points in new.items():
        if old is not None and old.get(name) == points:
            continue
        line = f"alter @{name.lower()}[pwl] = [ {_vector(points)} ]"
        if len(line) > ALTER_LIMIT:
            raise ngsession.SessionError(f"{name}: an alter line of {len(line)} characters, over ngspice's limit")
        lines.append(line)
    return lines


# ---------------------------------------------------------------- the deck

def start_pulses():
    """The current pulses that start the fixture awake: the sequencer idle and awake, the KEY register at 0, word 0
    holding WORD."""
    tree = states.subcircuits(states.netlist_files() + [FIXTURE])
    kit_flops = [cell for cell in states.LEAVES if cell.startswith("sky130")]
    flops = states.instances(tree, "margin_fixture", "xf", kit_flops)
    found = {nodes[-1] for _, _, nodes in flops}
    if found != stimulus.SEQ_FLOPS:
        raise states.StateError(f"the sequencer's flip-flops drive {sorted(found)}, not the known {sorted(stimulus.SEQ_FLOPS)}")
    lines = []
    for n, (path, cell, nodes) in enumerate(flops):
        lines += states.latch_pulses(path, cell, stimulus.AWAKE.get(nodes[-1], 0), f"f{n}")
    registers = states.instances(tree, "margin_fixture", "xf", ["reg_bit"])
    if len(registers) != 1:
        raise states.StateError(f"the fixture has {len(registers)} KEY register bits, not 1 (bit {TOGGLE}'s column)")
    for path, cell, nodes in registers:
        # At 0, as in the macro bench: 20 uA into the slave's nodes Q and qb did not overturn a slave that the
        # operating point had put at 0 (its min-size inverter sources more), so no bit is started at 1.
        lines += states.latch_pulses(path, cell, 0, f"k{TOGGLE}")
        lines.append(states.pulse(f"{path.rsplit('.', 1)[0]}.{nodes[3]}", False, f"k{TOGGLE}_q"))
    cells = states.instances(tree, "margin_fixture", "xf", ["tcam_cell"])
    if len(cells) != 16:
        raise states.StateError(f"the fixture has {len(cells)} tcam_cells, not 16")
    for path, _, _ in cells:
        bit = int(path.rsplit("xb", 1)[1])
        x, y = stimulus.cell_state(WORD[15 - bit])
        lines += states.cell_pulses(path, x, y, f"w{bit}")
    return lines


def word_ports(path=os.path.join(HERE, "..", "netlist", "word.sp")):
    """The port names of subcircuit word, in order, lower case."""
    text = re.sub(r"\n\+", " ", open(path).read())
    line = next((line for line in text.split("\n") if re.match(r"(?i)\.subckt\s+word\s", line)), None)
    if line is None:
        raise states.StateError(f"{path} defines no subcircuit word")
    return [word.lower() for word in line.split()[2:]]


def check_held_lines(fixture=FIXTURE, key=KEY_MATCH):
    """The fixture's word 0 has search-line pair TOGGLE from the one sl_drv_col, on KEY{TOGGLE}, and every other
    pair on the rails as key sets it (SL on VDDP for a 1, on VSS for a 0, SLB the other). Raises StateError."""
    body = states.subcircuits([fixture]).get("margin_fixture", [])
    words = [nodes for _, nodes, cell in body if cell == "word"]
    columns = [nodes for _, nodes, cell in body if cell == "sl_drv_col"]
    ports = word_ports()
    if len(words) != 1 or len(words[0]) != len(ports) or len(columns) != 1:
        raise states.StateError(f"{fixture}: {len(words)} words and {len(columns)} sl_drv_col, not one each")
    nodes = dict(zip(ports, words[0]))
    k, _, _, sl, slb, _, _ = columns[0]
    if k != f"key{TOGGLE}" or (nodes[f"sl{TOGGLE}"], nodes[f"slb{TOGGLE}"]) != (sl, slb):
        raise states.StateError(f"{fixture}: search-line pair {TOGGLE} is not the column on KEY{TOGGLE}")
    for bit, level in held_bits(key).items():
        want = ("vddp", "vss") if level else ("vss", "vddp")
        if (nodes[f"sl{bit}"], nodes[f"slb{bit}"]) != want:
            raise states.StateError(f"{fixture}: search-line pair {bit} is on {nodes[f'sl{bit}']} and {nodes[f'slb{bit}']}, "
                                    f"not {want[0]} and {want[1]} as key bit {bit} = {level} sets it")


def deck(header, netlist, plan, vdd=SCAN_VDD):
    """The session's deck: the first phase's host at supply vdd, the fixture and its starting pulses."""
    check_held_lines()
    lines = ["* margin bench session deck (written by bench/margin.py)", f'.include "{header}"', f'.include "{netlist}"',
             f'.include "{FIXTURE}"',
             "* supply pins: ideal sources through 1 ohm and 0.5 nH, 100 pF at each pin (set to each phase's supply by alter)",
             "* VDDA (array and sequencer) rises from 0 while the starting pulses act (vdda_points); its pin capacitor",
             "* returns to the host's ground, so that this rise does not bounce the chip's VSS pin under VDDP and the bias",
             f"VSUP VDDA_S 0 pwl({_vector(vdda_points(vdd))})", "RVDDA VDDA_S VDDA_A 1", "LVDDA VDDA_A VDDA_P 0.5n",
             f"VSUPP VDDPER_S 0 dc {vdd}", "RPER VDDPER_S VDDPER_A 1", "LPER VDDPER_A VDDPER_P 0.5n",
             "RVSS VSS_P VSS_A 1", "LVSS VSS_A 0 0.5n", "CPVDDA VDDA_P 0 100p", "CPPER VDDPER_P VSS_P 100p",
             f"VHOST HVDD 0 dc {vdd}",
             "* reference current: the host sinks 20 uA, through 1 Mohm and 1 pF",
             "IREF IREF 0 20u", "RIREF IREF 0 1meg", "CIREF IREF 0 1p",
             "* host inputs: PWL sources through kit buffers; reset released and PD low throughout",
             f"VRST_N H_RST_N 0 dc {vdd}", "VPD H_PD 0 dc 0"]
    for name, points in sources(plan, vdd).items():
        if name != "VSUP":
            lines.append(f"{name} H_{name[1:]} 0 pwl({_vector(points)})")
    lines.append("XBCLK H_CLK 0 0 HVDD HVDD CLK sky130_fd_sc_hd__clkbuf_4")
    for name in ["RST_N", "PD"] + INPUTS:
        lines.append(f"XB_{name} H_{name} 0 0 HVDD HVDD {name} sky130_fd_sc_hd__buf_1")
    for name in ("VALID", "REP_MATCH", "MATCH"):
        lines.append(f"XL_{name} {name} 0 0 HVDD HVDD O_{name} sky130_fd_sc_hd__buf_1")
    lines.append(f"XF CLK RST_N PD SEARCH KEY{TOGGLE} TRIM0 TRIM1 TRIM2 TRIM3 IREF VALID REP_MATCH MATCH VDDA_P VDDPER_P VSS_P "
                 "margin_fixture")
    lines.append("* starting state: 20 uA current pulses that end at 200 ps")
    lines += start_pulses()
    lines.append(".end")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- measurements on the waveforms

def flag_with_valid(table, vdd, plan, slot, flag="v(rep_match)"):
    """A flag as the host reads it at the sampling edge after the search's second cycle (READ_SETUP before it),
    provided VALID rose after the search's accepting edge and is high then; None otherwise."""
    times = table["time"]
    start, read = plan.edges[slot.edge], plan.read_time(slot) - READ_SETUP
    valid = measure.column(table, "v(valid)")
    if measure.crossing(times, valid, vdd / 2, start, read, +1) is None or measure.value_at(times, valid, read) < vdd / 2:
        return None
    return int(measure.value_at(times, measure.column(table, flag), read) > vdd / 2)


def latch_decision(table, vdd, t):
    """Word 0's latch at time t: 1 (node B high: a match), 0 (node A high: a miss), None (undecided)."""
    a = measure.value_at(table["time"], measure.column(table, "v(xf.xw.xsa.a)"), t)
    b = measure.value_at(table["time"], measure.column(table, "v(xf.xw.xsa.b)"), t)
    if abs(a - b) < vdd / 2:
        return None
    return int(b > a)


@dataclasses.dataclass
class SlotTimes:
    start: float        # the accepting edge
    race: float         # MLPRE falls (the race starts); the accepting edge if it never does
    sae: float          # SAE rises at the latches
    pre: float          # MLPRE rises after SAE (the end of the miss window; up to a period after the reading
    pre_found: bool     # edge), or the reading edge where it does not
    read: float         # the reading edge


def slot_times(table, vdd, plan, slot):
    times = table["time"]
    start, second, read = plan.edges[slot.edge], plan.edges[slot.edge + 1], plan.read_time(slot)
    sae = measure.crossing(times, measure.column(table, "v(xf.sae)"), vdd / 2, second, read, +1)
    if sae is None:
        raise measure.MeasureError(f"{slot.name}: sense enable never rose between its second edge and its reading edge")
    mlpre = measure.column(table, "v(xf.mlpre)")
    race = measure.crossing(times, mlpre, vdd / 2, start, sae, -1)
    pre = measure.crossing(times, mlpre, vdd / 2, sae, min(read + PERIOD, times[-1]), +1)
    return SlotTimes(start, race if race is not None else start, sae, pre if pre is not None else read, pre is not None, read)


def _rises(times, values, level, start, stop):
    t, found = start, []
    while (t := measure.crossing(times, values, level, t, stop, +1)) is not None:
        found.append(t)
        t += 1e-15
    return found


def match_setup(table, st, vsense):
    """t(SAE) - t(the matched line crosses vsense), with a reason where the line gives none.

    The crossing is the last rise through vsense between the race's start and SAE; if the line is still below
    vsense at SAE, the first rise after it (a negative figure), and if it never rises through vsense before the
    window's end, minus the time from SAE to that end."""
    times, ml = table["time"], measure.column(table, "v(xf.ml)")
    if measure.value_at(times, ml, st.sae) >= vsense:
        before = _rises(times, ml, vsense, st.race, st.sae)
        if not before:
            return st.start - st.sae, "the line was not below V_SENSE after the accepting edge (not precharged)"
        return st.sae - before[-1], ""
    after = measure.crossing(times, ml, vsense, st.sae, st.pre, +1)
    if after is None:
        return st.sae - st.pre, "the matched line stays below V_SENSE until the window's end"
    return st.sae - after, "the matched line crosses V_SENSE after SAE"


def miss_hold(table, st, vsense):
    """How long after SAE the one-bit-miss line stays below vsense, up to the window's end (MLPRE's rise);
    negative (minus the time since it rose through vsense) if it is above vsense at SAE."""
    times, ml = table["time"], measure.column(table, "v(xf.ml)")
    if measure.value_at(times, ml, st.sae) >= vsense:
        before = _rises(times, ml, vsense, st.start, st.sae)
        return -(st.sae - (before[-1] if before else st.start)), "the miss line is above V_SENSE at SAE"
    after = measure.crossing(times, ml, vsense, st.sae, st.pre, +1)
    return (after if after is not None else st.pre) - st.sae, ""


def ml_level(table, t):
    return measure.value_at(table["time"], measure.column(table, "v(xf.ml)"), t)


@dataclasses.dataclass(frozen=True)
class Probe:
    """One decision of word 0's latch on its own matched line: the line's level at SAE, the decision (1 a match,
    0 a miss, None undecided by the reading edge), whether the line rose at the frozen code's slope, and whether
    its SAE edge had been moved as far as SHIFT_MAX allows."""
    level: float
    decision: int | None
    frozen: bool
    shift: float = 0.0


def bounds(probes):
    """(lo, hi, lo_frozen) of V_SENSE from the latch's decisions: lo, the highest level read as a miss (a decided
    one); hi, the lowest read as a match; lo_frozen, the highest level on the frozen code's line not read as a match
    by the reading edge (a miss, or no decision yet: either fails a matched line). A line rising more slowly is
    decided at a higher level than the frozen code's and a flat one higher still, so a match on a slower line
    bounds the frozen code's threshold from above, and a miss on any rising line bounds a flat line's threshold
    from below."""
    lows = [p.level for p in probes if p.decision == 0]
    highs = [p.level for p in probes if p.decision == 1]
    frozen_lows = [p.level for p in probes if p.decision != 1 and p.frozen]
    return (max(lows) if lows else None), (min(highs) if highs else None), (max(frozen_lows) if frozen_lows else None)


def next_level(probes, vref, step=FIRST_STEP):
    """The next probe's target level at SAE on the frozen code's line, or None when no probe can narrow the
    bracket. While the probes that moved SAE (the B probes) have all decided one way: VREF first, then outward on the
    open side, VREF -+ step, 2 step, 4 step... (one more for each B probe taken, always beyond the nearest decision on
    that side and inside the bracket: where a step would leave the bracket, its middle). Once the B probes have
    decided both ways: halving. None once the bracket is RESOLUTION wide or the open side is out of reach (a probe
    at +-SHIFT_MAX decided as the others did)."""
    _, hi, lo = bounds(probes)
    if lo is not None and hi is not None and hi - lo <= RESOLUTION:
        return None
    moved = [p for p in probes if p.frozen and p.shift != 0]
    if any(p.decision == 1 for p in moved) and any(p.decision != 1 for p in moved):
        return (lo + hi) / 2
    away = 0.0 if not moved else step * 2 ** (len(moved) - 1)
    down = moved[0].decision == 1 if moved else (hi is not None and lo is None)
    if down:   # every level read as a match so far: go lower
        if any(p.frozen and p.decision == 1 and p.shift >= SHIFT_MAX for p in probes):
            return None
        target = min(vref - away, hi - step / 4) if hi is not None else vref - away
    else:      # up
        if any(p.frozen and p.decision != 1 and p.shift <= -SHIFT_MAX for p in probes):
            return None
        target = max(vref + away, lo + step / 4) if lo is not None else vref + away
    if lo is not None and hi is not None and not lo < target < hi:
        return (lo + hi) / 2
    return target


def shift_for_level(table, st, level):
    """The shift of the SAE edge that puts SAE where S0's match line stands at `level` (positive: earlier),
    within +-SHIFT_MAX."""
    times, ml = table["time"], measure.column(table, "v(xf.ml)")
    rises = _rises(times, ml, level, st.race, st.pre)
    if not rises:
        return -SHIFT_MAX if ml_level(table, st.sae) < level else SHIFT_MAX
    return max(-SHIFT_MAX, min(SHIFT_MAX, st.sae - rises[0]))


def probe_step(probes, vref, shift_of):
    """(target level or None, shift of the SAE edge, whether no probe follows) of the next probe, given the
    probes so far and shift_of(level), the shift that puts SAE where the frozen line stands at that level. None:
    nothing left to narrow, or out of reach and already probed as far as it goes; the probe then repeats S0
    (shift 0). A probe taken as far as the shift goes is the last: if it decides as the others did, nothing is left
    to narrow (as met at tt and ff_hot); if not, the bracket that it closes is printed with its error."""
    target = next_level(probes, vref)
    shift = 0.0 if target is None else shift_of(target)
    if abs(shift) >= SHIFT_MAX and any(p.frozen and p.shift == shift for p in probes):
        target, shift = None, 0.0
    return target, shift, target is None or abs(shift) >= SHIFT_MAX


def slope_at(table, t, span=50e-12):
    times, ml = table["time"], measure.column(table, "v(xf.ml)")
    a, b = max(times[0], t - span), min(times[-1], t + span)
    return (measure.value_at(times, ml, b) - measure.value_at(times, ml, a)) / (b - a)


def margin_slot(table, vdd, plan, name, want, threshold):
    """(seconds, notes) of one margin slot: match_setup (want 1) against the upper bound of V_SENSE, or miss_hold
    (want 0) against its lower bound. A latch that decided the wrong way or not at all by the reading edge keeps
    the measured figure if that already fails (is negative), else gets minus the time from SAE to that edge."""
    slot = plan.slot(name)
    try:
        st = slot_times(table, vdd, plan, slot)
    except measure.MeasureError as error:
        return -PERIOD, [f"{error}: minus a period, the most that the slot can tell"]
    notes = []
    if not st.pre_found:
        notes.append(f"{name}: MLPRE did not rise within a period after the reading edge; the window ends there")
    value = None
    if threshold is None:
        notes.append(f"{name}: no {'match' if want else 'miss'} was read at any probed level, so V_SENSE has no "
                     f"{'upper' if want else 'lower'} bound")
    else:
        value, why = (match_setup if want else miss_hold)(table, st, threshold)
        if why:
            notes.append(f"{name}: {why}")
    decision = latch_decision(table, vdd, st.read)
    if decision != want:
        what = "has not decided" if decision is None else f"read a {'match' if decision else 'miss'}"
        notes.append(f"{name}: the latch {what} by the reading edge, {(st.read - st.sae) * 1e12:.0f} ps after SAE")
        if value is None or value >= 0:
            value = st.sae - st.read
    elif value is None:
        value = st.sae - st.read
    return value, notes


# ---------------------------------------------------------------- the session

def _check_phase(output, table, temp, vdd, name):
    """The transient ran at temp (ngspice's own line) and the supply sources stood at vdd; returns what it found."""
    found = re.findall(r"Doing analysis at TEMP = (\S+)", output)
    if not found or any(abs(float(value) - temp) > 1e-6 for value in found):
        raise ngsession.SessionError(f"phase {name} ran at TEMP {sorted(set(found))}, not {temp:g} C")
    for node in ("v(vdda_s)", "v(vddper_s)", "v(hvdd)"):
        if abs(measure.column(table, node)[-1] - vdd) > 1e-6:
            raise ngsession.SessionError(f"phase {name}: {node} is {measure.column(table, node)[-1]} V, not {vdd} V")
    return f"phase {name}: ngspice ran {len(found)} stretch(es) at TEMP = {temp:g} C; VDDA, VDDPER and the host at {vdd:g} V"


class Run:
    """One sample's session: the transient in progress, paused at times the bench chooses."""

    def __init__(self, session, folder):
        self.session, self.folder, self.dumps = session, folder, 0

    def until(self, t, start=None):
        """Run (start: a new transient with that command) or resume until just past t; return the waveform."""
        self.session.command(f"delete all\nstop when time > {t:.6e}")
        output = self.session.command(start or "resume")
        self.dumps += 1
        path = os.path.join(self.folder, f"wave{self.dumps}.dat")
        self.session.command(f"wrdata {path} " + " ".join(SAVED))
        return output, measure.read_table(path)


def scan(run, log):
    """Phase 1: the trim scan. Returns (readings, table)."""
    plan = scan_plan()
    readings, output = [], ""
    for n, slot in enumerate(plan.slots):
        start = f"tran {SCAN_STEP:g} {plan.end():.6e}" if n == 0 else None
        text, table = run.until(plan.read_time(slot), start)
        output += text
        readings.append(flag_with_valid(table, SCAN_VDD, plan, slot))
        try:
            st = slot_times(table, SCAN_VDD, plan, slot)
            level = f"replica ML {measure.value_at(table['time'], measure.column(table, 'v(xf.mlr)'), st.sae) * 1e3:.1f} mV at SAE"
        except measure.MeasureError as error:
            level = str(error)
        log(f"# scan: code {slot.code} read {readings[-1]} ({level})")
        if trim.scan_done(readings):
            break
    log(f"# {_check_phase(output, table, SCAN_TEMP, SCAN_VDD, 'scan')}")
    return readings, table


def corner(run, log, frozen, vdd, temp, old_sources):
    """Phase 2 at the corner. Returns (plan, table, probes, VREF at S0's SAE)."""
    shifts = [0.0] * PROBES
    plan = measure_plan(frozen, shifts)
    new = sources(plan, vdd)
    run.session.command("\n".join([f"alter vsupp dc={vdd:g}", f"alter vhost dc={vdd:g}",
                                   f"alter vrst_n dc={vdd:g}", f"option temp={temp:g}", *alter_lines(old_sources, new),
                                   f"echo phase corner: supply {vdd:g} V, temperature {temp:g} C, frozen code {frozen}"]))
    output, table = run.until(plan.read_time(plan.slot("S0")), f"tran {MEASURE_STEP:g} {plan.end() + PROBES * SHIFT_MAX:.6e}")
    probes, s0 = [], None
    for name in ("P", "S0"):
        try:
            st = slot_times(table, vdd, plan, plan.slot(name))
        except measure.MeasureError as error:
            log(f"# {name}: no probe ({error})")
            continue
        probes.append(Probe(ml_level(table, st.sae), latch_decision(table, vdd, st.read), name == "S0",
                            SHIFT_MAX if name == "P" else 0.0))
        log(f"# {name}: ML {probes[-1].level * 1e3:.1f} mV at SAE, decision {probes[-1].decision}")
        s0 = st if name == "S0" else None
    s0_table = table
    at = s0.sae if s0 else plan.edges[plan.slot("S0").edge + 1] + PERIOD / 2
    vref = measure.value_at(table["time"], measure.column(table, "v(xf.vref)"), at)
    log(f"# VREF {vref * 1e3:.1f} mV at S0's SAE")
    # At each pause (a reading edge, which is the next probe's accepting edge) probe i has been requested already:
    # only its SAE edge can still move. Whether probe i + 1 is requested (200 ps after probe i's second edge) is
    # decided now, so a probe is dropped one step ahead; a probe with nothing left to narrow repeats S0.
    # A probe's line does not quite retrace S0's (S0 follows a miss search, the probes follow searches of its own
    # key), so each aim is corrected by how far the last probe landed from its target.
    i, aim = 0, 0.0
    while i < len(shifts):
        target, shift, last = probe_step(probes, vref, lambda level: shift_for_level(s0_table, s0, level + aim)) \
            if s0 else (None, 0.0, True)
        shifts[i] = shift
        if last:
            del shifts[i + 1:]
        old, plan = new, measure_plan(frozen, shifts)
        new = sources(plan, vdd)
        if alter := alter_lines(old, new):
            run.session.command("\n".join(alter))
        text, table = run.until(plan.read_time(plan.slot(f"B{i}")))
        output += text
        try:
            st = slot_times(table, vdd, plan, plan.slot(f"B{i}"))
        except measure.MeasureError as error:
            log(f"# B{i}: shift {shifts[i] * 1e12:.0f} ps, no probe ({error})")
            i += 1
            continue
        probes.append(Probe(ml_level(table, st.sae), latch_decision(table, vdd, st.read), True, shifts[i]))
        if target is not None and abs(shifts[i]) < SHIFT_MAX:
            aim += target - probes[-1].level
        what = "nothing left to narrow: S0 again" if target is None else f"target {target * 1e3:.1f} mV"
        log(f"# B{i}: {what}, shift {shifts[i] * 1e12:.0f} ps, ML {probes[-1].level * 1e3:.1f} mV at SAE, "
            f"decision {probes[-1].decision}")
        i += 1
    text, table = run.until(plan.end() - 1e-12)
    output += text
    log(f"# {_check_phase(output, table, temp, vdd, 'corner')}")
    return plan, table, probes, vref


RUSAGE = {"points": "Transient timepoints", "rejected": "Rejected timepoints", "iterations": "Transient iterations",
          "analysis": "Transient analysis time", "load": "Transient load time"}


def rusage(text):
    """{key of RUSAGE: value} from ngspice's `rusage all` (totals over the session's transients so far)."""
    found = {}
    for key, label in RUSAGE.items():
        match = re.search(rf"(?m)^{label} = ([-+\d.eE]+)\s*$", text)
        if match is None:
            raise ngsession.SessionError(f"rusage printed no '{label}'")
        found[key] = float(match[1])
    return found


def cost_line(phase, now, before, simulated, wall):
    """Where a phase's time went: ngspice's totals now less those before it (None: nothing before)."""
    d = {key: now[key] - (before[key] if before else 0.0) for key in RUSAGE}
    if d["points"] <= 0 or d["analysis"] <= 0 or simulated <= 0:
        raise ngsession.SessionError(f"phase {phase}: no transient time points counted ({d})")
    return (f"cost of the {phase}: wall {wall:.1f} s, transient analysis {d['analysis']:.1f} s for {simulated * 1e9:.1f} ns "
            f"({d['analysis'] / (simulated * 1e9):.2f} s a simulated ns), {d['points']:.0f} time points "
            f"({d['rejected']:.0f} rejected, {d['points'] / (simulated * 1e9):.0f} a ns), {d['iterations'] / d['points']:.1f} "
            f"Newton iterations a point, {d['analysis'] / d['iterations'] * 1e3:.1f} ms an iteration, device load "
            f"{d['load'] / d['analysis'] * 100:.0f} % of it")


def figures(table, vdd, plan, probes, vref, result):
    """{figure: value} and notes, from the corner phase's waveform, the probes and the trim."""
    values, notes = {}, []
    lo, hi, lo_frozen = bounds(probes)
    if lo_frozen is not None and hi is not None and lo_frozen >= hi:
        notes.append(f"V_SENSE: the decisions are not monotonic in the level (no match at {lo_frozen * 1e3:.1f} mV on the "
                     f"frozen code's line, a match at {hi * 1e3:.1f} mV)")
    if result.rejected:
        notes.append(f"trim rejected ({result.reason}): both trimmed margins print {REJECTED_PS:g} ps")
        values["match_setup_ps"] = values["miss_hold_ps"] = REJECTED_PS
    else:
        for figure, name, want, threshold in (("match_setup_ps", "S0", 1, hi), ("miss_hold_ps", "S1", 0, lo)):
            value, more = margin_slot(table, vdd, plan, name, want, threshold)
            values[figure] = value * 1e12
            notes += more
    for figure, name, want, threshold in (("match_setup_untrimmed_ps", "U0", 1, hi), ("miss_hold_untrimmed_ps", "U1", 0, lo)):
        value, more = margin_slot(table, vdd, plan, name, want, threshold)
        values[figure] = value * 1e12
        notes += more
    values["trim_code"] = -1 if result.rejected else result.code
    values["trim_rejected"] = int(result.rejected)
    values["trim_flip"] = -1 if result.flip is None else result.flip
    values["vref_mv"] = vref * 1e3
    if hi is not None:
        values["vsense_hi_mv"] = hi * 1e3
    if lo is not None:
        values["vsense_lo_mv"] = lo * 1e3
    if hi is not None and lo_frozen is not None and lo_frozen < hi:
        values["vsense_mv"] = (hi + lo_frozen) / 2 * 1e3
        values["vsense_bracket_mv"] = (hi - lo_frozen) * 1e3
        try:
            s0 = slot_times(table, vdd, plan, plan.slot("S0"))
            slope = slope_at(table, s0.sae - match_setup(table, s0, hi)[0])
        except measure.MeasureError:
            slope = 0.0
        if slope > 0:
            values["match_setup_err_ps"] = (hi - lo_frozen) / slope * 1e12
    elif hi is not None:
        notes.append(f"V_SENSE: the frozen code's line read a match at every level probed, down to {hi * 1e3:.1f} mV: "
                     "the match margins are lower bounds")
    return values, notes


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    wall = time.time()
    first = scan_plan()
    path = os.path.join(folder, "margin.sp")
    with open(path, "w") as file:
        file.write(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], first))
    lines = []

    def log(text):
        lines.append(text)
        print(text, flush=True)

    session = ngsession.Session(folder)
    try:
        began = time.time()
        session.command(f"set wr_singlescale\nset wr_vecnames\nsource {path}")
        log(f"# cost of loading and expanding the netlist: wall {time.time() - began:.1f} s")
        session.command("save " + " ".join(SAVED) + f"\noption temp={SCAN_TEMP:g}\necho phase scan: supply {SCAN_VDD:g} V, "
                        f"temperature {SCAN_TEMP:g} C")
        run = Run(session, folder)
        began = time.time()
        readings, scanned = scan(run, log)
        after_scan = rusage(session.command("rusage all"))
        log(f"# {cost_line('scan', after_scan, None, scanned['time'][-1], time.time() - began)}")
        result = trim.pick(readings)
        log(f"# trim: readings {readings}; {result.reason or f'code {result.code}'}")
        frozen = MID if result.rejected else result.code
        began = time.time()
        plan, table, probes, vref = corner(run, log, frozen, vdd, temp, sources(first, SCAN_VDD))
        log(f"# {cost_line('corner', rusage(session.command('rusage all')), after_scan, table['time'][-1], time.time() - began)}")
    finally:
        session.close()
    values, notes = figures(table, vdd, plan, probes, vref, result)
    for note in notes:
        log(f"# {note}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"# cost: wall {time.time() - wall:.1f} s, ngspice CPU {used.ru_utime + used.ru_stime:.1f} s, "
        f"peak memory {used.ru_maxrss / 1024:.0f} MB")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
