# Run by the flow before the floorplan (PRE_FLOORPLAN_TCL): the cells that rtl/jerit_seq_cells.sv instantiates
# for their delay or their stage count keep their master. Buffer removal would take the delay cells out (they
# are buffers by function) and sizing would shorten them; the DONE gates are the two stages from DONE to MLPRE,
# sized for its load in the macro, and their nets to the ports get no port buffer (a third stage). WLEN's
# drive-4 NOR drives its port directly too: it is a half-period path from CLK's falling edge.
# The clock gates and flip-flops are left free: the tree builder reconnects their clock pins (ODB-0370 on a
# dont_touch cell), and a cell of another drive does the same job. So are the next-state gates (repair may
# buffer their input nets, which a dont_touch load pin forbids) and the word-line enable's NOR, whose A
# pin is on the clock net.
set kept [get_cells -quiet {u_dd1.u_dly u_drst.u_dly u_done.u_dinv u_done.u_mlpre}]
if { [llength $kept] != 4 } {
  error "dont_touch.tcl: found [llength $kept] of the 4 kept cells of rtl/jerit_seq_cells.sv"
}
foreach c $kept {
  puts "dont_touch: [get_full_name $c] ([get_property $c ref_name])"
}
set_dont_touch $kept
set nets [get_nets -quiet {DONE MLPRE WLEN}]
if { [llength $nets] != 3 } {
  error "dont_touch.tcl: found [llength $nets] of the nets DONE, MLPRE and WLEN"
}
set_dont_touch $nets
