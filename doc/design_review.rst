Jerit review table
==================

Every finding of the plan's design reviews (R1 to R12 on the first plan, S1 to S14 on the first cut, T1 to T5 on
the revised plan) and every case from a second reading of the plan (C1 to C4) or filed on an issue (I16), each with
the test or run that shows where it stands in this tree. "Closed" is written only where that test or run was made
and passed; what a run has not yet shown is written as open, with the reason. Runs named "sim" are ``signoff sim
signoff/jerit.toml BENCH --corner C -j 1`` on this tree; "CI" is ``.ci/run`` (``signoff run signoff/jerit.toml``
whole), whose figures are in ``README.md`` and ``signoff/pending``. Design failures met on the way are in
``doc/notes.md``.

Findings of the first plan (R1 to R12)
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 40 24

   * - Id
     - Finding
     - Test or run
     - Standing
   * - R1
     - ADDR, DIN, MASK and KEY unregistered; a host changing them 0.2 ns after the edge corrupts writes.
     - The macro bench's host changes every input 200 ps after the sampling edge
       (``tests/test_stimulus.py::test_inputs_change_200_ps_after_the_edge_and_clock_edges``); the macro writes
       words 0 and 1 back to back and checks every stored bit. Its first completed run found the registers taking
       the host's next data (hold; ``doc/notes.md``); fixed by drive-4 clock gates and a hold delay in ``reg_bit``,
       shown by ``bench/blocks/reg_hold_tb.sp`` (old data held with data moving 100 ps before the edge, at tt,
       ss and ff).
     - Closed at tt and ff_hot: sim macro, errors 0. Other corners: CI.
   * - R2
     - No block produced WREN.
     - ``rtl/jerit_seq.sv`` emits WREN around WLEN; the sequencer bench checks the bracket
       (``tests/seq/tb_seq.sv``, seq_bench); the macro's writes.
     - Closed: seq.failures 0; macro errors 0 at tt.
   * - R3
     - Trim and measurement in different runs and draws.
     - ``bench/margin.py``: one ngspice session and one netlist expansion a sample, the trim scan and the corner
       measurement on one draw (the session log shows both phases' temperature and supply).
     - Built; margin rows: CI. Open: the make target that runs all 16 words over the 30 samples (pending
       ``margin_record``).
   * - R4
     - Re-trimming at each corner hides margin.
     - The margin bench scans at 1.8 V and 27 C, freezes the code, measures at the corner.
     - Built; the rows' figures: CI (open at ss_cold: S3).
   * - R5
     - Trim decision rules.
     - ``trim/trim.py`` on shortened scans (ends two codes after the first match); ``tests/test_trim.py``: clean,
       none, below the guard, flip-back, too late, missing, garbled.
     - Closed for the rules.
   * - R6
     - Registers clocked in power-down.
     - The wake bench stops CLK right after the accepting edge and measures leak_ua with every input at 1.
     - Built; leakage at ff_hot fails for other causes (S5, the IREF pin; ``signoff/pending``).
   * - R7
     - VBP settling against the wake time.
     - The wake bench's first search after READY must be right (wake_function);
       ``bench/margin_settle.py`` for the trim scan's code steps.
     - Closed at tt (sim wake: wake_function 0 errors); other corners: CI.
   * - R8
     - VREF kickback of 17 latches.
     - The macro's all-match and all-miss searches; figure vref_kick_mv.
     - Open: 42 mV at tt (sim macro) against the 20 mV budget (no row); the planned decoupling and nfet latch
       belong to the next release.
   * - R9
     - Energy read on one supply.
     - VDDPER is its own pin; energy_pj reads it (it also feeds IREF), energy_total_pj adds VDDA.
     - Built; the energy row fails: 9.64 pJ at tt against 8 pJ (sim macro; ``signoff/pending``).
   * - R10
     - Simulation cost.
     - ``doc/benches.md``: each bench's measured wall, CPU and memory; CI's time.
     - Measured; the macro and wake benches overrun their budgets (``doc/benches.md``).
   * - R11
     - Requests in a search's second cycle.
     - The macro requests a write in a search's second cycle that would clear word 2; ERR and every stored bit
       are checked; the sequencer bench.
     - Closed at tt and ff_hot (sim macro, errors 0).
   * - R12
     - Timing table below a flip-flop's clock-to-output.
     - The flow at ss_n40C_1v60 and ff_100C_1v95; search_ns at every corner.
     - Flow rows met in CI (commit 31a1b8c): the sequencer's rework (reset synchroniser, hand-mapped next state,
       no VALID output; ``doc/seq_timing.md``). The sequencer's CLK-to-SAE_I is 0.98 ns at ss_cold against the plan's
       0.75 (``bench/blocks/seq_tb.sp``): search_time at ss_cold and sf_cold is open.

Findings on the first cut (S1 to S14)
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 40 24

   * - Id
     - Finding
     - Test or run
     - Standing
   * - S1
     - A net named VDD became the undriven node ``{vdd}``.
     - ``tests/test_rails.py`` expands every bench's netlist as ngspice reads it (signoff's ``.param vdd``,
       stand-in devices) and fails on a node in braces; it found 1,024 in the macro and wake decks and 128 in the
       margin fixture before the rename; it has a known-answer test of its own.
     - Closed: the array rail is VDDA; the test passes on every deck.
   * - S2
     - ``.ic`` on 1,024 nodes made the operating point intractable.
     - Stored states by 20 uA current pulses that end at 200 ps (``bench/states.py``) while VDDA rises from 0;
       ``klu`` in ``[spice]``; the benches start awake; ``tests/test_stimulus.py`` checks the pulses.
     - Closed: the macro's operating point converges directly and a run takes about 12 minutes (``doc/benches.md``).
   * - S3
     - The pfet-input latch takes about 2 ns at ss_cold.
     - ``netlist/ml_sa.sp``: an nfet StrongARM latch with a completion output; ``bench/blocks/ml_sa_tb.sp`` at
       every corner (ss_cold: the winning node at 0.39 ns, CMPL at 0.68 ns with ML 50 mV from VREF); sim macro at
       ss_cold and sf_cold: every flag right.
     - Decided at every corner; completion 0.68 ns at ss_cold against the plan's 0.5 ns: open under search_time
       (``signoff/pending``).
   * - S4
     - VALID from a delay chain can precede the latches.
     - VALID is ctl_drv's DONE (the AND of the 17 completions, gated by the SAE line) through out_iso;
       ``bench/blocks/done_tb.sp`` (17 latches, the replica late: DONE 0.28 ns after the last completion at
       ss_cold; DONE falls 0.13 to 0.25 ns after SAE, before the flags); the macro bench counts a flag that moves
       after VALID as an error (none at tt, ss_cold, sf_cold in sim macro).
     - Closed in structure (CI: no flag moved after VALID at tt, ff_hot and fs_hot); at ss_cold and sf_cold VALID
       came after the reading edge, open under search_time.
   * - S5
     - The array leaks about 12.5 uA at ff_hot.
     - The array's pull-ups at L 0.25 (``netlist/tcam_cell.sp``): one cell 0.42 nA at ff_hot against 15.8 nA at
       L 0.15 (``bench/blocks/cell_leak_tb.sp``); writes at sf_cold, fs_hot and ss_cold (``wr_drv_tb``, errors 0);
       the wake bench's leak_ua at ff_hot.
     - Closed at ff_hot: CI, leak_ua 0.64 uA (sim wake ff_hot with code 8: 1.49 uA, the input pins' share
       differing; ``doc/notes.md``), against 43.6 uA before.
   * - S6
     - The cascode slice collapses at ss_cold.
     - ``bench/blocks/ml_slice_tb.sp`` at ss_cold and sf_cold with the header's drop: source-unit margin 164 and
       154 mV over V_DSAT, cascode 235 and 319 mV, I_ML flat within 0.51 and 0.59 % from 0.3 V to VREF
       (``doc/slice_design.md``).
     - Closed at the block; the margin rows that it feeds are not measured in this tree.
   * - S7
     - k and g put the frozen current at the match edge.
     - ``doc/trim_analysis.md`` from ``bench/blocks/stack_tb.sp``: the one-bit-miss bound lies above the slice's
       range at every corner, and the replica's spread over the processes (three codes of first match, ss to ff)
       and the top of the slice's range set the window; k = 4.1 (W 0.42 L 1.06), g = 2; each process's frozen code
       from ``trim/frozen.py`` (``trim/frozen.json``).
     - Set by analysis; its effect on the margin rows is not measured in this tree (the margin bench is out of
       CI).
   * - S8
     - Statuses claimed runs that had not completed.
     - This table and ``signoff/pending`` say what ran; pending reasons name the known design misses.
     - Held to at this writing.
   * - S9
     - One-line changes to the post-processing passed every test.
     - ``tests/test_macro_post.py`` (two searches with unequal values in both orders: worst search time, the
       full-switch search's energy, the VREF kick), ``tests/test_post.py`` (wake), ``tests/test_margin.py``;
       each run against one-line changes (``doc/notes.md``, "Measurements that can fail"); the kit sweep test runs;
       tests that need ngspice fail where it is missing.
     - Closed.
   * - S10
     - The energy row averaged partial searches.
     - energy_pj is the search that switches every search-line pair (the complement of the previous key),
       ``tests/test_macro_post.py::test_energy_is_that_of_the_full_switch_search``.
     - Closed (the figure itself fails the row: R9).
   * - S11
     - The margin fixture had too few loads, no header, an ideal switch on ML and unequal keys.
     - The fixture carries the left-out words' gates as one kit device a line, the header, no probe on ML; V_SENSE
       from the latch's own decisions; the same keys in the trimmed and untrimmed slots.
     - Closed in the bench.
   * - S12
     - signoff ran too many whole-macro runs at once.
     - ``.ci/run`` sets ``-j`` to min(cores, (free memory - 2 GB) / 7 GB), at least 1, and prints its wall time.
     - Closed for memory; CI's time (113.6 minutes at ``-j 3`` on 8 cores, over the plan's 75) in ``doc/benches.md``
       and ``signoff/pending`` (ci_time).
   * - S13
     - The planted fault was a generic swap and no ``[[fault]]``.
     - ``tests/faults/write_x_xor.patch``: the write driver's X pair on the wrong encoder node (X = DIN XOR MASK),
       ``[[fault]]`` with fails = "spec:function_tt".
     - Closed when CI's faults check passes (README).
   * - S14
     - The whole-macro and margin benches sat outside ``signoff/``.
     - macro, wake and margin are benches of ``signoff/jerit.toml``; ``bench/benches.toml`` is gone.
     - Closed.

Findings on the revised plan (T1 to T5)
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 40 24

   * - Id
     - Finding
     - Test or run
     - Standing
   * - T1
     - No headroom for the slice at ss_cold and sf_cold; a switch in the match-line path.
     - ``netlist/ml_slice.sp``: trim switches at the supply end of each unit, nothing between a cascode and the
       match line; the slice bench at ss_cold and sf_cold (S6).
     - Closed at the block.
   * - T2
     - Switching the slices every search kicks VBP and VBC.
     - Always-on slices: nothing in a slice switches during a search. A trim-code change (only during the trim
       scan) kicks VBP by 15 to 22 mV with the bias that settles at wake in 14 to 21 ns (``doc/slice_design.md``),
       over the plan's 10 mV budget.
     - Closed for searches; the code-change kick is open (a budget of the plan, no specification row).
   * - T3
     - VALID from the replica alone.
     - The DONE tree on all 17 completions (S4). The run of the macro at ss_cold with word 5's latch slowed in a
       copy (``tests/cases/slow_latch.patch``) is not made yet.
     - Built; the slowed-latch run is open.
   * - T4
     - Host inputs at 1 forward-bias the unpowered periphery.
     - ``reg_bit`` takes D on gates only; the wake bench holds every input at 1 in power-down and counts the pins'
       current (inpin_ua).
     - Closed for the logic inputs (0.12 uA for 61 pins at ff_hot); open for IREF, whose pin diode drains the
       host's 1 pF into the well (17 uA at ff_hot; ``doc/notes.md``).
   * - T5
     - Run budgets below the measured costs.
     - ``doc/benches.md``: the measured time of every bench, the step measured against 10 ps, CI's time.
     - Measured; the macro (12 min) and wake benches overrun their budgets, the margin bench (3.1 to 3.8 CPU-minutes
       a sample) most, and CI takes 113.6 minutes on 8 cores: open (``signoff/pending``, ci_time).

Cases from a second reading of the plan (C1 to C4)
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 40 24

   * - Id
     - Case
     - Test or run
     - Standing
   * - C1
     - The host may stop CLK before the header is off, and a leakage deck started from the settled power-down
       state cannot see it.
     - The sequencer does all of power-down entry from the accepting edge (its Icarus bench stops the clock right
       after it); the wake bench starts awake, enters power-down through the sequencer with CLK stopped after the
       accepting edge, and prints vddp_mv in the leakage window.
     - Closed at tt (sim wake: VDDP at a few mV); the entry is slow (``doc/notes.md``), which the bench waits for.
   * - C2
     - The write test need not overturn a stored value.
     - Words 0 and 1 start from the complement of their first data, and those data are each other's ternary
       complement, so in every column an X and a Y cell flip each way
       (``tests/test_stimulus.py::test_writes_overturn_every_cell_and_flip_each_column_both_ways``); every stored
       bit is read at the end.
     - Closed at tt and ff_hot (sim macro, errors 0); sf_cold, the write corner: CI.
   * - C3
     - The macro and wake benches run at mid-scale TRIM, not the die's frozen code.
     - ``bench/corner_run.py`` runs both benches with the frozen code of the corner's process from
       ``trim/frozen.json`` (``make frozen``: the margin bench's scan on each process's nominal die at 1.8 V and
       27 C); ``tests/test_corner_run.py``, ``tests/test_frozen.py``.
     - Closed in CI's runs (each run prints trim_code).
   * - C4
     - Samples that the trim rejects could drop out of the margin rows.
     - A rejected sample prints failing values for both trimmed rows (``tests/test_margin.py``).
     - Closed in the bench.

Cases filed on issues
---------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 40 24

   * - Id
     - Case
     - Test or run
     - Standing
   * - I16
     - No hold after a TRIM change was documented; the margin rows stood as unmeasured though the trim rejects ff
       dies.
     - ``trim/trim.py`` and README: each code held at least 250 ns (``doc/notes.md``); ``signoff/pending``.
     - Documented; match_margin and miss_margin open at ff_hot.
