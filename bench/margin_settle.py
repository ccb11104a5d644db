"""How soon a trim-scan search may follow a TRIM change: a measurement on the margin fixture, run by hand outside
CI (it sets margin.SCAN_GAP).

At the scan's condition (1.8 V, 27 C, the process and mismatch draw of the header given), the code is held at
FROM for two searches back to back (H0, H1), then steps to FROM + 1 200 ps after H1's reading edge, as in the scan,
and four searches follow at FROM + 1:
- gap 1: the reading edge's cycle passes idle, so A starts 1.8 ns after the change; B and C follow back to back;
- gap 0: A is accepted at H1's reading edge itself (back to back), so the change lands 200 ps into A's first cycle,
  before its race starts; B and C follow back to back;
then one idle cycle and D. The replica's match-line level at SAE decides its flag. A search that follows an idle
cycle starts its race from another state of the slices than one that follows a search, so A is compared with the
search at the settled code that follows what A follows: with gap 1, D (after an idle cycle); with gap 0, C (after a
search). The error is given as a share of one code's step (C against H1, both after a search). VBP and VBC at each
race's start are printed too.

    SIGNOFF_HEADER=... SIGNOFF_NETLIST=... SIGNOFF_DIR=... python3 bench/margin_settle.py [FROM [GAP]]

(the header and cells of a margin run's folder serve; the environment needs signoff's .spiceinit, as in a run).
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import margin  # noqa: E402
import measure  # noqa: E402
import ngsession  # noqa: E402

SAVED = ["v(xf.sae)", "v(xf.mlpre)", "v(xf.mlr)", "v(xf.vbp)", "v(xf.vbc)", "v(valid)", "v(rep_match)", "v(clk)"]


def settle_plan(start, gap):
    """H0, H1 at `start` back to back; A, B, C at start + 1 back to back, A `gap` cycles after H1's reading edge
    (0 or 1), the code changing 200 ps after that edge; an idle cycle and D; D's reading edge."""
    if gap not in (0, 1):
        raise ValueError(f"gap {gap!r}: 0 or 1 cycles from the reading edge to the next search")
    key, new = margin.KEY_MATCH, start + 1
    cycles, slots = [], []

    def search(name, first, second):
        """A search whose two cycles present codes first and second (each applied 200 ps after the edge before)."""
        slots.append(margin.Slot(name, len(cycles), key, second))
        cycles.extend([margin.Cycle(margin.PERIOD, 1, key, first), margin.Cycle(margin.PERIOD, 0, key, second)])

    search("H0", start, start)
    search("H1", start, start)
    if gap:
        cycles.append(margin.Cycle(margin.PERIOD, 0, key, start))        # H1's reading edge's cycle
        search("A", new, new)
    else:
        search("A", start, new)                                          # the change 200 ps after A's accepting edge
    search("B", new, new)
    search("C", new, new)
    cycles.append(margin.Cycle(margin.PERIOD, 0, key, new))
    search("D", new, new)
    cycles.append(margin.Cycle(margin.PERIOD, 0, key, new))
    return margin.Plan(cycles, slots)


def levels(table, plan):
    """{slot: (replica ML at SAE, VBP and VBC at the race's start)}."""
    found = {}
    for slot in plan.slots:
        st = margin.slot_times(table, margin.SCAN_VDD, plan, slot)
        at = lambda node, t: measure.value_at(table["time"], measure.column(table, node), t)
        found[slot.name] = (at("v(xf.mlr)", st.sae), at("v(xf.vbp)", st.race), at("v(xf.vbc)", st.race))
    return found


def report(found, start, gap):
    """The printed verdict: the first search's error against its reference, as mV and as a share of a code."""
    step = found["C"][0] - found["H1"][0]
    if step <= 0:
        raise ValueError(f"code {start} to {start + 1} did not raise the replica's level ({step * 1e3:+.2f} mV)")
    ref = "D" if gap else "C"
    error = found["A"][0] - found[ref][0]
    return (f"gap {gap}: code {start} to {start + 1} moves the replica's level by {step * 1e3:.2f} mV (C against H1, both "
            f"after a search); A, the first search at the new code, is {error * 1e3:+.2f} mV from {ref} "
            f"({error / step * 100:+.1f} % of a code); D, after an idle cycle, is "
            f"{(found['D'][0] - found['C'][0]) * 1e3:+.2f} mV from C")


def main(argv):
    start = int(argv[1]) if len(argv) > 1 else 7
    gap = int(argv[2]) if len(argv) > 2 else margin.SCAN_GAP
    folder = os.environ["SIGNOFF_DIR"]
    plan = settle_plan(start, gap)
    path = os.path.join(folder, f"settle{gap}.sp")
    with open(path, "w") as file:
        file.write(margin.deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], plan))
    session = ngsession.Session(folder, f"settle{gap}.log")
    try:
        session.command(f"set wr_singlescale\nset wr_vecnames\nsource {path}")
        session.command("save " + " ".join(SAVED) + f"\noption temp={margin.SCAN_TEMP:g}")
        session.command(f"tran {margin.SCAN_STEP:g} {plan.end():.6e}")
        data = os.path.join(folder, f"settle{gap}.dat")
        session.command(f"wrdata {data} " + " ".join(SAVED))
    finally:
        session.close()
    table = measure.read_table(data)
    found = levels(table, plan)
    for name, (ml, vbp, vbc) in found.items():
        st = margin.slot_times(table, margin.SCAN_VDD, plan, plan.slot(name))
        print(f"# {name}: replica ML at SAE {ml * 1e3:.2f} mV, VBP {vbp * 1e3:.2f} mV, VBC {vbc * 1e3:.2f} mV at the race's "
              f"start, {(st.race - st.start) * 1e12:.0f} ps after the accepting edge")
    print("# " + report(found, start, gap))


if __name__ == "__main__":
    main(sys.argv)
