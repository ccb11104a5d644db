# Timing constraints of the Jerit sequencer (rtl/jerit_seq.sv) for the OpenROAD flow and for flow/sta.tcl.
# CLK is 500 MHz. The host launches PD, WE and SEARCH from the same clock and changes them about 0.2 ns
# after the rising edge (tests/seq/tb_seq.sv); the outputs drive the macro's periphery inside the same
# hard macro and must settle within the cycle that launched them. RST_N and DONE are asynchronous.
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
set inputs [get_ports {PD WE SEARCH}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {RST_N PD WE SEARCH}]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports CLK]
# DONE comes from the last gate of ctl_drv's DONE tree, about a drive-2 inverter, over a short wire
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports DONE]
# each output drives the periphery's input gates and a few tens of micrometres of wire, about 10 fF
set_load 0.010 $outputs
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# inputs: launched by the host's register, 0.1 ns at the earliest and 0.4 ns at the latest after the
# edge (tests/seq/tb_seq.sv changes them at 0.2 ns)
set_input_delay {*}$outside -max 0.4 $inputs
set_input_delay {*}$outside -min 0.1 $inputs

# RST_N is asynchronous (the host may assert and release it at any time, with CLK stopped or running). It
# reaches only the reset synchroniser's two flip-flops (rst_m_q, rst_n_q), whose release may meet an edge:
# the first stage may then go metastable and has a cycle to settle, and the second samples the first's 0
# at that edge, so its own release is clean. Every other flip-flop leaves reset through rst_n_q, timed
# against the clock above (recovery and removal). The port's one bound: the assertion reaches both stages
# within 1 ns (wire and buffers; no clock latency counts), and it has no hold (removal) check.
set rst_sync [get_pins {rst_m_q*/RESET_B rst_n_q*/RESET_B}]
set_max_delay 1.0 -ignore_clock_latency -from [get_ports RST_N] -to $rst_sync
set_false_path -hold -from [get_ports RST_N]

# DONE is asynchronous too: ctl_drv's tree (the AND of the 17 completions and SAE) raises it once every latch has
# decided after SAE rose, and drops it as soon as SAE falls; it is also the macro's VALID, which leaves the
# sequencer out. It reaches no register, only the two-stage gates of u_done that end the race (MLPRE). Its bound
# runs from the port to the output gate's pin (the gate carries the port's load; the clock, its uncertainty and
# the outputs' external delay have no part in it):
#  - to MLPRE: the clamp must pull each match line back near ground before the next race starts at edge k+2.
#    At ss_cold in ngspice DONE comes about 1.8 ns after edge k+1 (SAE_I 0.98 ns, ctl_drv 0.1 ns, the latch
#    0.5 ns, the tree about 0.2 ns) and MLPRE_I falls 0.82 ns after edge k+2: about 1.0 ns for this path (0.34 ns
#    there, bench/blocks/seq_tb.sp), ctl_drv and the clamp. 0.6 ns at the slow Liberty corner (about 0.4 ns at
#    ss_cold) leaves the clamp about 0.5 ns.
# No hold check: DONE changes only well away from the edges that move SAE and the race (it follows SAE's
# own edges by the latches' decision and the tree, or by the tree's last gate).
set_max_delay 0.6 -from [get_ports DONE] -to [get_pins u_done.u_mlpre/Y]
set_false_path -hold -from [get_ports DONE]

# outputs: settled 0.1 ns before the next rising edge, held past the edge. CKW and CKK are left out:
# they are gated copies of CLK that clock the macro's ADDR/DIN/MASK and KEY registers, so they are
# clocks there, not data; their timing against the host's data belongs to those registers.
set data_outputs [get_ports {HDR_WK_N HDR_N DIS ISO WLEN WREN MLPRE SAE READY ERR}]
set_output_delay {*}$outside -max 0.1 $data_outputs
set_output_delay {*}$outside -min 0.0 $data_outputs
# WLEN is the write strobe WREN and not CLK: it opens the word line at CLK's falling edge and closes it at the
# rising edge. Its bound is the maximum above (open by 0.1 ns before the edge: the word line's pulse, and closed
# at the edge before the next write's bit lines move). Closing early is safe, so its fall has no hold bound.
set_false_path -hold -to [get_ports WLEN]

# DIS has no capturing register. It clamps VDDP a fixed delay (u_dd1) after the headers open at the PD
# edge, and the host stops CLK after that edge; the next edge that can end it (the wake, w0) masks it at
# DIS's AND gate through on_q. Its one bound: settled within two cycles of the PD edge.
set_multicycle_path -setup 2 -through [get_pins u_dd1.u_dly/X]
set_multicycle_path -hold 1 -through [get_pins u_dd1.u_dly/X]

# the kit cells' largest transition at the slow corner; the same for every net here
set_max_transition 1.0 [current_design]
