// Kit-cell wrappers of the Jerit sequencer: the integrated clock gate, the delay element, the word-line enable's
// driver, the search's output flip-flops, the DONE gates and the request decode.
// With JERIT_SKY130 defined (synthesis) each wrapper is sky130_fd_sc_hd cells (one, or a few gates),
// instantiated so that synthesis keeps them; without it (RTL simulation) each is a behavioural model, with the
// delay element's delay in this netlist at tt, 1.8 V, 27 C, simulated with the kit's cell SPICE (the other
// wrappers' delays are left out: the bench checks their order, not their time).
`timescale 1ns / 1ps

// Word-line enable: WLEN = WREN and not CLK, as one NOR with an inverted input of drive 4. A drive-1 cell
// (two series 1 um high-threshold pfets) takes 0.44 ns at tt to raise 25 fF to half the supply, a large part
// of the half period that the word line is open; drive 4 takes 0.12 ns.
module jerit_seq_wlen (
  input  logic CLK,
  input  logic WREN,
  output logic WLEN
);
`ifdef JERIT_SKY130
  sky130_fd_sc_hd__nor2b_4 u_nor (.A(CLK), .B_N(WREN), .Y(WLEN));
`else
  assign WLEN = WREN & ~CLK;
`endif
endmodule

// Integrated clock gate: GATE latched while CLK is low, GCLK = CLK and the latched GATE, so GCLK is
// either a whole high phase of CLK or nothing. Drive 4: CKW and CKK cross 20 fF of wire to the register banks'
// clock buffers, and a drive-1 gate's 0.4 ns edge there put the banks' closing edge 0.5 ns after CLK, later
// than the host's next data (0.2 ns after the edge); drive 4 gives a 0.1 ns edge.
module jerit_seq_icg (
  input  logic CLK,
  input  logic GATE,
  output logic GCLK
);
`ifdef JERIT_SKY130
  sky130_fd_sc_hd__dlclkp_4 u_icg (.CLK(CLK), .GATE(GATE), .GCLK(GCLK));
`else
  logic en;
  always_latch if (!CLK) en = GATE;
  assign GCLK = CLK & en;
`endif
endmodule

// Short delay element: sky130_fd_sc_hd__dlymetal6s2s_1, about 0.1 ns at tt.
module jerit_seq_dly_s (
  input  logic A,
  output logic X
);
`ifdef JERIT_SKY130
  sky130_fd_sc_hd__dlymetal6s2s_1 u_dly (.A(A), .X(X));
`else
  assign #(0.1) X = A;
`endif
endmodule

// Long delay element: sky130_fd_sc_hd__dlygate4sd3_1, about 0.55 ns at tt.
module jerit_seq_dly_l (
  input  logic A,
  output logic X
);
`ifdef JERIT_SKY130
  sky130_fd_sc_hd__dlygate4sd3_1 u_dly (.A(A), .X(X));
`else
  assign #(0.55) X = A;
`endif
endmodule

// Flip-flop with asynchronous reset, sky130_fd_sc_hd__dfrtp_1: the search's output flops (MLPRE's and SAE's), kept
// apart from the logic's copies so that each carries its output's load alone.
module jerit_seq_dffr (
  input  logic CLK,
  input  logic RESET_B,
  input  logic D,
  output logic Q
);
`ifdef JERIT_SKY130
  sky130_fd_sc_hd__dfrtp_1 u_ff (.CLK(CLK), .D(D), .RESET_B(RESET_B), .Q(Q));
`else
  always_ff @(posedge CLK or negedge RESET_B)
    if (!RESET_B) Q <= 1'b0;
    else          Q <= D;
`endif
endmodule

// The DONE gates, two stages from DONE to each output (the fewest for a non-inverting path):
//   VALID = DONE and SAE_Q: a NAND and an inverter;
//   MLPRE = not (PRE_Q or (RACE_Q and not DONE)): an inverter and an AND-OR-invert, whose B1 input (PRE_Q) pulls
//   MLPRE down through one nfet at the accepting edge.
module jerit_seq_done (
  input  logic DONE,
  input  logic SAE_Q,
  input  logic PRE_Q,
  input  logic RACE_Q,
  output logic VALID,
  output logic MLPRE
);
`ifdef JERIT_SKY130
  logic done_n, valid_n;
  sky130_fd_sc_hd__inv_2    u_dinv (.A(DONE), .Y(done_n));
  sky130_fd_sc_hd__a21oi_2  u_mlpre (.A1(RACE_Q), .A2(done_n), .B1(PRE_Q), .Y(MLPRE));
  sky130_fd_sc_hd__nand2_2  u_vnand (.A(DONE), .B(SAE_Q), .Y(valid_n));
  sky130_fd_sc_hd__inv_4    u_vinv (.A(valid_n), .Y(VALID));
`else
  assign VALID = DONE & SAE_Q;
  assign MLPRE = ~(PRE_Q | (RACE_Q & ~DONE));
`endif
endmodule

// Request decode: a search or a write accepted at this edge, two gate stages from each input (the inputs arrive
// 0.4 ns after the edge at the latest; at the slow corner a flip-flop's setup and clock-to-output leave about
// 0.6 ns of logic in a 2 ns period). OK is the registered "ready, not busy, no PD pending"; PD refuses any request.
//   NACC_S = not (OK and SEARCH and not WE and not PD), ACC_S its inverse; NACC_W, ACC_W likewise for a write.
module jerit_seq_req (
  input  logic OK,
  input  logic WE,
  input  logic SEARCH,
  input  logic PD,
  output logic ACC_S,
  output logic ACC_W,
  output logic NACC_S,
  output logic NACC_W
);
`ifdef JERIT_SKY130
  logic ns_we, nw_se;
  sky130_fd_sc_hd__nor2_2  u_ns (.A(WE), .B(PD), .Y(ns_we));          // neither WE nor PD
  sky130_fd_sc_hd__nor2_2  u_nw (.A(SEARCH), .B(PD), .Y(nw_se));      // neither SEARCH nor PD
  sky130_fd_sc_hd__nand3_2 u_as (.A(OK), .B(SEARCH), .C(ns_we), .Y(NACC_S));
  sky130_fd_sc_hd__nand3_2 u_aw (.A(OK), .B(WE), .C(nw_se), .Y(NACC_W));
  sky130_fd_sc_hd__inv_2   u_is (.A(NACC_S), .Y(ACC_S));
  sky130_fd_sc_hd__inv_2   u_iw (.A(NACC_W), .Y(ACC_W));
`else
  assign ACC_S  = OK & SEARCH & ~WE & ~PD;
  assign ACC_W  = OK & WE & ~SEARCH & ~PD;
  assign NACC_S = ~ACC_S;
  assign NACC_W = ~ACC_W;
`endif
endmodule
