# ==============================================================================
# spice.tcl  ngspice set-up and runs for benches and scripts
# ==============================================================================

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc cell_names {root} {
    lmap path [lsort [glob -nocomplain -directory [file join $root spice] *.spice]] {
        set name [file rootname [file tail $path]]
        if {$name eq "fulcrum_core"} continue
        set name
    }
}

proc stdcell_netlist {} {
    return $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
}

# Every leaf block plus the kit's standard cells, as signoff's cells.spice holds.
proc write_cells {path root} {
    set text "* leaf blocks of fulcrum-strobe\n.include [stdcell_netlist]\n"
    foreach name [cell_names $root] {
        append text ".include [file join $root spice $name.spice]\n"
    }
    write_file $path $text
}

# The deck without its title and without its own copies of models and cells.
# Relative includes are made absolute, so the run folder can be anywhere.
proc deck_body {deck root} {
    set cells [cell_names $root]
    set lines {}
    set first 1
    foreach line [split [read_file $deck] \n] {
        if {$first} { set first 0; continue }
        if {[regexp -nocase {^\s*\.(include|inc|lib)\s+"?([^"\s]+)"?(.*)$} $line -> keyword path rest]} {
            set base [file rootname [file tail $path]]
            if {[string match -nocase .lib $keyword] || [string match sg13g2_* $base] || $base in $cells} {
                continue
            }
            if {[file pathtype $path] eq "relative"} {
                set path [file normalize [file join [file dirname $deck] $path]]
            }
            set line ".$keyword $path$rest"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc write_spiceinit {folder} {
    set osdi [lsort [glob $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi]]
    set lines {"set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"}
    foreach path $osdi { lappend lines "osdi $path" }
    write_file [file join $folder .spiceinit] "[join $lines \n]\n"
}

# One single-threaded ngspice run in its own folder. Errors and failed
# measures make the run fail, because a failed meas keeps its old value.
proc run_ngspice {folder deck log} {
    write_spiceinit $folder
    set ::env(SPICE_USERINIT_DIR) $folder
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $folder
    set status [catch {exec /usr/bin/time -f "%U %S" -o cpu.txt ngspice -b $deck -o $log 2>@1} output]
    cd $here
    return [check_log $folder $log $status $output]
}

# The log of a finished run, or an error naming its first bad lines.
proc check_log {folder log status output} {
    set path [file join $folder $log]
    if {![file readable $path]} {
        error "ngspice in $folder wrote no $log: [string range $output 0 400]"
    }
    set text [read_file $path]
    set bad {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|simulation\(s\) aborted|timestep too small|measure.*failed|failed!|no such command|unable to open} $line]} {
            lappend bad [string trim $line]
        }
    }
    if {[llength $bad]} {
        error "ngspice in $folder: [join [lrange $bad 0 4] {; }]"
    }
    if {$status} {
        error "ngspice in $folder exited with an error: [string range $output 0 400]"
    }
    return $text
}

# ------------------------------------------------------------------------------
# runs side by side
# ------------------------------------------------------------------------------

# Start one single-threaded ngspice run in the background. The handle goes to
# wait_ngspice, which waits for it and checks its log like run_ngspice.
proc start_ngspice {folder deck log} {
    write_spiceinit $folder
    set ::env(SPICE_USERINIT_DIR) $folder
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $folder
    set command [list /usr/bin/time -f "%U %S" -o cpu.txt ngspice -b $deck -o $log]
    set handle [watch_run $command $folder $log]
    cd $here
    return $handle
}

# A background command that leaves its ngspice log in folder, as a handle.
proc watch_run {command folder log} {
    set channel [open "|$command 2>@1" r]
    set handle [incr ::ngspice_count]
    fconfigure $channel -blocking 0
    set ::ngspice_run($handle) [dict create channel $channel folder $folder log $log \
        output "" status ""]
    fileevent $channel readable [list ngspice_read $handle]
    return $handle
}

proc ngspice_read {handle} {
    set channel [dict get $::ngspice_run($handle) channel]
    dict append ::ngspice_run($handle) output [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    dict set ::ngspice_run($handle) status [catch {close $channel}]
    incr ::ngspice_finished
}

# Wait for every listed run, then fail if any of them failed.
proc wait_ngspice {handles} {
    while {1} {
        set running 0
        foreach handle $handles {
            if {[dict get $::ngspice_run($handle) status] eq ""} { incr running }
        }
        if {!$running} break
        vwait ::ngspice_finished
    }
    set problems {}
    foreach handle $handles {
        set run $::ngspice_run($handle)
        if {[catch {check_log [dict get $run folder] [dict get $run log] \
                [dict get $run status] [dict get $run output]} message]} {
            lappend problems $message
        }
    }
    if {[llength $problems]} { error [join $problems \n] }
}

# A process and every process below it, the deepest first.
proc kill_tree {id} {
    if {![catch {exec pgrep -P $id} children]} {
        foreach child [split [string trim $children] \n] { kill_tree $child }
    }
    catch {exec kill $id}
}

# End every run still going, so a failed script leaves none behind. The
# pipeline holds the time process, with ngspice below.
proc stop_ngspice {} {
    foreach handle [array names ::ngspice_run] {
        set run $::ngspice_run($handle)
        if {[dict get $run status] ne ""} continue
        foreach id [pid [dict get $run channel]] { kill_tree $id }
        dict set ::ngspice_run($handle) status 1
    }
}

proc run_ngspice_parallel {runs} {
    set handles [lmap run $runs { start_ngspice {*}$run }]
    wait_ngspice $handles
}

# CPU seconds of the last run in a folder.
proc cpu_seconds {folder} {
    lassign [read_file [file join $folder cpu.txt]] user system
    return [expr {$user + $system}]
}

# Lines 'name = number' from a log.
proc figures {log} {
    set found {}
    foreach line [split [read_file $log] \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$} $line -> name value]} {
            lappend found "$name = $value"
        }
    }
    return [join $found \n]
}
