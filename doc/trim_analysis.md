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
27 C the stacks carry at 0.8 V (stack_tb):

| uA at 0.8 V | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| cell's one-bit miss | 96.2 | 73.8 | 118.7 | 114.9 | 78.4 |
| replica, W 0.42 L 0.93 (first cut, k 3.7 at tt) | 26.1 | 22.3 | 30.2 | 28.0 | 24.2 |
| replica, W 0.47 L 0.93 (k 3.3) | 29.1 | 25.3 | 33.2 | 31.2 | 27.1 |
| replica, W 0.42 L 1 (k 3.9) | 24.5 | 20.9 | 28.3 | 26.3 | 22.8 |
| replica, W 0.42 L 1.06 (this cut, k 4.1) | 23.2 | 19.8 | 26.8 | 24.9 | 21.5 |

A first estimate put the flip where I_ML equals the replica's current at V_SENSE (about code 8 at tt for the
first cut). The scans on the margin fixture (trim/frozen.py: each process's die without mismatch, 1.8 V, 27 C)
flip four to six codes higher: the replica's line must reach V_SENSE within the cycle from MLPRE's fall to SAE,
and near V_SENSE only the excess of I_ML over the stack's current charges it. First match c_f:

| replica | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| W 0.47 L 0.93 | 14 (rejected) | 12 | 15 (rejected) | 14 (rejected) | 13 |
| W 0.42 L 1 | 11 | 10 | 13 | 11 | 11 |
| W 0.42 L 1.06 | 10 | 9 | 12 | 11 | 10 |

Frozen codes (c_f - 2) of this cut: tt 8, ss 7, ff 10, sf 9, fs 8 (26.7, 25.0, 30.0, 28.3 and 26.7 uA).

The flips spread by three codes from the ss to the ff process, and the trim takes c_f up to 13 only (two codes
must follow it). So the window that the trim can place is set by this spread and by the top of the slice's range,
not by the one-bit-miss bound, which lies above the range at every corner:

- **k = 4.1** (W 0.42 L 1.06): the ff process's nominal die flips at code 12, one code under the last that the
  procedure accepts, so that a die whose mismatch moves its flip by a code is not rejected; the ss process's die
  flips at 9. W 0.42 L 1 (k 3.9) put the ff die at 13, the edge; W 0.47 L 0.93 (k 3.3) had three processes
  rejected.
- **g = 2** (unchanged): a real one-bit miss then settles far under V_SENSE at every corner (the table of the
  cell's stack above); one code less of guard would buy 6 % of current at the slow process. The guard is kept at
  2 so that a replica read that a latch's offset or the VREF kick moves by a code still leaves a code of margin.
- A larger slice range (a fifth trim bit or a larger N0) would let the trim centre the current; the TRIM port is
  four bits wide in the specification's pin list.

The frozen code of each process's nominal die is in trim/frozen.json, written by trim/frozen.py (`make frozen`,
about 8 minutes with five sessions side by side); the macro and wake benches take it for the corner's process
(bench/corner_run.py).
