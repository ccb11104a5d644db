"""Margin bench: the production trim and the current-race margins of one mismatch sample, in one ngspice session.

1. At the tester's condition (1.8 V, 27 C, this sample's process and mismatch) the fixture wakes, then TRIM
   steps from 0 to 15, one search a code, and REP_MATCH is read with VALID (at the end of its window);
   trim/trim.py picks the code.
2. At the corner's supply and temperature (the same session and draw), with the frozen code: one search (slot
   0); with the untrimmed mid-scale code 8: one search (slot 1); then six searches (slots 2-7) in which probes
   (ideal switches and a source that follows VREF: instruments, open during the race) force word A's and word
   B's match lines to VREF plus a staircase of offsets, which finds each latch's threshold V_SENSE (the level
   at which its decision turns) within one 24 mV step.
Figures (each printed once): match_setup_ps = t(SAE) - t(ML_A crosses V_SENSE_A), for the matched line;
miss_hold_ps = t(ML_B first above V_SENSE_B after SAE, or MLPRE rising if it never is) - t(SAE), for the
one-bit-miss line (negative where ML_B is above V_SENSE_B at SAE); their untrimmed twins at code 8; trim_code;
trim_rejected; vsense_a_mv and vsense_b_mv. A rejected sample prints -1000 ps for both trimmed margins, so the
rows pass only when every sample trims.
"""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "trim"))
import measure  # noqa: E402
import ngsession  # noqa: E402
import stimulus  # noqa: E402
import trim  # noqa: E402

PATTERN = "1010011001011001"            # bits 15..1 of both words and of every key (bit 0 below)
FIRST = 1 + stimulus.WAKE_CYCLES + stimulus.WAIT_CYCLES
SLOTS = 16
MID = 8
STAIR = [-0.06, -0.036, -0.012, 0.012, 0.036, 0.06]   # probe levels about VREF, slots 2-7
REJECTED_PS = -1000.0
edge = stimulus.edge


def slot_edge(s):
    return FIRST + 2 * s


def pwl(name, node, changes):
    """changes: [(time, expression)] with the first at time 0."""
    points = [f"0 {{{changes[0][1]}}}"]
    for (t0, v0), (t1, v1) in zip(changes, changes[1:]):
        points += [f"{t1:.5g} {{{v0}}}", f"{t1 + stimulus.EDGE:.5g} {{{v1}}}"]
    return f"V{name} {node} 0 pwl({' '.join(points)})"


def deck(header, netlist, vdd):
    r = range(16)
    lines = [f"* margin bench session deck (written by bench/margin.py)", f'.include "{header}"', f'.include "{netlist}"',
             f'.include "{os.path.join(HERE, "margin_fixture.sp")}"']
    lines.append(".param " + " ".join(f"code{s}={MID}" for s in range(SLOTS)))
    lines.append(".param " + " ".join(f"lev{s}=0" for s in range(SLOTS)) + " probe_on=0")
    lines += ["VSUP VDDA_S 0 {vdd}", "RVDDA VDDA_S VDDA_A 1", "LVDDA VDDA_A VDDA_P 0.5n", "CPVDDA VDDA_P 0 100p",
              "VSUPP VDDP_S 0 {vdd}", "RPER VDDP_S VDDP_A 1", "LPER VDDP_A VDDP_P 0.5n", "CPPER VDDP_P 0 100p",
              "VHOST HVDD 0 {vdd}", "IREF IREF 0 20u", "RIREF IREF 0 1meg", "CIREF IREF 0 1p"]
    last = slot_edge(SLOTS) + 1
    lines.append(pwl("RST", "H_RST_N", [(0, "0"), (edge(0) + stimulus.SKEW, "vdd")]))
    lines.append(pwl("PD", "H_PD", [(0, "vdd"), (edge(0) + stimulus.SKEW, "0")]))
    search = [(0, "0")]
    for s in range(SLOTS):
        search += [(edge(slot_edge(s) - 1) + stimulus.SKEW, "vdd"), (edge(slot_edge(s)) + stimulus.SKEW, "0")]
    lines.append(pwl("SEARCH", "H_SEARCH", search))
    for i in range(16):
        if i == 0:
            key0 = [(0, "0")] + [(edge(slot_edge(s) - 1) + stimulus.SKEW, f"{(s + 1) % 2}*vdd") for s in range(SLOTS)]
            lines.append(pwl("KEY0", "H_KEY0", key0))
        else:
            lines.append(f"VKEY{i} H_KEY{i} 0 {{{PATTERN[15 - i]}*vdd}}")
    for b in range(4):
        changes = [(0, f"(floor(code0/{2 ** b})-2*floor(code0/{2 ** (b + 1)}))*vdd")]
        for s in range(1, SLOTS):
            changes.append((edge(slot_edge(s) - 1) + stimulus.SKEW, f"(floor(code{s}/{2 ** b})-2*floor(code{s}/{2 ** (b + 1)}))*vdd"))
        lines.append(pwl(f"TRIM{b}", f"H_TRIM{b}", changes))
    lines.append(stimulus.clock_source(0, last))
    lines.append("XBCLK H_CLK 0 0 HVDD HVDD CLK sky130_fd_sc_hd__clkbuf_4")
    for name in ["RST_N", "PD", "SEARCH"] + [f"KEY{i}" for i in r] + [f"TRIM{b}" for b in range(4)]:
        lines.append(f"XB_{name} H_{name} 0 0 HVDD HVDD {name} sky130_fd_sc_hd__buf_1")
    for name in ("VALID", "REP_MATCH", "MATCH_A", "MATCH_B"):
        lines.append(f"XL_{name} {name} 0 0 HVDD HVDD O_{name} sky130_fd_sc_hd__buf_1")
    lines.append("XF CLK RST_N PD SEARCH " + " ".join(f"KEY{i}" for i in r) + " TRIM0 TRIM1 TRIM2 TRIM3 IREF VALID REP_MATCH "
                 "MATCH_A MATCH_B ML_A ML_B VDDA_P VDDP_P 0 margin_fixture")
    # Probes (measurement instruments, open while the race runs): ideal switches to staircase sources.
    probe = [(0, "0")]
    levels = [(0, "lev0")]
    for s in range(1, SLOTS):
        probe.append((edge(slot_edge(s)) - 0.3e-9, "probe_on*vdd" if s > 1 else "0"))
        levels.append((edge(slot_edge(s)) - 0.4e-9, f"lev{s}"))
    lines += [pwl("PEN", "PEN", probe), pwl("POFF", "POFF", levels), "BPLEV PLEV 0 v=v(xf.vref)+v(POFF)",
              ".model swprobe sw vt=0.9 vh=0.05 ron=1 roff=1e12",
              "SPA ML_A PLEV PEN 0 swprobe", "SPB ML_B PLEV PEN 0 swprobe"]
    pattern_a = PATTERN[:15] + "x"
    pattern_b = PATTERN[:15] + "n"
    ic = []
    for word, pattern in (("xwa", pattern_a), ("xwb", pattern_b)):
        for i in range(16):
            x, y = stimulus.cell_state(pattern[15 - i])
            cell = f"xf.{word}.xb{i}"
            ic += [f"v({cell}.x)={{{x}*vdd}}", f"v({cell}.xb)={{{1 - x}*vdd}}", f"v({cell}.y)={{{y}*vdd}}", f"v({cell}.yb)={{{1 - y}*vdd}}"]
    lines += [".ic " + " ".join(ic[i:i + 8]) for i in range(0, len(ic), 8)]
    lines.append(".end")
    return "\n".join(lines) + "\n"


SAVED = ["v(valid)", "v(rep_match)", "v(match_a)", "v(match_b)", "v(ml_a)", "v(ml_b)", "v(xf.sae)", "v(xf.mlpre)", "v(xf.vref)"]


def run_phase(session, folder, name, vdd, temp, params, stop_edge, step):
    """Set the parameters, re-load the circuit (same netlist and mismatch draw), and run one transient.
    step is ngspice's print step, which also caps its time step."""
    session.command("\n".join([f"alterparam vdd={vdd:g}", *(f"alterparam {k}={v:g}" for k, v in params.items()), "reset",
                                f"option temp={temp:g}"]))
    output = session.command(f"tran {step:g} {edge(stop_edge):.5g}")
    if f"TEMP = {float(temp):f}" not in output and f"TEMP = {temp:g}" not in output:
        raise ngsession.SessionError(f"phase {name} did not run at {temp} C")
    path = os.path.join(folder, f"{name}.dat")
    session.command("set wr_singlescale\nset wr_vecnames\nwrdata " + path + " " + " ".join(SAVED))
    return measure.read_table(path)


def flag_with_valid(table, vdd, slot, flag):
    """A flag as the host reads it in one slot: at the end of the VALID window (50 ps before the next accepting
    edge), provided VALID rose in the slot and is still high; None otherwise."""
    times = table["time"]
    start, stop = edge(slot_edge(slot) + 1), edge(slot_edge(slot) + 2) - 50e-12
    rose = measure.crossing(times, table["v(valid)"], vdd / 2, start, stop, +1)
    if rose is None or measure.value_at(times, table["v(valid)"], stop) < vdd / 2:
        return None
    return int(measure.value_at(times, table[flag], stop) > vdd / 2)


def readings(table, vdd, slots):
    """REP_MATCH (1 or 0) read with VALID for each slot; None where VALID never rose in the slot."""
    return [flag_with_valid(table, vdd, s, "v(rep_match)") for s in range(slots)]


def threshold(table, vdd, flag, vref):
    """V_SENSE of one latch: the mid-point between the highest probe level read as a miss and the lowest read as
    a match, over slots 2-7. A level order that is not monotonic, or no turn inside the staircase, raises."""
    decided = []
    for n, offset in enumerate(STAIR):
        reading = flag_with_valid(table, vdd, 2 + n, flag)
        if reading is None:
            raise measure.MeasureError(f"VALID never rose in probe slot {2 + n}")
        decided.append(reading)
    if decided != sorted(decided) or decided[0] == 1 or decided[-1] == 0:
        raise measure.MeasureError(f"{flag}: the probe staircase read {decided}: no single turn within VREF {STAIR[0]:+.3f}..{STAIR[-1]:+.3f} V")
    turn = decided.index(1)
    return vref + (STAIR[turn - 1] + STAIR[turn]) / 2


def margins(table, vdd, slot, vsense_a, vsense_b):
    """(match_setup, miss_hold) in seconds for one slot."""
    times = table["time"]
    start, sense, stop = edge(slot_edge(slot)), edge(slot_edge(slot) + 1), edge(slot_edge(slot) + 2)
    t_sae = measure.crossing(times, table["v(xf.sae)"], vdd / 2, sense, stop, +1)
    if t_sae is None:
        raise measure.MeasureError(f"slot {slot}: sense enable never rose")
    t_pre = measure.crossing(times, table["v(xf.mlpre)"], vdd / 2, t_sae, stop + stimulus.PERIOD / 2, +1)
    if t_pre is None:
        raise measure.MeasureError(f"slot {slot}: MLPRE never rose after sense enable")
    cross_a = measure.crossing(times, table["v(ml_a)"], vsense_a, start, t_pre, +1)
    setup = t_sae - cross_a if cross_a is not None else -(t_pre - start)
    level_b = measure.value_at(times, table["v(ml_b)"], t_sae)
    if level_b >= vsense_b:
        before = [t for t in _all_rises(times, table["v(ml_b)"], vsense_b, start, t_sae)]
        hold = (before[-1] if before else start) - t_sae
    else:
        after = measure.crossing(times, table["v(ml_b)"], vsense_b, t_sae, t_pre, +1)
        hold = (after if after is not None else t_pre) - t_sae
    return setup, hold


def _all_rises(times, values, level, start, stop):
    t = start
    while True:
        t = measure.crossing(times, values, level, t + 1e-15, stop, +1)
        if t is None:
            return
        yield t


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    with open(os.path.join(folder, "margin.sp"), "w") as file:
        file.write(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd))
    session = ngsession.Session(folder)
    try:
        session.command("source " + os.path.join(folder, "margin.sp"))
        # the scan only reads flags: a 50 ps step; the margins' timing: 20 ps (within 6 ps of 10 ps on the
        # sequencer's delays)
        scan = run_phase(session, folder, "scan", 1.8, 27, {f"code{s}": s for s in range(SLOTS)}, slot_edge(SLOTS), 50e-12)
        found = readings(scan, 1.8, SLOTS)
        result = trim.pick(found)
        print(f"scan readings: {found}; {result.reason or 'trimmed'}")
        frozen = MID if result.rejected else result.code
        params = {"code0": frozen, "code1": MID, "probe_on": 1}
        params |= {f"code{s}": MID for s in range(2, SLOTS)}
        params |= {f"lev{2 + n}": offset for n, offset in enumerate(STAIR)}
        table = run_phase(session, folder, "corner", vdd, temp, params, slot_edge(2 + len(STAIR)), 20e-12)
    finally:
        session.close()
    vref_sae = measure.value_at(table["time"], table["v(xf.vref)"], edge(slot_edge(2) + 1) - 20e-12)
    vsense_a = threshold(table, vdd, "v(match_a)", vref_sae)
    vsense_b = threshold(table, vdd, "v(match_b)", vref_sae)
    setup, hold = margins(table, vdd, 0, vsense_a, vsense_b)
    setup8, hold8 = margins(table, vdd, 1, vsense_a, vsense_b)
    if result.rejected:
        setup = hold = REJECTED_PS * 1e-12
    print(f"trim_code = {frozen if not result.rejected else -1}")
    print(f"trim_rejected = {int(result.rejected)}")
    print(f"match_setup_ps = {setup * 1e12:.2f}")
    print(f"miss_hold_ps = {hold * 1e12:.2f}")
    print(f"match_setup_untrimmed_ps = {setup8 * 1e12:.2f}")
    print(f"miss_hold_untrimmed_ps = {hold8 * 1e12:.2f}")
    print(f"vsense_a_mv = {vsense_a * 1e3:.2f}")
    print(f"vsense_b_mv = {vsense_b * 1e3:.2f}")


if __name__ == "__main__":
    main()
