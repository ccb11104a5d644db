// Jerit sequencer: power gating, wake-up count, write and search timing of the TCAM macro.
// On the always-on rail VDDA, built from sky130_fd_sc_hd cells (synth/seq.ys); the clock gates, the delay
// element, the search's output flip-flops and MLPRE's DONE gates are kit cells instantiated through
// rtl/jerit_seq_cells.sv.
//
// CLK is 500 MHz; every input is sampled at the rising edge. RST_N asserts asynchronously and puts the macro in
// the powered-down state OFF; its release is synchronised (two flip-flops), so every other flip-flop leaves reset
// on a clock edge. DONE is asynchronous: ctl_drv's DONE tree, the AND of the 17 latch completions and SAE (0 while
// SAE is low; rising once every latch has decided; falling as soon as SAE falls). DONE is also the macro's VALID
// (through out_iso): the sequencer has no VALID output and no gate on that path. Timing of the outputs (edge k is
// the accepting rising edge):
//   write:  WREN high from edge k to edge k+1; WLEN = WREN and CLK low (second half of cycle k).
//   search: MLPRE falls at edge k (the race starts); SAE rises at edge k+1; DONE raises MLPRE (the race ends); SAE,
//           and with it DONE (VALID), holds until the next accepting edge or power-down. A search whose DONE never
//           comes gives no VALID; MLPRE then rises at edge k+2.
//   power:  PD taken at an edge not in a search's second cycle: headers off at that edge, DIS a fixed gate delay
//           later with no further edge; wake from PD low: DIS off and the weak header on at edge w0, the main
//           header at w0+SOFT, ISO off and READY at w0+WAKE.
//   refusal: WE with SEARCH, a request in a search's second cycle, at a power-down edge or while not READY sets
//           ERR for one cycle and changes nothing else.
`timescale 1ns / 1ps

module jerit_seq #(
  parameter int SOFT = 4,   // cycles from w0 to the main header section (soft-start of VDDP)
  parameter int WAKE = 14   // cycles from w0 to READY (bias settling at the slowest corner); even
) (
  input  logic CLK,
  input  logic RST_N,
  input  logic PD,
  input  logic WE,
  input  logic SEARCH,
  input  logic DONE,        // all 17 latches decided (ctl_drv's DONE tree, asynchronous)
  output logic HDR_WK_N,    // weak (soft-start) header section, active low
  output logic HDR_N,       // main header section, active low
  output logic DIS,         // VDDP clamp to VSS
  output logic ISO,         // output isolation
  output logic CKW,         // gated clock of the ADDR/DIN/MASK registers
  output logic CKK,         // gated clock of the KEY register
  output logic WLEN,        // word-line enable
  output logic WREN,        // write-driver enable
  output logic MLPRE,       // match-line clamp (holds ML near ground between races), active high
  output logic SAE,         // sense enable (ctl_drv gates DONE, the macro's VALID, with it)
  output logic READY,
  output logic ERR
);

  // The wake count is a Johnson counter of WAKE/2 stages: every next state is one stage's output, and any
  // count is told by two stages, so no carry chain sits between two edges.
  localparam int NJ = WAKE / 2;

  if (SOFT < 3 || SOFT >= WAKE || WAKE % 2 != 0) begin : g_bad_param
    $error("jerit_seq: need 3 <= SOFT < WAKE and WAKE even");
  end

  // Johnson count s (0 .. 2*NJ-1) from two stages. From 0 the counter fills with ones from stage 0 up
  // (count s <= NJ: stages 0 .. s-1 are 1), then empties from stage 0 up (count NJ+j: stages 0 .. j-1 are 0).
  function automatic logic jc_at(input logic [NJ-1:0] q, input int s);
    if (s == 0)       return ~q[0] & ~q[NJ-1];
    else if (s < NJ)  return q[s-1] & ~q[s];
    else if (s == NJ) return q[0] & q[NJ-1];
    else              return ~q[s-NJ-1] & q[s-NJ];
  endfunction

  // ---- reset: asserted at once by RST_N, released on an edge (two-stage synchroniser) ----
  logic rst_m_q, rst_n_q;
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      rst_m_q <= 1'b0;
      rst_n_q <= 1'b0;
    end else begin
      rst_m_q <= 1'b1;
      rst_n_q <= rst_m_q;
    end
  end

  // The synchroniser's output reaches the other flip-flops' resets through a short delay cell: their removal time at
  // the slow corner (about 1 ns with the net's slow edge) is longer than the flip-flop's clock-to-output.
  logic rst_n_d;
  jerit_seq_dly_s u_drst (.A(rst_n_q), .X(rst_n_d));

  // ---- state ----
  // Flip-flops that leave reset at 1 are kept as their complements in reset-to-0 flops (a set flop's rising
  // output takes about 1.3 ns at the slow corner, a reset flop's falling one about 0.8 ns).
  logic          on_q;      // not OFF: the weak header section on (HDR_WK_N = not on_q)
  logic          hdr_on_q;  // the main header section on (HDR_N = not hdr_on_q)
  logic          ready_q;
  logic          ok_q;      // a request at the next edge is accepted unless PD is high: ready, not busy, no PD
                            // pending (ready_q and not s1_q and not pd_pend_q, registered)
  logic [NJ-1:0] jc_q;      // wake count: cycles since w0, minus one (Johnson code)
  logic          soft_q;    // the next edge is w0+SOFT (the count reaches SOFT-1), registered
  logic          wake_q;    // the next edge is w0+WAKE (the count reaches WAKE-1), registered
  logic          s1_q;      // search accepted at the last edge (cycle k): busy
  logic          race_q;    // cycles k and k+1 of a search: MLPRE low until DONE
  logic          sae_q;
  logic          wren_q;
  logic          we_q, se_q; // WE and SEARCH as sampled (ERR: a request that was not accepted)
  logic          acc_q;     // a request accepted at the last edge (s1_q or wren_q, in a register of its own)
  logic          pd_pend_q; // PD seen in a search's second cycle, taken at the next edge

  // ---- next state of the request and power flip-flops (u_next: hand-mapped, three stages at most) ----
  // ok_q: a request at the next edge is accepted unless PD is high (ready, not busy, no PD pending). A power-down
  // is taken at an edge with PD or pd_pend_q high and s1_q low. An accepted search sets s1_q and an accepted
  // write wren_q, and either sets acc_q, so ERR is decoded from acc_q after the edge. acc_s and acc_w drive the
  // clock gates alone (their clock comes first, at the tree's root); s1_d and wren_d are the same functions for
  // the flip-flops.
  logic acc_w, acc_s, s1_d, wren_d, acc_d, race_d, ok_d, sae_d, ready_d, on_d, hdr_on_d, pd_pend_d, pd_n;
  logic pd_pend_o_q, ok_k_q, ok_w_q, rdy_x_q;  // pd_pend_q again, for OK_D alone; ok_q again, for each clock gate;
                                               // ready_q again, for u_next (the copies below)
  jerit_seq_next u_next (.PD(PD), .WE(WE), .SEARCH(SEARCH), .OK(ok_q), .OKK(ok_k_q), .OKW(ok_w_q), .SRCH1(s1_q),
                         .PDP(pd_pend_q), .PDP_O(pd_pend_o_q), .READY(rdy_x_q), .SAE(sae_q), .HDR_ON(hdr_on_q),
                         .SOFT(soft_q), .WAKE(wake_q), .ACC_S(acc_s), .ACC_W(acc_w), .S1_D(s1_d), .WREN_D(wren_d),
                         .ACC_D(acc_d), .RACE_D(race_d), .OK_D(ok_d), .SAE_D(sae_d), .READY_D(ready_d), .ON_D(on_d),
                         .HDR_ON_D(hdr_on_d), .PDP_D(pd_pend_d), .PD_N(pd_n));

  // ---- power state, clocked every edge (PD must be seen at any edge) ----
  always_ff @(posedge CLK or negedge rst_n_d) begin
    if (!rst_n_d) begin
      on_q      <= 1'b0;
      hdr_on_q  <= 1'b0;
      ready_q   <= 1'b0;
      ok_q      <= 1'b0;
      pd_pend_q <= 1'b0;
    end else begin
      on_q      <= on_d;
      hdr_on_q  <= hdr_on_d;
      ready_q   <= ready_d;
      ok_q      <= ok_d;
      pd_pend_q <= pd_pend_d;
    end
  end

  // Copies of flip-flops, as kit flip-flops (synthesis merges a copy written as a register with its original), each
  // for loads that its original, with its own, drove too slowly at the slow corner:
  //   on_c_q, on_e_q  the wake counter's lower and upper stages (on_q with them and HDR_WK_N, DIS: a 0.39 ns buffer)
  //   rdy_x_q         u_next (ready_q with the outputs READY and ISO too: 1.0 ns to fall)
  //   pd_pend_o_q     OK_D's NOR2 (pd_pend_q with the three AOIs and ON_D too: 1.05 ns to fall)
  //   ok_k_q, ok_w_q  one clock gate's NAND2 each (ok_q with five loads: 0.93 ns to rise; the gates' clock is early)
  logic on_c_q, on_e_q;
  jerit_seq_dffr u_ff_pdo (.CLK(CLK), .RESET_B(rst_n_d), .D(pd_pend_d), .Q(pd_pend_o_q));
  jerit_seq_dffr u_ff_okk (.CLK(CLK), .RESET_B(rst_n_d), .D(ok_d), .Q(ok_k_q));
  jerit_seq_dffr u_ff_okw (.CLK(CLK), .RESET_B(rst_n_d), .D(ok_d), .Q(ok_w_q));
  jerit_seq_dffr u_ff_onc (.CLK(CLK), .RESET_B(rst_n_d), .D(on_d), .Q(on_c_q));
  jerit_seq_dffr u_ff_one (.CLK(CLK), .RESET_B(rst_n_d), .D(on_d), .Q(on_e_q));
  jerit_seq_dffr u_ff_rdx (.CLK(CLK), .RESET_B(rst_n_d), .D(ready_d), .Q(rdy_x_q));

  // ---- wake counter: counts only while waking ----
  // While off (on_c_q low, in reset too) each edge clears the count, so the reset's release (two edges) and w0
  // leave it at 0, and it counts from w0+1; it wraps to 0 at w0+WAKE, and while READY a zero count stays zero
  // (only stage 0 takes a new bit, and not while READY). A power-down taken while waking leaves a count that the
  // next w0 clears. So the counter needs no reset of its own, and its flip-flops have none (shorter
  // clock-to-output and setup than a reset flip-flop's). Its flip-flops see every edge: behind a clock gate
  // (which the tree builder put at the tree's root, 0.9 ns ahead of the other flip-flops at the slow corner)
  // neither the gate's enable nor the decodes met the 2 ns period there.
  // soft_q and wake_q are the decodes of the count's next value (SOFT-1, WAKE-1: from SOFT-2, WAKE-2 while on,
  // with PD low), registered beside it, so the other flip-flops read them straight from a register; both are 0
  // while off or READY (the count is 0, and SOFT-2 and WAKE-2 are at least 1). PD comes inverted from u_next (one
  // load on the port instead of two).
  localparam int NLO = NJ / 2 + 1;  // stages 0 .. NLO-1 cleared through on_c_q, the others through on_e_q
  always_ff @(posedge CLK) begin
    for (int i = 0; i < NJ; i++)
      jc_q[i] <= (i < NLO ? on_c_q : on_e_q) & (i == 0 ? ~jc_q[NJ-1] & ~ready_q : jc_q[i-1]);
    soft_q <= pd_n & on_c_q & jc_at(jc_q, SOFT - 2);
    wake_q <= pd_n & on_e_q & jc_at(jc_q, WAKE - 2);
  end

  // ---- request registers ----
  always_ff @(posedge CLK or negedge rst_n_d) begin
    if (!rst_n_d) begin
      s1_q   <= 1'b0;
      race_q <= 1'b0;
      sae_q  <= 1'b0;
      wren_q <= 1'b0;
      we_q   <= 1'b0;
      se_q   <= 1'b0;
      acc_q  <= 1'b0;
    end else begin
      s1_q   <= s1_d;
      race_q <= race_d;
      sae_q  <= sae_d;
      wren_q <= wren_d;
      we_q   <= WE;
      se_q   <= SEARCH;
      acc_q  <= acc_d;
    end
  end

  // The search's output flip-flops, each loaded by its output alone (its clock-to-output sets MLPRE's and SAE's
  // times after the edge): pre_q is s1_q again, driving only the MLPRE gate; SAE is sae_q again.
  logic pre_q;
  jerit_seq_dffr u_ff_pre (.CLK(CLK), .RESET_B(rst_n_d), .D(s1_d), .Q(pre_q));
  jerit_seq_dffr u_ff_sae (.CLK(CLK), .RESET_B(rst_n_d), .D(sae_d), .Q(SAE));

  // ---- DONE ends the race: MLPRE = not (pre or (race and not DONE)) ----
  // MLPRE falls with pre_q at edge k; at edge k+1 pre_q falls while race_q holds MLPRE low until DONE; race_q
  // falls at edge k+2 (MLPRE up if DONE never came). MLPRE changes on one input at a time, so it does not glitch
  // at an edge: DONE is 0 by edge k+1 (it falls as soon as SAE falls at the edge before k). VALID is DONE itself,
  // gated with SAE in ctl_drv's tree: no gate here.
  jerit_seq_done u_done (.DONE(DONE), .PRE_Q(pre_q), .RACE_Q(race_q), .MLPRE(MLPRE));

  // ---- gated clocks of the input registers: one high phase of CLK at the accepting edge ----
  jerit_seq_icg u_icg_w (.CLK(CLK), .GATE(acc_w), .GCLK(CKW));
  jerit_seq_icg u_icg_k (.CLK(CLK), .GATE(acc_s), .GCLK(CKK));

  // ---- headers off to DIS: one long delay cell and the two gates, 0.62 ns at tt ----
  logic hdr_off, hdr_off_d;
  assign hdr_off = ~on_q & ~hdr_on_q;
  jerit_seq_dly_l u_dd1 (.A(hdr_off), .X(hdr_off_d));

  // ---- outputs ----
  assign HDR_WK_N = ~on_q;
  assign HDR_N    = ~hdr_on_q;
  assign DIS      = ~on_q & hdr_off_d;          // falls with HDR_WK_N, rises after both are off
  assign ISO      = ~ready_q;
  assign READY    = ready_q;
  assign WREN     = wren_q;
  jerit_seq_wlen u_wlen (.CLK(CLK), .WREN(wren_q), .WLEN(WLEN));  // WREN and CLK low: no glitch at either edge
  assign ERR      = (we_q | se_q) & ~acc_q;  // a request sampled at the last edge and not accepted

endmodule
