"""How a trim-scan search depends on the time since a TRIM change and since the start: a measurement on the margin
fixture, run by hand outside CI (it decides how bench/margin.py sets each scan code).

At the scan's condition (1.8 V, 27 C, the process and mismatch draw of the header given), two transients in one
session, each from its own operating point:
1. At code FROM: H0 at the first edge (the start that every bench/margin.py transient makes), H1 and H2 after
   SETTLED and 2 x SETTLED of idle (clock low, no request); TRIM steps to FROM + 1 200 ps after H2's reading edge;
   A0 is accepted at that edge (two cycles a code: the step lands in A0's first cycle, before its race starts)
   and A1 follows back to back (the next code's first search, were the scan three cycles a code, is A1's second
   cycle away); then A2, A3.. accepted AFTER[k] after the step.
2. At code FROM + 1: R0 at the first edge, R1 and R2 as H1 and H2.
For each search it prints the replica's and word 0's match-line levels at SAE (both lines match-keyed: word 0
holds KEY_MATCH, the replica is the fixed one-bit miss), VBP and VBC at the race's start, and TRIMB of the
highest bit that changes. The verdict compares each A with R2 (settled at FROM + 1) as a share of one code's step
(R2 against H2), and H0 and R0 (the first search from an operating point) with H2 and R2.

    SIGNOFF_HEADER=... SIGNOFF_NETLIST=... SIGNOFF_DIR=... python3 bench/margin_settle.py [FROM]

(the header and cells of a margin run's folder serve; the folder needs signoff's .spiceinit, as in a run).
"""

import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import margin  # noqa: E402
import measure  # noqa: E402
import ngsession  # noqa: E402

SETTLED = 80e-9                                               # s: idle before H1 (and again before H2)
AFTER = [10e-9, 30e-9, 60e-9, 100e-9, 150e-9, 200e-9, 300e-9]  # s: A2.. accepted this long after the step
SAVED = ["v(xf.sae)", "v(xf.mlpre)", "v(xf.ml)", "v(xf.mlr)", "v(xf.vbp)", "v(xf.vbc)", "v(xf.trimb0)", "v(xf.trimb1)",
         "v(xf.trimb2)", "v(xf.trimb3)", "v(valid)", "v(rep_match)", "v(clk)", "v(vdda_s)", "v(vddper_s)", "v(hvdd)"]


class _Builder:
    """Cycles and searches from the first edge on; idle stretches hold the clock low after half a period."""

    def __init__(self):
        self.cycles, self.slots = [], []

    def now(self):
        return margin.FIRST_EDGE + sum(c.length for c in self.cycles)

    def search(self, name, first, second):
        """A search of KEY_MATCH whose two cycles present codes first and second (each from 200 ps after the edge
        before it)."""
        self.slots.append(margin.Slot(name, len(self.cycles), margin.KEY_MATCH, second))
        self.cycles += [margin.Cycle(margin.PERIOD, 1, margin.KEY_MATCH, first),
                        margin.Cycle(margin.PERIOD, 0, margin.KEY_MATCH, second)]

    def idle_until(self, t, code):
        length = t - self.now()
        if length < margin.PERIOD - 1e-15:
            raise ValueError(f"an idle stretch to {t:.4g} s would be {length:.4g} s, under a period")
        self.cycles.append(margin.Cycle(length, 0, margin.KEY_MATCH, code, high=margin.PERIOD / 2))

    def plan(self):
        return margin.Plan(self.cycles, self.slots)


def change_plan(start, settled=SETTLED, after=AFTER):
    """Transient 1 (above): H0, H1, H2 at start; the step to start + 1 200 ps after H2's reading edge; A0, A1 back
    to back from that edge; A2.. accepted after[k] after it."""
    if start not in range(margin.trim.CODES - 1):
        raise ValueError(f"code {start!r}: 0 to {margin.trim.CODES - 2}")
    if any(b <= a for a, b in zip(after, after[1:])) or (after and after[0] < 5 * margin.PERIOD):
        raise ValueError(f"delays {after}: rising, the first at least five periods (A0 and A1 come first)")
    new, b = start + 1, _Builder()
    b.search("H0", start, start)
    b.idle_until(margin.FIRST_EDGE + settled, start)
    b.search("H1", start, start)
    b.idle_until(margin.FIRST_EDGE + 2 * settled + 2 * margin.PERIOD, start)
    b.search("H2", start, start)
    step_edge = b.now()
    b.search("A0", start, new)
    b.search("A1", new, new)
    for k, delay in enumerate(after):
        b.idle_until(step_edge + delay, new)
        b.search(f"A{k + 2}", new, new)
    return b.plan(), step_edge


def reference_plan(code, settled=SETTLED):
    """Transient 2: R0, R1, R2 at code, spaced as H0, H1, H2."""
    b = _Builder()
    b.search("R0", code, code)
    b.idle_until(margin.FIRST_EDGE + settled, code)
    b.search("R1", code, code)
    b.idle_until(margin.FIRST_EDGE + 2 * settled + 2 * margin.PERIOD, code)
    b.search("R2", code, code)
    return b.plan()


def levels(table, plan, bit):
    """{slot: (replica ML at SAE, word 0's ML at SAE, VBP, VBC at the race's start, TRIMB<bit> there, race start)}."""
    found = {}
    at = lambda node, t: measure.value_at(table["time"], measure.column(table, node), t)
    for slot in plan.slots:
        st = margin.slot_times(table, margin.SCAN_VDD, plan, slot)
        found[slot.name] = (at("v(xf.mlr)", st.sae), at("v(xf.ml)", st.sae), at("v(xf.vbp)", st.race),
                            at("v(xf.vbc)", st.race), at(f"v(xf.trimb{bit})", st.race), st.race)
    return found


def report(found, start, step_edge):
    """The verdict lines: each A against R2 as mV and as a share of one code's step (R2 against H2, replica's
    line); the first search from an operating point against the settled one, at both codes."""
    step = found["R2"][0] - found["H2"][0]
    if step <= 0:
        raise ValueError(f"code {start} to {start + 1} did not raise the replica's level ({step * 1e3:+.2f} mV)")
    lines = [f"code {start} to {start + 1}: the settled replica level moves by {step * 1e3:.2f} mV (R2 against H2)"]
    for name in sorted((n for n in found if n.startswith("A")), key=lambda n: int(n[1:])):
        error = found[name][0] - found["R2"][0]
        lines.append(f"{name}, race {(found[name][5] - step_edge) * 1e9:.1f} ns after the step's edge: "
                     f"{error * 1e3:+.2f} mV from R2 ({error / step * 100:+.1f} % of a code); word 0 "
                     f"{(found[name][1] - found['R2'][1]) * 1e3:+.1f} mV")
    for first, settled in (("H0", "H2"), ("R0", "R2")):
        lines.append(f"{first} (first search from the operating point) against {settled}: replica "
                     f"{(found[first][0] - found[settled][0]) * 1e3:+.2f} mV "
                     f"({(found[first][0] - found[settled][0]) / step * 100:+.1f} % of a code), word 0 "
                     f"{(found[first][1] - found[settled][1]) * 1e3:+.2f} mV")
    return lines


def main(argv):
    start = int(argv[1]) if len(argv) > 1 else 7
    new = start + 1
    bit = max(b for b in range(4) if (start ^ new) >> b & 1 and new >> b & 1)   # the highest group turned on
    folder = os.environ["SIGNOFF_DIR"]
    first, step_edge = change_plan(start)
    second = reference_plan(new)
    path = os.path.join(folder, "settle.sp")
    with open(path, "w") as file:
        file.write(margin.deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], first))
    margin.SAVED = SAVED
    session = ngsession.Session(folder, "settle.log")
    found = {}
    try:
        session.command(f"set wr_singlescale\nset wr_vecnames\nsource {path}")
        session.command("save " + " ".join(SAVED) + f"\noption temp={margin.SCAN_TEMP:g}")
        run = margin.Run(session, folder)
        old = margin.sources(first, margin.SCAN_VDD)
        for plan in (first, second):
            began = time.time()
            old, waves, _ = margin.transient(run, plan, margin.SCAN_VDD, margin.SCAN_TEMP, "settle", old)
            found |= levels(waves.table, plan, bit)
            print(f"# transient to {plan.end() * 1e9:.1f} ns: wall {time.time() - began:.1f} s", flush=True)
    finally:
        session.close()
    for name, (mlr, ml, vbp, vbc, trimb, race) in found.items():
        print(f"# {name}: race at {race * 1e9:.2f} ns; replica ML at SAE {mlr * 1e3:.2f} mV, word 0 {ml * 1e3:.1f} mV; "
              f"VBP {vbp * 1e3:.2f} mV, VBC {vbc * 1e3:.2f} mV, TRIMB{bit} {trimb * 1e3:.0f} mV at the race's start")
    for line in report(found, start, step_edge):
        print("# " + line)


if __name__ == "__main__":
    main(sys.argv)
