# Design notes: failures met, with cause and fix

Each line: what failed, why, and what was changed. Newest last.

## Core analog (netlist/ml_sa.sp, ml_bias.sp, ml_slice.sp, word_rep.sp)

- **Sense amplifier decided in 450 ps (tt).** Cause: the pfet input pair sits under the latch pfets (a flipped
  StrongARM), and with their bodies on VDDP both pfets in each branch lost about 0.2 V of gate drive to body effect
  on top of SKY130's 0.9 V pfet threshold. Fix: the input pair's n-well on the tail node and each latch pfet's
  n-well on its own source (three small wells); the decision then takes about 150 to 250 ps from the tail's turn-on.
- **VREF sat at 0.66 V at tt**, above the plan's 0.3 to 0.6 V, from a plain nfet diode at 20 uA. Cause: a diode's
  VGS is a threshold plus an overdrive, and the threshold alone is 0.5 to 0.65 V over the corners. Fix: VREF is the
  difference of a strong-inversion diode's VGS and a weak-inversion follower's VGS (thresholds cancel): 0.48 V at tt.
- **VBC came out at 0.14 V** from stacks of four series pfet units. Cause: the lower units of a series stack sit
  with their sources well below their n-well (VDDP), so body effect added to each unit's VGS. Fix: stacks of three.
- **The replica's weak stack at L 0.6 was about 2.6 times a cell's resistance, not 4.** Cause: the stack's
  resistance does not scale with L at short lengths. Fix: L 0.93 from the sizing table (T-stack-tt-11, ratio 4.03).

## Sequencer (rtl/jerit_seq.sv)

- **MLEN ended only 0.30 ns after SAE at tt** with three dlymetal6s2s_1 cells: chained, each cell is about 0.09 ns,
  not the Liberty's 0.13 ns. Fix: four cells (0.36 ns).
- **The sequencer's outputs were 0.6 to 1.5 ns late in the margin fixture.** Cause: 80 fF of wire load (the
  control lines across the 17 words) had been put on the sequencer's own outputs, which are size-1 kit cells; those
  outputs only reach the neighbouring periphery blocks. Fix: 20 fF on the short hops (SAE_I, MLEN_I, MLPRE_I, CKW,
  CKK, WLEN, WREN); the 80 fF stays on ctl_drv's outputs, which cross the words.

## Benches and simulation

- **A transistor run of the sequencer took 168 s for 53 ns** because `tran 5p` also caps ngspice's time step at
  5 ps. Fix: `tran 20p` (within 6 ps of 10 ps on the sequencer's delays); the margin bench's trim scan, which only
  reads flags, uses 50 ps.
- **ngspice's `reset` restores the deck's `.temp`.** Cause: reset re-reads the netlist. Fix: the margin session
  sets `option temp` after each reset, and checks the temperature that ngspice reports.
- **The probe staircase needed VREF before the run** (an operating point, then another reset). Fix: the probe level
  is VREF plus an offset, from a source that follows VREF.

## Sizing (sizing/)

- Fitting at W = 1 um and scaling to 0.42 um gave -15 to -29 % error on the compare stack: SKY130's narrow devices
  do not scale with W/L. Fix: fit at the stack's own width (sweeps at W 0.42, 1 and 2 um).
- One parameter set fitted to every bias region gave 12 to 27 % rms on L = 0.15 devices, because the model has no
  drain-induced barrier lowering. Fix: an active set (section 5 procedure, at V_DS = VDD) and a triode set.
- The pfet's subthreshold slope is n = 1.35 at pA currents but about 2.2 at 10 to 200 nA per square, so the
  max-slope n_s overstates pfet gm/ID by up to 76 % there. Not fixed; visible in sizing/tables/gm_id.md.
- An 8-times weaker stack needed L > 2 um at some corners. Fix: sweeps out to L = 4 um.

## OpenROAD flow (flow/)

- CTS stopped with ODB-0370 on a dont_touch clock gate. Fix: dont_touch only the six delay cells.
- repair_timing after the clock tree stopped with ODB-0445. Fix: `CTS_ARGS ... -apply_ndr none`.
- buffer_ports chose clkdlybuf4s15 for a port buffer. Fix: `-buffer_cell sky130_fd_sc_hd__buf_2`.
- The SDC failed to load (`remove_from_collection` is not in OpenSTA). Fix: the ports listed explicitly.
- Outputs failed by the clock tree's 1.1 to 1.3 ns latency when timed from the ideal edge. Fix: port budgets at the
  clock's mean arrival, the SDC re-read after the tree (`POST_CTS_TCL`, `SKIP_CTS_REPAIR_TIMING = 1`).
- run.sh had a bash parse error from an apostrophe inside `${VAR:?...}`. Fix: reworded.

## Simulation cost of the whole macro (first cut; closed since by the awake start with current pulses and KLU: see "The whole macro on transistors" below)

- **A whole-macro ngspice run needs 6.6 GB and did not finish its operating point in 15 minutes.** Causes found:
  every SKY130 transistor instance carries its own copies of the kit's binned model cards (about 0.75 MB a
  transistor, measured with 10 and 1,600 instances); one Newton iteration of the 46,372-equation macro takes
  about 145 ms; and the operating point at reset, with the periphery powered down behind the header and VDDP
  held at 0 by the clamp, does not converge directly, so ngspice falls back to gmin and source stepping. Tried
  without a result within 5 to 15 minutes: KLU, `rshunt` of 1e12 and 1e10 ohm, `uic` (the power-on transient from
  all-zero nodes crawls), VSS tied to the reference node, VDDP and the 52 registers' outputs from initial
  conditions. Not tried yet: the sequencer's flip-flops in the awake state from initial conditions as well (the
  margin fixture, periphery powered and sequencer reset, converges at once). Standing:
  the whole-macro benches run outside CI (bench/benches.toml) and their rows stand in signoff/pending. A
  `signoff sim bench/benches.toml macro --corner tt` reached its 45-minute limit (the bench's `minutes`, run
  beside two other whole-macro runs) without a result.
- **The margin bench's first cut took about 10 minutes a sample**, twice the plan's 2-minute budget: three netlist
  expansions a session (source and two resets, about 25 s each with the kit's models), a 101 ns scan and a 69 ns
  measurement. Fix so far: the scan at a 50 ps step. Standing: 60 samples do not fit CI; outside CI.

## Slow corner (open; the margin bench's runs below say the same)

- **At ss_cold (1.62 V, -40 C) the first cut cannot finish a search in two 2 ns cycles.** Measured in the margin
  fixture (`signoff sim bench/benches.toml margin --corner ss_cold --samples 2`, sample 1): SAE reaches the
  latches 1.24 ns after the second edge (0.77 ns at tt), the pfet-input latch then resolves a matched line at
  0.64 V against VREF 0.41 V only about 1.35 ns after SAE, VALID rises 1.9 ns after the second edge, and MLPRE
  grounds the lines only after the next search's edge. Causes: SKY130's pfet threshold (about 1 V cold) leaves
  the stacked pfets of the latch little drive at 1.62 V, and the sequencer's delay chains were sized at tt. Not
  fixed: the latch alone (a plain deck at ss, 1.62 V, -40 C, SAE through a two-inverter driver into 100 fF) decides
  1.48 ns after SAE with ML at 0.64 V and 1.65 ns with ML at 0.45 V against VREF 0.41 V, against about 0.4 ns at tt;
  it needs more drive or another topology (an nfet pair on level-shifted inputs, or a preamplifier),
  and the sequencer's timing a rework at the slow corner (as the flow's slack shows). The margin bench fails
  loudly there (no staircase turn, no VALID in the slot), as it should.

## Rails

- **The array's pull-ups hung on an undriven node `{vdd}` in every whole-macro deck.** signoff's header defines
  `.param vdd`, and ngspice substitutes a parameter for a node of the same name on long subcircuit calls (from
  about the 99th node on); `word` had its array rail VDD at port 110. tests/test_rails.py, run on the tree before
  the rename (stand-in device models, `listing expand`), found 1,024 elements with a node in braces in
  bench/macro.sp and in bench/wake.sp (both pull-up pfets of each of the 16 words' 512 6T cells, source and body
  on `{vdd}`), 128 in the margin fixture (its two words), and none in the seven block
  decks, whose calls are short. Fix: the array rail is VDDA everywhere (netlists, benches, fixtures, the
  sequencer's generated subcircuit); no net is named vdd in any case. The test now passes on every deck.

## The whole macro on transistors (first completed runs)

- **Stored-bit measures failed with "no such vector".** The deck's `save` list did not hold the 512 storage nodes
  that its `.meas` cards read, so every stored-bit measure failed at the end of a 19-minute run. Fix: the
  stimulus file writes a `.save` of every node its measures read, and the deck's waveform list is a `.save`
  card too.
- **The macro never wrote.** In the first run that finished (tt, writes at edges 1 and 2), no word line rose:
  WLEN, the sequencer's drive-1 NOR (two series 1 um high-threshold pfets) driving the row decoder's 16 NAND
  inputs (~110 fF) directly, reached only 0.33 V 0.6 ns after CLK fell and 0.68 V by the next edge. The block
  bench had driven WLEN from 500 ohm, which hid it. Fix: a two-inverter WLEN buffer in row_dec (its input ~5 fF)
  and a drive-4 NOR for WLEN in the sequencer (0.44 ns into 25 fF with drive 1, 0.12 ns with drive 4, both at
  tt); bench/blocks/row_dec_tb.sp now drives WLEN from that kit cell: WL rises 0.27 ns after WLEN.
- **The input registers took the host's next data (hold).** In the same run the ADDR register of the first write
  loaded the second write's address. The banks' clock arrived late: the sequencer's drive-1 clock gate gave CKW a
  0.4 ns edge across its 20 fF of wire, and the master's last clock device (CK, two inverters on) closed about
  0.5 ns after CLK, while the host changes its inputs 0.2 ns after CLK. Fix: drive-4 clock gates (CKW's edge
  0.1 ns) and a long-channel (L 1) inverter pair ahead of each register's master (which also keeps the input on
  gates only). bench/blocks/reg_hold_tb.sp (the DIN bank behind the kit clock gate and the host's buffers) holds
  the old data with the data moving 100 ps before the clock edge and takes the new data at the next edge, at tt,
  ss (1.62 V, -40 C) and ff (1.98 V, 105 C); reg_bit_tb gives setup 0.71 / 0.92 ns (rise / fall) at tt.
- **Out of memory.** `signoff sim` runs as many samples or corners at once as there are cores unless given `-j`;
  a margin run with `--samples` started 16 sessions of 1.7 GB beside two whole-macro runs of 6.7 GB and the
  kernel killed one. Every design run since uses `-j 1` or `-j 2`, and CI sets `-j` from free memory.

## Simulation cost of the whole macro

Measured on a 12 ns stretch of the macro bench at tt (awake start, writes, one search), one ngspice thread, with
ngspice's `rusage all` (a copy of the bench deck, run outside signoff):

| what | figure |
|---|---|
| subcircuit and parameter expansion, parsing | 106 s, 52 s |
| operating point (dynamic gmin stepping, with the starting pulses) | about 17 s |
| time points (accepted + rejected), iterations | 645 (95 rejected), 2,790: 4.3 iterations a point |
| matrix load (device evaluation) a Newton iteration | 33 ms; factor 7 ms (KLU) |
| transient CPU a simulated ns | 11 s (writes) to 24 s (searches, from the full 41 ns run: 1,148 s in all) |
| peak memory | 6.7 GB |

Tried on the same 12 ns in one loaded session (time of the transient alone): Gear integration 196 s against
180 s with the default trapezoidal rule (more points: worse); a 100 ps maximum step 139 s (-23 %); with
reltol 2e-3 as well 107 s. The load (about 160 s) is paid once a run and no deck setting reduces it.

## Power-down and wake (the wake bench's first runs)

- **Power-down is slow and overlaps (open).** In the wake bench at tt DIS fires about 13 ns after PD is
  accepted (about 24 ns at ss_cold), while the main header is still half on: about 1.8 mA flows from VDDPER
  through the header into the clamp. Cause: HDR_N comes straight from the sequencer's drive-1 set flip-flop
  (dfstp_1) into about 2.4 pF of header gate; bench/blocks/header_tb.sp had driven the gates from 200 ohm. Fix
  (not built yet): a header gate driver on VDDA, with DIS taken from the driven gate. The wake bench's leakage
  window waits for it (t0 at edge 13), which costs simulated time.
- **The IREF pin drains into the unpowered periphery (open).** In power-down the host's 1 pF on IREF discharges
  through the pin diode's drain junction into VDDP's well: 17 uA in the leakage window at ff_hot. Fix (not built
  yet): ground the pin in power-down with an nfet whose gate is driven from VDDA.
- **Host inputs held at 1 in power-down.** The input registers took D on a pass gate, whose pfet drain sits in the
  unpowered VDDP well. Fix: D enters on gates only (now a long-channel inverter pair, then a clocked inverter);
  the 61 logic input pins draw 0.12 uA in all at ff_hot in power-down (wake bench, inpin_ua less IREF's share).
- **The starting pulses did not set the array at ff_hot.** With 20 uA pulses found by the operating point at full
  supply, 271 of 512 cells and the READY flip-flop came up wrong at ff_hot (1.98 V, 105 C), in the wake bench and in
  the margin fixture; `.nodeset` did nothing and source stepping did not converge. Fix: VDDA rises from 0 V over
  2.5 ns while the pulses act (bench/host.sp), so the operating point is unique and the rising rail regenerates the
  pulsed state; the first clock edge moves to 3.6 ns.

## Margin bench

- **The replica remembers the last search (T2 on the first cut).** A search after an idle cycle reads the replica's
  line 10 mV (a quarter of a code) above one after a search, and the first search after the start 36 mV above:
  switching the slices with MLEN kicks VBC and VBP, which recover slowly. The trim scan is calibrated in the
  after-idle condition (every scan search follows one idle cycle). Fix: the always-on slices of the plan.
- **At ss_cold the latch does not decide in time (S3, open).** SAE reaches the latches 1.23 ns after the second
  edge, and word 0's pfet-input latch is still undecided 0.69 to 0.77 ns later on every matched line, even with ML
  at 1.6 V; the bench prints failing margins there. Fix: the nfet-input latch and the sequencer's slow-corner
  timing of the plan.
- **The bench took 270 to 400 s of CPU a sample** against about 1 minute (load 10 s, scan 150 to 230 s, corner 110
  to 150 s; about 3.5 CPU-s a simulated ns for its 2,000 transistors). ngspice's bypass option moved the replica's
  levels by up to 7.7 mV and looser tolerances took more iterations; a 100 ps scan step moved levels by 4.5 mV.
  Both were dropped.

## Measurements that can fail

Each post-processing test was run against a one-line change of the code it guards (in a copy of the tree):

| change | tests that failed |
|---|---|
| macro_post: search_ns from the last search (`worst = ...` in place of `max(worst, ...)`) | 2 of 17 (test_search_time_is_the_worst_search_in_either_order) |
| macro_post: the energy of the first search (`n = 0`) | 4 of 17 (test_energy_is_that_of_the_full_switch_search and the known answer) |
| macro_post: the VREF kick of the first search (`kicks[0]`) | 1 of 17 (test_vref_kick_is_the_largest_of_the_searches_in_either_order) |
| macro_post: an accepted search with no VALID not counted | 1 of 17 (test_an_accepted_search_without_valid_is_an_error) |
| wake_post and the wake stimulus: 17 one-line changes (last correct VALID, a missing VALID not counted, acceptance from READY or ERR alone, VDDA's sign, pins left out, a missing measure read as 0, wake_ns with no correct search, flags one edge early, CLK not stopped or stopped late, inputs left at 0, IREF left on, PD late) | each made at least one wake test fail |
| margin bench and trim/trim.py: 40 one-line changes (the list is in the margin bench's history) | each caught by the test that guards it |

The old `>= 0` in the stimulus test (a one-bit miss counted for any key) is replaced by a test that each word
misses by one bit through its SL stack and through its SLB stack.
- **An unexplained current from VDDA into VDDPER's source in power-down (open).** In the wake bench's leakage
  window VDDA delivers 52 uA at tt (60 uA at ff_hot) while 44 uA (35.5 uA) flows back into the VDDPER supply;
  leak_ua counts the difference (8.8 uA at tt, 43.6 uA at ff_hot with the pins). Only the header touches VDDPER in
  the netlists, and it is off with VDDP at 3 to 6 mV; the path has not been traced yet.

## Second release: the always-on slices, the nfet latch and the DONE tree in the macro

- **At ss_cold every search's VALID came 0.1 ns after the reading edge** (sim macro at ss_cold, the first
  integration: VALID 1.10 ns after SAE, of which the latch's completion 0.68, ctl_drv's DONE tree 0.24 and the
  sequencer's VALID = DONE and SAE gates 0.19; 3.37 ns from the search-line edge). Every flag was right. Cause: two
  kit gates in the sequencer after the tree, on top of the tree's four stages; the same path missed the flow's
  slow setup by 0.06 ns. Fix: the tree's last NAND takes the SAE line as a fourth input, so DONE is already DONE
  and SAE and falls as soon as SAE falls (bench/blocks/done_tb.sp: 0.13 to 0.25 ns after the SAE line, before the
  latches' flags at 0.23 to 0.48 ns); the macro's VALID is DONE through out_iso, and the sequencer lost its VALID
  output (every flow row then met after a next-state rework: doc/seq_timing.md).
- **The whole-macro operating point failed at ss_cold and sf_cold** (every gmin and source step, then ngspice's
  transient operating point, which ran for more than 10 minutes) once the periphery's blocks changed; it had
  converged on the first integration and converges at tt. Ramping VDDPER from 0 with VDDA made the operating
  point trivial, but the header's 1,056 um gate, held by one clkinv_1 on the rising VDDA, was coupled up to 1.4 V
  by the ramp and took 14 ns to fall back, so VDDP sagged to 0.7 V and word 0's write failed (a debug run with
  the header's and the write path's nodes saved). Fix: VDDPER at its full value from t = 0 as before, and
  `.option rshunt=1e12` in the whole-macro decks (dynamic gmin stepping then converges at ss_cold); it adds at
  most the node voltages over 1 Tohm, under 0.1 uA over the macro.
- **The first command-mode runs of the macro at ss_cold ran at 1.8 V.** bench/corner_run.py put the deck's own
  `.param vdd=1.8` after the header's corner supply, and the later definition wins (signoff's deck mode puts the
  corner's after the deck's). Fix: the runner drops the deck's `.param vdd` (tests/test_corner_run.py checks it).
- **Three whole-macro runs and a helper's margin samples at once were killed by the kernel's out-of-memory
  killer** (7.9 GB a macro run on 23 GB). Fix: at most two whole-macro runs beside the helpers' block decks.
- **The sequencer's register copies were merged by synthesis** (rdy_c_q was never a separate flip-flop): a copy
  written as a register is identical to its original. Fix: copies as kit flip-flop instances (doc/seq_timing.md).
- **ml_bias took 93 to 150 ns to settle after VDDP at wake**: the IREF pin followed VDDP's ramp and fed its
  charge into the mirror afterwards, the nfet units at L 4 were slow, and VBP and VBC rode up with VDDP on their
  decoupling and came down on small sinks; an on group's TRIMB was lifted by the ramp and discharged by an L 16
  nfet over 150 ns. Fix (doc/slice_design.md): a pin cascode with a ground-referenced gate, L 1 units, no VBP or
  VBC decoupling, a start-up pull-down that releases once copies of the diode's unit carry current, and a
  start-up-gated pull-down on the TRIMB lines: 14 to 21 ns. Its cost: a trim-code change kicks VBP by 15 to 22 mV
  (the plan's budget is 10 mV; the code changes only during the trim scan) and VREF settles in 17 to 35 ns.
- **The trim rejected the nominal dies of three processes** (trim/frozen.py with the replica's stack at W 0.47
  L 0.93, k = 3.3: first match at code 14 at tt and sf, 15 at ff, so the two codes that must follow do not exist).
  Cause: the stack was sized from its current at V_SENSE alone, which put the first cut's flip near code 8; the
  scans flip four to six codes higher, because near V_SENSE only the excess of I_ML over the stack's current
  charges the replica's line within the cycle. Fix: the stack at W 0.42 L 1.06 (k = 4.1), sized from the scans
  so that the ff process's die flips a code under the last the procedure accepts (doc/trim_analysis.md).
- **Energy, attempt 1 of 3: 14.46 pJ at tt against 8 pJ** (sim macro at tt, code 8, the search that switches every
  search-line pair; 9.64 pJ on the first cut with switched slices). The always-on slices take 17 x 26.7 uA x 1.8 V x
  4 ns = 3.3 pJ, the bias 1.3 pJ (180 uA, bench/blocks/ml_bias_wake_tb.sp), the search-line drivers and KEY
  register 3.7 pJ when all 16 pairs switch (bench/blocks/sl_drv_tb.sp), and the 17 sense latches about 5 pJ: 0.29
  to 0.34 pJ a latch a search (bench/blocks/ml_sa_tb.sp), most of it the completion output (its W 6 driver, up to
  15 fF of wire and the tree's NAND3 input), the local SAE buffer and the MATCH output. Changed in this attempt:
  nothing aimed at energy (the integration itself); the latch's completion path and the bias are the next two.
- **The current from VDDA into VDDPER's source in power-down (above, first release) is gone**: sim wake at ff_hot
  on this release gives leak_ua 1.49 uA (input pins 1.12 uA, VDDP 1.6 mV). The path was never traced, so which of
  this release's changes removed it (the bias's pin cascode and start-up, the array's L 0.25 pull-ups, the
  sequencer's rework) is not known.
- **The margin bench's trim scan needs a transient a code** (branch r7-margin's bench on this release's blocks,
  `bench/margin_settle.py 7 --first-edge 3.6` at tt): after a 7-to-8 step the replica reads 5.4 codes low for
  30 ns and is within 0.1 code only after 150 ns, because ml_bias's TRIM inverters turn a group on over 110 to
  250 ns (an L 16 nfet, chosen to keep the code change's kick on VBP small). Each code therefore runs from its
  own operating point, and a sample costs 8.9 to 11.5 CPU-minutes against the plan's 1 (2 samples each at tt,
  ss_cold and ff_hot); the bench is out of CI in this tree. Open: a faster turn-on (the kick is already over its
  budget with the wake start-up) would let the scan step codes in one transient.
- **The first search after an operating point reads high** (same bench, `--reference-only`): the replica by 9.8 mV
  and word 0's line by 26 mV 1.5 ns into the race with the first edge at 3.6 ns, 2.5 mV and 0.1 mV at 12 ns; the
  bench's first edge is at 12 ns. Back-to-back searches run about 1.5 % faster than after an idle cycle (VBC
  moves 3 mV with traffic).
- **leak_ua at ff_hot differs between two runs of the wake bench** (sim wake at ff_hot with code 8 and the
  replica's earlier stack: 1.49 uA, of it 1.12 uA into the input pins; CI with the ff process's code 10: 0.64 uA,
  0.27 uA into the pins). Both meet the 5 uA limit; the stretch (1 uA) depends on which holds. The cause of the
  difference in the pins' current is not traced (open).
