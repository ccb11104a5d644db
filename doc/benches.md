# Benches, their figures and their measured run times (R10)

Run times measured on this machine (8 cores, 24 GB), one ngspice thread a run, several runs side by side.
"CI" says whether `signoff run signoff/jerit.toml` runs the bench.

| Bench | What it does | Figures (rows) | Run measured | CI |
|---|---|---|---|---|
| seq (command) | Icarus: the sequencer's self-checking bench on the RTL and on the gate netlist's functional models | failures, unknown_outputs (seq_bench, seq_reset) | 0.4 s | yes |
| flow (command) | the sequencer through the stock OpenROAD flow, sky130hd, slow and fast Liberty, 2 ns clock, 5 % derate | slacks, route_violations, derate_pct, period_ns (flow rows) | 1 min 51 s on 2 cores | yes |
| macro (deck) | whole macro: reset, wake, two writes through the decoder and drivers, eight searches of tests/cases/macro_case.txt, a refused request | errors, search_ns, energy_pj, energy_total_pj, vref_kick_mv | no completed run: `signoff sim` at tt stopped at its 45-minute limit; 6.6 GB (see below) | no (bench/benches.toml) |
| wake (deck) | whole macro from reset's power-down, CLK stopped, IREF off; at t0 CLK, IREF and PD restored, a search every two cycles | wake_ns, errors | no completed run (as macro) | no |
| leak (deck) | whole macro in power-down at ff_hot, CLK stopped, IREF off | leak_ua, errors | no completed run (as macro) | no |
| margin (command) | one ngspice session a mismatch sample: trim scan at 1.8 V and 27 C, then the margins at the corner | match_setup_ps, miss_hold_ps, untrimmed twins, trim_code, trim_rejected, vsense_a_mv, vsense_b_mv | one tt sample: about 10 minutes with the first-cut 10 ps step; scan phase 101 ns at 50 ps in about 3.3 minutes | no |
| bench/blocks/*_tb.sp | block decks (periphery) at tt and the corners each needs | delays, energies, leakage, inrush, droop | seconds to a minute each | no (designer's decks) |
| sizing (make sizing) | DC sweeps of nfet_01v8 and pfet_01v8 at the five corners, the fit, the tables | sizing/tables/*.md | 62 to 66 s wall, about 100 s CPU | no (tables committed) |

## Why the whole-macro decks do not fit CI yet

Measured with `rusage` on the macro deck (about 6,600 transistors with the host's buffers; 46,372 circuit
equations, since each BSIM4 instance adds its internal body nodes):

- parsing and subcircuit expansion: 29 s and 43 to 70 s; memory 6.5 GB (about 0.75 MB a transistor: every SKY130
  instance carries its own copies of the binned model cards);
- one Newton iteration: about 145 ms (load 44 ms, factor 42 ms, reorder and solve the rest);
- the operating point at reset (periphery powered down behind the header, VDDP held at 0 by the clamp) does not
  converge directly: ngspice falls back to gmin and source stepping, which had not finished after 15 minutes;
- a 75 ns transient at a 40 ps maximum step needs at least 2,000 time points of about three iterations, that is
  15 minutes or more after the operating point.

The margin fixture (about 2,000 transistors, periphery powered from the pin) converges directly and runs at
about 2 s a simulated ns at a 50 ps step.
