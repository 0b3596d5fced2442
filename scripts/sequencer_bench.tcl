# Sequencer benches in Icarus

set root [file normalize [file join [file dirname [info script]] ..]]
set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set cell_dir [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
set cells [list [file join $cell_dir sg13g2_stdcell.v] [file join $cell_dir sg13g2_udp.v]]
set rtl [file join $root rtl sequencer.sv]
set netlist [file join $root build rtl sequencer.v]
if {[info exists ::env(SIGNOFF_DIR)]} {
  set work [file normalize $::env(SIGNOFF_DIR)]
} else {
  set work [file join $root build sequencer]
}

proc stop {message} {
  puts stderr "sequencer_bench: $message"
  exit 1
}

# Compile one bench, run it, and pass on what it prints
# The kit's cell models draw a "sorry: ifnone" warning for each specify block, so
# the compile log is shown only when the compile fails.
proc simulate {name figure sources {plusargs {}}} {
  global work
  set image [file join $work $name.vvp]
  set log [file join $work $name.log]
  puts "sequencer_bench: compiling $name"
  if {[catch {exec iverilog -g2012 -o $image {*}$sources >& [file join $work $name.compile.log]}]} {
    puts stderr [exec cat [file join $work $name.compile.log]]
    stop "$name failed to compile"
  }
  puts "sequencer_bench: running $name"
  if {[catch {exec vvp -n $image {*}$plusargs > $log 2>@ stderr} result]} {
    puts [exec cat $log]
    stop "$name failed to run ($result)"
  }
  set handle [open $log]
  set text [read $handle]
  close $handle
  puts -nonewline $text
  if {![regexp -line "^$figure = \\d+\$" $text]} {
    stop "$name printed no $figure"
  }
}

foreach file [list {*}$cells $rtl $netlist] {
  if {![file readable $file]} {
    stop "missing $file"
  }
}
file mkdir $work

# Self-checking bench around the stage model
simulate stage failures \
  [list [file join $root benches sequencer_tb.sv] [file join $root model mdac_stage.sv] $rtl {*}$cells]

# Reset test on the synthesised netlist, then on the RTL
set reset_bench [file join $root benches sequencer_reset_tb.sv]
simulate reset_netlist unknown_outputs [list $reset_bench $netlist {*}$cells]
simulate reset_rtl rtl_unknown_outputs [list $reset_bench $rtl {*}$cells] +figure=rtl_unknown_outputs
