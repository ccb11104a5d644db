// Kit-cell wrappers of the Jerit sequencer: the integrated clock gate and the delay elements.
// With JERIT_SKY130 defined (synthesis) each wrapper is one sky130_fd_sc_hd cell, instantiated so that
// synthesis keeps it; without it (RTL simulation) each is a behavioural model of that cell, with the
// cell's delay in this netlist at tt, 1.8 V, 27 C, simulated with the kit's cell SPICE.
`timescale 1ns / 1ps

// Integrated clock gate: GATE latched while CLK is low, GCLK = CLK and the latched GATE, so GCLK is
// either a whole high phase of CLK or nothing.
module jerit_seq_icg (
  input  logic CLK,
  input  logic GATE,
  output logic GCLK
);
`ifdef JERIT_SKY130
  sky130_fd_sc_hd__dlclkp_1 u_icg (.CLK(CLK), .GATE(GATE), .GCLK(GCLK));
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
