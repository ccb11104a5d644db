"""Figures of the wake bench from wake.dat and run.log in $SIGNOFF_DIR.

wake_ns: from t0 (CLK and IREF restored, PD lowered) to the first VALID rising edge whose 16 flags are all
those of its search. errors: wrong flags of every search accepted after READY, a VALID that never came (one
error), and wrong stored bits at the end of the run.
"""

import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import macro_post  # noqa: E402
import measure  # noqa: E402
import stimulus  # noqa: E402


def figures(table, logged, plan, vdd):
    times, half, period = table["time"], vdd / 2, plan["period"]
    edge = lambda k: plan["first_edge"] + k * period
    valid = measure.column(table, "v(valid)")
    errors, wake, lines = 0, None, []
    for search in plan["searches"]:
        k = search["edge"]
        rise = measure.crossing(times, valid, half, edge(k + 1), edge(k + 2), +1)
        if rise is None:
            continue  # refused before READY
        flags = [int(measure.value_at(times, measure.column(table, f"v(match{w})"), edge(k + 2) - 50e-12) > half)
                 for w in range(stimulus.WORDS)]
        wrong = sum(a != b for a, b in zip(flags, search["expected"]))
        lines.append(f"search at edge {k}: VALID at {rise * 1e9:.3f} ns, flags {''.join(map(str, flags))}"
                     + (f", {wrong} wrong" if wrong else ""))
        if wrong == 0 and wake is None:
            wake = rise - plan["t0"]
        if wake is not None or wrong:
            errors += wrong
    if wake is None:
        errors += 1
        lines.append("no search gave the right flags")
        wake = times[-1] - plan["t0"]
    wrong = macro_post.stored_errors(logged, plan, vdd)
    return {"wake_ns": wake * 1e9, "errors": errors + len(wrong)}, lines + wrong


def main():
    folder = measure.run_folder(sys.argv, "wake_post")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    plan = json.load(open(os.path.join("build", "bench", "wake_plan.json")))
    values, lines = figures(measure.read_table(os.path.join(folder, "wake.dat")),
                            measure.read_measures(os.path.join(folder, "run.log")), plan, vdd)
    print("\n".join(lines))
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
