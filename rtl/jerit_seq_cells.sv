// Kit-cell wrappers of the Jerit sequencer: the integrated clock gate, the delay elements and the word-line
// enable's driver.
// With JERIT_SKY130 defined (synthesis) each wrapper is one sky130_fd_sc_hd cell, instantiated so that
// synthesis keeps it; without it (RTL simulation) each is a behavioural model of that cell, with the
// cell's delay in this netlist at tt, 1.8 V, 27 C, simulated with the kit's cell SPICE.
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

// Short delay element: sky130_fd_sc_hd__dlymetal6s2s_1, about 0.1 ns per cell at tt.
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
