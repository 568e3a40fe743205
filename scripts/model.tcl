#!/usr/bin/env tclsh
# ==============================================================================
# model.tcl  block benches and the phase-domain model
# ==============================================================================
# usage: tclsh scripts/model.tcl ?CORNER?
# Under signoff the corner, models and cells come from SIGNOFF_* variables.
# scripts/loop.tcl sources this file for its procs, so the main part at the end
# runs only when the file is the script itself.

set model_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $model_root scripts corners.tcl]
source [file join $model_root scripts spice.tcl]

# ------------------------------------------------------------------------------
# stages and the figures each must print
# ------------------------------------------------------------------------------
# Longest first, so the short decks fill in beside them. A figure written a|b
# may appear under either name.
set model_stages {
    osc         osc.sp          {cover_low_mhz cover_high_mhz overlap_min_pct}
    dtc         dtc.sp          {lsb_ps inl_lsb range_ns t0_ps}
    pfd         pfd.sp          {reset_pulse_ns wide_threshold_ns lim_cap_ns}
    cp_tran     cp_tran.sp      {lock_point_030_ps lock_point_040_ps lock_point_050_ps lock_point_060_ps
                                 lock_point_070_ps lock_point_080_ps lock_point_090_ps
                                 qcycle_030_fc qcycle_060_fc qcycle_090_fc cvctrl_ff}
    dtc_memory  dtc_memory.sp   {memory_spread_ps}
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
    fbdiv_count fbdiv_count.sp  {delay_ps}
    lf_check    lf_check.sp     {r1_kohm c1_pf c2_pf}
}

# Runs side by side. The noise stage counts twice, because it runs two decks
# of its own at once.
set model_slots [expr {[info exists ::env(MODEL_JOBS)] ? $::env(MODEL_JOBS) : 2}]
set model_noise_weight 2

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

# Runs jobs {name weight command} with at most 'slots' weight at once and
# returns {name {status output} ...}. A job heavier than the slots runs alone.
proc model_run_jobs {jobs slots} {
    global model_job_output model_job_finished model_job_event
    set model_job_finished {}
    set names [dict create]
    set results [dict create]
    set queue $jobs
    set used 0
    while {[llength $queue] || [dict size $names]} {
        while {[llength $queue]} {
            lassign [lindex $queue 0] name weight command
            if {[dict size $names] && $used + $weight > $slots} break
            set queue [lrange $queue 1 end]
            set channel [open |[concat $command [list 2>@1]] r]
            fconfigure $channel -blocking 0
            set model_job_output($channel) ""
            fileevent $channel readable [list model_job_read $channel]
            dict set names $channel [list $name $weight]
            incr used $weight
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
# block benches and noise stage, side by side
# ------------------------------------------------------------------------------
# Returns a list of failure messages, empty when every stage ran and printed
# every figure it should.
proc model_block_stages {folder header netlist root corner vdd} {
    global model_stages model_slots model_noise_weight
    set failures {}
    set jobs {}

    set noise_folder [file join $folder noise]
    file delete -force $noise_folder
    file mkdir $noise_folder
    if {![file readable [file join $root scripts noise.tcl]]} {
        lappend failures "the noise stage needs scripts/noise.tcl (proc noise_stage), which does not exist"
    } else {
        lappend jobs [list noise $model_noise_weight \
            [list [info nameofexecutable] [file join $root scripts model.tcl] --noise \
                 $noise_folder $header $netlist $corner $vdd]]
    }
    foreach {name deck wanted} $model_stages {
        if {[catch {model_write_stage $folder $header $netlist $root $name $deck} stage_folder]} {
            lappend failures $stage_folder
            continue
        }
        lappend jobs [list $name 1 [list [info nameofexecutable] [file join $root scripts model.tcl] \
                                        --stage $stage_folder]]
    }

    set results [model_run_jobs $jobs $model_slots]
    dict for {name result} $results {
        lassign $result status output
        if {$status} {
            lappend failures "stage $name failed: [string trim [string range $output end-600 end]]"
        }
    }
    foreach {name deck wanted} $model_stages {
        if {![dict exists $results $name] || [lindex [dict get $results $name] 0]} continue
        set missing [model_missing_figures [file join $folder $name] $wanted]
        if {[llength $missing]} {
            lappend failures "stage $name (bench/$deck) printed no [join $missing {, }]"
        }
    }
    if {[dict exists $results noise] && ![lindex [dict get $results noise] 0]
            && ![file readable [file join $noise_folder noise.json]]} {
        lappend failures "the noise stage wrote no noise.json"
    }
    if {[dict exists $results osc] && ![file readable [file join $folder osc osc_table.txt]]} {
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

# Runs the model on params.json and prints its figures. Returns failure messages.
proc model_figures {folder params} {
    global model_slots
    set models [dict create \
        loopmodel {bw_min_mhz bw_max_mhz pm_min_deg} \
        spurs     {ref_spur_dbc frac_spur_dbc} \
        jitter    {jitter_ps} \
        coldstart {coldstart_us} \
        relock    {relock_us}]
    set jobs [list \
        [model_python $folder loopmodel fulcrum.loopmodel $params] \
        [model_python $folder spurs fulcrum.spurs $params] \
        [model_python $folder jitter fulcrum.noise jitter --params $params \
             --noise [file join $folder noise noise.json]] \
        [model_python $folder coldstart fulcrum.timeloop coldstart $params] \
        [model_python $folder relock fulcrum.timeloop relock $params]]
    set results [model_run_jobs $jobs $model_slots]

    set failures {}
    dict for {label names} $models {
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
    if {[llength $failures]} {
        error [join $failures \n]
    }
    return $params
}

# ------------------------------------------------------------------------------
# main
# ------------------------------------------------------------------------------
if {[file normalize $::argv0] ne [file normalize [info script]]} return

# one stage deck, run in a child process
if {[lindex $argv 0] eq "--stage"} {
    if {[catch {run_ngspice [lindex $argv 1] run.sp run.log} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}

# the noise stage, run in a child process
if {[lindex $argv 0] eq "--noise"} {
    lassign [lrange $argv 1 end] noise_folder header netlist corner vdd
    if {[catch {
        source [file join $model_root scripts noise.tcl]
        noise_stage $noise_folder $header $netlist $model_root $corner $vdd
    } message]} {
        puts stderr "noise stage: $message"
        exit 1
    }
    exit 0
}

cd $model_root
set ::env(PYTHONPATH) $model_root[expr {[info exists ::env(PYTHONPATH)] ? ":$::env(PYTHONPATH)" : ""}]
if {[info exists ::env(SIGNOFF_DIR)]} {
    set corner  $::env(SIGNOFF_CORNER)
    set folder  [file normalize $::env(SIGNOFF_DIR)]
    set header  [file normalize $::env(SIGNOFF_HEADER)]
    set netlist [file normalize $::env(SIGNOFF_NETLIST)]
    set vdd     $::env(SIGNOFF_VDD)
    set temp    $::env(SIGNOFF_TEMP)
    set command "scripts/model.tcl under signoff (bench model), corner $corner"
} else {
    set corner [expr {[llength $argv] ? [lindex $argv 0] : "tt"}]
    set values [corner_values $corner]
    set folder [file join $model_root build model $corner]
    file mkdir $folder
    set header  [file join $folder header.spice]
    set netlist [file join $folder cells.spice]
    write_file $header "[corner_header $corner]\n"
    write_cells $netlist $model_root
    set vdd  [dict get $values vdd]
    set temp [dict get $values temp]
    set command "tclsh scripts/model.tcl $corner"
}

if {[catch {model_bench $folder $header $netlist $model_root $corner $vdd $temp $command} message]} {
    foreach line [split $message \n] { puts stderr "model: $line" }
    exit 1
}
