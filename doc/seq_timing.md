# Sequencer: DONE-driven search, reset synchroniser and the flow's timing

Notes on `rtl/jerit_seq.sv` (second cut), its constraints (`flow/jerit_seq.sdc`) and the runs behind them.

## Behaviour and ports

Ports of `jerit_seq`, in the order of `build/seq/seq.sp` (then VDDA VSS):
`CLK RST_N PD WE SEARCH DONE` in; `HDR_WK_N HDR_N DIS ISO CKW CKK WLEN WREN MLPRE SAE VALID READY ERR` out.
MLEN is gone (the slices stay on while awake); DONE is new (ctl_drv's DONE tree, asynchronous).

- Search accepted at edge k: CKK's high phase at k; MLPRE falls at k (the race starts); SAE rises at k+1 and
  holds until the next accepting edge or power-down. `VALID = DONE and SAE`, two gates (NAND, inverter).
  `MLPRE = not (pre_q or (race_q and not DONE))`, two gates (inverter, AOI): pre_q (a copy of s1_q) pulls it
  down at k, race_q (high in cycles k and k+1) keeps it down until DONE, and it rises at k+2 if DONE never
  comes. Each output changes on one input at an edge, so neither glitches; this needs DONE low again by edge
  k+1 of a back-to-back search (it falls soon after SAE falls at edge k).
- A search without DONE gives no VALID; SAE still holds. A DONE that came after edge k+2 with no request in
  between would still raise VALID (late); the host reads VALID at k+2 and counts the search as failed.
- Writes, power-down (no edge needed after the accepting one), wake (HDR_N at w0+SOFT, READY at w0+WAKE) and
  refusals are as in the first cut. ERR is now decoded after the edge from the sampled WE and SEARCH and the
  two acceptance registers (`(we_q or se_q) and not s1_q and not WREN`), the same function as before.
- RST_N asserts at once (asynchronous); its release passes a two-flip-flop synchroniser (rst_m_q, rst_n_q) and
  a short delay cell to the other flip-flops, so every flip-flop leaves reset on an edge.

## Structure for the slow corner

At ss_n40C_1v60 a reset flip-flop takes 0.8 to 0.95 ns clock-to-output and 0.15 (rising D) to 0.37 ns (falling
D) setup, the inputs arrive 0.4 ns after the mean clock plus a port buffer (about 0.3 ns), and the clock tree
adds up to 0.15 ns of skew: about 0.6 ns of logic is left between two edges, two or three inverting stages.

- The next-state logic of the request and power flip-flops is hand-mapped in `jerit_seq_next`
  (rtl/jerit_seq_cells.sv) as NAND-NAND sums of products, at most three stages from any input or register; a
  registered `ok_q` (ready, not busy, no PD pending) makes an acceptance two stages of the inputs. The gate
  bench (kit functional models) checks this netlist against the same behaviour as the RTL.
- Flip-flops that leave reset at 1 are stored as their complements (a set flip-flop's rising output took
  1.3 to 1.46 ns): on_q (HDR_WK_N = not on_q), hdr_on_q (HDR_N = not hdr_on_q).
- The wake count is a Johnson counter (WAKE/2 = 7 stages), with the SOFT and WAKE decodes registered one cycle
  ahead (soft_q, wake_q). It has no reset and no clock gate: it is cleared at every edge while off (so by the
  reset's release and by w0) and holds 0 while READY. Behind a clock gate, the tree builder put the gate at the
  root, 0.5 to 0.9 ns ahead of the other flip-flops' clock, and neither the enable nor the decodes met the
  period; its reset release also missed removal or recovery by 0.03 to 0.2 ns in turn.
- Synthesis (flow and `synth/seq.ys`) is kept to single-stage inverting gates: no NOR3/NOR4, no two-stage
  AND/OR/AO/OA (an or2_4 took 0.58 ns, a nor4bb_4 0.89 ns), no majority, XOR, multiplexer, enable or scan
  flip-flops; ABC maps for 850 ps at tt. The flow's placement is not timing-driven and its setup repair does
  not insert buffers (each cost 0.25 to 0.4 ns there, more than the load it moved).

## Constraints (flow/jerit_seq.sdc)

- PD, WE, SEARCH: 0.1 to 0.4 ns after the mean clock arrival (unchanged). Outputs: settled 0.1 ns before the
  next edge, held past it (unchanged), except WLEN's fall, which has no hold bound (the word line closing early
  is safe; its bound is the maximum).
- RST_N: asynchronous; `set_max_delay 1.0 -ignore_clock_latency` to the synchroniser's two RESET_B pins and no
  hold. Every other flip-flop's recovery and removal are timed from rst_n_q.
- DONE: asynchronous, reaching only u_done's gates. `set_max_delay` from the port to the output gate's pin:
  0.25 ns to VALID's inverter, 0.6 ns to MLPRE's AOI; no hold. check_setup therefore lists DONE and RST_N
  without input delay and VALID and MLPRE as unconstrained endpoints (for the DONE paths, whose bound ends at
  the gate that carries the port's load).

## Runs

`signoff sim signoff/jerit.toml flow --corner tt` (2 min 4 s wall, 158 s user CPU, 0.76 GB peak): setup slow
-0.059 ns, hold slow +0.060, setup fast +0.142, hold fast +0.063 ns, 0 route violations, derate 5 %, period
2 ns. The one path behind the slow setup miss is DONE to VALID (0.31 ns against 0.25); every clocked path
meets, the worst at 0.00 to 0.01 ns (CKK's gate enable, ok_q), so the margin there is nil.

`signoff sim signoff/jerit.toml seq --corner tt`: 0 failures, 0 unknown outputs; 104 checks pass on the RTL
and 104 on the gate netlist.

`python3 bench/blocks/run_block.py bench/blocks/seq_tb.sp CORNER` (build/seq/seq.sp, 1075 transistors; about
100 s CPU and 0.69 GB each, most of it the kit's cell library):

| ns | tt | ss_cold | budget at ss_cold |
|---|---|---|---|
| CLK pin to MLPRE_I falling | 0.48 | 0.78 | 0.7 (0.8 at the words, ctl_drv 0.1) |
| CLK pin to SAE_I rising | 0.56 | 0.94 | 0.75 (0.85 at the latches) |
| the same two from the clkbuf_4's output | 0.31, 0.39 | 0.52, 0.69 | |
| DONE rising to VALID_I rising | 0.12 | 0.19 | 0.25 with the tree |
| DONE rising to MLPRE_I rising | 0.20 | 0.35 | |

The clkbuf_4 that stands for the host's clock buffer drives all 24 flip-flops, both clock gates and WLEN's NOR:
0.25 ns at ss_cold.

## Open

- VALID's budget: 0.25 ns after the last completion for the tree and the sequencer; the sequencer's two gates
  take 0.19 ns at ss_cold, so the tree's two or three levels do not fit. A fix: ctl_drv delivers DONE's last
  NAND level (active low) and the sequencer's VALID gate is one NOR with SAE's complement, or the budget is
  revised. The flow's slow setup figure stays negative until then.
- MLPRE and SAE from the CLK pin miss their ss_cold budgets by 0.08 and 0.19 ns with a clkbuf_4 driving the
  whole sequencer clock; from that buffer's output they meet them (0.52, 0.69 ns).
- The wake counter is no longer clock-gated (R6's idle registers): its 9 flip-flops see CLK while awake.
