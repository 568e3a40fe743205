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
set timing [file join $folder cpu_cases.txt]
if {[catch {exec /usr/bin/time -f "%U %S" -o $timing python3 bench/logic/run.py --folder $folder \
        {*}$argv 2>@1} output]} {
    set status 1
}
puts $output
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
catch {exec /usr/bin/time -f "%U %S" -o [file join $folder cpu_reset.txt] tclsh $reset_script 2>@1} output
puts $output
if {![regexp -line {^unknown_outputs = \d+$} $output]} {
    puts stderr "logic: the reset test printed no unknown_outputs"
    set status 1
}

# ------------------------------------------------------------------------------
# time
# ------------------------------------------------------------------------------
# /usr/bin/time writes a status line above the times of a failed command.
set cpu 0.0
foreach name {cpu_cases.txt cpu_reset.txt} {
    set path [file join $folder $name]
    if {[catch {open $path r} channel]} continue
    set fields [lindex [split [string trim [read $channel]] \n] end]
    close $channel
    if {[llength $fields] == 2 && [string is double -strict [lindex $fields 0]]
            && [string is double -strict [lindex $fields 1]]} {
        set cpu [expr {$cpu + [lindex $fields 0] + [lindex $fields 1]}]
    }
}
puts "logic_cpu_s = [format %.0f $cpu]"
puts "logic_wall_s = [format %.0f [expr {([clock milliseconds] - $start) / 1000.0}]]"

exit $status
