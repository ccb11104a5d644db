// Jerit sequencer: power gating, wake-up count, write and search timing of the TCAM macro.
// On the always-on rail VDDA, built from sky130_fd_sc_hd cells (synth/seq.ys); the clock gate and the
// delay elements are kit cells instantiated through rtl/jerit_seq_cells.sv.
//
// CLK is 500 MHz; every input is sampled at the rising edge. RST_N is asynchronous and puts the macro
// in the powered-down state OFF. Timing of the outputs (edge k is the accepting rising edge):
//   write:  WREN high from edge k to edge k+1; WLEN = WREN and CLK low (second half of cycle k).
//   search: MLPRE low and MLEN high from edge k; SAE high from edge k+1 (one period after MLEN);
//           MLEN off about 0.4 ns after SAE; MLPRE high again at the falling edge of cycle k+1;
//           SAE holds until the next accepting edge or power-down; VALID is SAE delayed.
//   power:  PD taken at an edge not in a search's second cycle: headers off at that edge, DIS a
//           fixed gate delay later with no further edge; wake from PD low: DIS off and the weak
//           header on at edge w0, the main header at w0+SOFT, ISO off and READY at w0+WAKE.
//   refusal: WE with SEARCH, a request in a search's second cycle, at a power-down edge or while not
//           READY sets ERR for one cycle and changes nothing else.
`timescale 1ns / 1ps

module jerit_seq #(
  parameter int SOFT = 4,   // cycles from w0 to the main header section (soft-start of VDDP)
  parameter int WAKE = 14   // cycles from w0 to READY (bias settling at the slowest corner)
) (
  input  logic CLK,
  input  logic RST_N,
  input  logic PD,
  input  logic WE,
  input  logic SEARCH,
  output logic HDR_WK_N,    // weak (soft-start) header section, active low
  output logic HDR_N,       // main header section, active low
  output logic DIS,         // VDDP clamp to VSS
  output logic ISO,         // output isolation
  output logic CKW,         // gated clock of the ADDR/DIN/MASK registers
  output logic CKK,         // gated clock of the KEY register
  output logic WLEN,        // word-line enable
  output logic WREN,        // write-driver enable
  output logic MLEN,        // match-line current enable
  output logic MLPRE,       // match-line ground (precharge to VSS), active high
  output logic SAE,         // sense enable
  output logic VALID,
  output logic READY,
  output logic ERR
);

  localparam int CW = $clog2(WAKE);

  if (SOFT < 1 || SOFT >= WAKE) begin : g_bad_param
    $error("jerit_seq: need 1 <= SOFT < WAKE");
  end

  // ---- state ----
  logic          off_q;     // OFF: headers open (drives HDR_WK_N)
  logic          hdr_n_q;   // main header open
  logic          ready_q;
  logic [CW-1:0] cnt_q;     // wake counter: cycles since w0, minus one
  logic          s1_q;      // search accepted at the last edge (cycle k): busy
  logic          s2n_q;     // s1 sampled at the falling edge: cycle k+1/2 to k+3/2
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
  assign soft_edge = waking && (cnt_q == CW'(SOFT - 1));
  assign wake_edge = waking && (cnt_q == CW'(WAKE - 1));

  // ---- power state, clocked every edge (PD must be seen at any edge) ----
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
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
  logic clk_cnt;
  jerit_seq_icg u_icg_cnt (.CLK(CLK), .GATE(waking), .GCLK(clk_cnt));

  always_ff @(posedge clk_cnt or negedge RST_N) begin
    if (!RST_N)                    cnt_q <= '0;
    else if (pd_take || wake_edge) cnt_q <= '0;
    else                           cnt_q <= cnt_q + 1'b1;
  end

  // ---- request registers ----
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      s1_q   <= 1'b0;
      sae_q  <= 1'b0;
      wren_q <= 1'b0;
      err_q  <= 1'b0;
    end else begin
      s1_q   <= acc_s;
      sae_q  <= s1_q | (sae_q & ~acc & ~pd_take);
      wren_q <= acc_w;
      err_q  <= (WE | SEARCH) & ~acc;
    end
  end

  // MLPRE rises at the falling edge of cycle k+1: a negative-edge flop extends s1 by half a period.
  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N) s2n_q <= 1'b0;
    else        s2n_q <= s1_q;
  end

  // ---- gated clocks of the input registers: one high phase of CLK at the accepting edge ----
  jerit_seq_icg u_icg_w (.CLK(CLK), .GATE(acc_w), .GCLK(CKW));
  jerit_seq_icg u_icg_k (.CLK(CLK), .GATE(acc_s), .GCLK(CKK));

  // ---- delays from kit delay cells ----
  // SAE to the MLEN cut: four short cells and the a21oi, 0.36 ns at tt (latch decision time).
  logic sae_d1, sae_d2, sae_d3, sae_d4, sae_d5, sae_d6;
  jerit_seq_dly_s u_dk1 (.A(sae_q),  .X(sae_d1));
  jerit_seq_dly_s u_dk2 (.A(sae_d1), .X(sae_d2));
  jerit_seq_dly_s u_dk3 (.A(sae_d2), .X(sae_d3));
  jerit_seq_dly_s u_dk4 (.A(sae_d3), .X(sae_d4));
  // one more short cell, one long cell and the and2 to VALID: about 1.0 ns after SAE at tt, so VALID rises after
  // the latches have decided and their flags have reached the outputs (the latch takes 0.45 ns from SAE at tt,
  // with the control-line driver and the output stages about 0.7 ns; bench/macro_post.py fails any flag that
  // moves after VALID).
  jerit_seq_dly_s u_dv1 (.A(sae_d4), .X(sae_d5));
  jerit_seq_dly_l u_dv2 (.A(sae_d5), .X(sae_d6));
  // headers off to DIS: one long cell and the two gates, 0.62 ns at tt.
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
  assign MLPRE    = ~(s1_q | s2n_q);
  assign MLEN     = ~(MLPRE | (sae_q & sae_d4)); // SAE falling releases MLEN at once (back-to-back)
  assign SAE      = sae_q;
  assign VALID    = sae_q & sae_d6;             // rises delayed, falls with SAE
  assign ERR      = err_q;

endmodule
