# Run by the flow before the floorplan (PRE_FLOORPLAN_TCL): the delay cells and the WLEN driver that
# rtl/jerit_seq_cells.sv instantiates keep their master. Buffer removal would take them out (they are buffers by function) and
# sizing would shorten them. The clock gates are left free: the tree builder reconnects their clock pins
# (ODB-0370 on a dont_touch gate), and a gate of another drive does the same job.
# The word-line enable's drive-4 NOR keeps its drive too: it swings the row decoder's input and wire.
set kept [get_cells -quiet {u_dk1.u_dly u_dk2.u_dly u_dk3.u_dly u_dk4.u_dly u_dv1.u_dly u_dd1.u_dly u_wlen.u_nor}]
if { [llength $kept] != 7 } {
  error "dont_touch.tcl: found [llength $kept] of the 6 delay cells and the WLEN driver of rtl/jerit_seq_cells.sv"
}
foreach c $kept {
  puts "dont_touch: [get_full_name $c] ([get_property $c ref_name])"
}
set_dont_touch $kept
