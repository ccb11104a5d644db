# Jerit

Jerit is a 16-word by 16-bit ternary CAM hard macro on SKY130, designed at transistor level for the TLB and
branch-target lookup of an accelerator's control processor. Each entry is a row of NOR-type 16T cells (two 6T
storage cells and a four-transistor compare stack a bit, so every bit stores 0, 1, don't care or never-match);
a search is a current race on the match lines, each charged by an always-on cascoded pfet mirror slice whose
current is set by a 4-bit trim, read by an nfet StrongARM latch one clock after search enable; VALID rises once
all 17 latches have signalled completion (a DONE tree). The periphery sits behind a
pfet header and is powered down between bursts while the array, on its own rail, keeps its data. A 500 MHz
sequencer of kit standard cells runs writes (one cycle), searches (two cycles), power-down and wake.

```
 VDDA (array rail, always on) ── 6T cells, seq, out_iso, header gate drivers
 VDDPER ──[header]── VDDP (gated) ── input registers, row_dec, wr_drv, sl_drv, ctl_drv, ml_bias, slices, SAs
 CLK RST_N PD WE SEARCH DONE ─►[seq]─ HDR_WK_N HDR_N DIS ISO CKW CKK WLEN WREN MLPRE SAE ─► READY ERR
 17 latch completions ─►[ctl_drv: DONE tree, gated by SAE]─ DONE ─►[out_iso]─► VALID
 ADDR[3:0] ────────►[row_dec + ADDR register]── WL[15:0] ───────┐
 DIN[15:0] MASK[15:0] ─►[wr_drv + data registers]── BLX/BLXB, BLY/BLYB ┤ word i (x16): 16 x tcam_cell on ML_i
 KEY[15:0] ────────►[sl_drv + KEY register]── SL/SLB[15:0] ───────┤   ─ ml_slice ─ ml_sa
 IREF ─►[ml_bias]── VBP VBC VREF ──────────────────────────────────┤ ─► MATCH_i ─►[out_iso]─► MATCH[15:0]
 TRIM[3:0] ────────────────────────────────────────────────────────┘ word_rep: one-bit miss ─► REP_MATCH
```

## Results

Every row of the specification with its best figure so far. "sim" is `signoff sim signoff/jerit.toml BENCH
--corner C -j 1` on this tree (margin: `--samples 2 -j 2`); "CI" is `.ci/run`, which runs `signoff run` whole
(its log prints every row). Rows not met stand in `signoff/pending` with their reason. Every transistor figure is
from the schematic with estimated wire loads (no layout yet).

| Row | Figure | Limit | Standing | Run |
|---|---|---|---|---|
| function_tt | macro.errors at tt | 0 | met: 0 | sim macro tt; CI |
| function | macro.errors, five corners | 0 | 0 at tt, ff_hot, fs_hot; ss_cold 8 and sf_cold 1: every flag and stored bit right, VALID late; open | CI (each process's frozen code) |
| search_time | macro.search_ns | 3 ns | 2.88 (tt), 2.75 (ff_hot), 3.04 (fs_hot); ss_cold and sf_cold 4 (VALID after a reading edge; 3.37 ns at ss_cold in sim); open | CI; sim macro ss_cold |
| match_margin | margin.match_setup_ps, 30 samples at ss_cold and ff_hot | 150 ps | fails at ff_hot: the production trim rejects ff dies whose replica first matches at code 14 or later, a case seen failing, and a rejected die has no trimmed code. Cause: the replica's sizing puts the nominal ff die's first match at code 12, one under the last that the procedure accepts, so ordinary mismatch reaches code 14. Not measured in CI: the margin bench is out of CI for its cost (`signoff/pending`) | `make frozen` (`trim/frozen.json`: first match 12 at ff) |
| miss_margin | margin.miss_hold_ps | 300 ps | fails at ff_hot, for the same rejected dies and cause as match_margin; not measured in CI | |
| untrimmed margins (reported) | margin.*_untrimmed_ps | none | not measured: the margin bench is out of CI for its cost | |
| energy | macro.energy_pj at tt | 8 pJ | 14.48 pJ; open | CI |
| energy_stretch | macro.energy_pj at tt | 4 pJ (stretch) | 14.48 pJ, not met | CI |
| wake_time | wake.wake_ns | 50 ns | 34.6 (tt), 34.3 (ff_hot), 34.8 (fs_hot); none at ss_cold and sf_cold (VALID late); open | CI |
| wake_function | wake.errors | 0 | 0 at tt, ff_hot, fs_hot; 3 at ss_cold and sf_cold (VALID late); open | CI |
| leakage | wake.leak_ua at ff_hot | 5 uA | met: 0.64 uA (input pins 0.27 uA; 1.49 uA in a sim run with code 8, doc/notes.md) | CI; sim wake ff_hot |
| leakage_stretch | wake.leak_ua at ff_hot | 1 uA (stretch) | 0.64 uA in CI, 1.49 uA in sim: not settled | CI; sim wake ff_hot |
| model_agreement | model.error_pct | 15 % | not built; open | |
| seq_bench, seq_reset | seq.failures, seq.unknown_outputs | 0, 0 | met: 0, 0 | sim seq; CI |
| flow_setup_slow, flow_hold_slow | flow slacks at ss_n40C_1v60 | >= 0 | met: +0.088, +0.117 ns | sim flow; CI |
| flow_setup_fast, flow_hold_fast | flow slacks at ff_100C_1v95 | >= 0 | met: +0.454, +0.090 ns | sim flow; CI |
| flow_route, flow_derate, flow_period | violations, derate, period | 0, >= 5 %, <= 2 ns | met: 0, 5 %, 2 ns | sim flow; CI |

## Commands

On a fresh machine (Debian with the chip tools: ngspice, Yosys, Icarus, OpenROAD-flow-scripts, the SKY130 kit
under `$PDK_ROOT`, and the sign-off command `signoff`):

- `make demo` runs the main job: the whole macro bench at the typical corner, printing the eight searches' flags
  against the expected ones, each search's time, the energy and the errors.
- `make check` runs the tests: the unit tests (pytest), the sequencer's Icarus bench, then `signoff run
  signoff/jerit.toml -j JOBS` whole (the whole-macro benches at five corners, each with its process's frozen
  trim code, the sequencer's bench and flow, the planted fault; the margin bench is out of CI in this tree for its
  cost), then prints `signoff/pending`. CI (`.ci/run`)
  creates `.venv` (numpy, pytest), sets JOBS from free memory (a whole-macro run needs about 8 GB) and runs
  `make check`; it prints its wall time: 78 min 29 s on this machine's 8 cores at `-j 2` (commit 31a1b8c, without
  the margin bench), over the plan's 75 (`doc/benches.md`).

`signoff` is the project's sign-off tool and a tool the project needs (it is installed on the machine, not part
of this repository). Its last line is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that
everything that failed stands on the pending list, `signoff/pending`, which holds every unmet row with its best
figure and every part of the specification not yet built.

## Layout of the repository

| Path | What |
|---|---|
| `netlist/` | one hand-written SPICE subcircuit a block; `jerit.sp` wires them with the estimated wire loads |
| `rtl/jerit_seq.sv`, `synth/`, `tools/yosys2spice.py` | the sequencer, synthesised to sky130_fd_sc_hd and written as a SPICE subcircuit (`make seq`) |
| `bench/` | the ngspice decks (`macro`, `wake`) with their host (`host.sp`), stimulus generator, starting states (`states.py`: current pulses) and post-processing; the margin command (`margin.py`, one ngspice session a sample); `bench/blocks/` the designer's block decks |
| `trim/trim.py`, `trim/frozen.py` | the production trim procedure (TRIM stepped up from 0, each code held at least 250 ns before the search that reads it: a trim group turns on over 110 to 250 ns); each process's frozen code for the whole-macro benches (`make frozen` writes `trim/frozen.json`; `doc/trim_analysis.md`) |
| `sizing/` | the velocity-saturation compact model, its fitter and the generated tables (`make sizing`) |
| `flow/` | the sequencer through the kit's stock OpenROAD flow |
| `signoff/` | the sign-off configuration, the locked limits (an unchanged copy) and the pending list |
| `tests/` | unit tests, the sequencer's bench, cases (`tests/cases/`) and planted faults (`tests/faults/`) |
| `tools/netlist_equal.py` | proves two netlists of a cell the same circuit (netgen, and ngspice's expanded device lists) |
| `doc/` | the review table (`design_review.rst`: every finding and case, with the test or run that shows it), design notes (`notes.md`: failures met, cause and fix), bench run times (`benches.md`) |
