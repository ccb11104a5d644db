"""Figures of the wake bench from wake.dat and run.log in $SIGNOFF_DIR, against build/bench/wake_plan.json.

Power-down (the run.log measures of the leakage window, which ends before t0):
  leak_ua   the mean current drawn from VDDA and VDDPER plus the mean current into every input pin (IREF too)
  inpin_ua  the input pins' share of it
  vddp_mv   the mean of VDDP in the window: near 0 once the header has opened and the clamp has discharged it
Wake (the waveform): a request at edge k is accepted when READY is high at the edge and ERR stays low in the
cycle after it (ERR is registered at the edge). An accepted search must give a rising VALID between edges k+1 and
k+2; its 16 flags are read 50 ps before edge k+2.
  wake_ns   t0 to the first VALID of an accepted search whose 16 flags are all right; not printed when there is
            none, so the wake_time row cannot pass on a run that never woke
  errors    wrong flags of every accepted search, an accepted search with no VALID (one each), a request before
            READY that was not refused, a request refused while READY was high, no accepted search with the right
            flags (one), and wrong stored bits at the end of the run
"""

import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import macro_post  # noqa: E402
import measure  # noqa: E402
import stimulus  # noqa: E402


def leakage(logged, plan):
    """leak_ua, inpin_ua and vddp_mv from the window's measures; a missing measure raises."""
    def get(name):
        if name.lower() not in logged:
            raise measure.MeasureError(f"the log has no leakage measure {name}")
        return logged[name.lower()]
    # VPER is a 0 V source in series with VDDPER (its current is positive into the macro); VSUP is the VDDA
    # supply itself (its current is negative while it delivers); VI_<pin> is positive into the pin.
    pins = sum(get(f"i_pin_{pin}") for pin in plan["pins"])
    supplies = get("i_vper") - get("i_vdda")
    return {"leak_ua": 1e6 * (supplies + pins), "inpin_ua": 1e6 * pins, "vddp_mv": 1e3 * get("v_vddp")}


def wake(table, plan, vdd):
    """wake_ns (None when no accepted search gave the right flags), the errors of the searches, and lines."""
    times, half, period = measure.column(table, "time"), vdd / 2, plan["period"]
    edge = lambda k: plan["first_edge"] + k * period
    ready, err, valid = (measure.column(table, f"v({name})") for name in ("ready", "err", "valid"))
    flag_waves = [measure.column(table, f"v(match{w})") for w in range(stimulus.WORDS)]
    errors, first, lines = 0, None, []
    for search in plan["searches"]:
        k = search["edge"]
        is_ready = measure.value_at(times, ready, edge(k)) > half
        refused = measure.value_at(times, err, edge(k) + 0.9 * period) > half
        if not is_ready and refused:
            lines.append(f"request at edge {k}: before READY, refused")
            continue
        if refused or not is_ready:
            errors += 1
            lines.append(f"request at edge {k}: " + ("refused with READY high" if refused else "before READY, not refused"))
            continue
        rise = measure.crossing(times, valid, half, edge(k + 1), edge(k + 2), +1)
        if rise is None:
            errors += 1
            lines.append(f"search at edge {k}: accepted, no VALID")
            continue
        flags = [int(measure.value_at(times, wave, edge(k + 2) - 50e-12) > half) for wave in flag_waves]
        wrong = sum(a != b for a, b in zip(flags, search["expected"]))
        errors += wrong
        lines.append(f"search at edge {k} key {search['key']}: VALID at {rise * 1e9:.3f} ns, flags "
                     f"{''.join(map(str, flags))} expected {''.join(map(str, search['expected']))}"
                     + (f", {wrong} wrong" if wrong else ""))
        if wrong == 0 and first is None:
            first = rise - plan["t0"]
    if first is None:
        errors += 1
        lines.append("no accepted search gave the right flags: no wake_ns")
    return first, errors, lines


def figures(table, logged, plan, vdd):
    """Every figure of the bench ({name: value}) and the lines that explain them."""
    values = leakage(logged, plan)
    first, errors, lines = wake(table, plan, vdd)
    wrong = macro_post.stored_errors(logged, plan, vdd)
    values["errors"] = errors + len(wrong)
    if first is not None:
        values["wake_ns"] = first * 1e9
    return values, lines + wrong


def main():
    folder = measure.run_folder(sys.argv, "wake_post")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        plan = json.load(open(os.path.join("build", "bench", "wake_plan.json")))
    except (OSError, ValueError) as error:
        raise SystemExit(f"wake_post: cannot read build/bench/wake_plan.json: {error}")
    values, lines = figures(measure.read_table(os.path.join(folder, "wake.dat")),
                            measure.read_measures(os.path.join(folder, "run.log")), plan, vdd)
    print("\n".join(lines))
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
