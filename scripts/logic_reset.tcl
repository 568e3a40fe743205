#!/usr/bin/env tclsh
# ==============================================================================
# logic_reset.tcl  Icarus reset test of the control logic
# ==============================================================================
# tclsh scripts/logic_reset.tcl ?FOLDER?

set root   [file normalize [file join [file dirname [info script]] ..]]
set folder [file join $root build logic_reset]
if {$argc > 0} {
    set folder [file normalize [lindex $argv 0]]
}
file mkdir $folder
cd $root

proc fail {message} {
    puts "error: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# build
# ------------------------------------------------------------------------------
if {[catch {exec make -s -f rtl/rtl.mk fulcrum_sources} sources]} {
    fail "no source list from rtl/rtl.mk: $sources"
}
set image [file join $folder logic_reset_tb.vvp]
file delete -force $image
if {[catch {exec iverilog -g2012 -Wall -s logic_reset_tb -o $image \
        {*}$sources bench/logic_reset_tb.sv 2>@1} log]} {
    puts $log
    fail "iverilog failed"
}

# ------------------------------------------------------------------------------
# run
# ------------------------------------------------------------------------------
if {[catch {exec vvp -n $image 2>@1} log]} {
    puts $log
    fail "vvp failed"
}
set channel [open [file join $folder logic_reset.log] w]
puts $channel $log
close $channel

set count ""
set finished 0
foreach line [split $log \n] {
    set line [string trim $line]
    if {[regexp {^unknown_outputs = (\d+)$} $line -> value]} {
        set count $value
    } elseif {$line eq "done"} {
        set finished 1
    } elseif {[string match "unknown *" $line]} {
        puts $line
    }
}
if {$count eq "" || !$finished} {
    puts $log
    fail "the testbench did not report unknown_outputs"
}
puts "unknown_outputs = $count"
