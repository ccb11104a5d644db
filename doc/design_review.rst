Second design review: cases and their standing
==============================================

Cases from a second reading of the plan (nothing was simulated for them). Each is stated in our own words, with
where it stands in this tree; the first review's findings R1 to R12 are in ``docs/review.md``.

1. **The host may stop CLK before the header is off.** A sequencer that turned the header off and raised DIS on
   edges after the one that accepts PD would freeze with VDDP powered once the host stops CLK, and a leakage
   deck started from the settled power-down state would not see it. *Held for the plan.* Standing: the
   sequencer does all of power-down entry at the accepting edge n (ISO, READY, both header gates) and raises DIS
   a fixed gate delay after both header gates are off, with no further edge; its Icarus bench checks entry with
   the clock stopped right after edge n (``tests/seq/tb_seq.sv``). Still open: the transistor-level leakage and
   wake decks start from the power-down state that reset leaves (the same register state, VDDP discharged by
   the clamp), not from an awake macro entering power-down; listed in ``signoff/pending``.

2. **The write test need not overturn a stored value.** Words 0 and 1 started wherever the operating point left
   them, so a cell that cannot be written could still pass. *Held for the plan.* Built into the bench: the macro
   bench starts every cell of words 0 and 1 from the complement of the value written (``bench/stimulus.py``,
   ``initial_conditions``; ``tests/test_stimulus.py``), so every X and Y cell overturns, X one way and Y the
   other in each column, and the post-processing checks every stored bit at the end of the run. Not yet shown:
   no whole-macro run has completed (``signoff/pending``, function rows); the write driver's own deck flips all
   32 held cells at sf_cold and tt (``bench/blocks/wr_drv_tb.sp``).

3. **The macro and wake benches run at the mid-scale TRIM code, not the die's frozen code.** On an sf die the
   frozen code is low, so a macro bench at code 8 can pass while the product, at its frozen code, loses its
   matches at sf_cold. *Held for the plan.* Still open: the macro and wake benches use code 8; running
   ``trim/trim.py`` per process at 1.8 V and 27 C and carrying the frozen code into those benches is listed in
   ``signoff/pending``.

4. **A sample that the trim rejects could drop out of the margin rows.** *Held for the plan.* Built into the bench: a
   rejected sample prints -1000 ps for both trimmed margins (``bench/margin.py``), so the rows pass only when
   every sample trims and meets its limits. The margin rows stand in ``signoff/pending``: the bench runs
   outside CI.
