#!/usr/bin/env tclsh
# ==============================================================================
# model.tcl  block benches and the phase-domain model
# ==============================================================================
# usage: tclsh scripts/model.tcl ?CORNER? ?FOLDER?
#        tclsh scripts/model.tcl --params CORNER OUT ?FOLDER?
# With --params only the block stages and the collection run, and the
# parameter file of the logic bench is written to OUT.
# Under signoff the corner, models and cells come from SIGNOFF_* variables.
# scripts/loop.tcl sources this file for its procs, so the main part at the end
# runs only when the file is the script itself.

set model_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $model_root scripts corners.tcl]
source [file join $model_root scripts spice.tcl]

# ------------------------------------------------------------------------------
# stages and the figures each must print
# ------------------------------------------------------------------------------
# Longest first (CPU at tt), so the short decks fill in beside them. A figure
# written a|b may appear under either name.
set model_stages {
    cp_tran     cp_tran.sp      {lock_point_code0_030_ps lock_point_code0_060_ps lock_point_code0_090_ps
                                 lock_point_code1_030_ps lock_point_code1_060_ps lock_point_code1_090_ps
                                 lock_point_code2_030_ps lock_point_code2_060_ps lock_point_code2_090_ps
                                 lock_point_code3_030_ps lock_point_code3_060_ps lock_point_code3_090_ps
                                 lock_point_code4_030_ps lock_point_code4_060_ps lock_point_code4_090_ps
                                 lock_point_code5_030_ps lock_point_code5_060_ps lock_point_code5_090_ps
                                 lock_point_code6_030_ps lock_point_code6_060_ps lock_point_code6_090_ps
                                 lock_point_code7_030_ps lock_point_code7_060_ps lock_point_code7_090_ps
                                 cvctrl_ff}
    fbdiv_count fbdiv_count.sp  {delay_ps}
    dtc_memory  dtc_memory.sp   {memory_spread_ps}
    pfd         pfd.sp          {reset_pulse_ns wide_threshold_ns lim_cap_ns}
    cp_pre      cp_pre.sp       {pre_tap_error_mv pre_ladder_drop_up_mv pre_r1_drop_up_mv pre_slope_up_v_per_us
                                 pre_ladder_drop_down_mv pre_r1_drop_down_mv pre_slope_down_v_per_us}
    cp_dc       cp_dc.sp        {icp_up_0_ua|icp_up_code0_ua icp_up_1_ua|icp_up_code1_ua
                                 icp_up_2_ua|icp_up_code2_ua icp_up_3_ua|icp_up_code3_ua
                                 icp_up_4_ua|icp_up_code4_ua icp_up_5_ua|icp_up_code5_ua
                                 icp_up_6_ua|icp_up_code6_ua icp_up_7_ua|icp_up_code7_ua
                                 icp_dn_0_ua|icp_dn_code0_ua icp_dn_1_ua|icp_dn_code1_ua
                                 icp_dn_2_ua|icp_dn_code2_ua icp_dn_3_ua|icp_dn_code3_ua
                                 icp_dn_4_ua|icp_dn_code4_ua icp_dn_5_ua|icp_dn_code5_ua
                                 icp_dn_6_ua|icp_dn_code6_ua icp_dn_7_ua|icp_dn_code7_ua
                                 mismatch_pct leak_na}
    bbpd_offset bbpd_offset.sp  {bbpd_offset_ps bbpd_hysteresis_ps}
    lf_check    lf_check.sp     {r1_kohm c1_pf c2_pf}
    osc         osc.sp          {cover_low_mhz cover_high_mhz overlap_min_pct}
    dtc         dtc.sp          {lsb_ps inl_lsb range_ns t0_ps
                                 trim_code trim_base replica_ns late_window_ns drift_errors
                                 inl_code_0_lsb inl_code_1_lsb inl_code_2_lsb inl_code_3_lsb
                                 inl_code_4_lsb inl_code_8_lsb inl_code_15_lsb inl_code_16_lsb
                                 inl_code_31_lsb inl_code_32_lsb inl_code_48_lsb inl_code_63_lsb
                                 inl_code_64_lsb inl_code_65_lsb inl_code_80_lsb inl_code_96_lsb
                                 inl_code_112_lsb inl_code_125_lsb inl_code_126_lsb inl_code_127_lsb}
}

# Jobs side by side, every deck and model case one single-threaded process.
# signoff already runs one bench point a core, so a bench keeps only a few
# processes of its own in flight. MODEL_JOBS sets another count, such as 8
# for one corner alone.
set model_slots [expr {[info exists ::env(MODEL_JOBS)] ? $::env(MODEL_JOBS) : 3}]

# ------------------------------------------------------------------------------
# background jobs
# ------------------------------------------------------------------------------
proc model_job_read {channel} {
    global model_job_output model_job_finished model_job_event
    append model_job_output($channel) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    lappend model_job_finished [list $channel $status $message]
    set model_job_event 1
}

# Runs jobs {name weight command ?needs?} with at most 'slots' weight at once
# and returns {name {status output} ...}. A job starts once every job that it
# needs has finished, and fails unrun if one of them failed. Later jobs may
# start ahead of one that does not fit yet, and a job heavier than the slots
# runs alone.
proc model_run_jobs {jobs slots} {
    global model_job_output model_job_finished model_job_event
    set model_job_finished {}
    set names [dict create]
    set results [dict create]
    set used 0
    set known [lmap job $jobs { lindex $job 0 }]
    set queue {}
    foreach job $jobs {
        set unknown [lmap need [lindex $job 3] { expr {$need in $known ? [continue] : $need} }]
        if {[llength $unknown]} {
            dict set results [lindex $job 0] [list 1 "needs [join $unknown {, }], which is no job"]
        } else {
            lappend queue $job
        }
    }

    while {[llength $queue] || [dict size $names]} {
        set waiting {}
        foreach job $queue {
            lassign $job name weight command needs
            set failed {}
            set ready 1
            foreach need $needs {
                if {![dict exists $results $need]} {
                    set ready 0
                } elseif {[lindex [dict get $results $need] 0]} {
                    lappend failed $need
                }
            }
            if {[llength $failed]} {
                dict set results $name [list 1 "not run, because [join $failed {, }] failed"]
                continue
            }
            if {!$ready || ([dict size $names] && $used + $weight > $slots)} {
                lappend waiting $job
                continue
            }
            set channel [open |[concat $command [list 2>@1]] r]
            fconfigure $channel -blocking 0
            set model_job_output($channel) ""
            fileevent $channel readable [list model_job_read $channel]
            dict set names $channel [list $name $weight]
            incr used $weight
        }
        set queue $waiting
        if {![dict size $names]} {
            if {[llength $queue]} { error "jobs [join [lmap job $queue { lindex $job 0 }] {, }] wait on each other" }
            break
        }

        vwait model_job_event
        foreach done $model_job_finished {
            lassign $done channel status message
            lassign [dict get $names $channel] name weight
            dict unset names $channel
            incr used -$weight
            set output $model_job_output($channel)
            unset model_job_output($channel)
            if {$status && [string trim $output] eq ""} { set output $message }
            dict set results $name [list $status $output]
        }
        set model_job_finished {}
    }
    return $results
}

proc model_timed {cpu_file args} {
    return [list /usr/bin/time -f "%U %S" -o $cpu_file {*}$args]
}

# ------------------------------------------------------------------------------
# stage decks
# ------------------------------------------------------------------------------
proc model_write_stage {folder header netlist root name deck} {
    set path [file join $root bench $deck]
    if {![file readable $path]} {
        error "stage $name needs bench/$deck, which does not exist"
    }
    set stage_folder [file join $folder $name]
    file delete -force $stage_folder
    file mkdir $stage_folder
    set body [deck_body $path $root]
    set text "* fulcrum-strobe $name stage\n.include $header\n.include $netlist\n"

    # signoff's netlist holds only the kit cells that the blocks use. A bench
    # that drives its block through another kit cell (sg13g2_tielo) gets the
    # kit library after it, so the block keeps the netlist's own copies.
    set defined [regexp -all -inline -nocase {\n\s*\.subckt\s+(sg13g2_\w+)} "\n[read_file $netlist]"]
    set defined [lmap {match cell} $defined { string tolower $cell }]
    foreach cell [lsort -unique [regexp -all -inline -nocase {sg13g2_\w+} $body]] {
        if {[string tolower $cell] ni $defined} {
            append text ".include [stdcell_netlist]\n"
            break
        }
    }
    write_file [file join $stage_folder run.sp] "$text$body\n"
    return $stage_folder
}

# Names of the figures a stage should have printed and did not.
proc model_missing_figures {stage_folder wanted} {
    set printed [dict create]
    foreach line [split [figures [file join $stage_folder run.log]] \n] {
        if {[regexp {^(\S+) = } $line -> name]} { dict set printed $name 1 }
    }
    set missing {}
    foreach choice $wanted {
        set found 0
        foreach name [split $choice |] {
            if {[dict exists $printed $name]} { set found 1 }
        }
        if {!$found} { lappend missing [lindex [split $choice |] 0] }
    }
    return $missing
}

# CPU of every timed run below a folder
proc model_cpu_sum {folder} {
    set total 0.0
    # A failed command leaves a status line above the times.
    foreach path [glob -nocomplain -directory $folder -type f cpu*.txt] {
        set fields [lindex [split [string trim [read_file $path]] \n] end]
        if {[llength $fields] == 2 && [string is double -strict [lindex $fields 0]]
                && [string is double -strict [lindex $fields 1]]} {
            set total [expr {$total + [lindex $fields 0] + [lindex $fields 1]}]
        }
    }
    foreach child [glob -nocomplain -directory $folder -type d *] {
        set total [expr {$total + [model_cpu_sum $child]}]
    }
    return $total
}

# ------------------------------------------------------------------------------
# block benches and noise decks, side by side
# ------------------------------------------------------------------------------
# Jobs of the noise stage: every deck on its own, the ring deck after the kick
# run, and noise.json once all have run. noise is all or dtc.
proc model_noise_jobs {folder header netlist root corner vdd noise} {
    set noise_folder [file join $folder noise]
    file delete -force $noise_folder
    file mkdir $noise_folder
    set script [file join $root scripts model.tcl]
    set tcl [info nameofexecutable]
    set stages [noise_stages $noise]
    set jobs {}
    foreach {name deck} $::noise_decks {
        if {$name ni $stages} continue
        set stage [noise_write_deck $noise_folder $name $header $netlist $root $deck]
        lappend jobs [list noise_$name 1 [list $tcl $script --stage $stage $header $netlist]]
        if {$name eq "isf" && "ring" in $stages} {
            lappend jobs [list noise_ring 1 [list $tcl $script --noise-ring $noise_folder $header $netlist $vdd] \
                              noise_isf]
        }
    }
    lappend jobs [list noise 1 [list $tcl $script --noise-collect $noise_folder $header $corner $noise] \
                      [lmap name $stages { format noise_%s $name }]]
    return $jobs
}

# Returns a list of failure messages, empty when every stage ran and printed
# every figure it should. stages names the block stages to run (all of
# model_stages by default), noise the noise decks (all, dtc or none), and
# extra holds more jobs {name weight command} that run among them.
proc model_block_stages {folder header netlist root corner vdd {noise all} {stages {}} {extra {}}} {
    global model_stages model_slots
    set failures {}
    set jobs {}
    set known [lmap {name deck wanted} $model_stages { set name }]
    if {![llength $stages]} { set stages $known }
    foreach name $stages {
        if {$name ni $known} { lappend failures "no block stage $name" }
    }

    set noise_jobs {}
    if {$noise ne "none"} {
        if {![file readable [file join $root scripts noise.tcl]]} {
            lappend failures "the noise stage needs scripts/noise.tcl, which does not exist"
        } elseif {[catch {
            uplevel #0 [list source [file join $root scripts noise.tcl]]
            set noise_jobs [model_noise_jobs $folder $header $netlist $root $corner $vdd $noise]
        } message]} {
            lappend failures "noise stage: $message"
        }
    }
    set stage_jobs {}
    foreach {name deck wanted} $model_stages {
        if {$name ni $stages} continue
        if {[catch {model_write_stage $folder $header $netlist $root $name $deck} stage_folder]} {
            lappend failures $stage_folder
            continue
        }
        lappend stage_jobs [list $name 1 [list [info nameofexecutable] [file join $root scripts model.tcl] \
                                              --stage $stage_folder $header $netlist]]
    }

    # The longest block deck leads, and the kick run follows it at once.
    set jobs [concat [lrange $stage_jobs 0 0] $noise_jobs [lrange $stage_jobs 1 end] $extra]

    set results [model_run_jobs $jobs $model_slots]
    dict for {name result} $results {
        lassign $result status output
        if {$status} {
            lappend failures "stage $name failed: [string trim [string range $output end-600 end]]"
        }
    }
    set ran [dict create]
    dict for {name result} $results {
        if {![lindex $result 0]} { dict set ran $name 1 }
    }
    foreach {name deck wanted} $model_stages {
        if {![dict exists $ran $name]} continue
        set missing [model_missing_figures [file join $folder $name] $wanted]
        if {[llength $missing]} {
            lappend failures "stage $name (bench/$deck) printed no [join $missing {, }]"
        }
    }
    if {[dict exists $ran noise] && ![file readable [file join $folder noise noise.json]]} {
        lappend failures "the noise stage wrote no noise.json"
    }
    if {[dict exists $ran osc] && ![file readable [file join $folder osc osc_table.txt]]} {
        lappend failures "stage osc wrote no osc_table.txt"
    }
    return $failures
}

# ------------------------------------------------------------------------------
# model
# ------------------------------------------------------------------------------
# Python commands run side by side like the decks, each timed.
proc model_python {folder label args} {
    return [list $label 1 [model_timed [file join $folder cpu_$label.txt] python3 -m {*}$args]]
}

proc model_figure_lines {output names} {
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$} $line -> name value]} {
            dict set found $name $value
        }
    }
    set missing {}
    foreach name $names {
        if {![dict exists $found $name]} { lappend missing $name }
    }
    return [list $found $missing]
}

proc model_part_count {figure} {
    if {[catch {exec python3 -m bench.logic.figures parts $figure 2>@1} output]
            || ![regexp -line {^parts = (\d+)$} $output -> count]} {
        error "the parts of $figure could not be listed: $output"
    }
    return $count
}

# Runs the model on params.json and prints its figures. Returns failure
# messages. The cold-start and relock tests run in parts, each a job of its
# own, and a last job reads them all and prints the figure.
proc model_figures {folder params} {
    global model_slots
    set models [dict create \
        spurs     {ref_spur_dbc frac_spur_dbc} \
        jitter    {jitter_ps jitter_worst_channel jitter_worst_band jitter_single_channel_ps
                   deterministic_jitter_ps deterministic_jitter_channel deterministic_jitter_band} \
        coldstart {coldstart_us} \
        relock    {relock_us}]
    foreach name {OMP_NUM_THREADS OPENBLAS_NUM_THREADS MKL_NUM_THREADS} { set ::env($name) 1 }
    set failures {}
    set parts {}
    set merges {}
    foreach figure {coldstart relock} {
        set part_folder [file join $folder timeloop_$figure]
        file delete -force $part_folder
        if {[catch {model_part_count $figure} count]} {
            lappend failures $count
            continue
        }

        # The longest outages come last, so the parts start from the end. The
        # cold start is one part of about 30 s and goes first.
        set needs {}
        for {set index [expr {$count - 1}]} {$index >= 0} {incr index -1} {
            lappend parts [model_python $folder ${figure}_$index bench.logic.figures $figure $params \
                               --folder $part_folder --part $index]
            lappend needs ${figure}_$index
        }
        lappend merges [concat [model_python $folder $figure bench.logic.figures $figure $params \
                                    --folder $part_folder --merge] [list $needs]]
    }
    set jobs [concat $parts [list \
        [concat [model_python $folder spurs fulcrum.spurs $params \
                     --coldstart [file join $folder timeloop_coldstart]] [list coldstart]] \
        [concat [model_python $folder jitter fulcrum.noise jitter --params $params \
                     --noise [file join $folder noise noise.json] \
                     --coldstart [file join $folder timeloop_coldstart]] [list coldstart]]] $merges]
    set results [model_run_jobs $jobs $model_slots]

    dict for {label result} $results {
        lassign $result status output
        if {$status && ![dict exists $models $label]} {
            lappend failures "$label failed: [string trim [string range $output end-600 end]]"
        }
    }
    dict for {label names} $models {
        if {![dict exists $results $label]} continue
        lassign [dict get $results $label] status output
        lassign [model_figure_lines $output $names] found missing
        foreach line [split $output \n] {
            if {[regexp {^\s*#} $line] || [regexp {^\s*[A-Za-z_]\w*\s*=\s*-?[0-9.]} $line]} {
                puts [string trim $line]
            }
        }
        if {$status} {
            lappend failures "$label failed: [string trim [string range $output end-600 end]]"
        } elseif {[llength $missing]} {
            lappend failures "$label printed no [join $missing {, }]"
        }
    }
    return $failures
}

# Block benches, parameters and model at one corner. Returns the parameter
# file, or an error listing every failure.
proc model_bench {folder header netlist root corner vdd temp command} {
    set started [clock milliseconds]
    set failures [model_block_stages $folder $header $netlist $root $corner $vdd]
    set params [file join $folder params.json]
    file delete -force $params
    if {![llength $failures]} {
        if {[catch {exec python3 -m fulcrum.collect $folder --corner $corner --vdd $vdd --temp $temp \
                --generated-by $command --out $params 2>@1} message]} {
            lappend failures "parameters: $message"
        }
    }
    if {![llength $failures]} {
        set failures [model_figures $folder $params]
    }
    foreach {name deck wanted} $::model_stages {
        if {[file isdirectory [file join $folder $name]]} {
            puts "cpu_${name}_s = [format %.1f [model_cpu_sum [file join $folder $name]]]"
        }
    }
    puts "cpu_noise_s = [format %.1f [model_cpu_sum [file join $folder noise]]]"
    puts "model_cpu_s = [format %.1f [model_cpu_sum $folder]]"
    puts "model_wall_s = [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]"
    if {[llength $failures]} {
        error [join $failures \n]
    }
    return $params
}

# Run folder with the corner header and the cell netlist. Returns the folder,
# the header and the netlist. An earlier run's files are removed first.
proc model_run_folder {root corner folder} {
    set folder [file normalize $folder]
    file delete -force $folder
    file mkdir $folder
    set header  [file join $folder header.spice]
    set netlist [file join $folder cells.spice]
    write_file $header "[corner_header $corner]\n"
    write_cells $netlist $root
    return [list $folder $header $netlist]
}

# ------------------------------------------------------------------------------
# parameter file of the logic bench
# ------------------------------------------------------------------------------
# The time loop needs the DTC's noise alone, so only the DTC noise deck runs.
proc model_params_file {root corner out folder command} {
    global model_stages
    set values [corner_values $corner]
    if {$folder eq ""} { set folder [file join $root build params $corner] }
    lassign [model_run_folder $root $corner $folder] folder header netlist
    set failures [model_block_stages $folder $header $netlist $root $corner [dict get $values vdd] dtc]
    if {[llength $failures]} {
        error [join $failures \n]
    }

    set commit [string trim [exec git -C $root rev-parse HEAD]]
    if {[catch {exec git -C $root diff --quiet HEAD -- bench spice fulcrum scripts}]} {
        append commit " with local changes to bench, spice, fulcrum or scripts"
    }
    set stages {}
    foreach {name deck wanted} $model_stages {
        lappend stages --stage-deck $name=bench/$deck
    }
    lappend stages --stage-deck noise_dtc=bench/noise_dtc.sp
    exec python3 -m fulcrum.collect $folder --corner $corner --vdd [dict get $values vdd] \
        --temp [dict get $values temp] --out [file normalize $out] \
        --generated-by $command \
        --commit $commit {*}$stages 2>@1
    puts "params = $out"
    puts "params_cpu_s = [format %.1f [model_cpu_sum $folder]]"
}

# ------------------------------------------------------------------------------
# main
# ------------------------------------------------------------------------------
if {[file normalize $::argv0] ne [file normalize [info script]]} return

# child processes of the jobs
if {[lindex $argv 0] in {--stage --noise-ring --noise-collect}} {
    cd $model_root
    set ::env(PYTHONPATH) $model_root[expr {[info exists ::env(PYTHONPATH)] ? ":$::env(PYTHONPATH)" : ""}]
    if {[catch {
        switch -- [lindex $argv 0] {
            --stage {
                lassign [lrange $argv 1 end] stage_folder header netlist
                run_ngspice $stage_folder run.sp run.log
            }
            --noise-ring {
                lassign [lrange $argv 1 end] noise_folder header netlist vdd
                source [file join $model_root scripts noise.tcl]
                run_ngspice [noise_ring_deck $noise_folder $header $netlist $model_root $vdd] \
                    run.sp run.log
            }
            --noise-collect {
                lassign [lrange $argv 1 end] noise_folder header corner sources
                source [file join $model_root scripts noise.tcl]
                exec {*}[noise_collect_command $noise_folder $header $corner $sources] 2>@1
            }
        }
    } message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}

cd $model_root
set ::env(PYTHONPATH) $model_root[expr {[info exists ::env(PYTHONPATH)] ? ":$::env(PYTHONPATH)" : ""}]

if {[lindex $argv 0] eq "--params"} {
    if {[llength $argv] < 3 || [llength $argv] > 4} {
        puts stderr "usage: tclsh scripts/model.tcl --params CORNER OUT ?FOLDER?"
        exit 2
    }
    lassign $argv option corner out folder
    set command "tclsh scripts/model.tcl --params $corner $out"
    if {[catch {model_params_file $model_root $corner $out $folder $command} message]} {
        foreach line [split $message \n] { puts stderr "model: $line" }
        exit 1
    }
    exit 0
}

if {[info exists ::env(SIGNOFF_DIR)]} {
    set corner  $::env(SIGNOFF_CORNER)
    set folder  [file normalize $::env(SIGNOFF_DIR)]
    set header  [file normalize $::env(SIGNOFF_HEADER)]
    set netlist [file normalize $::env(SIGNOFF_NETLIST)]
    set vdd     $::env(SIGNOFF_VDD)
    set temp    $::env(SIGNOFF_TEMP)
    set command "scripts/model.tcl under signoff (bench model), corner $corner"
} else {
    lassign $argv corner folder
    if {$corner eq ""} { set corner tt }
    set values [corner_values $corner]
    if {$folder eq ""} { set folder [file join $model_root build model $corner] }
    lassign [model_run_folder $model_root $corner $folder] folder header netlist
    set vdd  [dict get $values vdd]
    set temp [dict get $values temp]
    set command "tclsh scripts/model.tcl $corner"
}

if {[catch {model_bench $folder $header $netlist $model_root $corner $vdd $temp $command} message]} {
    foreach line [split $message \n] { puts stderr "model: $line" }
    exit 1
}
