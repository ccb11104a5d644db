"""Figures of the macro bench from its waveform (macro.dat) and log (run.log) in $SIGNOFF_DIR.

errors: wrong match flags of the searches (each word, against the ternary reference of bench/stimulus.py), an
accepted search whose VALID never rose, a flag that moves after VALID, a request refused wrongly or accepted
wrongly (ERR), a request made while READY was low, and wrong stored bits at the end of the run (every X and Y
cell of the 16 words).
search_ns: the worst, over the searches, of the time from the first search-line edge after the accepting CLK
edge to the valid match flags (the later of VALID rising and the last flag edge).
energy_pj: the energy drawn from VDDPER (which also feeds the reference current) over the two cycles of the search
that switches every search-line pair (the plan's energy_search); energy_total_pj adds VDDA for that search.
vref_kick_mv: the largest, over the searches, VREF excursion in the 0.5 ns after that search's sense enable
rises, against its value just before.
"""

import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import stimulus  # noqa: E402


def stored_errors(logged, plan, vdd):
    """A line for each X or Y cell of the 16 words whose value at the end of the run is not the stored pattern's."""
    wrong = []
    for w, pattern in plan["stored"].items():
        for i in range(stimulus.BITS):
            x, y = stimulus.cell_state(pattern[stimulus.BITS - 1 - i])
            for node, want in (("x", x), ("y", y)):
                name = f"s{node}_{w}_{i}"
                if name not in logged:
                    raise measure.MeasureError(f"the log has no stored-bit measure {name}")
                if (logged[name] > vdd / 2) != bool(want):
                    wrong.append(f"word {w} bit {i}: cell {node.upper()} holds the wrong value")
    return wrong


def figures(table, logged, plan, vdd):
    """The macro bench's figures and a line a search (and a line for each error)."""
    times = measure.column(table, "time")
    half = vdd / 2
    period = plan["period"]
    edge = lambda k: plan["first_edge"] + k * period
    errors, worst, kicks, lines = 0, 0.0, [], []
    ready = measure.column(table, "v(ready)")
    err = measure.column(table, "v(err)")
    valid_wave = measure.column(table, "v(valid)")
    vref = measure.column(table, "v(xj.vref)")
    sae_wave = measure.column(table, "v(xj.sae)")
    refused = {s["refused_at"] for s in plan["searches"] if "refused_at" in s}
    for k in map(int, plan["cycles"]):
        if measure.value_at(times, ready, edge(k)) < half:
            errors += 1
            lines.append(f"request at edge {k} while READY was low")
    for k in range(int(plan["end_edge"])):
        high = measure.value_at(times, err, edge(k) + 0.9 * period) > half
        if high != (k in refused):
            errors += 1
            lines.append(f"ERR {'high' if high else 'low'} in the cycle after edge {k}")
    for n, search in enumerate(plan["searches"]):
        k = search["edge"]
        start, sense, stop = edge(k), edge(k + 1), edge(k + 2)
        sl = [measure.crossing(times, measure.column(table, f"v(xj.{side}{i})"), half, start, stop)
              for i in range(stimulus.BITS) for side in ("sl", "slb")]
        sl = [t for t in sl if t is not None]
        valid = measure.crossing(times, valid_wave, half, sense, stop + 0.2e-9, +1)
        flags, last = [], None
        for w in range(stimulus.WORDS):
            wave = measure.column(table, f"v(match{w})")
            flags.append(int(measure.value_at(times, wave, stop - 50e-12) > half))
            rise = measure.crossing(times, wave, half, sense, stop, +1)
            if rise is not None and (last is None or rise > last):
                last = rise
            if valid is not None and measure.crossing(times, wave, half, valid + 10e-12, stop - 50e-12) is not None:
                errors += 1
                lines.append(f"search {n}: MATCH{w} moved after VALID")
        wrong = [w for w in range(stimulus.WORDS) if flags[w] != search["expected"][w]]
        errors += len(wrong)
        if not sl or valid is None:
            errors += 1
            lines.append(f"search {n}: " + ("no search line moved" if not sl else "accepted, but VALID never rose"))
            worst = max(worst, 2 * period)
        else:
            worst = max(worst, max(valid, last or valid) - min(sl))
        sae = measure.crossing(times, sae_wave, half, sense, stop, +1)
        if sae is None:
            raise measure.MeasureError(f"search {n}: sense enable never rose")
        kicks.append(measure.extreme_deviation(times, vref, sae, sae + 0.5e-9, measure.value_at(times, vref, sae - 20e-12)))
        lines.append(f"search {n} key {search['key']}: flags {''.join(map(str, flags))} expected "
                     f"{''.join(map(str, search['expected']))}" + (f" wrong {wrong}" if wrong else "")
                     + (f", {1e9 * (max(valid, last or valid) - min(sl)):.3f} ns" if sl and valid else "")
                     + f", VREF kick {1e3 * kicks[-1]:.1f} mV")
    wrong = stored_errors(logged, plan, vdd)
    errors += len(wrong)
    lines += wrong
    if not isinstance(plan.get("energy_search"), int) or not 0 <= plan["energy_search"] < len(plan["searches"]):
        raise measure.MeasureError("the plan names no search for the energy figure")
    n = plan["energy_search"]
    missing = [name for name in (f"e_per_{n}", f"e_vdd_{n}") if name not in logged]
    if missing:
        raise measure.MeasureError(f"the log has no energy measure {missing[0]}")
    per, total = logged[f"e_per_{n}"], logged[f"e_per_{n}"] + logged[f"e_vdd_{n}"]
    lines.append(f"energy of search {n} (every search-line pair switches): {1e12 * per:.3f} pJ from VDDPER")
    return {"errors": errors, "search_ns": worst * 1e9, "energy_pj": 1e12 * per, "energy_total_pj": 1e12 * total,
            "vref_kick_mv": 1e3 * max(kicks)}, lines


def main():
    folder = measure.run_folder(sys.argv, "macro_post")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    plan = json.load(open(os.path.join("build", "bench", "macro_plan.json")))
    table = measure.read_table(os.path.join(folder, "macro.dat"))
    logged = measure.read_measures(os.path.join(folder, "run.log"))
    values, lines = figures(table, logged, plan, vdd)
    for line in lines:
        print(line)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
