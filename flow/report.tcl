# Figures of one corner from the final layout, in a session of its own

proc fail {message} {
  puts stderr "report: $message"
  exit 1
}

foreach name {FLOW_CORNER FLOW_RESULTS FLOW_OUT SEQUENCER_SDC PDK_ROOT FLOW_HOME} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
}
set corner $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)
set out $::env(FLOW_OUT)
file mkdir $out

# corners
# The IHP extraction rules are nominal. Capacitance is spread by 12% at the
# slow and fast corners, as for the kit's max and min rule sets.
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set corners {
  slow    {lib sg13g2_stdcell_slow_1p08V_125C.lib scale 1.12}
  fast    {lib sg13g2_stdcell_fast_1p32V_m40C.lib scale 0.88}
  typical {lib sg13g2_stdcell_typ_1p20V_25C.lib   scale 1.0}
}
if {![dict exists $corners $corner]} { fail "unknown corner $corner" }
set lib $platform/lib/[dict get $corners $corner lib]
set scale [dict get $corners $corner scale]
set rules $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/librelane/openrcx/IHP_rcx_patterns.rules
foreach file [list $lib $rules $results/6_final.odb $::env(SEQUENCER_SDC)] {
  if {![file readable $file]} { fail "cannot read $file" }
}

# design
read_liberty $lib
read_db $results/6_final.odb

# cut resistances
# The flow's setRC.tcl leaves its own via values in the database. We take
# the ohms a cut from the technology LEF, where the kit states them.
set lef [open $platform/lef/sg13g2_tech.lef]
set layer ""
set cuts 0
foreach line [split [read $lef] "\n"] {
  set line [regsub {#.*$} $line ""]
  if {[regexp {^\s*LAYER\s+(\w+)\s*$} $line -> name]} {
    set layer $name
    set type ""
    set ohms ""
  } elseif {$layer eq ""} {
    continue
  } elseif {[regexp {^\s*TYPE\s+(\w+)} $line -> word]} {
    set type $word
  } elseif {[regexp {^\s*RESISTANCE\s+([0-9.eE+-]+)\s*;} $line -> value]} {
    set ohms $value
  } elseif {[regexp {^\s*END\s+(\w+)} $line -> ended] && $ended eq $layer} {
    set found [[ord::get_db_tech] findLayer $layer]
    if {$type eq "CUT" && $ohms ne "" && $found ne "NULL"} {
      $found setResistance $ohms
      puts "cut $layer $ohms ohm"
      incr cuts
    }
    set layer ""
  }
}
close $lef
if {$cuts < 4} { fail "found only $cuts cut resistances in the technology LEF" }

# parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules
write_spef $out/nominal.spef
set spef [open $out/nominal.spef]
set text [read $spef]
close $spef
if {[string first "*D_NET" $text] < 0} { fail "extraction found no routed net" }
if {[regsub {\*C_UNIT 1 PF} $text "*C_UNIT $scale PF" text] != 1} { fail "no *C_UNIT 1 PF in the SPEF" }
set spef [open $out/$corner.spef w]
puts -nonewline $spef $text
close $spef
read_spef $out/$corner.spef

# constraints
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]
sta::set_recovery_removal_checks_enabled 1

check_setup -verbose
report_parasitic_annotation
report_check_types -max_slew -max_capacitance -max_fanout -violators

# timing
if {$corner in {slow fast}} {
  report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
  report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
  report_worst_slack -max -digits 3
  report_worst_slack -min -digits 3

  set setup [sta::worst_slack -max]
  set hold [sta::worst_slack -min]
  foreach {name value} [list setup_slack_ns $setup hold_slack_ns $hold] {
    if {![string is double -strict $value] || abs($value) > 1e6} { fail "$name is $value, so no path was timed" }
    puts [format "figure %s = %.4f" $name $value]
  }
}

# power and area
# Activity comes from the RTL testbench's VCD of seven conversions at 25 MHz.
# Nets it does not name get theirs by propagation.
if {$corner eq "typical"} {
  if {![info exists ::env(FLOW_VCD)] || ![file readable $::env(FLOW_VCD)]} { fail "no VCD for the power" }
  read_vcd -scope sequencer_tb/dut $::env(FLOW_VCD)
  report_activity_annotation
  report_power -digits 6

  set power [sta::design_power [sta::cmd_scene]]
  set total [lindex $power 3]
  if {![string is double -strict $total] || $total <= 0} { fail "power is $total" }
  puts [format "figure power_uw = %.3f" [expr {$total * 1e6}]]

  set block [ord::get_db_block]
  set units [[ord::get_db_tech] getDbUnitsPerMicron]
  set area 0.0
  set cells 0
  foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {![string match CORE* [$master getType]] || [$master getType] eq "CORE_SPACER"} continue
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($units * $units)}]
    incr cells
  }
  set core [[$block getCoreArea] area]
  puts [format "cells %d, core area %.1f um2" $cells [expr {double($core) / ($units * $units)}]]
  if {$cells == 0} { fail "no placed standard cell" }
  puts [format "figure area_um2 = %.1f" $area]
}
