#!/usr/bin/env tclsh
# ==============================================================================
# noise.tcl  ring sensitivity and block noise at one corner
# ==============================================================================
# usage: tclsh scripts/noise.tcl ?CORNER? ?--sources dtc?

set noise_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $noise_root scripts corners.tcl]
source [file join $noise_root scripts spice.tcl]

# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------
# Longest first. The ring deck needs the bias points of the kick run, and
# every other deck stands alone.
set noise_decks {
    isf     ring_isf.sp
    dtc     noise_dtc.sp
    output  noise_output.sp
    pump    noise_pump.sp
    filter  noise_filter.sp
}

# Decks that each choice of sources runs, the ring deck included
set noise_choices {
    all {isf pump filter dtc output ring}
    dtc {dtc}
}

proc noise_stages {sources} {
    if {![dict exists $::noise_choices $sources]} {
        error "noise sources '$sources' are not one of [join [dict keys $::noise_choices] {, }]"
    }
    return [dict get $::noise_choices $sources]
}

proc noise_write_deck {folder name header netlist root deck {fields {}}} {
    set stage [file join $folder $name]
    file delete -force $stage
    file mkdir $stage
    set body [string map $fields [deck_body [file join $root bench $deck] $root]]
    if {[regexp {@[A-Z0-9]+@} $body field]} {
        error "bench/$deck: field $field was left unfilled"
    }
    write_file [file join $stage run.sp] \
        "* fulcrum-strobe noise $name stage\n.include $header\n.include $netlist\n$body\n"
    return $stage
}

proc noise_figure {stage name} {
    foreach line [split [figures [file join $stage run.log]] \n] {
        if {[regexp "^$name = (\\S+)$" $line -> value]} { return $value }
    }
    error "stage [file tail $stage] printed no $name"
}

proc noise_python {args} {
    if {[catch {exec python3 -m fulcrum.noise {*}$args 2>@1} output]} {
        error "fulcrum.noise [lindex $args 0]: $output"
    }
    return $output
}

proc noise_temperature {header} {
    if {![regexp -line {^\s*\.temp\s+(\S+)} [read_file $header] -> temperature]} {
        error "no .temp line in $header"
    }
    return $temperature
}

# The ring deck, filled in with the bias points of the finished kick run.
proc noise_ring_deck {folder header netlist root vdd} {
    set isf [file join $folder isf]
    set output [noise_python isf [file join $isf isf_wave.txt] --log [file join $isf run.log] \
        --out [file join $isf isf.json]]
    set bias [dict create]
    foreach line [split $output \n] {
        if {[regexp {^bias_(\w+) = (.+)$} $line -> node values]} {
            dict set bias $node [string trim $values]
        }
    }
    foreach node {a1 b1 a2 b2 a3 b3 vring} {
        if {![dict exists $bias $node]} { error "the kick run gave no bias points for $node" }
    }
    set band [expr {int([noise_figure $isf isf_band])}]
    set vring 0.0
    foreach value [dict get $bias vring] { set vring [expr {$vring + $value}] }
    set vring [expr {$vring / [llength [dict get $bias vring]]}]

    # compose reads '0.1 -0.2' as one difference, so every value is bracketed
    set fields [list @VCTRL@ [noise_figure $isf isf_vctrl_v] @VRING@ [format %.5f $vring]]
    foreach {field node} {@A1@ a1 @B1V@ b1 @A2@ a2 @B2V@ b2 @A3@ a3 @B3V@ b3} {
        lappend fields $field [join [lmap value [dict get $bias $node] {format (%s) $value}]]
    }
    foreach bit {3 2 1 0} {
        lappend fields @B$bit@ [expr {($band >> $bit) & 1 ? $vdd : 0}]
    }
    return [noise_write_deck $folder ring $header $netlist $root noise_ring.sp $fields]
}

proc noise_collect_command {folder header corner sources} {
    set made_by "tclsh scripts/noise.tcl $corner[expr {$sources eq "all" ? "" : " --sources $sources"}]"
    return [list python3 -m fulcrum.noise collect $folder --temp [noise_temperature $header] \
        --sources $sources --out [file join $folder noise.json] --generated-by $made_by]
}

# ------------------------------------------------------------------------------
# noise stage in one process
# ------------------------------------------------------------------------------
# The model bench runs these decks as its own jobs. Alone, the short decks run
# beside the kick run, one at a time.

proc noise_stage {folder header netlist root corner vdd {sources all}} {
    file mkdir $folder
    set folder [file normalize $folder]
    set here [pwd]
    cd $root
    set status [catch {noise_runs $folder $header $netlist $root $corner $vdd $sources} result options]
    cd $here
    if {$status} {
        stop_ngspice
        return -options $options $result
    }
    return $result
}

proc noise_runs {folder header netlist root corner vdd sources} {
    set stages [noise_stages $sources]
    set kick_run {}
    foreach {name deck} $::noise_decks {
        if {$name ni $stages} continue
        set stage [noise_write_deck $folder $name $header $netlist $root $deck]
        if {$name eq "isf"} {
            set kick_run [start_ngspice $stage run.sp run.log]
        } else {
            run_ngspice $stage run.sp run.log
        }
    }
    if {[llength $kick_run]} { wait_ngspice [list $kick_run] }
    if {"ring" in $stages} {
        run_ngspice [noise_ring_deck $folder $header $netlist $root $vdd] run.sp run.log
    }

    # noise.json
    set command [noise_collect_command $folder $header $corner $sources]
    if {[catch {exec {*}$command 2>@1} output]} {
        error "fulcrum.noise collect: $output"
    }

    set total 0.0
    foreach name $stages {
        set seconds [cpu_seconds [file join $folder $name]]
        puts "noise_${name}_cpu_s = [format %.1f $seconds]"
        set total [expr {$total + $seconds}]
    }
    puts "noise_cpu_s = [format %.1f $total]"
    return [file join $folder noise.json]
}

# ------------------------------------------------------------------------------
# alone at one corner
# ------------------------------------------------------------------------------

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    set sources all
    set at [lsearch -exact $argv --sources]
    if {$at >= 0} {
        set sources [lindex $argv [expr {$at + 1}]]
        set argv [lreplace $argv $at [expr {$at + 1}]]
    }
    set corner [expr {[llength $argv] ? [lindex $argv 0] : "tt"}]
    if {[catch {corner_values $corner; noise_stages $sources} message]} {
        puts stderr "noise: $message"
        exit 2
    }
    set folder [file join $noise_root build noise $corner]
    file mkdir $folder
    set header [file join $folder header.spice]
    set netlist [file join $folder cells.spice]
    write_file $header "[corner_header $corner]\n"
    write_cells $netlist $noise_root
    if {[catch {noise_stage $folder $header $netlist $noise_root $corner \
            [dict get [corner_values $corner] vdd] $sources} message]} {
        puts stderr "noise: $message"
        exit 1
    }
    if {$sources ne "all"} {
        puts "# noise.json holds only the $sources entry, so no jitter is computed"
        exit 0
    }
    set params [file join $noise_root tests cases model_params_$corner.json]
    set options [expr {[file readable $params] ? [list --params $params] : {}}]
    if {[catch {noise_python jitter {*}$options --noise [file join $folder noise.json]} output]} {
        puts stderr "noise: $output"
        exit 1
    }
    puts $output
}
