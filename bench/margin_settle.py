"""How many idle cycles the trim scan needs after a TRIM change: a measurement on the margin fixture, run by hand
outside CI (it sets margin.SETTLE).

At the scan's condition (1.8 V, 27 C, the process and mismatch draw of the header given), the code is held at
FROM for two searches, changes to FROM + 1 200 ps after the edge that follows the second search's second cycle, as
in the scan, and three searches follow back to back: A starts 1.8 ns after the change (no idle cycle), B 4 ns and
C 8 ns later; then one idle cycle and D. The replica's match-line level at SAE decides its flag. A search that
follows an idle cycle starts its race from another state of the slices than one that follows a search, so A
(after the change's idle cycle) is compared with D (after an idle cycle, the code long settled), as a share of
one code's step (C's level against the second search at FROM, both after a search): that says whether the scan's
first search after a change sees a settled bias. VBP and VBC at each race's start are printed too.

    SIGNOFF_HEADER=... SIGNOFF_NETLIST=... SIGNOFF_DIR=... python3 bench/margin_settle.py [FROM]

(the header and cells of a margin run's folder serve; the environment needs signoff's .spiceinit, as in a run).
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import margin  # noqa: E402
import measure  # noqa: E402
import ngsession  # noqa: E402

SAVED = ["v(xf.sae)", "v(xf.mlpre)", "v(xf.mlr)", "v(xf.vbp)", "v(xf.vbc)", "v(valid)", "v(rep_match)"]


def settle_plan(start):
    """Two searches at `start`, its reading edge, then A, B, C back to back at start + 1, an idle cycle and D."""
    cycles, slots = [], []

    def search(name, code):
        slots.append(margin.Slot(name, len(cycles), margin.KEY_MATCH, code))
        cycles.extend([margin.Cycle(margin.PERIOD, 1, margin.KEY_MATCH, code), margin.Cycle(margin.PERIOD, 0, margin.KEY_MATCH, code)])

    search("H0", start)
    search("H1", start)
    cycles.append(margin.Cycle(margin.PERIOD, 0, margin.KEY_MATCH, start))
    for name in "ABC":
        search(name, start + 1)
    cycles.append(margin.Cycle(margin.PERIOD, 0, margin.KEY_MATCH, start + 1))
    search("D", start + 1)
    cycles.append(margin.Cycle(margin.PERIOD, 0, margin.KEY_MATCH, start + 1))
    return margin.Plan(cycles, slots)


def levels(table, plan):
    """{slot: (replica ML at SAE, VBP and VBC at the race's start)}."""
    found = {}
    for slot in plan.slots:
        st = margin.slot_times(table, margin.SCAN_VDD, plan, slot)
        at = lambda node, t: measure.value_at(table["time"], measure.column(table, node), t)
        found[slot.name] = (at("v(xf.mlr)", st.sae), at("v(xf.vbp)", st.race), at("v(xf.vbc)", st.race))
    return found


def main(argv):
    start = int(argv[1]) if len(argv) > 1 else 7
    folder = os.environ["SIGNOFF_DIR"]
    plan = settle_plan(start)
    path = os.path.join(folder, "settle.sp")
    with open(path, "w") as file:
        file.write(margin.deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], plan))
    session = ngsession.Session(folder, "settle.log")
    try:
        session.command(f"set wr_singlescale\nset wr_vecnames\nsource {path}")
        session.command("save " + " ".join(SAVED) + f"\noption temp={margin.SCAN_TEMP:g}")
        session.command(f"tran {margin.SCAN_STEP:g} {plan.end():.6e}")
        data = os.path.join(folder, "settle.dat")
        session.command(f"wrdata {data} " + " ".join(SAVED))
    finally:
        session.close()
    found = levels(measure.read_table(data), plan)
    for name, (ml, vbp, vbc) in found.items():
        print(f"# {name}: replica ML at SAE {ml * 1e3:.2f} mV, VBP {vbp * 1e3:.2f} mV, VBC {vbc * 1e3:.2f} mV at the race's start")
    step = found["C"][0] - found["H1"][0]
    print(f"# code {start} to {start + 1}: one code moves the replica's level by {step * 1e3:.2f} mV (C against H1, "
          f"both after a search); A, the first search after the change and after one idle cycle, is "
          f"{(found['A'][0] - found['D'][0]) * 1e3:+.2f} mV from D, a search at the settled code after one idle cycle "
          f"({(found['A'][0] - found['D'][0]) / step * 100:+.1f} % of a code); B, after a search, is "
          f"{(found['B'][0] - found['C'][0]) * 1e3:+.2f} mV from C; D is {(found['D'][0] - found['C'][0]) * 1e3:+.2f} mV from C "
          f"(what one idle cycle before a search adds)")


if __name__ == "__main__":
    main(sys.argv)
