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

## Simulation cost of the whole macro (open)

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

## Slow corner (open)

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
