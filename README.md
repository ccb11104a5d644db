# Jerit

Jerit is a 16-word by 16-bit ternary CAM hard macro on SKY130, designed at transistor level for the TLB and
branch-target lookup of an accelerator's control processor. Each entry is a row of NOR-type 16T cells (two 6T
storage cells and a four-transistor compare stack a bit, so every bit stores 0, 1, don't care or never-match);
a search is a current race on the match lines, each charged by a cascoded pfet mirror slice whose current is set
by a 4-bit trim and read by a latched inverter pair one clock after search enable. The periphery sits behind a
pfet header and is powered down between bursts while the array, on its own rail, keeps its data. A 500 MHz
sequencer of kit standard cells runs writes (one cycle), searches (two cycles), power-down and wake.

```
 VDDA (array rail, always on) ── 6T cells, seq, out_iso, header gate drivers
 VDDPER ──[header]── VDDP (gated) ── input registers, row_dec, wr_drv, sl_drv, ctl_drv, ml_bias, slices, SAs
 CLK RST_N PD WE SEARCH ─►[seq]─ HDR_WK_N HDR_N DIS ISO CKW CKK WLEN WREN MLEN MLPRE SAE ─► READY VALID ERR
 ADDR[3:0] ────────►[row_dec + ADDR register]── WL[15:0] ───────┐
 DIN[15:0] MASK[15:0] ─►[wr_drv + data registers]── BLX/BLXB, BLY/BLYB ┤ word i (x16): 16 x tcam_cell on ML_i
 KEY[15:0] ────────►[sl_drv + KEY register]── SL/SLB[15:0] ───────┤   ─ ml_slice ─ ml_sa
 IREF ─►[ml_bias]── VBP VBC VREF ──────────────────────────────────┤ ─► MATCH_i ─►[out_iso]─► MATCH[15:0]
 TRIM[3:0] ────────────────────────────────────────────────────────┘ word_rep: one-bit miss ─► REP_MATCH
```

## Results

Every row of the specification, as `signoff run signoff/jerit.toml` judged it in the run named in the last column
(`make check`, which CI runs). "Open" rows stand in `signoff/pending` with their reason and best figure.

| Row | Figure | Limit | Met | Source | Run |
|---|---|---|---|---|---|
| function_tt | macro.errors at tt | 0 | open: the whole-macro bench runs outside CI | schematic (transistors) | no completed run |
| function | macro.errors, five corners | 0 | open (as function_tt) | schematic | no completed run |
| search_time | macro.search_ns, worst corner | 3 ns | open (as function_tt) | schematic | no completed run |
| match_margin | margin.match_setup_ps, 30 samples at ss_cold, ff_hot | 150 ps | open: the margin bench runs outside CI | schematic | one tt sample (not a row corner): 1090 ps |
| miss_margin | margin.miss_hold_ps | 300 ps | open (as match_margin) | schematic | one tt sample: 1318 ps |
| match/miss margins untrimmed (reported) | margin.*_untrimmed_ps | none | not measured in CI | schematic | one tt sample: 747 / 1319 ps |
| energy | macro.energy_pj at tt | 8 pJ | open (as function_tt) | schematic | no completed run |
| energy_stretch | macro.energy_pj | 4 pJ (stretch) | not measured | schematic | |
| wake_time | wake.wake_ns | 50 ns | open: the wake bench runs outside CI | schematic | no completed run |
| wake_function | wake.errors | 0 | open (as wake_time) | schematic | no completed run |
| leakage | leak.leak_ua at ff_hot | 5 uA | open: the leak bench runs outside CI | schematic | block benches: array about 4.0 uA |
| leakage_stretch | leak.leak_ua | 1 uA (stretch) | not measured | | |
| model_agreement | model.error_pct | 15 % | open: the model is not built | model | |
| seq_bench | seq.failures | 0 | met: 0 | RTL and gate netlist (Icarus) | `make check` |
| seq_reset | seq.unknown_outputs | 0 | met: 0 | RTL and gate netlist | `make check` |
| flow_setup_slow | flow.setup_slack_slow_ns | >= 0 | open: -1.14 ns | routed netlist | `make check` (flow/run.sh) |
| flow_hold_slow | flow.hold_slack_slow_ns | >= 0 | open: -0.24 ns | routed netlist | `make check` |
| flow_setup_fast | flow.setup_slack_fast_ns | >= 0 | met: 0.33 ns | routed netlist | `make check` |
| flow_hold_fast | flow.hold_slack_fast_ns | >= 0 | open: -0.11 ns | routed netlist | `make check` |
| flow_route | flow.route_violations | 0 | met: 0 | routed layout | `make check` |
| flow_derate | flow.derate_pct | >= 5 % | met: 5 % | flow setting, measured | `make check` |
| flow_period | flow.period_ns | <= 2 ns | met: 2 ns | flow setting | `make check` |

The margin figures come from one tt mismatch sample of `signoff sim bench/benches.toml margin --corner tt
--samples 2` (sample 1), with the first-cut timing; the flow figures from `flow/run.sh` in `make check`.

## Commands

On a fresh machine (Debian with the chip tools: ngspice, Yosys, Icarus, OpenROAD-flow-scripts, the SKY130 kit
under `$PDK_ROOT`, and the sign-off command `signoff`):

- `make demo` runs the main job: the whole macro bench at the typical corner, printing the eight searches' flags
  against the expected ones, each search's time, the energy and the errors.
- `make check` runs the tests: the unit tests (pytest), the sequencer's Icarus bench, then `signoff run
  signoff/jerit.toml -j JOBS` whole (the whole-macro benches at five corners, the margin bench's 60 mismatch
  samples, the sequencer's bench and flow, the planted fault), then prints `signoff/pending`. CI (`.ci/run`)
  creates `.venv` (numpy, pytest), sets JOBS from free memory (a whole-macro run needs about 7 GB) and runs
  `make check`; it prints its wall time.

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
| `trim/trim.py` | the production trim procedure |
| `sizing/` | the velocity-saturation compact model, its fitter and the generated tables (`make sizing`) |
| `flow/` | the sequencer through the kit's stock OpenROAD flow |
| `signoff/` | the sign-off configuration, the locked limits (an unchanged copy) and the pending list |
| `tests/` | unit tests, the sequencer's bench, cases (`tests/cases/`) and planted faults (`tests/faults/`) |
| `tools/netlist_equal.py` | proves two netlists of a cell the same circuit (netgen, and ngspice's expanded device lists) |
| `doc/` | the review table (`design_review.rst`: every finding and case, with the test or run that shows it), design notes (`notes.md`: failures met, cause and fix), bench run times (`benches.md`) |
