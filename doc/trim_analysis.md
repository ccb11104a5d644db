# Trim analysis: the replica's k and the guard g

The production trim (trim/trim.py) steps TRIM up from code 0 at the tester (the die's process, 1.8 V, 27 C),
finds the first code c_f at which the replica word reads a match, checks two codes more, and freezes c_f - g.
The replica's one-bit miss is a stack k times weaker than a cell's, so it reads as a match once I_ML exceeds that
stack's current at V_SENSE. This note sets k and g. Figures are from `python3 bench/blocks/run_block.py
bench/blocks/stack_tb.sp C [--vdd 1.8 --temp 27]` (the compare stacks' current against the match line's voltage,
gates at the supply) unless a run is named.

## The window

- The slice gives I_ML = I_LSB (8 + code), I_LSB = IREF/12 = 1.67 uA: 13.3 uA at code 0, 26.7 uA at code 8,
  38.3 uA at code 15 (doc/slice_design.md). The trim can only freeze codes 0 to 13 (two codes must follow c_f).
- Speed bound (ss_cold, sf_cold): a matched line must cross V_SENSE (VREF, about 0.85 to 0.9 V there) early
  enough before SAE; t_cross = C_ML (V_SENSE - V_clamp) / I_ML. The architecture's target is 1.5 ns, about 26 uA
  with C_ML near 45 fF; below that the match margin shrinks by C_ML V_SENSE / I^2 per uA (about 60 ps a uA).
- One-bit-miss bound (ff_hot, fs_hot): a one-bit-miss line settles where the cell's stack carries I_ML, and must
  stay well below V_SENSE. A cell's one-bit-miss stack carries, at the match line's voltage:

| uA | 0.3 V | 0.6 V | 0.8 V |
|---|---|---|---|
| tt | 55.0 | 88.1 | 96.2 |
| ss_cold | 44.6 | 60.7 | 63.4 |
| ff_hot | 60.6 | 104.8 | 123.4 |
| sf_cold | 66.4 | 98.7 | 104.2 |
| fs_hot | 34.0 | 50.1 | 53.1 |

  At the slice's full scale (38.3 uA) a one-bit miss settles below 0.3 V at every corner but fs_hot (about
  0.35 V there), against V_SENSE of 0.7 V or more: the miss bound (the current at which the line would settle
  0.2 V under V_SENSE) is 50 uA at fs_hot and 60 to 105 uA elsewhere, above the slice's range. The geometric
  centre of the window, sqrt(26 x 50) = 36 uA at the weakest corner, is code 13 or above.

## What the trim can do

The frozen current follows the replica's stack at the tester, which follows the process's nfet. At 1.8 V and
27 C the stacks carry at 0.8 V:

| uA at 0.8 V | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| cell's one-bit miss | 96.2 | 73.8 | 118.7 | 114.9 | 78.4 |
| replica, W 0.42 L 0.93 (first cut) | 26.1 | 22.3 | 30.2 | 28.0 | 24.2 |
| replica, W 0.47 L 0.93 (this cut) | 29.1 | 25.3 | 33.2 | 31.2 | 27.1 |
| k (cell / replica, this cut) | 3.3 | 2.9 | 3.6 | 3.7 | 2.9 |

The replica's current spreads by 1.31 over the processes (ss to ff), about five codes at 26 to 35 uA. With c_f
at most 13 (35 uA) at the ff process, c_f at the ss process can be no higher than about 8 to 9: the window that
the trim can place is set by this spread and by the top of the slice's range, not by the miss bound, which sits
above the range. So:

- **k = 3.3** (W 0.47 L 0.93): the replica flips at about code 10 at tt, 8 to 9 at ss and 12 to 13 at ff without
  mismatch, the highest placement that keeps the ff process's c_f at 13 or below. The first cut's k = 3.7 put
  the ss process's frozen code at 4 (20 uA, a matched line about 30 % slower at ss_cold).
- **g = 2** (unchanged): a real one-bit miss then settles at k times below the replica's level plus two codes,
  far under V_SENSE at every corner (the table above); one code less of guard would buy 6 % of current at the
  slow process. The guard is kept at 2 so that a replica read that a latch's offset or the VREF kick moves by a
  code still leaves a code of margin.
- A larger slice range (a fifth trim bit or a larger N0) would let the trim centre the current; the TRIM port is
  four bits wide in the specification's pin list.

The frozen code of each process's nominal die is in trim/frozen.json, written by trim/frozen.py (`make frozen`)
from the margin bench's own trim scan on the fixture at 1.8 V and 27 C; the macro and wake benches take it for
the corner's process (bench/corner_run.py).
