# Benches, their figures and their measured run times

Every bench below is a bench of `signoff/jerit.toml` and runs in CI (`signoff run`, at every corner its rows
name). Times were measured on this machine (8 cores, 24 GB), one ngspice thread a run, with other runs beside it,
by `/usr/bin/time -v signoff sim signoff/jerit.toml BENCH --corner C -j 1` unless said otherwise.

| Bench | What it does | Figures (rows) | Budget (plan) | Measured |
|---|---|---|---|---|
| macro (command, 5 corners) | bench/corner_run.py writes the deck from bench/macro.sp with the frozen TRIM code of the corner's process (trim/frozen.json) and runs bench/macro_post.py; whole macro on transistors; VDDA rises from 0 while current pulses set the sequencer awake, the registers at 0 and the array's states; two words written (one twice) from the complement of their data; eight searches and a refused request of tests/cases/macro_case.txt; 43.6 ns simulated, a 20 ps maximum step; `.option rshunt=1e12` for the operating point at the cold corners | errors, search_ns, energy_pj, energy_total_pj, vref_kick_mv, trim_code | 9 min, 45 ns | second release (`signoff sim ... macro --corner C -j 1`): tt 14 min 15 s wall, 845 s CPU, 7.9 GB; ss_cold 16 to 17 min with its operating point (dynamic gmin stepping, about 3 min) |
| wake (command, 5 corners) | as the macro, from bench/wake.sp (the TRIM lines held at 1 in power-down, the frozen code otherwise); whole macro; starts awake as the macro does; power-down through the sequencer with CLK stopped after the accepting edge, IREF off, every input at 1; leakage in a 5 ns window; wake at t0 and searches until a correct VALID; every stored bit read; 67.6 ns simulated (65 ns from the first clock edge), 40 ps maximum step | leak_ua, inpin_ua, vddp_mv, wake_ns, errors | 11 min, 65 ns | tt: 11 min 37 s, 686 s CPU; ff_hot: 10 min 34 s, 624 s CPU; 6.7 GB |
| margin (command, 30 samples at ss_cold and ff_hot) | one ngspice session and one expansion a mismatch sample: trim scan at 1.8 V, 27 C ending two codes after the first match, then the frozen and mid-scale codes at the corner and V_SENSE from the latch's own decisions | match_setup_ps, miss_hold_ps, untrimmed twins, trim_code, trim_rejected, V_SENSE bracket | 1 min a sample | first release: 3.1 to 3.8 min of CPU and 1.35 GB a sample. Second release: a transient a TRIM code from its own operating point (a trim group turns on over 110 to 250 ns); the trim scan alone took 488 s wall (397 s of transient analysis for 240 ns) at tt, sample 1; **not in signoff/jerit.toml in this tree** for that cost (signoff/pending) |
| seq (command) | Icarus: the sequencer's self-checking bench on the RTL and on the gate netlist's functional models | failures, unknown_outputs | 3 min | under 1 s |
| flow (command) | the sequencer through the stock OpenROAD flow, sky130hd, slow and fast Liberty, 2 ns, 5 % derate | slacks, route_violations, derate_pct, period_ns | 3 min | about 2 min |
| fault (function_tt at tt) | the macro bench on a copy with tests/faults/write_x_xor.patch | function_tt must fail | 9 min | as the macro at tt |
| bench/blocks/*_tb.sp | the designer's block decks, run by hand with the kit's models | delays, energies, hold, setup, inrush | | seconds to 2 minutes each; not in CI |

## The macro bench's maximum step

search_ns of the same run at tt, in one loaded ngspice session (the transient's CPU time in brackets):
10 ps 2.826 ns (935 s), 20 ps 2.834 ns (518 s), 40 ps 2.869 ns (538 s), 100 ps 2.908 ns (455 s). 20 ps is the
largest step that moves search_ns by under 10 ps against a 10 ps step (7.6 ps); 40 ps moved it by 43 ps. The
bench uses 20 ps. The wake bench keeps 40 ps: its figure (wake_ns) was not measured against 10 ps.

## CI on the second release (commit 31a1b8c)

`.ci/run` in a fresh clone with an empty HOME: exit 0, SIGNOFF OPEN (11 of 19 specification items passed, the
faults check passed), 78 min 29 s on 8 cores at `-j 2`: JOBS now counts 8 GB a whole-macro run (7.9 GB measured;
at 7 GB it would have started three at once on 21 GB free and run out of memory, as three runs did once while
working). The spec check took 3,828 s (ten whole-macro runs, the sequencer's bench and flow) and the faults
check 849 s (one macro run at tt on the patched copy). The margin bench is not in it: at 8.9 to 11.5 CPU-minutes
a sample its 60 samples would add about 600 CPU-minutes (about 5 hours at -j 2).

## Over budget

- The macro bench takes 12 minutes a corner against 9: about 2.7 minutes load the netlist (subcircuit and
  parameter expansion of the kit's models, 160 s), and the transient costs about 12 CPU-s a simulated ns at a
  20 ps step (about 50 time points a ns of 4 to 5 iterations, 33 ms of device evaluation an iteration). Tried:
  Gear integration (slower), a 100 ps step (-15 % time, +82 ps on search_ns), reltol 2e-3 (-23 % time, not taken).
  Simulated time is at its least for two writes of word 1, one of word 0, eight searches and the supply ramp.
- The wake bench is at its budget at tt and ff_hot; its 2.6 ns of supply ramp before the first edge are outside
  the 65 ns.
- The margin bench takes 3.1 to 3.8 CPU-minutes a sample against 1 (60 samples: about 205 CPU-minutes). Its
  fixture is 1,554 transistors (the sequencer alone is 758): one search-line column with the 15 static pairs tied
  to the rails, the left-out words' gates as one kit device a line; load 4 to 7 s, scan 92 to 142 s for 50 to 56
  ns, corner phase 74 to 88 s for 32 to 41 ns: 1.8 to 2.6 CPU-s a simulated ns, the time points clustering at
  the clock edges. Before this cut a sample took 290 to 400 s. Tried and not taken: ngspice's bypass (moved the
  replica's levels by 7.7 mV), looser tolerances (more iterations), a 100 ps scan step (4.5 mV), back-to-back scan
  searches (the replica 87 mV, three codes, off settled). The plan's "about 1,000 transistors, 1 minute a sample"
  does not hold against these measurements.
- CI's time: 6,815 s (113.6 minutes) wall for CI at the landing of commit 162db73, and 115 min 53 s for `.ci/run` in a
  fresh clone of commit 422a6b4 with an empty HOME on this machine (8 cores, 23 GB free, so `signoff run -j 3`; three
  block simulations of about 0.6 GB ran beside it on other cores), against the plan's 75 minutes on 8 cores. Its CPU time by
  bench, from the measurements above: margin about 210 minutes (60 samples at 3.1 to 3.8), macro about 70 (five
  corners, 12 to 17 each; ss_cold and sf_cold are the slow ones), wake about 55, the fault's macro run 12, seq, flow
  and the unit tests about 5: about 350 CPU-minutes, which at three runs at once is the 114 minutes measured. On 2
  cores (`-j 2`) the same work takes about 175 minutes (estimated from these CPU times, not run), against the plan's
  110. The margin bench is the longest: its cut from 290 to 400 s a sample to 184 to 229 s is above; its scan's third
  cycle a code is there because the first cut switches the slices on every search (the kick that
  bench/margin_settle.py measured), and the fixture's sequencer is half of its transistors. The overrun stands in
  signoff/pending (ci_time).
