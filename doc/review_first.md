# Review table

The findings R1 to R12 of the design review of the plan, and for each the test or run that shows it closed in
this tree, or plainly what is still open. The second review's cases are in `doc/design_review.rst`.

| Id | Finding (short) | Closed by | Standing |
|---|---|---|---|
| R1 | ADDR, DIN, MASK and KEY were not registered, so a host changing them 200 ps after the edge corrupted writes | Registers on the gated clocks CKW and CKK (`netlist/row_dec.sp`, `wr_drv.sp`, `sl_drv.sp`, `reg_bit.sp`); the macro bench's host changes every input 200 ps after the sampling edge (`bench/stimulus.py`, `tests/test_stimulus.py::test_inputs_change_200_ps_after_the_edge_and_clock_edges`) and writes words 0 and 1 back to back from complemented cells, then checks every stored bit | closed at tt by macro.errors (function_tt); the other corners: see signoff/pending |
| R2 | No block produced WREN | `rtl/jerit_seq.sv` emits WREN, rising before WLEN and falling after it; the sequencer bench checks the bracket (`tests/seq/tb_seq.sv`, "WREN brackets WLEN") | closed (seq.failures = 0); in transistors the macro bench's writes |
| R3 | Trim and measurement in different runs and draws; SAE and MLEN not the sequencer's | `bench/margin.py`: one ngspice session a sample (pipe mode, `bench/ngsession.py`), trim scan then measurement on one netlist and draw, fixture with seq, ctl_drv, sl_drv, ml_bias, word_rep and two words (`bench/margin_fixture.sp`) | bench built; it runs outside CI (`make margin`, `bench/margin.toml`), so the margin rows stand in signoff/pending; the 16-word record is not built |
| R4 | Re-trim at each corner hides margin | trim at 1.8 V and 27 C, code frozen, margins at the corner's supply and temperature (`bench/margin.py`, phases 1 and 2) | built; open with the margin rows |
| R5 | Trim decision rules | `trim/trim.py`; tests on synthetic flag sequences: clean, none, below the guard, flip-back, missing VALID, garbled (`tests/test_trim.py`); trim_rejected in the margin bench, and a rejected sample prints failing margins | closed for the rules; open with the margin rows for the bench |
| R6 | Always-on registers clocked in power-down | the host stops CLK in power-down (README, port table); the wake counter is clock-gated (`rtl/jerit_seq.sv`); the leak deck holds CLK low | leak.leak_ua measured at ff_hot; see the results table |
| R7 | VBP settling too slow for the wake | IREF into a 12-unit pin diode, mirrored x2 into the 24-unit VBP diode (`netlist/ml_bias.sp`); MLEN switches at the drain side | the wake bench's first search after READY (wake.errors); the margin bench's first search after idle is open with the margin rows |
| R8 | VREF kickback from 17 latches | VREF decoupled by 8 nfets W 6 L 5 (240 um2 of gate, `netlist/ml_bias.sp`); macro bench all-match and all-miss searches, figure vref_kick_mv | measured in the macro bench (README table); budget 20 mV, no row |
| R9 | Energy read on one supply | VDDPER is its own pin: macro.energy_pj reads VDDPER only, energy_total_pj adds VDD; search lines hold between searches; MLEN ends 0.36 ns after SAE | energy row at tt |
| R10 | Simulation cost | measured run times in `docs/benches.md`; the macro and wake benches run three at a time (`signoff run -j 3`: 6.6 GB a whole-macro ngspice run); the margin bench runs outside CI | open: the margin bench does not fit CI on this machine |
| R11 | Requests in a search's second cycle | refused with ERR, changing nothing (`rtl/jerit_seq.sv`); sequencer bench; the macro bench requests a write in search 3's second cycle that would clear word 2, and checks ERR and every stored bit | closed at tt by macro.errors |
| R12 | Timing table below a flip-flop's clock-to-output | the sequencer through the kit's OpenROAD flow at ss_n40C_1v60 and ff_100C_1v95 (`flow/`); search_ns measured per corner in the macro bench | open: the flow's slow-corner setup and hold slack are negative (see signoff/pending) |
