#!/usr/bin/env tclsh
# ==============================================================================
# logic.tcl  cocotb logic bench and Icarus reset test
# ==============================================================================
# usage: tclsh scripts/logic.tcl ?--cases NAME,NAME? ?--jobs N?

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

if {[info exists ::env(SIGNOFF_DIR)]} {
    set folder [file normalize [file join $::env(SIGNOFF_DIR) logic]]
} else {
    set folder [file join $root build timeloop logic]
}
file delete -force $folder
file mkdir $folder

set status 0

# ------------------------------------------------------------------------------
# cocotb cases around the time loop
# ------------------------------------------------------------------------------
set start [clock milliseconds]
# Niced, because under sign-off it runs beside the loop bench's transistor runs.
if {[catch {exec nice -n 10 python3 bench/logic/run.py --folder $folder {*}$argv 2>@1} output]} {
    set status 1
}
puts $output
puts "logic_wall_s = [format %.0f [expr {([clock milliseconds] - $start) / 1000.0}]]"
if {![regexp -line {^failures = \d+$} $output]} {
    puts stderr "logic: the cocotb bench printed no failure count"
    set status 1
}
if {![regexp -line {^listed_misses = \d+$} $output]} {
    puts stderr "logic: the cocotb bench printed no count of listed misses"
    set status 1
}

# ------------------------------------------------------------------------------
# reset test
# ------------------------------------------------------------------------------
set reset_script [file join $root scripts logic_reset.tcl]
if {![file readable $reset_script]} {
    puts stderr "logic: scripts/logic_reset.tcl is missing, so the reset test did not run"
    exit 1
}

# A reset test that ran prints its figure even when it exits non-zero.
catch {exec tclsh $reset_script 2>@1} output
puts $output
if {![regexp -line {^unknown_outputs = \d+$} $output]} {
    puts stderr "logic: the reset test printed no unknown_outputs"
    exit 1
}

exit $status
