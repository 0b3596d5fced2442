# Sequencer through the stock OpenROAD flow

set root [file normalize [file join [file dirname [info script]] ..]]
set flow_home [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
set platform [file join $flow_home platforms ihp-sg13g2]
if {[info exists ::env(SIGNOFF_DIR)]} {
  set work [file normalize [file join $::env(SIGNOFF_DIR) flow]]
} else {
  set work [file join $root build flow]
}
set results [file join $work results ihp-sg13g2 sequencer base]
set reports [file join $work reports ihp-sg13g2 sequencer base]
set logs [file join $work logs ihp-sg13g2 sequencer base]
set libs(slow) [file join $platform lib sg13g2_stdcell_slow_1p08V_125C.lib]
set libs(fast) [file join $platform lib sg13g2_stdcell_fast_1p32V_m40C.lib]

proc stop {message} {
  puts stderr "flow: $message"
  exit 1
}

# Run a tool with its output in a log, and stop with the log's end if it fails
proc run {log args} {
  if {[catch {exec {*}$args >& $log} result]} {
    set handle [open $log]
    set lines [split [read $handle] "\n"]
    close $handle
    puts stderr [join [lrange $lines end-30 end] "\n"]
    stop "[lindex $args 0] failed, see $log"
  }
}

if {![file isdirectory $platform]} {
  stop "no ihp-sg13g2 platform in $platform"
}

# Start from an empty work folder
file delete -force $work
file mkdir $work
set start [clock milliseconds]

# Synthesise, place, build the clock tree, route and extract
puts "flow: running the stock flow in $work"
run [file join $work make.log] make -C $flow_home \
  DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=2
puts "flow: routed in [expr {([clock milliseconds] - $start) / 1000}] s"

# Time the routed design at each corner alone
foreach corner {slow fast} {
  set ::env(TIMING_CORNER) $corner
  set ::env(TIMING_LIBS) $libs($corner)
  set ::env(TIMING_RESULTS) $results
  set ::env(TIMING_REPORTS) $reports
  puts "flow: timing at the $corner corner"
  run [file join $work timing_$corner.log] openroad -exit -no_init -threads 2 \
    [file join $root flow timing.tcl]
}

# Read the slack and the routing violations
cd $root
if {[catch {exec python3 -m extract.flow $reports $logs 2>@ stderr} figures]} {
  stop "reading the reports failed"
}
puts $figures
puts "flow: wall time [expr {([clock milliseconds] - $start) / 1000}] s"
