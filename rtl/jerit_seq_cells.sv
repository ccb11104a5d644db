// Kit-cell wrappers of the Jerit sequencer: the integrated clock gate, the delay element, the word-line enable's
// driver, the search's output flip-flops, MLPRE's DONE gates and the next-state logic.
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

// MLPRE's DONE gates, two stages from DONE (the fewest for a non-inverting path):
//   MLPRE = not (PRE_Q or (RACE_Q and not DONE)): an inverter and an AND-OR-invert, whose B1 input (PRE_Q) pulls
//   MLPRE down through one nfet at the accepting edge.
// DONE reaches nothing else here: the macro's VALID is DONE itself (ctl_drv's tree takes SAE as an input).
module jerit_seq_done (
  input  logic DONE,
  input  logic PRE_Q,
  input  logic RACE_Q,
  output logic MLPRE
);
`ifdef JERIT_SKY130
  logic done_n;
  sky130_fd_sc_hd__inv_2    u_dinv (.A(DONE), .Y(done_n));
  sky130_fd_sc_hd__a21oi_4  u_mlpre (.A1(RACE_Q), .A2(done_n), .B1(PRE_Q), .Y(MLPRE));
`else
  assign MLPRE = ~(PRE_Q | (RACE_Q & ~DONE));
`endif
endmodule

// Next-state logic of the request and power flip-flops, hand-mapped as NAND-NAND sums of products: at most
// three inverting stages from an input or a flip-flop to a D pin (the inputs arrive 0.4 ns after the edge at the
// latest; at the slow corner a flip-flop's clock-to-output and setup leave about 0.6 ns of logic in a 2 ns period).
// The functions use the sequencer's invariants: SAE high means READY, and then ok_q = not pd_pend_q unless a search
// is in its first cycle; wake_q is high only while not READY (so ok_q is low); s1_q and pd_pend_q are never both
// high. With pdn = not (PD or pd_pend_q), "a power-down is taken" is (not pdn) and not s1_q.
module jerit_seq_next (
  input  logic PD, WE, SEARCH,
  input  logic OK, SRCH1, PDP, READY, SAE, HDR_ON, SOFT, WAKE,   // registers: ok_q, s1_q (a search in its first
                                                                 // cycle), pd_pend_q, ready_q, sae_q, hdr_on_q, soft_q, wake_q
  output logic ACC_S,     // a search accepted at this edge (s1_q's and pre_q's D, CKK's gate)
  output logic ACC_W,     // a write accepted (WREN's D, CKW's gate)
  output logic RACE_D,    // acc_s or s1_q
  output logic OK_D,      // ready next, not busy next, no PD pending next
  output logic SAE_D,     // s1_q, or SAE held: no request accepted and no power-down
  output logic READY_D,
  output logic ON_D,      // no power-down taken
  output logic HDR_ON_D,
  output logic PDP_D      // PD in a search's second cycle
);
`ifdef JERIT_SKY130
  logic pdn, pdn_o, pdn_s, pdx, pd_n, we_n, se_n, s1_n, ok_n, ns_we, nw_se, nacc_s, nacc_w;
  logic o1, o2, o3, o4, h1, h2, r1, r2, r3, e1, e2, e3;
  // inputs and flip-flops inverted, and pdn
  // pdn in three copies of three or four loads each (one NOR2 with all eleven rose in 0.48 ns at the slow corner)
  sky130_fd_sc_hd__nor2_2  u_pdn (.A(PD), .B(PDP), .Y(pdn));            // READY_D, HDR_ON_D, pdx
  sky130_fd_sc_hd__nor2_4  u_pdo (.A(PD), .B(PDP), .Y(pdn_o));          // OK_D (four loads)
  sky130_fd_sc_hd__nor2_2  u_pds (.A(PD), .B(PDP), .Y(pdn_s));          // SAE_D
  sky130_fd_sc_hd__inv_1   u_pdx (.A(pdn), .Y(pdx));
  sky130_fd_sc_hd__inv_1   u_pdi (.A(PD), .Y(pd_n));
  sky130_fd_sc_hd__inv_1   u_wei (.A(WE), .Y(we_n));
  sky130_fd_sc_hd__inv_1   u_sei (.A(SEARCH), .Y(se_n));
  sky130_fd_sc_hd__inv_2   u_s1i (.A(SRCH1), .Y(s1_n));
  sky130_fd_sc_hd__inv_1   u_oki (.A(OK), .Y(ok_n));
  // acceptance: ok, the one request, no PD
  sky130_fd_sc_hd__nor2_2  u_ns  (.A(WE), .B(PD), .Y(ns_we));
  sky130_fd_sc_hd__nor2_2  u_nw  (.A(SEARCH), .B(PD), .Y(nw_se));
  sky130_fd_sc_hd__nand3_2 u_as  (.A(OK), .B(SEARCH), .C(ns_we), .Y(nacc_s));
  sky130_fd_sc_hd__nand3_2 u_aw  (.A(OK), .B(WE), .C(nw_se), .Y(nacc_w));
  sky130_fd_sc_hd__inv_2   u_is  (.A(nacc_s), .Y(ACC_S));
  sky130_fd_sc_hd__inv_2   u_iw  (.A(nacc_w), .Y(ACC_W));
  sky130_fd_sc_hd__nand2_1 u_rc  (.A(nacc_s), .B(s1_n), .Y(RACE_D));
  // OK_D = pdn and (WAKE or (READY and (not OK or not SEARCH or WE)))
  sky130_fd_sc_hd__nand2_1 u_o1  (.A(pdn_o), .B(WAKE), .Y(o1));
  sky130_fd_sc_hd__nand3_1 u_o2  (.A(pdn_o), .B(READY), .C(ok_n), .Y(o2));
  sky130_fd_sc_hd__nand3_1 u_o3  (.A(pdn_o), .B(READY), .C(se_n), .Y(o3));
  sky130_fd_sc_hd__nand3_1 u_o4  (.A(pdn_o), .B(READY), .C(WE), .Y(o4));
  sky130_fd_sc_hd__nand4_1 u_ok  (.A(o1), .B(o2), .C(o3), .D(o4), .Y(OK_D));
  // SAE_D = SRCH1 or (SAE and pdn and (WE xnor SEARCH))
  sky130_fd_sc_hd__nand4_1 u_h1  (.A(SAE), .B(pdn_s), .C(we_n), .D(se_n), .Y(h1));
  sky130_fd_sc_hd__nand4_1 u_h2  (.A(SAE), .B(pdn_s), .C(WE), .D(SEARCH), .Y(h2));
  sky130_fd_sc_hd__nand3_2 u_sae (.A(s1_n), .B(h1), .C(h2), .Y(SAE_D));
  // READY_D = (pdn or SRCH1) and (READY or WAKE); SRCH1 and WAKE are never both high
  sky130_fd_sc_hd__nand2_1 u_r1  (.A(pdn), .B(READY), .Y(r1));
  sky130_fd_sc_hd__nand2_1 u_r2  (.A(pdn), .B(WAKE), .Y(r2));
  sky130_fd_sc_hd__nand2_1 u_r3  (.A(SRCH1), .B(READY), .Y(r3));
  sky130_fd_sc_hd__nand3_1 u_rd  (.A(r1), .B(r2), .C(r3), .Y(READY_D));
  // ON_D = pdn or SRCH1
  sky130_fd_sc_hd__nand2_1 u_on  (.A(pdx), .B(s1_n), .Y(ON_D));
  // HDR_ON_D = (pdn or SRCH1) and (HDR_ON or SOFT); SRCH1 and SOFT are never both high
  sky130_fd_sc_hd__nand2_1 u_e1  (.A(pdn), .B(HDR_ON), .Y(e1));
  sky130_fd_sc_hd__nand2_1 u_e2  (.A(pdn), .B(SOFT), .Y(e2));
  sky130_fd_sc_hd__nand2_1 u_e3  (.A(SRCH1), .B(HDR_ON), .Y(e3));
  sky130_fd_sc_hd__nand3_1 u_hd  (.A(e1), .B(e2), .C(e3), .Y(HDR_ON_D));
  // PDP_D = PD and SRCH1
  sky130_fd_sc_hd__nor2_1  u_pp  (.A(pd_n), .B(s1_n), .Y(PDP_D));
`else
  logic pdn;
  assign pdn      = ~(PD | PDP);
  assign ACC_S    = OK & SEARCH & ~WE & ~PD;
  assign ACC_W    = OK & WE & ~SEARCH & ~PD;
  assign RACE_D   = ACC_S | SRCH1;
  assign OK_D     = pdn & (WAKE | (READY & (~OK | ~SEARCH | WE)));
  assign SAE_D    = SRCH1 | (SAE & pdn & ~(WE ^ SEARCH));
  assign READY_D  = (pdn | SRCH1) & (READY | WAKE);
  assign ON_D     = pdn | SRCH1;
  assign HDR_ON_D = (pdn | SRCH1) & (HDR_ON | SOFT);
  assign PDP_D    = PD & SRCH1;
`endif
endmodule
