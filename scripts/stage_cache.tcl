#!/usr/bin/env tclsh
# ==============================================================================
# stage_cache.tcl  block-bench runs shared by content
# ==============================================================================
# usage: tclsh scripts/stage_cache.tcl FOLDER DECK LOG HEADER NETLIST
# The loop and model benches run the same block decks at a corner. A deck's
# run is kept under build/stage_cache by a key over everything that the run
# reads: the deck, the corner header, the subcircuits of the cell netlist
# that it reaches, and every project file that it names. A second request
# for the same key copies the kept files into its folder instead of running
# ngspice again, and a request while the first run is still going waits for
# it. A changed block changes the key of every deck that reaches it.

if {![llength [info procs read_file]]} {
    source [file join [file dirname [file normalize [info script]]] spice.tcl]
}

set stage_cache_root [file normalize [file join [file dirname [info script]] ..]]
set stage_cache_dir [expr {[info exists ::env(STAGE_CACHE_DIR)] ? $::env(STAGE_CACHE_DIR)
                           : [file join $stage_cache_root build stage_cache]}]

# ------------------------------------------------------------------------------
# key
# ------------------------------------------------------------------------------
proc cache_text_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} continue
        lappend lines $trimmed
    }
    return $lines
}

# Subcircuit blocks of a netlist by lower-case name (a name defined twice
# keeps both), and its lines outside any block. Project files that it
# includes are read in place, kit files stand by their names.
proc cache_netlist_blocks {path {blocks {}}} {
    set outside {}
    set name ""
    foreach line [cache_text_lines [read_file $path]] {
        if {$name eq "" && [regexp -nocase {^\.(include|inc)\s+"?([^"\s]+)"?} $line -> keyword included]
                && ![cache_kit_file $included]} {
            lassign [cache_netlist_blocks [file normalize $included] $blocks] blocks more
            lappend outside {*}$more
        } elseif {[regexp -nocase {^\.subckt\s+(\S+)} $line -> found]} {
            set name [string tolower $found]
            dict lappend blocks $name $line
        } elseif {$name ne ""} {
            dict lappend blocks $name $line
            if {[regexp -nocase {^\.ends\y} $line]} { set name "" }
        } else {
            lappend outside $line
        }
    }
    return [list $blocks $outside]
}

proc cache_kit_file {path} {
    if {![info exists ::env(PDK_ROOT)]} { return 0 }
    return [string match [file normalize $::env(PDK_ROOT)]/* [file normalize $path]]
}

proc cache_words {lines} {
    set words [dict create]
    foreach line $lines {
        foreach word [regexp -all -inline {[^\s=(),{}]+} [string tolower $line]] {
            dict set words $word 1
        }
    }
    return $words
}

# Text that fixes a run: deck lines, header lines, the reached subcircuits
# and the contents of every other file that the deck names. Paths inside the
# project count from its root, so a copy of the project keys alike.
proc cache_key {folder deck header netlist} {
    set parts [list "header" {*}[cache_text_lines [read_file $header]]]
    set own {}
    set files {}
    foreach line [cache_text_lines [read_file [file join $folder $deck]]] {
        if {[regexp -nocase {^\.(include|inc)\s+"?([^"\s]+)"?} $line -> keyword path]} {
            set path [file normalize $path]
            if {$path eq [file normalize $header] || $path eq [file normalize $netlist]} continue
        }
        lappend own [string map [list $::stage_cache_root @ROOT@] $line]
        foreach word [regexp -all -inline {/[^\s"'=(),{}]+} $line] {
            set word [file normalize $word]
            if {[file isfile $word] && ![cache_kit_file $word]} {
                lappend files $word
            }
        }
    }
    lappend parts "deck" {*}$own

    # project files named by the deck, with the cells they reach
    set reached $own
    foreach path [lsort -unique $files] {
        set lines [cache_text_lines [read_file $path]]
        lappend parts "file [string map [list $::stage_cache_root @ROOT@] $path]" {*}$lines
        lappend reached {*}$lines
    }

    lassign [cache_netlist_blocks $netlist] blocks outside
    lappend parts "netlist" {*}$outside
    set pending [dict keys [cache_words $reached]]
    set done [dict create]
    while {[llength $pending]} {
        set pending [lassign $pending word]
        if {[dict exists $done $word] || ![dict exists $blocks $word]} continue
        dict set done $word 1
        lappend pending {*}[dict keys [cache_words [dict get $blocks $word]]]
    }
    foreach name [lsort [dict keys $done]] {
        lappend parts {*}[dict get $blocks $name]
    }
    return [lindex [exec sha256sum << [join $parts \n]] 0]
}

# ------------------------------------------------------------------------------
# run or reuse
# ------------------------------------------------------------------------------
proc cache_owner_alive {lock} {
    if {[catch {string trim [read_file $lock]} owner] || ![string is integer -strict $owner]} {
        return 1
    }
    return [file isdirectory /proc/$owner]
}

proc cache_copy {from to skip} {
    foreach path [glob -nocomplain -directory $from -type f *] {
        if {[file tail $path] in $skip} continue
        file copy -force $path [file join $to [file tail $path]]
    }
}

# Runs the deck in its folder, or copies a finished run of the same key. A
# copied run leaves reused.txt naming its key and no cpu.txt, so CPU sums
# count only the runs made here. Returns the log's text, or fails as
# run_ngspice does.
proc cached_ngspice {folder deck log header netlist} {
    set cache $::stage_cache_dir
    file mkdir $cache
    set key [cache_key $folder $deck $header $netlist]
    set entry [file join $cache $key]
    set lock $entry.lock

    while {1} {
        if {[file exists [file join $entry done]]} {
            cache_copy $entry $folder [list done $deck cpu.txt .spiceinit]
            write_file [file join $folder reused.txt] "$key\n"
            return [check_log $folder $log 0 ""]
        }
        if {![catch {open $lock {WRONLY CREAT EXCL}} channel]} {
            puts $channel [pid]
            close $channel
            break
        }
        if {![cache_owner_alive $lock]} {
            file delete -force $lock
            continue
        }
        after 2000
    }

    if {[catch {run_ngspice $folder $deck $log} text]} {
        file delete -force $lock
        error $text
    }
    set staging $entry.[pid]
    file delete -force $staging
    file mkdir $staging
    cache_copy $folder $staging [list $deck .spiceinit]
    write_file [file join $staging done] "$folder\n"
    file delete -force $entry
    file rename $staging $entry
    file delete -force $lock
    return $text
}

# ------------------------------------------------------------------------------
# background runs
# ------------------------------------------------------------------------------
# The same handles as start_ngspice, so wait_ngspice checks the log.
proc start_cached_stage {folder deck log header netlist} {
    set command [list [info nameofexecutable] [file join $::stage_cache_root scripts stage_cache.tcl] \
        $folder $deck $log $header $netlist]
    return [watch_run $command $folder $log]
}

# ------------------------------------------------------------------------------
# main
# ------------------------------------------------------------------------------
if {[file normalize $::argv0] ne [file normalize [info script]]} return

if {[llength $argv] != 5} {
    puts stderr "usage: tclsh scripts/stage_cache.tcl FOLDER DECK LOG HEADER NETLIST"
    exit 2
}
if {[catch {cached_ngspice {*}$argv} message]} {
    puts stderr $message
    exit 1
}
exit 0
