# Timing constraints of the Jerit sequencer (rtl/jerit_seq.sv) for the OpenROAD flow and for flow/sta.tcl.
# CLK is 500 MHz. The host launches PD, WE and SEARCH from the same clock and changes them about 0.2 ns
# after the rising edge (tests/seq/tb_seq.sv); the outputs drive the macro's periphery inside the same
# hard macro and must settle within the cycle that launched them.
current_design jerit_seq

set period 2.0
create_clock -name clk -period $period [get_ports CLK]
# host clock jitter and skew between the host's clock and this block's
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation: every cell and net delay, clock and data, 5% early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets count from the mean clock arrival at this block's registers (the macro's clock as its
# periphery sees it): '-clock clk' before the tree is built, and a reference pin at that mean after it
# (signoff's helper; the flow and flow/sta.tcl set ::clock_tree_built once the tree exists). Drivers,
# loads and derates come first, as the helper measures with them.
set inputs [get_ports {RST_N PD WE SEARCH}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports CLK]
# each output drives the periphery's input gates and a few tens of micrometres of wire, about 10 fF
set_load 0.010 $outputs
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# inputs: launched by the host's register, 0.1 ns at the earliest and 0.4 ns at the latest after the
# edge (tests/seq/tb_seq.sv changes them at 0.2 ns); RST_N alike
set_input_delay {*}$outside -max 0.4 $inputs
set_input_delay {*}$outside -min 0.1 $inputs

# outputs: settled 0.1 ns before the next rising edge, held past the edge. CKW and CKK are left out:
# they are gated copies of CLK that clock the macro's ADDR/DIN/MASK and KEY registers, so they are
# clocks there, not data; their timing against the host's data belongs to those registers.
set data_outputs [get_ports {HDR_WK_N HDR_N DIS ISO WLEN WREN MLEN MLPRE SAE VALID READY ERR}]
set_output_delay {*}$outside -max 0.1 $data_outputs
set_output_delay {*}$outside -min 0.0 $data_outputs

# DIS has no capturing register. It clamps VDDP a fixed delay (u_dd1) after the headers open at the PD
# edge, and the host stops CLK after that edge; the next edge that can end it (the wake, w0) masks it at
# DIS's AND gate through off_q. Its one bound: settled within two cycles of the PD edge.
set_multicycle_path -setup 2 -through [get_pins u_dd1.u_dly/X]
set_multicycle_path -hold 1 -through [get_pins u_dd1.u_dly/X]

# the kit cells' largest transition at the slow corner; the same for every net here
set_max_transition 1.0 [current_design]
