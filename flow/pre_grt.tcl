# Derates for repair after global routing

# write_sdc drops set_timing_derate, so 4_cts.sdc has none. We replay those
# lines of our own SDC rather than read it whole again.
set sdc [open $::env(SEQUENCER_SDC)]
set derates 0
foreach line [split [read $sdc] "\n"] {
  if {[string match "set_timing_derate *" $line]} {
    eval $line
    incr derates
  }
}
close $sdc
if {$derates != 4} {
  error "expected four set_timing_derate lines in $::env(SEQUENCER_SDC), found $derates"
}
