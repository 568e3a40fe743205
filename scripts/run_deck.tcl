#!/usr/bin/env tclsh
# ==============================================================================
# run_deck.tcl  run one bench deck at one corner
# ==============================================================================
# usage: tclsh scripts/run_deck.tcl DECK ?CORNER? ?FOLDER?
# The deck sees the models, cells and .spiceinit that signoff gives it, so a
# deck that passes here runs unchanged under signoff sim.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts corners.tcl]
source [file join $root scripts spice.tcl]

if {[llength $argv] < 1 || [llength $argv] > 3} {
    puts stderr "usage: tclsh scripts/run_deck.tcl DECK ?CORNER? ?FOLDER?"
    exit 2
}
lassign $argv deck corner folder
if {$corner eq ""} { set corner tt }
set deck [file normalize $deck]
if {![file readable $deck]} {
    puts stderr "run_deck: no deck $deck"
    exit 2
}
if {$folder eq ""} {
    set folder [file join $root build sim [file rootname [file tail $deck]] $corner]
}
file mkdir $folder
set folder [file normalize $folder]

# header, cells and deck
write_file [file join $folder header.spice] "[corner_header $corner]\n"
write_cells [file join $folder cells.spice] $root
set body [deck_body $deck $root]
set title [lindex [split [read_file $deck] \n] 0]
write_file [file join $folder run.sp] \
    "$title\n.include header.spice\n.include cells.spice\n$body\n"

# run
if {[catch {run_ngspice $folder run.sp run.log} message]} {
    puts stderr "run_deck: $message"
    exit 1
}
puts [figures [file join $folder run.log]]
