# Sequencer: DONE-driven search without VALID, reset synchroniser and the flow's timing

Notes on `rtl/jerit_seq.sv` (third cut), its constraints (`flow/jerit_seq.sdc`) and the runs behind them.

## Behaviour and ports

Ports of `jerit_seq`, in the order of `build/seq/seq.sp` (then VDDA VSS):
`CLK RST_N PD WE SEARCH DONE` in; `HDR_WK_N HDR_N DIS ISO CKW CKK WLEN WREN MLPRE SAE READY ERR` out.
VALID is gone: the macro's VALID is ctl_drv's DONE itself (the AND of the 17 completions and the SAE line, its
last NAND taking SAE as a fourth input), through out_iso. DONE falls as soon as SAE falls.

- Search accepted at edge k: CKK's high phase at k; MLPRE falls at k (the race starts); SAE rises at k+1 and
  holds until the next accepting edge or power-down, and DONE (VALID) with it once the latches have decided.
  `MLPRE = not (pre_q or (race_q and not DONE))`, two gates (inverter, AOI), as in the second cut: pre_q (a copy of
  s1_q) pulls it down at k, race_q (high in cycles k and k+1) keeps it down until DONE, and it rises at k+2 if
  DONE never comes. It changes on one input at an edge, so it does not glitch; this needs DONE low again by edge
  k+1 of a back-to-back search (it falls one gate after SAE falls at edge k).
- A search without DONE gives no VALID (ctl_drv's tree); SAE still holds and MLPRE rises at k+2. A DONE that came
  after edge k+2 with no request in between would still raise VALID (late); the host reads VALID at k+2.
- Writes, power-down (no edge needed after the accepting one), wake (HDR_N at w0+SOFT, READY at w0+WAKE) and
  refusals are as before. ERR is decoded after the edge from the sampled WE and SEARCH and acc_q, a register of
  "a request was accepted" (`(we_q or se_q) and not acc_q`), the same function as `not s1_q and not WREN`.
- RST_N asserts at once (asynchronous); its release passes a two-flip-flop synchroniser (rst_m_q, rst_n_q) and
  a short delay cell to the other flip-flops, so every flip-flop leaves reset on an edge.

## Structure for the slow corner

At ss_n40C_1v60 a reset flip-flop takes 0.7 to 1.05 ns clock-to-output (with its loads) and 0.13 to 0.25 ns
setup for a rising D, 0.36 to 0.41 ns for a falling one; PD, WE and SEARCH reach the logic 0.4 ns after the mean
clock plus the port and its buffer (0.42 to 0.5 ns). About 0.5 ns of logic is left between two edges, less into a
falling D. The clock gates sit at the tree's root, 0.3 to 0.4 ns before the flip-flops' clock (so that CKW and
CKK reach the register banks early), so their enables have 0.3 to 0.4 ns less.

- Next-state logic (`jerit_seq_next`, rtl/jerit_seq_cells.sv) is hand-mapped kit cells, at most three inverting
  stages from any input or register:
  - each clock gate's enable is one NOR3 of its own: the two refusing inputs (PD, and WE or SEARCH) on it
    directly, SEARCH or WE with its own copy of ok_q through a drive-2 NAND2 on the NOR3's fastest pin. The NOR3's
    rise (three series pfets, 0.22 to 0.25 ns in the routed block) is shorter than the inverter, NAND4 and inverter
    (0.37 ns) or NOR2, NAND3 and inverter (0.56 ns) tried first. The flip-flops take the same functions from NAND4s
    of their own (S1_D, WREN_D, ACC_D, RACE_D).
  - READY_D, HDR_ON_D and SAE_D end in an AOI whose B1 input is pd_pend_q: one stage from that flip-flop, which
    through a NOR2 and two NAND levels met READY_D by 0.00 ns. Late inputs sit on the fastest pins (A of a NAND,
    A1 of an AOI).
  - OK_D = NAND2 of (pdn and WAKE) and (pdn and READY and not (OK and SEARCH and not WE)): PD reaches the falling
    D through a NOR2, a NAND3 and a NAND2 (a NAND4 of four terms took 0.25 ns there).
  - ON_D is one AOI with PD on A1.
- Copies of flip-flops, as kit flip-flops (`jerit_seq_dffr`; synthesis merges a copy written as a register with its
  original, which had made the second cut's rdy_c_q one flip-flop with ready_q): ok_k_q and ok_w_q (one clock
  gate's NAND2 each), pd_pend_o_q (OK_D's NOR2), rdy_x_q (u_next), on_c_q and on_e_q (the wake counter's lower and
  upper stages), pre_q and the SAE flip-flop (as before).
- The wake count is a Johnson counter (WAKE/2 = 7 stages), with the SOFT and WAKE decodes registered one cycle
  ahead (soft_q, wake_q, from not PD through an inverter of their own). It has no reset and no clock gate: it is
  cleared at every edge while off and holds 0 while READY.
- Flip-flops that leave reset at 1 are stored as their complements (on_q, hdr_on_q), as before. Synthesis keeps
  to single-stage inverting gates (as before); the hand-mapped NOR3s and AOIs are instantiated cells, which the
  flow's DONT_USE globs (nor3*, a31o*, which also catch a31oi) leave in place.

## Constraints (flow/jerit_seq.sdc)

- PD, WE, SEARCH: 0.1 to 0.4 ns after the mean clock arrival. Outputs: settled 0.1 ns before the next edge, held
  past it, except WLEN's fall, which has no hold bound. These are the host's and the macro's interface (unchanged).
- RST_N: asynchronous; `set_max_delay 1.0 -ignore_clock_latency` to the synchroniser's two RESET_B pins and no
  hold. Every other flip-flop's recovery and removal are timed from rst_n_q (unchanged).
- DONE: asynchronous, reaching only u_done's two gates. `set_max_delay 0.6` from the port to MLPRE's AOI (the clamp
  must pull the match lines back before the race at k+2; about 0.4 ns at ss_cold leaves the clamp 0.5 ns); no
  hold. The DONE-to-VALID bound (0.25 ns) is gone with VALID. check_setup lists DONE and RST_N without input
  delay, CKW and CKK without output delay (clocks of the register banks), and MLPRE as an unconstrained endpoint
  (its DONE bound ends at the gate).
- DIS: two cycles from the PD edge (multicycle through the delay cell), unchanged.

## Runs

All from the worktree root, one at a time, with at least 5 GB of memory free.

`signoff sim signoff/jerit.toml seq --corner tt` (1.2 s wall, 1.5 s CPU, 0.10 GB): failures = 0,
unknown_outputs = 0; the bench passes 105 checks on the RTL and 105 on the gate netlist.

`signoff sim signoff/jerit.toml flow --corner tt` (1 min 49 s wall, 129 s user CPU, 0.60 GB peak): setup slow
+0.088 ns, hold slow +0.117, setup fast +0.454, hold fast +0.090, 0 route violations, derate 5 %, period 2 ns; two
runs of the same RTL (before and after a change of comments) gave the same figures.
The worst slow setup paths are the clock gates' enables (CKK's from SEARCH and ok_k_q) and the on_q copies' D
(0.09 to 0.10 ns); DONE to MLPRE's AOI takes 0.47 ns of its 0.6 ns. Placement is not timing-driven: while this
cut was made, a change of one pin in the next-state logic moved single paths by up to 0.06 ns through the new
placement.

`python3 bench/blocks/run_block.py bench/blocks/seq_tb.sp CORNER` (build/seq/seq.sp, 1287 transistors; 103 to
104 s CPU, 1 min 45 s wall and 0.81 GB peak each, most of it the kit's cell library):

| ns | tt | ss_cold | budget at ss_cold |
|---|---|---|---|
| CLK pin to MLPRE_I falling | 0.50 | 0.82 | 0.7 (0.8 at the words, ctl_drv 0.1) |
| CLK pin to SAE_I rising | 0.58 | 0.98 | 0.75 (0.85 at the latches) |
| the same two from the clkbuf_4's output | 0.31, 0.40 | 0.54, 0.70 | |
| DONE rising to MLPRE_I rising | 0.19 | 0.34 | |

The clkbuf_4 that stands for the host's clock buffer now drives 31 flip-flops, both clock gates and WLEN's NOR
(24 flip-flops in the second cut): 0.28 ns at ss_cold, and CLK pin to SAE_I 0.04 ns later than the second cut's.

## Bench (tests/seq/tb_seq.sv)

104 checks before (second cut), 105 now. Six checks went, each of the DUT's VALID gate against DONE and SAE:
"search: VALID rises with DONE", "no DONE: no VALID", "write after search: VALID falls with SAE", "back-to-back:
one VALID for each search", "PD: VALID falls with SAE", and the whole-run "VALID never rises before DONE". A model
of the macro's VALID as DONE and SAE would test only the bench: its DONE is made from SAE (it rises after SAE
rises, falls after SAE falls), so DONE and SAE is DONE. The checks that also looked at other outputs keep those
(OFF state, refusals' unchanged outputs, idle search lines, SAE holding, SAE's fall at a back-to-back edge); the
search after a missing DONE now checks that its race ends with DONE (MLPRE). The missing-DONE case is checked
through MLPRE (low at the end of cycle k+1, up at edge k+2) and SAE (holds). Added: one race for each of two
back-to-back searches, and a power-down at the edge before w0+SOFT and before w0+WAKE followed at once by a new
wake (headers, ISO and READY follow the new w0; three checks each). A decode without PD fails those six checks
(five failures); MLPRE without DONE fails five checks.

## Open

- MLPRE and SAE from the CLK pin miss their ss_cold budgets by 0.12 and 0.23 ns with a clkbuf_4 driving the
  whole sequencer clock; from that buffer's output they meet them (0.54, 0.70 ns). The macro's clock buffering
  for the sequencer is the lead's.
- The slow-corner setup margin is 0.09 ns, of the size of the change that a new placement brings; a timing-driven
  placement or a pin placement next to the inputs' loads would widen it.
- The wake counter is not clock-gated: its 9 flip-flops see CLK while awake.
