# Run by the flow before the floorplan (PRE_FLOORPLAN_TCL): the delay cells that rtl/jerit_seq_cells.sv
# instantiates keep their master. Buffer removal would take them out (they are buffers by function) and
# sizing would shorten them. The clock gates are left free: the tree builder reconnects their clock pins
# (ODB-0370 on a dont_touch gate), and a gate of another drive does the same job. So is the word-line enable's
# NOR, whose A pin is on the clock net.
set kept [get_cells -quiet {u_dk1.u_dly u_dk2.u_dly u_dk3.u_dly u_dk4.u_dly u_dv1.u_dly u_dd1.u_dly}]
if { [llength $kept] != 6 } {
  error "dont_touch.tcl: found [llength $kept] of the 6 delay cells of rtl/jerit_seq_cells.sv"
}
foreach c $kept {
  puts "dont_touch: [get_full_name $c] ([get_property $c ref_name])"
}
set_dont_touch $kept
