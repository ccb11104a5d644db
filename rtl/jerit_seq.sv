// Jerit sequencer: power gating, wake-up count, write and search timing of the TCAM macro.
// On the always-on rail VDDA, built from sky130_fd_sc_hd cells (synth/seq.ys); the clock gates, the delay
// element, the search's output flip-flops and the DONE gates are kit cells instantiated through
// rtl/jerit_seq_cells.sv.
//
// CLK is 500 MHz; every input is sampled at the rising edge. RST_N asserts asynchronously and puts the macro in
// the powered-down state OFF; its release is synchronised (two flip-flops), so every other flip-flop leaves reset
// on a clock edge. DONE is asynchronous: the AND of the 17 latch completions from ctl_drv (0 while the latches are
// precharged, that is while SAE is low; rising once every latch has decided; falling after SAE falls). Timing of
// the outputs (edge k is the accepting rising edge):
//   write:  WREN high from edge k to edge k+1; WLEN = WREN and CLK low (second half of cycle k).
//   search: MLPRE falls at edge k (the race starts); SAE rises at edge k+1; DONE raises MLPRE (the race ends) and
//           VALID (VALID = DONE and SAE, two gates); SAE and VALID hold until the next accepting edge or
//           power-down. A search whose DONE never comes gives no VALID; MLPRE then rises at edge k+2.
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
  output logic SAE,         // sense enable
  output logic VALID,
  output logic READY,
  output logic ERR
);

  // The wake count is a Johnson counter of WAKE/2 stages: every next state is one stage's output, and any
  // count is told by two stages, so no carry chain sits between two edges.
  localparam int NJ = WAKE / 2;

  if (SOFT < 1 || SOFT >= WAKE || WAKE % 2 != 0 || WAKE < 4) begin : g_bad_param
    $error("jerit_seq: need 1 <= SOFT < WAKE, WAKE even and at least 4");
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

  // ---- state ----
  logic          off_q;     // OFF: headers open (drives HDR_WK_N)
  logic          hdr_n_q;   // main header open
  logic          ready_q;
  logic [NJ-1:0] jc_q;      // wake count: cycles since w0, minus one (Johnson code)
  logic          s1_q;      // search accepted at the last edge (cycle k): busy
  logic          race_q;    // cycles k and k+1 of a search: MLPRE low until DONE
  logic          sae_q;
  logic          wren_q;
  logic          err_q;
  logic          pd_pend_q; // PD seen in a search's second cycle, taken at the next edge

  // ---- requests ----
  logic pd_req, pd_take, acc_w, acc_s, acc, waking, soft_edge, wake_edge;
  assign pd_req    = PD | pd_pend_q;
  assign pd_take   = pd_req & ~s1_q;
  assign acc_w     = ready_q & WE & ~SEARCH & ~s1_q & ~pd_req;
  assign acc_s     = ready_q & SEARCH & ~WE & ~s1_q & ~pd_req;
  assign acc       = acc_w | acc_s;
  assign waking    = ~off_q & ~ready_q;
  assign soft_edge = jc_at(jc_q, SOFT - 1);
  assign wake_edge = jc_at(jc_q, WAKE - 1);

  // ---- power state, clocked every edge (PD must be seen at any edge) ----
  always_ff @(posedge CLK or negedge rst_n_q) begin
    if (!rst_n_q) begin
      off_q     <= 1'b1;
      hdr_n_q   <= 1'b1;
      ready_q   <= 1'b0;
      pd_pend_q <= 1'b0;
    end else begin
      off_q     <= pd_take;
      hdr_n_q   <= pd_take | (hdr_n_q & ~soft_edge);
      ready_q   <= ~pd_take & (ready_q | wake_edge);
      pd_pend_q <= PD & s1_q;
    end
  end

  // ---- wake counter, clocked only while waking (idle register, R6) ----
  // The count is 0 whenever the macro is not waking: it wraps to 0 at w0+WAKE and is cleared by a power-down
  // taken while waking, so the two-stage decodes need no waking term. While waking no search is in flight
  // (s1_q and pd_pend_q are 0), so a power-down is taken exactly when PD is high.
  logic clk_cnt;
  jerit_seq_icg u_icg_cnt (.CLK(CLK), .GATE(waking), .GCLK(clk_cnt));

  always_ff @(posedge clk_cnt or negedge rst_n_q) begin
    if (!rst_n_q) jc_q <= '0;
    else if (PD)  jc_q <= '0;
    else          jc_q <= {jc_q[NJ-2:0], ~jc_q[NJ-1]};
  end

  // ---- request registers ----
  logic sae_d;
  assign sae_d = s1_q | (sae_q & ~acc & ~pd_take);
  always_ff @(posedge CLK or negedge rst_n_q) begin
    if (!rst_n_q) begin
      s1_q   <= 1'b0;
      race_q <= 1'b0;
      sae_q  <= 1'b0;
      wren_q <= 1'b0;
      err_q  <= 1'b0;
    end else begin
      s1_q   <= acc_s;
      race_q <= acc_s | s1_q;
      sae_q  <= sae_d;
      wren_q <= acc_w;
      err_q  <= (WE | SEARCH) & ~acc;
    end
  end

  // The search's output flip-flops, each loaded by its output alone (its clock-to-output sets MLPRE's and SAE's
  // times after the edge): pre_q is s1_q again, driving only the MLPRE gate; SAE is sae_q again.
  logic pre_q;
  jerit_seq_dffr u_ff_pre (.CLK(CLK), .RESET_B(rst_n_q), .D(acc_s), .Q(pre_q));
  jerit_seq_dffr u_ff_sae (.CLK(CLK), .RESET_B(rst_n_q), .D(sae_d), .Q(SAE));

  // ---- DONE: VALID = DONE and SAE; MLPRE = not (pre or (race and not DONE)) ----
  // MLPRE falls with pre_q at edge k; at edge k+1 pre_q falls while race_q holds MLPRE low until DONE; race_q
  // falls at edge k+2 (MLPRE up if DONE never came). Each output changes on one input at a time, so neither
  // glitches at an edge: DONE is 0 by edge k+1 (it falls soon after SAE falls at the edge before k).
  jerit_seq_done u_done (.DONE(DONE), .SAE_Q(sae_q), .PRE_Q(pre_q), .RACE_Q(race_q), .VALID(VALID), .MLPRE(MLPRE));

  // ---- gated clocks of the input registers: one high phase of CLK at the accepting edge ----
  jerit_seq_icg u_icg_w (.CLK(CLK), .GATE(acc_w), .GCLK(CKW));
  jerit_seq_icg u_icg_k (.CLK(CLK), .GATE(acc_s), .GCLK(CKK));

  // ---- headers off to DIS: one long delay cell and the two gates, 0.62 ns at tt ----
  logic hdr_off, hdr_off_d;
  assign hdr_off = off_q & hdr_n_q;
  jerit_seq_dly_l u_dd1 (.A(hdr_off), .X(hdr_off_d));

  // ---- outputs ----
  assign HDR_WK_N = off_q;
  assign HDR_N    = hdr_n_q;
  assign DIS      = off_q & hdr_off_d;          // falls with HDR_WK_N, rises after both are off
  assign ISO      = ~ready_q;
  assign READY    = ready_q;
  assign WREN     = wren_q;
  jerit_seq_wlen u_wlen (.CLK(CLK), .WREN(wren_q), .WLEN(WLEN));  // WREN and CLK low: no glitch at either edge
  assign ERR      = err_q;

endmodule
