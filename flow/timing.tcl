# Routed sequencer timing at one corner

set corner  $::env(TIMING_CORNER)
set results $::env(TIMING_RESULTS)
set reports $::env(TIMING_REPORTS)

# Load the routed design with its extracted wiring
define_corners $corner
foreach lib $::env(TIMING_LIBS) {
  read_liberty -corner $corner $lib
}
read_db [file join $results 6_final.odb]
read_sdc [file join [file dirname [info script]] constraint.sdc]
set_propagated_clock [all_clocks]
read_spef [file join $results 6_final.spef]

# Report the worst setup and hold paths
foreach {check type} {setup max hold min} {
  set report [file join $reports timing_${corner}_$check.rpt]
  report_checks -path_delay $type -group_path_count 3 -fields {slew cap fanout} \
    -digits 3 > $report
  puts "timing: $corner $check paths in $report"
}
