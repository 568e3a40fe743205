#!/usr/bin/env tclsh
# ==============================================================================
# dynamics.tcl  loop bandwidth and phase margin at one corner
# ==============================================================================
# usage: tclsh scripts/dynamics.tcl ?CORNER? ?FOLDER?
# Under signoff the corner, models and cells come from SIGNOFF_* variables.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts corners.tcl]
source [file join $root scripts spice.tcl]
source [file join $root scripts model.tcl]

# ------------------------------------------------------------------------------
# block stages that the loop gain reads
# ------------------------------------------------------------------------------
# The oscillator gives K_vco per band, the pump its currents and the filter
# R1, C1 and C2. No noise deck runs.
set dynamics_stages {osc cp_dc lf_check}

# The pump's output capacitance sits across C2. bench/cp_tran.sp measures it
# in an AC run at its end, after a 105 ns transient that the loop gain does
# not read, so the stage cp_load keeps that deck's circuit and only its
# analyses from the ac line on. The sources then hold their dc values, UP and
# DN off, which is where the deck takes its AC run.
proc write_load_stage {folder header netlist root} {
    set stage [model_write_stage $folder $header $netlist $root cp_load cp_tran.sp]
    set lines [split [read_file [file join $stage run.sp]] \n]
    set start [lsearch -regexp $lines {^\s*\.control\s*$}]
    set stop [lsearch -regexp $lines {^\s*\.endc\s*$}]
    set ac [lsearch -regexp [lrange $lines $start end] {^\s*ac\s}]
    if {$start < 0 || $stop < $start || $ac < 0} {
        error "bench/cp_tran.sp has no AC run in its control block"
    }
    set ac [expr {$start + $ac}]
    if {$ac > $stop} { error "bench/cp_tran.sp has no AC run in its control block" }
    set kept [concat [lrange $lines 0 $start] [lrange $lines $ac end]]
    write_file [file join $stage run.sp] [join $kept \n]
    return $stage
}

cd $root
set ::env(PYTHONPATH) $root[expr {[info exists ::env(PYTHONPATH)] ? ":$::env(PYTHONPATH)" : ""}]
foreach name {OMP_NUM_THREADS OPENBLAS_NUM_THREADS MKL_NUM_THREADS} { set ::env($name) 1 }
set started [clock milliseconds]

if {[info exists ::env(SIGNOFF_DIR)]} {
    set corner  $::env(SIGNOFF_CORNER)
    set folder  [file normalize $::env(SIGNOFF_DIR)]
    set header  [file normalize $::env(SIGNOFF_HEADER)]
    set netlist [file normalize $::env(SIGNOFF_NETLIST)]
    set vdd     $::env(SIGNOFF_VDD)
} else {
    lassign $argv corner folder
    if {$corner eq ""} { set corner tt }
    if {[catch {corner_values $corner} values]} {
        puts stderr "dynamics: $values"
        exit 2
    }
    if {$folder eq ""} { set folder [file join $root build dynamics $corner] }
    lassign [model_run_folder $root $corner $folder] folder header netlist
    set vdd [dict get $values vdd]
}

# ------------------------------------------------------------------------------
# stages, then the loop gain over every channel and band in use
# ------------------------------------------------------------------------------
set failures {}
set extra {}
if {[catch {write_load_stage $folder $header $netlist $root} load_stage]} {
    lappend failures "stage cp_load: $load_stage"
} else {
    set extra [list [list cp_load 1 [list [info nameofexecutable] [file join $root scripts model.tcl] \
                                         --stage $load_stage $header $netlist]]]
}
lappend failures {*}[model_block_stages $folder $header $netlist $root $corner $vdd none \
                         $dynamics_stages $extra]
if {[llength $extra] && ![llength $failures]
        && [llength [model_missing_figures $load_stage cvctrl_ff]]} {
    lappend failures "stage cp_load (bench/cp_tran.sp) printed no cvctrl_ff"
}

if {![llength $failures]} {
    set timing [file join $folder cpu_loopmodel.txt]
    if {[catch {exec /usr/bin/time -f "%U %S" -o $timing \
            python3 -m fulcrum.loopmodel --stages $folder --vdd $vdd 2>@1} output]} {
        lappend failures "loop gain: [string trim $output]"
    } else {
        lassign [model_figure_lines $output {bw_min_mhz bw_max_mhz pm_min_deg loop_cases}] found missing
        puts [string trim $output]
        if {[llength $missing]} {
            lappend failures "the loop gain printed no [join $missing {, }]"
        }
    }
}

# ------------------------------------------------------------------------------
# time
# ------------------------------------------------------------------------------
foreach name [concat $dynamics_stages cp_load] {
    if {[file isdirectory [file join $folder $name]]} {
        puts "cpu_${name}_s = [format %.1f [model_cpu_sum [file join $folder $name]]]"
    }
}
puts "dynamics_cpu_s = [format %.1f [model_cpu_sum $folder]]"
puts "dynamics_wall_s = [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]"

if {[llength $failures]} {
    foreach failure $failures {
        foreach line [split $failure \n] { puts stderr "dynamics: $line" }
    }
    exit 1
}
