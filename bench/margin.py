"""Margin bench: the production trim and the current-race margins of one mismatch sample, in one ngspice session
with one netlist expansion.

Fixture (bench/margin_fixture.sp, 2,270 transistors and the host's kit buffers): the macro's sequencer (1,075),
control-line drivers with the DONE tree, bias, header, trim replica and word 0, whole; of the search-line drivers,
the KEY register's clock buffer and the one column of the bit that the two keys change (TOGGLE), whose other 15
columns' clock gates load CK and CKB. KEY_MATCH and KEY_MISS differ in bit 0 only, so search-line pairs 1 to 15
hold one level for the whole run; the fixture ties them to the rails as the key sets them, with their wire and the
left-out words' compare gates kept (check_held_lines checks the ties against the key; a key that moves a held bit
fails). The 15 other words' slices, latches and clamps load the shared lines as one kit device a line and gate
type; their completions are tied to VDDP, so DONE is the AND of word 0's and the replica's. Each transient starts
awake from 20 uA current pulses that end at 200 ps (the sequencer's flip-flops idle and awake, the KEY register
bit at 0, word 0 holding WORD), never from .ic and never through the wake; until the pulses end the host's inputs
agree with that state. VDDA (array and sequencer) starts at 0 V and rises over RAMP (vdda_points: the operating
point at the full supply was not unique). Host inputs come from PWL sources through kit buffers and change 200 ps
after a rising edge; the clock comes through a kit clock buffer; each supply pin through 1 ohm and 0.5 nH with
100 pF (VDDA's returned to the host's ground, VDDPER's to the VSS pin, which has 1 ohm and 0.5 nH too).

Every code in its own transient. ml_bias turns a trim group on slowly (its TRIMB inverter's nfet is L 16: TRIMB
falls over 110 to 250 ns), so a search soon after a TRIM step reads the old code. bench/margin_settle.py, tt
sample 1, code 7 to 8 (every group switches): the replica's level at SAE 0.7, 4.7, 10.7 and 30.7 ns after the step
reads 3.1, 5.4, 5.5 and 5.5 codes below the settled code 8 (one code 64 mV there), 60.7 ns 1.8 codes, 100.7 ns
0.38, 150.7 ns 0.10, 200.7 ns 0.03; two or three cycles a code cannot hold, and a scan that waits 200 ns a code
costs about 0.9 CPU-s a simulated ns. So each code is one transient of the same circuit from its own operating
point, where the bias sits at that code: `alter` sets the host's sources (TRIM held at the code from t = 0) and
`tran` starts anew. The operating point is found with VDDA at 0, where MLPRE is low and word 0's line floats up
with its slice off; the slice turns on when MLPRE clamps the line as VDDA rises, and the bias recovers from that
step. The first search of a transient, against a search after 80 ns of idle at the same code (tt sample 1, code
7, bench/margin_settle.py and the same schedule with the first edge moved): with the first edge at 3.6, 8 and 12
ns, word 0's matched line 1.5 ns into the race stands 26, 5.6 and 0 mV higher and the replica's level at SAE 10,
5.5 and 3 mV higher (16, 9 and 5 % of a code). FIRST_EDGE is 12 ns; the first search's SAE also comes 13 ps later
after its race's start than a later one's.

1. Trim scan at the tester's condition, 1.8 V and 27 C (`option temp=27`, the supply sources at 1.8 V), from code 0
   up: a transient a code with one search of KEY_MATCH at the first edge; REP_MATCH is read 50 ps before the
   reading edge (the edge after the search's second cycle), and only if VALID rose after the accepting edge and is
   high then. The scan ends two codes after the first match, at code 15, or at the first missing reading
   (trim.scan_done); trim/trim.py decides from it. A die that the trim rejects runs the corner's trimmed slots at
   code 8 and prints REJECTED_PS for both trimmed margins.
2. At the corner's supply and temperature, the same draw: `alter` sets the supply and host supply sources,
   `option temp` the temperature. Three transients: the frozen code (S1 of KEY_MISS, S0 of KEY_MATCH), mid-scale 8
   (U1, U0; where the frozen code is 8, or the die was rejected, the frozen code's transient is read as U1 and U0)
   and the probes at code SLOW = 0 (P0, P1..). Each margin slot follows a search of the other key (S1 and U1 follow
   the starting register's KEY_MATCH), so bit 0's search lines switch in every one of them, and the trimmed and
   untrimmed slots use the same keys. Every search but a transient's first follows the reading edge's cycle, idle:
   at ss_cold (samples 1 and 2, code 8) SAE rose 1.40 and 1.29 ns after its edge and DONE 0.86 and 0.80 ns after
   SAE, after the reading edge, so with searches back to back MLPRE never rose between them and each race started
   from the line that the search before left.
ngspice prints "Doing analysis at TEMP = ..." at each transient and resume; the bench checks it against the
phase's temperature, and the supply sources in the waveform against the phase's supply, and says so in its output.
The session log (session.log) gives each command's wall time.

Word 0's latch (ml_sa): OM falls on a match, OR on a miss. It has decided at a time when one node is below LOW and
the other above HIGH times the supply (latch_decision); both high, both low or either between is undecided.

V_SENSE from word 0's own latch on its own match line (nothing but the circuit touches the line). A probe is a
search of KEY_MATCH whose SAE edge is moved by a shift: the cycle from its accepting edge is PERIOD - shift long,
the next one PERIOD, so the latch has the same time from SAE to its reading as in any search; the line stands at
another level when SAE reaches the latch, and OM and OR at the reading edge say how it decided. The probes run on
the slowest line, code 0: P0 where the sequencer puts SAE, then while the transient pauses at each reading edge
(before the next probe's request, 200 ps after it) the next level is chosen (next_level, probe_step): VREF + CENTRE
first (60 mV below VREF: the slow line's threshold sat 47 to 72 mV below VREF in two samples at tt and two at
ss_cold, the line rising while the latch decides), then outward, -+ 32, 64 mV, while the aimed probes decide one
way, then halving; a target level becomes a
shift through P0's own waveform (extended at its slope past its peak, each aim corrected by how far the last probe
landed from its target), and the level recorded is the line's measured level at the probe's SAE. At most PROBES
aimed probes; a shift within SHIFT_MAX early (a 1.4 ns cycle: at ss_cold, sample 1, SAE still rose on its edge
with a 1.3 ns cycle) and SHIFT_LATE late; a probe taken as far as the shift goes is the last.
A line that rises more slowly is decided at a higher level (it gains less during the decision), and a flat one
higher still. So each margin takes the bound that errs on its own unfavourable side: the match margins use hi, the
lowest level read as a match on the slow line or on the frozen code's line itself (S0): an upper bound of the
frozen code's threshold (U0 at code 8 rises at least as fast); the miss margins use lo, the highest level read as
a miss on any probed line, a lower bound of a flat line's threshold. Printed: vsense_hi_mv, vsense_lo_mv, and where
the slow line was read both ways, vsense_mv (the middle of its bracket), vsense_bracket_mv (its width) and
match_setup_err_ps (hi less the bracket's lower end, over S0's slope where it crosses hi: how much shorter than the
true one the match margin may be at most, when the frozen line's threshold lies in the slow line's bracket; it may
lie below, and the margin is longer still). No decided miss leaves the miss margins without a bound, and no match
the match margins: they fail, with the reason. The kickback of the 15 left-out latches on VREF is not in the
fixture (the macro bench's vref_kick_mv measures it).

Figures, each printed once a sample (`name = number`):
- match_setup_ps: t(SAE) - t(the matched line crosses hi), S0: the last rise through hi after the race's start
  and before SAE; a line below hi at SAE gives minus the time to its crossing after SAE (minus SAE to the reading
  edge if none). match_setup_untrimmed_ps: the same, U0.
- miss_hold_ps: the time from SAE to the one-bit-miss line's first rise through lo, S1, within the window from SAE
  to the search's reading edge; a line that does not cross before the reading edge (MLPRE grounds it once DONE has
  risen) holds for the whole window, and the figure is that window. A line above lo at SAE gives minus the time
  since its last rise through lo. miss_hold_untrimmed_ps: the same, U1.
- trim_code (-1 for a rejected die), trim_rejected, trim_flip (c_f, -1 if none), vref_mv (VREF at S0's SAE) and
  the V_SENSE values above.
A margin slot whose latch has not decided by its reading edge, or decided the wrong way, prints its measured
figure if that already fails, else minus the time from SAE to the reading edge; a slot with no SAE, no reading edge
in its waveform or no waveform prints minus a period; a reason line goes with each. A die that the trim rejects
prints REJECTED_PS for both trimmed margins; a sample never drops out of the rows.

Steps: 50 ps in every transient, as measured on the first cut (against 20 ps in the scan and 10 ps in the corner
phase on one tt sample, the replica's levels at SAE moved by under 0.5 mV and the margins by under 5 ps); not
measured again on these blocks.
Cost (this bench prints each phase's share from ngspice's rusage): 8 to 10 CPU-minutes and 2.2 to 2.3 GB a sample
(doc/benches.md has the runs), against the plan's 1. A transient a scan code, each with its operating point (about
4.5 s), VDDA's ramp and the 12 ns before the first edge, and one search; the scan runs 13 to 16 of them (every code
up to two past the flip), 60 to 75 % of a sample.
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
SLOW = 0                           # P's code: the slowest matched line
PERIOD, SKEW, EDGE = stimulus.PERIOD, stimulus.SKEW, stimulus.EDGE
START = states.PULSE_END           # the host presents the first edge's inputs once the starting pulses have ended
FIRST_EDGE = 12e-9                 # the first rising clock edge: VDDA has risen (RAMP) and the bias has settled (docstring)
RAMP = 2.5e-9                      # s: VDDA's rise from 0 at the start of each transient (vdda_points)
SCAN_VDD, SCAN_TEMP = 1.8, 27.0
STEP = 50e-12                      # ngspice's maximum time step in every transient (see the docstring)
PROBES = 3                         # aimed probes on the slow line after P0, at most
FIRST_STEP = 0.032                 # V: the first step away from a known decision while no bracket exists
RESOLUTION = 0.004                 # V: no more probes once the bracket is this narrow
CENTRE = -0.060                    # V: the first aim, from VREF (the slow line's threshold: 47 to 72 mV below it)
SHIFT_MAX = 0.6e-9                 # s: the most by which a probe moves its SAE edge early (a 1.4 ns cycle; docstring)
SHIFT_LATE = 1.6e-9                # s: the most by which a probe moves its SAE edge late (a 3.6 ns cycle)
READ_SETUP = 50e-12                # a flag is read this long before the host's sampling edge
LOW, HIGH = 0.3, 0.7               # a latch node is low below LOW x supply and high above HIGH x supply
REJECTED_PS = -1000.0
SAVED = ["v(clk)", "v(valid)", "v(rep_match)", "v(match)", "v(xf.sae)", "v(xf.mlpre)", "v(xf.ml)",
         "v(xf.mlr)", "v(xf.vref)", "v(xf.vbp)", "v(xf.vbc)", "v(xf.xw.xsa.om)", "v(xf.xw.xsa.or)", "v(vdda_s)",
         "v(vddper_s)", "v(hvdd)"]
INPUTS = ["SEARCH", f"KEY{TOGGLE}"] + [f"TRIM{b}" for b in range(4)]
HOLD_UNTIL = 1e-6                  # s: every PWL source ends on a point this late (after any transient's end)
ALTER_LIMIT = 3000                 # characters: ngspice drops the tail of a longer `alter` vector silently
TAIL = 20e-12                      # s: a transient runs this far past its plan's last reading edge


# ---------------------------------------------------------------- the host's schedule

@dataclasses.dataclass
class Cycle:
    """One clock cycle: its length, the time the clock stays high in it (None: half the cycle), and what the host
    presents for the edge that starts it."""
    length: float
    search: int
    key: str
    code: int
    high: float | None = None


@dataclasses.dataclass
class Slot:
    """One search: its accepting edge (index), key, code and what it is for."""
    name: str
    edge: int
    key: str
    code: int


class Plan:
    """One transient's host schedule: cycles from the first rising edge at FIRST_EDGE, and the searches in them.
    TRIM holds the first cycle's code from t = 0 (the operating point settles the bias at that code). Until START
    the host's inputs agree with the starting state (no request, the KEY register's bit at 0), so that the operating
    point holds what the pulses store."""

    def __init__(self, cycles, slots):
        if not cycles:
            raise ValueError("a plan needs at least one cycle")
        self.cycles, self.slots = _with_keys(cycles), slots
        self.initial = Cycle(0.0, 0, KEY_START, cycles[0].code)
        self.edges = [FIRST_EDGE]
        for cycle in cycles:
            self.edges.append(self.edges[-1] + cycle.length)

    def slot(self, name):
        found = [slot for slot in self.slots if slot.name == name]
        if len(found) != 1:
            raise measure.MeasureError(f"the plan has {len(found)} searches named {name}")
        return found[0]

    def read_time(self, slot):
        """The host's sampling edge after the search's second cycle."""
        return self.edges[slot.edge + 2]

    def end(self):
        """The last search's reading edge (the last edge where there is no search)."""
        return max((self.read_time(slot) for slot in self.slots), default=self.edges[-1])


def _with_keys(cycles, initial=KEY_START):
    """Each idle cycle holds the last search's key, as the macro bench's host does (KEY holds until the next
    request sets it): the KEY register samples on the gated clock CKK, which reaches it after the host's 200 ps."""
    held = initial
    for cycle in cycles:
        if cycle.search:
            held = cycle.key
        cycle.key = held
    return cycles


def _searches(spec):
    """A plan of searches [(name, key, code, shift)], each after an idle cycle but the first: a search's first cycle
    is PERIOD - shift long (its SAE edge shift early), its second a whole period, then its reading edge's cycle
    passes idle (MLPRE clamps the line again after DONE, and by that edge's successor at every corner). The plan
    ends at the last reading edge; its idle cycle is in the plan, so that a plan extended by one more search
    presents the same clock and inputs up to 200 ps after that edge."""
    cycles, slots = [], []
    codes = {code for _, _, code, _ in spec}
    if len(codes) != 1:
        raise ValueError(f"one transient holds one code (TRIM settles only in its operating point), not {sorted(codes)}")
    for name, key, code, shift in spec:
        if not -PERIOD < shift < PERIOD:
            raise ValueError(f"{name}: a shift of {shift:g} s leaves no cycle")
        if cycles:
            cycles.append(Cycle(PERIOD, 0, key, code))           # the idle cycle after the search before
        slots.append(Slot(name, len(cycles), key, code))
        cycles += [Cycle(PERIOD - shift, 1, key, code), Cycle(PERIOD, 0, key, code)]
    cycles.append(Cycle(PERIOD, 0, spec[-1][1], spec[-1][2]))
    return Plan(cycles, slots)


def scan_plan(code=0):
    """The scan's transient at one code: one search of KEY_MATCH at the first edge, read at its reading edge."""
    if isinstance(code, bool) or code not in range(trim.CODES):
        raise ValueError(f"code {code!r}: 0 to {trim.CODES - 1}")
    return _searches([(f"scan{code}", KEY_MATCH, code, 0.0)])


def probe_plan(shifts):
    """The probes of word 0's latch on its own matched line at code SLOW, the slowest: P0 with its SAE edge where
    the sequencer puts it, then P1, P2.., Pi's SAE edge shifts[i - 1] early (negative: late)."""
    return _searches([("P0", KEY_MATCH, SLOW, 0.0)] + [(f"P{i + 1}", KEY_MATCH, SLOW, shift)
                                                       for i, shift in enumerate(shifts)])


def frozen_plan(frozen):
    """At the frozen code: S1 (KEY_MISS), then S0 (KEY_MATCH). S1 switches bit 0's search lines from the starting
    key, S0 back."""
    return _searches([("S1", KEY_MISS, frozen, 0.0), ("S0", KEY_MATCH, frozen, 0.0)])


def mid_plan():
    """At mid-scale: U1 (KEY_MISS) and U0 (KEY_MATCH), as S1 and S0."""
    return _searches([("U1", KEY_MISS, MID, 0.0), ("U0", KEY_MATCH, MID, 0.0)])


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
    """The host clock: rising at each edge, high for half the cycle (or the cycle's `high`), 80 ps edges."""
    points = [(0.0, 0.0)]
    for t, cycle in zip(plan.edges, plan.cycles):
        high = cycle.length / 2 if cycle.high is None else cycle.high
        points += [(t - EDGE / 2, 0.0), (t + EDGE / 2, vdd), (t + high - EDGE / 2, vdd), (t + high + EDGE / 2, 0.0)]
    return points + [(HOLD_UNTIL, 0.0)]


def vdda_points(vdd):
    """VDDA's source: 0 V at the operating point, then half a cosine up to vdd over RAMP (slow against the pin's
    0.5 nH and 100 pF, which ring at about 700 MHz). With VDDA at 0 no latch on it is bistable, so the operating
    point is unique; the 20 uA pulses push each 6T cell's and flip-flop's nodes apart before they end at 200 ps,
    and the rising rail regenerates that state. Found at the full supply by the solver, the same pulses left cells
    half-way or on the wrong side in ff at 105 C with 1.4, 1.8 and 1.98 V and at 27 C with 1.98 V, by the path
    that the solver took."""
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
    """The session's deck: the first transient's host at supply vdd, the fixture and its starting pulses."""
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
    """Word 0's latch at time t: 1 (OM low and OR high: a match), 0 (OR low and OM high: a miss), None (undecided:
    both nodes high, both low, or either between LOW and HIGH times the supply)."""
    om = measure.value_at(table["time"], measure.column(table, "v(xf.xw.xsa.om)"), t)
    orr = measure.value_at(table["time"], measure.column(table, "v(xf.xw.xsa.or)"), t)
    low, high = LOW * vdd, HIGH * vdd
    if om < low and orr > high:
        return 1
    if orr < low and om > high:
        return 0
    return None


@dataclasses.dataclass
class SlotTimes:
    start: float        # the accepting edge
    race: float         # MLPRE falls (the race starts); the accepting edge if it never does
    sae: float          # SAE rises at the latches
    read: float         # the reading edge: the end of every window


def slot_times(table, vdd, plan, slot):
    times = table["time"]
    start, second, read = plan.edges[slot.edge], plan.edges[slot.edge + 1], plan.read_time(slot)
    if times[-1] < read:
        raise measure.MeasureError(f"{slot.name}: the waveform ends at {times[-1]:.4g} s, before the reading edge")
    sae = measure.crossing(times, measure.column(table, "v(xf.sae)"), vdd / 2, second, read, +1)
    if sae is None:
        raise measure.MeasureError(f"{slot.name}: sense enable never rose between its second edge and its reading edge")
    race = measure.crossing(times, measure.column(table, "v(xf.mlpre)"), vdd / 2, start, sae, -1)
    return SlotTimes(start, race if race is not None else start, sae, read)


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
    reading edge, minus the time from SAE to that edge."""
    times, ml = table["time"], measure.column(table, "v(xf.ml)")
    if measure.value_at(times, ml, st.sae) >= vsense:
        before = _rises(times, ml, vsense, st.race, st.sae)
        if not before:
            return st.start - st.sae, "the line was not below V_SENSE after the accepting edge (not precharged)"
        return st.sae - before[-1], ""
    after = measure.crossing(times, ml, vsense, st.sae, st.read, +1)
    if after is None:
        return st.sae - st.read, "the matched line stays below V_SENSE until the reading edge"
    return st.sae - after, "the matched line crosses V_SENSE after SAE"


def miss_hold(table, st, vsense):
    """How long after SAE the one-bit-miss line stays below vsense: from SAE to its first rise through vsense,
    within the window from SAE to the reading edge; a line that does not cross before the reading edge holds for
    the whole window (MLPRE grounds it once DONE has risen), and the figure is that window. Negative (minus the time
    since its last rise through vsense) if the line is above vsense at SAE."""
    times, ml = table["time"], measure.column(table, "v(xf.ml)")
    if measure.value_at(times, ml, st.sae) >= vsense:
        before = _rises(times, ml, vsense, st.start, st.sae)
        return -(st.sae - (before[-1] if before else st.start)), "the miss line is above V_SENSE at SAE"
    after = measure.crossing(times, ml, vsense, st.sae, st.read, +1)
    return (after if after is not None else st.read) - st.sae, ""


def ml_level(table, t):
    return measure.value_at(table["time"], measure.column(table, "v(xf.ml)"), t)


@dataclasses.dataclass(frozen=True)
class Probe:
    """One decision of word 0's latch on its own matched line: the line's level at SAE, the decision (1 a match,
    0 a miss, None undecided by the reading edge), whether the line is the probed slow line (code SLOW; S0, on the
    frozen code's faster line, is not), and the shift of its SAE edge (positive: early)."""
    level: float
    decision: int | None
    slow: bool
    shift: float = 0.0


def bounds(probes):
    """(lo, hi, lo_slow, hi_slow) of V_SENSE from the latch's decisions: lo, the highest level read as a miss (a
    decided one); hi, the lowest read as a match; lo_slow and hi_slow, the highest level on the slow line not read
    as a match by the reading edge (a miss, or no decision yet) and the lowest read as one there, the bracket of the
    slow line's own threshold. A line rising more slowly is decided at a higher level than a faster one (it gains
    less while the latch decides) and a flat one higher still, so a match on the slow line (or on the frozen code's
    line itself) bounds the frozen code's threshold from above, and a miss on any rising line bounds a flat line's
    threshold from below. None where no probe gives the bound."""
    top = lambda levels: max(levels) if levels else None
    bottom = lambda levels: min(levels) if levels else None
    return (top([p.level for p in probes if p.decision == 0]), bottom([p.level for p in probes if p.decision == 1]),
            top([p.level for p in probes if p.decision != 1 and p.slow]),
            bottom([p.level for p in probes if p.decision == 1 and p.slow]))


def _at_limit(shift):
    return shift >= SHIFT_MAX or shift <= -SHIFT_LATE


def next_level(probes, centre, step=FIRST_STEP):
    """The next probe's target level at SAE on the slow line, or None when no probe can narrow the bracket. While
    the probes that moved SAE have all decided one way: the centre first (VREF + CENTRE), then outward on the open
    side, centre -+ step, 2 step, 4 step... (one more for each moved probe, always beyond the nearest decision on
    that side and inside the bracket: where a step would leave the bracket, its middle). Once the moved probes have decided both ways:
    halving. None once the bracket is RESOLUTION wide or the open side is out of reach (a probe at the shift's
    limit decided as the others did)."""
    _, _, lo, hi = bounds(probes)
    if lo is not None and hi is not None and hi - lo <= RESOLUTION:
        return None
    moved = [p for p in probes if p.slow and p.shift != 0]
    if any(p.decision == 1 for p in moved) and any(p.decision != 1 for p in moved):
        return (lo + hi) / 2
    away = 0.0 if not moved else step * 2 ** (len(moved) - 1)
    down = moved[0].decision == 1 if moved else (hi is not None and lo is None)
    if down:   # every level read as a match so far: go lower
        if any(p.slow and p.decision == 1 and p.shift >= SHIFT_MAX for p in probes):
            return None
        target = min(centre - away, hi - step / 4) if hi is not None else centre - away
    else:      # up
        if any(p.slow and p.decision != 1 and p.shift <= -SHIFT_LATE for p in probes):
            return None
        target = max(centre + away, lo + step / 4) if lo is not None else centre + away
    if lo is not None and hi is not None and not lo < target < hi:
        return (lo + hi) / 2
    return target


def shift_for_level(table, st, level):
    """The shift of the SAE edge that puts SAE where the reference probe's line stands at `level` (positive:
    earlier), within -SHIFT_LATE..SHIFT_MAX: from its first rise through the level before the line turns back
    (the clamp after DONE); a level above its peak is reached later at the line's slope just before SAE."""
    times, ml = table["time"], measure.column(table, "v(xf.ml)")
    rises = _rises(times, ml, level, st.race, st.read)
    if rises:
        shift = st.sae - rises[0]
    else:
        slope = slope_at(table, st.sae - 60e-12)
        at_sae = ml_level(table, st.sae)
        shift = SHIFT_MAX if level < at_sae else (-SHIFT_LATE if slope <= 0 else -(level - at_sae) / slope)
    return max(-SHIFT_LATE, min(SHIFT_MAX, shift))


def probe_step(probes, centre, shift_of):
    """(target level or None, shift of the SAE edge, whether no probe follows) of the next probe, given the
    probes so far and shift_of(level), the shift that puts SAE where the slow line stands at that level. None:
    nothing left to narrow, or out of reach and already probed as far as it goes. A probe taken as far as the
    shift goes is the last: if it decides as the others did, nothing is left to narrow; if not, the bracket that it
    closes is printed with its error."""
    target = next_level(probes, centre)
    shift = 0.0 if target is None else shift_of(target)
    if _at_limit(shift) and any(p.slow and p.shift == shift for p in probes):
        target, shift = None, 0.0
    return target, shift, target is None or _at_limit(shift)


def slope_at(table, t, span=50e-12):
    times, ml = table["time"], measure.column(table, "v(xf.ml)")
    a, b = max(times[0], t - span), min(times[-1], t + span)
    return (measure.value_at(times, ml, b) - measure.value_at(times, ml, a)) / (b - a)


@dataclasses.dataclass
class Waves:
    """One transient's plan and waveform."""
    plan: Plan
    table: dict


def margin_slot(waves, vdd, name, want, threshold):
    """(seconds, notes) of one margin slot: match_setup (want 1) against the upper bound of V_SENSE, or miss_hold
    (want 0) against its lower bound. A latch that decided the wrong way or not at all by the reading edge keeps
    the measured figure if that already fails (is negative), else gets minus the time from SAE to that edge. A slot
    with no waveform or no SAE gets minus a period."""
    if waves is None:
        return -PERIOD, [f"{name}: no waveform: minus a period, the most that the slot can tell"]
    plan, table = waves.plan, waves.table
    try:
        st = slot_times(table, vdd, plan, plan.slot(name))
    except measure.MeasureError as error:
        return -PERIOD, [f"{error}: minus a period, the most that the slot can tell"]
    notes, value = [], None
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
        raise ngsession.SessionError(f"{name} ran at TEMP {sorted(set(found))}, not {temp:g} C")
    for node in ("v(vdda_s)", "v(vddper_s)", "v(hvdd)"):
        if abs(measure.column(table, node)[-1] - vdd) > 1e-6:
            raise ngsession.SessionError(f"{name}: {node} is {measure.column(table, node)[-1]} V, not {vdd} V")
    return f"{name}: ngspice ran {len(found)} stretch(es) at TEMP = {temp:g} C; VDDA, VDDPER and the host at {vdd:g} V"


class Run:
    """One sample's session: its transients, each run from its own operating point or paused at times the bench
    chooses."""

    def __init__(self, session, folder):
        self.session, self.folder, self.dumps = session, folder, 0
        self.simulated = 0.0

    def _dump(self):
        self.dumps += 1
        path = os.path.join(self.folder, f"wave{self.dumps}.dat")
        self.session.command(f"wrdata {path} " + " ".join(SAVED))
        return measure.read_table(path)

    def until(self, t, start=None):
        """Run (start: a new transient with that command) or resume until just past t; return the waveform."""
        self.session.command(f"delete all\nstop when time > {t:.6e}")
        output = self.session.command(start or "resume")
        return output, self._dump()

    def transient(self, plan):
        """A new transient of the plan from its own operating point, to just past its last reading edge."""
        self.session.command("delete all")
        output = self.session.command(f"tran {STEP:g} {plan.end() + TAIL:.6e}")
        return output, self._dump()


def transient(run, plan, vdd, temp, name, old):
    """Alter the host's sources from `old` to the plan's and run the plan's transient; returns (sources, Waves,
    output). The phase check (temperature and supplies) runs on each transient."""
    new = sources(plan, vdd)
    if lines := alter_lines(old, new):
        run.session.command("\n".join(lines))
    output, table = run.transient(plan)
    run.simulated += table["time"][-1]
    _check_phase(output, table, temp, vdd, name)
    return new, Waves(plan, table), output


def scan(run, log, old):
    """Phase 1: the trim scan, one transient a code from its own operating point. Returns (readings, sources)."""
    readings = []
    for code in range(trim.CODES):
        plan = scan_plan(code)
        old, waves, _ = transient(run, plan, SCAN_VDD, SCAN_TEMP, f"scan code {code}", old)
        slot = plan.slots[0]
        readings.append(flag_with_valid(waves.table, SCAN_VDD, plan, slot))
        try:
            st = slot_times(waves.table, SCAN_VDD, plan, slot)
            level = f"replica ML {ml_level_of(waves.table, 'v(xf.mlr)', st.sae) * 1e3:.1f} mV at SAE"
        except measure.MeasureError as error:
            level = str(error)
        log(f"# scan: code {code} read {readings[-1]} ({level})")
        if trim.scan_done(readings):
            break
    log(f"# scan: {len(readings)} transients at TEMP = {SCAN_TEMP:g} C, the supplies at {SCAN_VDD:g} V")
    return readings, old


def ml_level_of(table, node, t):
    return measure.value_at(table["time"], measure.column(table, node), t)


def corner(run, log, frozen, vdd, temp, old):
    """Phase 2 at the corner: the frozen code's transient (S1, S0), mid-scale's (U1, U0) and the probes' at code
    SLOW. Returns ({slot name: Waves}, probes, VREF at S0's SAE)."""
    run.session.command("\n".join([f"alter vsupp dc={vdd:g}", f"alter vhost dc={vdd:g}", f"alter vrst_n dc={vdd:g}",
                                   f"option temp={temp:g}",
                                   f"echo phase corner: supply {vdd:g} V, temperature {temp:g} C, frozen code {frozen}"]))
    found, probes, vref = {}, [], None
    old, waves, _ = transient(run, frozen_plan(frozen), vdd, temp, "corner, frozen code", old)
    found["S1"] = found["S0"] = waves
    try:
        st = slot_times(waves.table, vdd, waves.plan, waves.plan.slot("S0"))
        probes.append(Probe(ml_level(waves.table, st.sae), latch_decision(waves.table, vdd, st.read), False))
        vref = ml_level_of(waves.table, "v(xf.vref)", st.sae)
        log(f"# S0: ML {probes[-1].level * 1e3:.1f} mV at SAE, decision {probes[-1].decision}, VREF {vref * 1e3:.1f} mV")
    except measure.MeasureError as error:
        log(f"# S0: no probe ({error})")
    if frozen == MID:       # the same transient as mid-scale's (a rejected die runs at MID): read it once
        found["U1"] = found["U0"] = Waves(mid_plan(), waves.table)
        log(f"# U1, U0: the frozen code is mid-scale: the frozen code's transient read as U1 and U0")
    else:
        old, waves, _ = transient(run, mid_plan(), vdd, temp, "corner, mid-scale", old)
        found["U1"] = found["U0"] = waves
    # the probes: P0, then each aimed probe's shift chosen while the transient pauses at the reading edge before it,
    # ahead of its request (presented 200 ps after that edge)
    plan, longest = probe_plan([]), probe_plan([-SHIFT_LATE] * PROBES)
    new = sources(plan, vdd)
    if lines := alter_lines(old, new):
        run.session.command("\n".join(lines))
    output, table = run.until(plan.read_time(plan.slot("P0")), f"tran {STEP:g} {longest.end() + TAIL:.6e}")
    p0 = None
    try:
        p0 = slot_times(table, vdd, plan, plan.slot("P0"))
        probes.append(Probe(ml_level(table, p0.sae), latch_decision(table, vdd, p0.read), True))
        log(f"# P0: code {SLOW}: ML {probes[-1].level * 1e3:.1f} mV at SAE, decision {probes[-1].decision}")
    except measure.MeasureError as error:
        log(f"# P0: no probe ({error})")
    if vref is None:
        vref = ml_level_of(table, "v(xf.vref)", p0.sae if p0 else plan.edges[1] + PERIOD / 2)
    # A probe's line does not quite retrace P0's, so each aim is corrected by how far the last probe landed from its
    # target.
    p0_table, shifts, aim = table, [], 0.0
    while p0 is not None and len(shifts) < PROBES:
        target, shift, last = probe_step(probes, vref + CENTRE,
                                         lambda level: shift_for_level(p0_table, p0, level + aim))
        if target is None:
            log(f"# P{len(shifts) + 1}: nothing left to narrow, no probe")
            break
        shifts.append(shift)
        old, plan = new, probe_plan(shifts)
        new = sources(plan, vdd)
        if lines := alter_lines(old, new):
            run.session.command("\n".join(lines))
        name = f"P{len(shifts)}"
        text, table = run.until(plan.read_time(plan.slot(name)))
        output += text
        try:
            st = slot_times(table, vdd, plan, plan.slot(name))
        except measure.MeasureError as error:
            log(f"# {name}: shift {shift * 1e12:.0f} ps, no probe ({error})")
            continue
        probes.append(Probe(ml_level(table, st.sae), latch_decision(table, vdd, st.read), True, shift))
        if not _at_limit(shift):
            aim += target - probes[-1].level
        log(f"# {name}: target {target * 1e3:.1f} mV, shift {shift * 1e12:.0f} ps, ML {probes[-1].level * 1e3:.1f} mV "
            f"at SAE, decision {probes[-1].decision}")
        if last:
            break
    run.simulated += table["time"][-1]
    log(f"# {_check_phase(output, table, temp, vdd, 'corner, probes')}")
    found["P"] = Waves(plan, table)
    return found, probes, vref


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


def figures(found, vdd, probes, vref, result):
    """{figure: value} and notes, from the corner phase's waveforms ({slot name: Waves}), the probes and the trim."""
    values, notes = {}, []
    lo, hi, lo_slow, hi_slow = bounds(probes)
    if lo_slow is not None and hi_slow is not None and lo_slow >= hi_slow:
        notes.append(f"V_SENSE: the decisions are not monotonic in the level (no match at {lo_slow * 1e3:.1f} mV on the "
                     f"slow line, a match at {hi_slow * 1e3:.1f} mV)")
    # S0's own match bounds U0's threshold only where U0's line (code MID) rises at least as fast as S0's
    frozen = MID if result.rejected else result.code
    hi_mid = hi if frozen <= MID else hi_slow
    slots = [("match_setup_untrimmed_ps", "U0", 1, hi_mid), ("miss_hold_untrimmed_ps", "U1", 0, lo)]
    if result.rejected:
        notes.append(f"trim rejected ({result.reason}): both trimmed margins print {REJECTED_PS:g} ps")
        values["match_setup_ps"] = values["miss_hold_ps"] = REJECTED_PS
    else:
        slots = [("match_setup_ps", "S0", 1, hi), ("miss_hold_ps", "S1", 0, lo)] + slots
    for figure, name, want, threshold in slots:
        value, more = margin_slot(found.get(name), vdd, name, want, threshold)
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
    if hi_slow is not None and lo_slow is not None and lo_slow < hi_slow:
        values["vsense_mv"] = (hi_slow + lo_slow) / 2 * 1e3
        values["vsense_bracket_mv"] = (hi_slow - lo_slow) * 1e3
        s0 = found.get("S0")
        try:
            st = slot_times(s0.table, vdd, s0.plan, s0.plan.slot("S0"))
            slope = slope_at(s0.table, st.sae - match_setup(s0.table, st, hi)[0])
        except (measure.MeasureError, AttributeError):
            slope = 0.0
        if slope > 0 and lo_slow < hi:
            values["match_setup_err_ps"] = (hi - lo_slow) / slope * 1e12
    elif hi is not None:
        notes.append(f"V_SENSE: no level on the slow line was read both ways; the lowest match, {hi * 1e3:.1f} mV, "
                     "bounds the match margins from below")
    return values, notes


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    wall = time.time()
    first = scan_plan(0)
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
        readings, old = scan(run, log, sources(first, SCAN_VDD))
        after_scan = rusage(session.command("rusage all"))
        log(f"# {cost_line('scan', after_scan, None, run.simulated, time.time() - began)}")
        result = trim.pick(readings)
        log(f"# trim: readings {readings}; {result.reason or f'code {result.code}'}")
        frozen = MID if result.rejected else result.code
        began, scanned = time.time(), run.simulated
        found, probes, vref = corner(run, log, frozen, vdd, temp, old)
        log(f"# {cost_line('corner', rusage(session.command('rusage all')), after_scan, run.simulated - scanned, time.time() - began)}")
    finally:
        session.close()
    values, notes = figures(found, vdd, probes, vref, result)
    for note in notes:
        log(f"# {note}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"# cost: wall {time.time() - wall:.1f} s, ngspice CPU {used.ru_utime + used.ru_stime:.1f} s, "
        f"peak memory {used.ru_maxrss / 1024:.0f} MB")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
