# Sign-off timing of the routed sequencer at one Liberty corner (openroad -exit flow/sta.tcl), run by
# flow/run.sh once for each corner so that only one corner is loaded in a session. Parasitics are
# extracted afresh from the routed database with the kit's rule file for the corner (max RC at the
# slow corner, min RC at the fast one), the SDC is read after the tree with the derate it sets, and
# clocks are propagated.
#   env: JERIT_CORNER (name), JERIT_LIB (Liberty), JERIT_RULES (OpenRCX rules), JERIT_ODB (routed
#        database), JERIT_SDC, JERIT_OUT (folder for the SPEF, the reports and the figures file).
# Writes $JERIT_OUT/$JERIT_CORNER.figures, "name = value" lines: setup_slack_ns, hold_slack_ns,
# derate_late_pct, derate_early_pct, period_ns; and, from the database, drc-free facts:
# unrouted_nets, signal_nets. Any missing input or unmeasurable figure is an error (non-zero exit).

foreach var {JERIT_CORNER JERIT_LIB JERIT_RULES JERIT_ODB JERIT_SDC JERIT_OUT} {
  if { ![info exists ::env($var)] || $::env($var) eq "" } { error "sta.tcl: $var is not set" }
}
foreach var {JERIT_LIB JERIT_RULES JERIT_ODB JERIT_SDC} {
  if { ![file readable $::env($var)] } { error "sta.tcl: $var $::env($var) is not readable" }
}
set corner $::env(JERIT_CORNER)
set out $::env(JERIT_OUT)
file mkdir $out

read_liberty $::env(JERIT_LIB)
read_db $::env(JERIT_ODB)

# ---- routing completeness: a signal net with two or more pins and no wire is unrouted ----
set unrouted 0
set signal_nets 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] ne "SIGNAL" } { continue }
  set terms [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $terms < 2 } { continue }
  incr signal_nets
  if { [$net getWire] eq "NULL" } {
    incr unrouted
    puts stderr "sta.tcl: unrouted net [$net getName]"
  }
}
if { $signal_nets == 0 } { error "sta.tcl: no signal net with two pins in $::env(JERIT_ODB)" }

# ---- parasitics of this corner ----
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(JERIT_RULES)
write_spef $out/$corner.spef
read_spef $out/$corner.spef

# ---- constraints, after the tree ----
set ::clock_tree_built 1
read_sdc $::env(JERIT_SDC)
set_propagated_clock [all_clocks]

set clocks [all_clocks]
if { [llength $clocks] != 1 } { error "sta.tcl: expected one clock, found [llength $clocks]" }
set period [get_property [lindex $clocks 0] period]

# ---- reports for the designer ----
sta::redirect_file_begin $out/$corner.rpt
puts "corner $corner: [file tail $::env(JERIT_LIB)], [file tail $::env(JERIT_RULES)]"
report_clock_latency -digits 3
report_checks -path_delay max -group_path_count 50 -format end
report_checks -path_delay min -group_path_count 50 -format end
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose
sta::redirect_file_end

# ---- worst slack in ns (the session's unit): setup and hold, recovery, removal and gating included ----
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach {name value} [list setup $setup hold $hold] {
  if { ![string is double -strict $value] || abs($value) > 1e3 } {
    error "sta.tcl: worst $name slack '$value' is not a finite time: is anything constrained?"
  }
}

# ---- the derate as timed: the worst register-to-register path's arrival with the SDC's derates
# against the same path with none (every cell and net delay on it, clock and data, is scaled) ----
proc reg_path {side} {
  set pe [lindex [find_timing_paths -from [all_registers -clock_pins] -to [all_registers -data_pins] \
                    -path_delay $side] 0]
  if { $pe eq "" } { error "sta.tcl: no register-to-register $side path" }
  set path [$pe path]
  return [list [[$path start_path] pin] [$path pin]]
}
proc arrival {side from to} {
  set pe [lindex [find_timing_paths -from $from -to $to -path_delay $side] 0]
  if { $pe eq "" } { error "sta.tcl: path lost between [get_full_name $from] and [get_full_name $to]" }
  return [$pe data_arrival_time]
}
set ends(max) [reg_path max]
set ends(min) [reg_path min]
foreach side {max min} { set derated($side) [arrival $side {*}$ends($side)] }
set_timing_derate -early 1.0
set_timing_derate -late 1.0
foreach side {max min} { set plain($side) [arrival $side {*}$ends($side)] }
set late_pct [expr { 100.0 * ($derated(max) / $plain(max) - 1.0) }]
set early_pct [expr { 100.0 * (1.0 - $derated(min) / $plain(min)) }]

set f [open $out/$corner.figures w]
puts $f [format "setup_slack_ns = %.4f" $setup]
puts $f [format "hold_slack_ns = %.4f" $hold]
puts $f [format "derate_late_pct = %.3f" $late_pct]
puts $f [format "derate_early_pct = %.3f" $early_pct]
puts $f [format "period_ns = %.4f" $period]
puts $f "unrouted_nets = $unrouted"
puts $f "signal_nets = $signal_nets"
close $f
puts "sta.tcl: $corner done"
