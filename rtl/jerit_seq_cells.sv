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
// apart from the logic's copies so that each carries its output's load alone, and the wake counter's copies of
// on_q and ready_q (a copy written as a register is merged with its original by synthesis).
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

// Next-state logic of the request and power flip-flops, hand-mapped: at most three inverting stages from an input or
// a flip-flop to a D pin. At the slow corner the inputs reach this block about 0.85 ns after the clock (0.4 ns at the
// port, its buffer) and a flip-flop's clock-to-output is 0.8 to 1.0 ns, so about 0.5 ns of logic fits a 2 ns period,
// less for a falling D (0.36 to 0.41 ns of setup, against 0.13 to 0.25 ns for a rising one).
// - READY_D, HDR_ON_D and SAE_D end in an AND-OR-invert whose B1 input is PDP (pd_pend_q): one stage from that
//   flip-flop, which through a NOR2 and two NAND levels met READY_D by 0.00 ns. The late inputs sit on each gate's
//   fastest pin (A of a NAND, A1 of an AOI).
// - The clock gates' clock comes 0.3 to 0.4 ns before the flip-flops' (they sit at the tree's root, so that CKW
//   and CKK reach the register banks early): each gate's enable is one NOR3 of its own, the two refusing inputs
//   (PD, and WE or SEARCH) on it directly and the other two through a NAND2, one load a stage. Its rise, three
//   pfets in series, took 0.22 to 0.25 ns in the routed block, less than an inverter, a NAND4 and an inverter (0.37 ns,
//   0.01 ns of slack from PD) or a NOR2, a NAND3 and an inverter (0.56 ns). The flip-flops take the same functions
//   from NAND4s of their own.
// - Flip-flops with many loads elsewhere come as copies (OKK, OKW: ok_q for each NAND2; PDP_O: pd_pend_q for OK_D's
//   NOR2; READY: ready_q's copy), and not PD for the wake count's decodes has an inverter of its own.
// The functions use the sequencer's invariants: SAE high means READY, and then ok_q = not pd_pend_q unless a search
// is in its first cycle; wake_q is high only while not READY (so ok_q is low); s1_q and pd_pend_q are never both
// high, nor s1_q and soft_q or wake_q. "A power-down is taken" is (PD or PDP) and not SRCH1.
module jerit_seq_next (
  input  logic PD, WE, SEARCH,
  input  logic OK, OKK, OKW, SRCH1, PDP, PDP_O, READY, SAE, HDR_ON, SOFT, WAKE,  // registers: ok_q and its copies for
                                                                       // the clock gates, s1_q (a search in its first
                                                                       // cycle), pd_pend_q and its copy for OK_D,
                                                                       // ready_q's copy, sae_q, hdr_on_q, soft_q,
                                                                       // wake_q
  output logic ACC_S,     // a search accepted at this edge (CKK's gate alone)
  output logic ACC_W,     // a write accepted (CKW's gate alone)
  output logic S1_D,      // ACC_S again (s1_q's and pre_q's D)
  output logic WREN_D,    // ACC_W again (WREN's D)
  output logic ACC_D,     // ACC_S or ACC_W (acc_q's D)
  output logic RACE_D,    // ACC_S or SRCH1
  output logic OK_D,      // ready next, not busy next, no PD pending next
  output logic SAE_D,     // SRCH1, or SAE held: no request accepted and no power-down
  output logic READY_D,
  output logic ON_D,      // no power-down taken
  output logic HDR_ON_D,
  output logic PDP_D,     // PD in a search's second cycle
  output logic PD_N       // not PD, for the wake count's decodes
);
`ifdef JERIT_SKY130
  logic pdn_o, pd_a, pd_b, we_n, se_n, s1_n, t, nacc_s, nacc_w, gk, gw;
  logic o1, o5, h1, h2, r1, r2, r3, e1, e2, e3;
  // ---- inputs and flip-flops inverted ----
  sky130_fd_sc_hd__inv_2   u_pda (.A(PD), .Y(pd_a));                   // two NAND4s, PDP_D, SAE_D's two hold terms
  sky130_fd_sc_hd__inv_2   u_pdb (.A(PD), .Y(pd_b));                   // READY_D, HDR_ON_D
  sky130_fd_sc_hd__inv_1   u_pdd (.A(PD), .Y(PD_N));                   // the two decodes
  sky130_fd_sc_hd__nor2_2  u_pdo (.A(PD), .B(PDP_O), .Y(pdn_o));        // OK_D
  sky130_fd_sc_hd__inv_2   u_wei (.A(WE), .Y(we_n));                   // a NAND4, SAE_D, OK_D
  sky130_fd_sc_hd__inv_1   u_sei (.A(SEARCH), .Y(se_n));               // a NAND4, SAE_D
  sky130_fd_sc_hd__inv_2   u_s1i (.A(SRCH1), .Y(s1_n));
  // ---- acceptance: ok, the one request, no PD ----
  // the clock gates' enables: ACC_S = not (PD or WE or not (SEARCH and OKK)); C is the NOR3's fastest input
  sky130_fd_sc_hd__nand2_2 u_gk  (.A(SEARCH), .B(OKK), .Y(gk));         // drive 2: a sharp edge into the NOR3
  sky130_fd_sc_hd__nand2_2 u_gw  (.A(WE), .B(OKW), .Y(gw));
  sky130_fd_sc_hd__nor3_2  u_igk (.A(PD), .B(WE), .C(gk), .Y(ACC_S));
  sky130_fd_sc_hd__nor3_2  u_igw (.A(PD), .B(SEARCH), .C(gw), .Y(ACC_W));
  // the flip-flops' copies
  sky130_fd_sc_hd__nand4_2 u_as  (.A(pd_a), .B(we_n), .C(SEARCH), .D(OK), .Y(nacc_s));   // three loads
  sky130_fd_sc_hd__nand4_1 u_aw  (.A(pd_a), .B(se_n), .C(WE), .D(OK), .Y(nacc_w));
  sky130_fd_sc_hd__inv_2   u_s1d (.A(nacc_s), .Y(S1_D));                // two D pins
  sky130_fd_sc_hd__inv_1   u_wrd (.A(nacc_w), .Y(WREN_D));
  sky130_fd_sc_hd__nand2_2 u_acd (.A(nacc_s), .B(nacc_w), .Y(ACC_D));
  sky130_fd_sc_hd__nand2_1 u_rc  (.A(nacc_s), .B(s1_n), .Y(RACE_D));
  // ---- OK_D = pdn and (WAKE or (READY and t)), pdn = not (PD or PDP), t = not (OK and SEARCH and not WE) ----
  // PD reaches the D pin through a NOR2, a NAND3 and a NAND2 (a NAND4 of four terms was 0.25 ns, a falling D)
  sky130_fd_sc_hd__nand3_1 u_t   (.A(we_n), .B(SEARCH), .C(OK), .Y(t));
  sky130_fd_sc_hd__nand2_1 u_o1  (.A(pdn_o), .B(WAKE), .Y(o1));
  sky130_fd_sc_hd__nand3_1 u_o5  (.A(pdn_o), .B(t), .C(READY), .Y(o5));
  sky130_fd_sc_hd__nand2_2 u_ok  (.A(o5), .B(o1), .Y(OK_D));                 // two D pins
  // ---- SAE_D = not PDP and (SRCH1 or (SAE and not PD and (WE xnor SEARCH))) ----
  sky130_fd_sc_hd__nand4_1 u_h1  (.A(pd_a), .B(we_n), .C(se_n), .D(SAE), .Y(h1));
  sky130_fd_sc_hd__nand4_1 u_h2  (.A(pd_a), .B(WE), .C(SEARCH), .D(SAE), .Y(h2));
  sky130_fd_sc_hd__a31oi_2 u_sae (.A1(h1), .A2(h2), .A3(s1_n), .B1(PDP), .Y(SAE_D));   // two D pins
  // ---- READY_D = not PDP and (not PD or SRCH1) and (READY or WAKE); SRCH1 and WAKE are never both high ----
  sky130_fd_sc_hd__nand2_1 u_r1  (.A(pd_b), .B(READY), .Y(r1));
  sky130_fd_sc_hd__nand2_1 u_r2  (.A(pd_b), .B(WAKE), .Y(r2));
  sky130_fd_sc_hd__nand2_1 u_r3  (.A(SRCH1), .B(READY), .Y(r3));
  sky130_fd_sc_hd__a31oi_2 u_rd  (.A1(r1), .A2(r2), .A3(r3), .B1(PDP), .Y(READY_D));   // two D pins
  // ---- ON_D = not PDP and (not PD or SRCH1) ----
  sky130_fd_sc_hd__a21oi_2 u_on  (.A1(PD), .A2(s1_n), .B1(PDP), .Y(ON_D));            // three D pins
  // ---- HDR_ON_D = not PDP and (not PD or SRCH1) and (HDR_ON or SOFT); SRCH1 and SOFT are never both high ----
  sky130_fd_sc_hd__nand2_1 u_e1  (.A(pd_b), .B(HDR_ON), .Y(e1));
  sky130_fd_sc_hd__nand2_1 u_e2  (.A(pd_b), .B(SOFT), .Y(e2));
  sky130_fd_sc_hd__nand2_1 u_e3  (.A(SRCH1), .B(HDR_ON), .Y(e3));
  sky130_fd_sc_hd__a31oi_2 u_hd  (.A1(e1), .A2(e2), .A3(e3), .B1(PDP), .Y(HDR_ON_D));
  // ---- PDP_D = PD and SRCH1 ----
  sky130_fd_sc_hd__nor2_1  u_pp  (.A(pd_a), .B(s1_n), .Y(PDP_D));
`else
  assign ACC_S    = OKK & SEARCH & ~WE & ~PD;
  assign ACC_W    = OKW & WE & ~SEARCH & ~PD;
  assign S1_D     = OK & SEARCH & ~WE & ~PD;
  assign WREN_D   = OK & WE & ~SEARCH & ~PD;
  assign ACC_D    = S1_D | WREN_D;
  assign RACE_D   = S1_D | SRCH1;
  assign OK_D     = ~PD & ~PDP_O & (WAKE | (READY & (~OK | ~SEARCH | WE)));
  assign SAE_D    = ~PDP & (SRCH1 | (SAE & ~PD & ~(WE ^ SEARCH)));
  assign READY_D  = ~PDP & (~PD | SRCH1) & (READY | WAKE);
  assign ON_D     = ~PDP & (~PD | SRCH1);
  assign HDR_ON_D = ~PDP & (~PD | SRCH1) & (HDR_ON | SOFT);
  assign PDP_D    = PD & SRCH1;
  assign PD_N     = ~PD;
`endif
endmodule
