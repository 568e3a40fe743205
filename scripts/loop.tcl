#!/usr/bin/env tclsh
# ==============================================================================
# loop.tcl  closed loop at one corner
# ==============================================================================
# usage: tclsh scripts/loop.tcl ?CORNER? ?--full?
# Under signoff the corner, models and cells come from SIGNOFF_* variables.
# --full runs the whole 3 us loop on transistors, several hours of CPU.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts corners.tcl]
source [file join $root scripts spice.tcl]
source [file join $root scripts model.tcl]

# ------------------------------------------------------------------------------
# channels and run settings
# ------------------------------------------------------------------------------
# lock: 7 + 31/32, moving code: 7 + 1/2
set channels        {lock {7 63488} moving {7 32768}}
set ref_hz          50e6
set phase_error_s   0.5e-9
set ramp_s          2e-9
set free_stop_s     100e-9
set logic_start_s   260e-9
set release_s       325e-9
set settle_s        3.2e-6
set full_s          3e-6
set short_cycles    10
set drift_limit_ps  3.0

# The whole logic of the transistor runs enters track some 290 ns after its
# reset, because ckdiv runs at N = 9 in band 8 until then (near 28 MHz at
# slow) and the register writes cross to it. The reset ends late enough for
# the DTC to settle in those long periods, and the PFD release follows the
# entry.
set whole_start_s   45e-9
set logic_ref_s     2e-9
set whole_release_s 385e-9

set lock_cycles     64
set icp_code        4
set m_divide        2

proc fail {message} {
    catch stop_ngspice
    puts stderr "loop: $message"
    exit 1
}

set full [expr {"--full" in $argv}]
set argv [lsearch -all -inline -not -exact $argv --full]

# ------------------------------------------------------------------------------
# corner, models and cells
# ------------------------------------------------------------------------------
if {[info exists ::env(SIGNOFF_DIR)]} {
    set corner  $::env(SIGNOFF_CORNER)
    set folder  [file normalize $::env(SIGNOFF_DIR)]
    set header  [file normalize $::env(SIGNOFF_HEADER)]
    set netlist [file normalize $::env(SIGNOFF_NETLIST)]
    set vdd     $::env(SIGNOFF_VDD)
    set temp    $::env(SIGNOFF_TEMP)
} else {
    set corner [expr {[llength $argv] ? [lindex $argv 0] : "tt"}]
    set folder [file join $root build loop [expr {$full ? "$corner-full" : $corner}]]
    file mkdir $folder
    set header  [file join $folder header.spice]
    set netlist [file join $folder cells.spice]
    write_file $header "[corner_header $corner]\n"
    write_cells $netlist $root
    set vdd [dict get [corner_values $corner] vdd]
    set temp [dict get [corner_values $corner] temp]
}

# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------
proc bench_stage {name deck} {
    global folder header netlist root
    set stage_folder [file join $folder $name]
    file mkdir $stage_folder
    set body [deck_body [file join $root bench $deck] $root]
    write_file [file join $stage_folder run.sp] \
        "* fulcrum-strobe $name stage\n.include $header\n.include $netlist\n$body\n"
    return [list $stage_folder run.sp run.log]
}

proc run_together {runs} {
    if {[catch {run_ngspice_parallel $runs} message]} { fail $message }
}

proc wait_for {handles} {
    if {[catch {wait_ngspice $handles} message]} { fail $message }
}

proc figure {text name} {
    foreach line [split $text \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $line -> value]
                && [string is double -strict $value]} {
            return $value
        }
    }
    fail "no figure $name"
}

proc python {module args} {
    if {[catch {exec python3 -m fulcrum.$module {*}$args} result]} {
        fail "$module [lindex $args 0]: $result"
    }
    return $result
}

proc channel_hz {channel} {
    lassign [dict get $::channels $channel] n_int frac
    return [expr {2.0 * ($n_int + $frac / 65536.0) * $::ref_hz}]
}

proc cpu_line {name stage_folder} {
    puts "${name}_cpu_s = [format %.0f [cpu_seconds $stage_folder]]"
}

# Port list of a subcircuit, continuation lines joined.
proc subckt_ports {path name} {
    set text [read_file $path]
    regsub -all {\n\+} $text " " text
    if {![regexp -line "^\\.subckt\\s+$name\\s+(.*)\$" $text -> ports]} {
        fail "no subcircuit $name in $path"
    }
    return [string trim $ports]
}

proc wrapped {words} {
    set lines {}
    set line ""
    foreach word $words {
        if {[string length "$line $word"] > 78} {
            lappend lines $line
            set line "+"
        }
        append line " $word"
    }
    lappend lines $line
    return [string trim [join $lines \n]]
}

# DC point of the bias and the DTC alone, which the whole core lacks at slow
# and fast. Its node voltages are the preset of both blocks in every run,
# because from zero the DTC sink bias takes some 300 ns to settle (1 pF
# behind about 25 kohm, pulled low while ibias starts).
proc bias_stage {} {
    global folder header netlist
    set stage_folder [file join $folder bias]
    file mkdir $stage_folder
    write_file [file join $stage_folder run.sp] [join [list \
        "* fulcrum-strobe bias stage" ".include $header" ".include $netlist" \
        "vsup  vdd   0  {vdd}" "vctl  vctrl 0  0.6" \
        "xbias vdd 0 vdd vctrl ibias vring vcobias" "rring vring 0  700" \
        "vin   in    0  0" \
        "xdtc  vdd 0 ibias in 0 0 0 0 0 0 0 out dtc" \
        ".control" "op" "print all" ".endc" ".end"] \n]\n
    return [list $stage_folder run.sp run.log]
}

# ------------------------------------------------------------------------------
# oscillator, DTC and bias stages, side by side
# ------------------------------------------------------------------------------
set osc_run [bench_stage osc osc.sp]
set dtc_run [bench_stage dtc dtc.sp]
set bias_run [bias_stage]
run_together [list $osc_run $dtc_run $bias_run]
set osc [lindex $osc_run 0]
set dtc [lindex $dtc_run 0]
cpu_line osc $osc
cpu_line dtc $dtc
# Nets of a block that touch nothing but rppd terminals.
proc resistor_nets {block} {
    set kinds [dict create]
    foreach line [split [read_file [file join $::root spice $block.spice]] \n] {
        regsub {\$.*} $line "" line
        if {![regexp -nocase {^\s*x} $line]} continue
        set words [lmap word $line { string tolower $word }]
        set model [lsearch -inline -regexp $words {^(sg13|rppd|cap_cmim)}]
        foreach net [lrange $words 1 [expr {[lsearch $words $model] - 1}]] {
            dict lappend kinds $net [expr {$model eq "rppd"}]
        }
    }
    set nets {}
    dict for {net flags} $kinds {
        if {[lsearch $flags 0] < 0} { lappend nets $net }
    }
    return $nets
}
set skip [concat [lmap net [resistor_nets dtc] { set net xdtc.$net }] \
    [lmap net [resistor_nets vcobias] { set net xbias.$net }]]

set bias_nodes {}
foreach line [split [read_file [file join [lindex $bias_run 0] run.log]] \n] {
    # Kit-cell nodes, resistor bodies and nets between rppd alone are left
    # out, because KLU cannot take an .ic on a node without a matrix entry.
    if {[regexp {^\s*(?:v\()?((?:xbias|xdtc)\.[^\s)]+|ibias)\)?\s*=\s*(\S+)\s*$} $line -> node value]
            && [string is double -strict $value]
            && ![regexp {\.(net\d+|dt)$} $node] && $node ni $skip} {
        lappend bias_nodes $node $value
    }
}
if {[llength $bias_nodes] < 20 || ![dict exists $bias_nodes xdtc.nbias]} {
    fail "the bias stage printed no operating point"
}
puts "nbias_dc_v = [format %.4f [dict get $bias_nodes xdtc.nbias]]"

set table [file join $osc osc_table.txt]
if {![file readable $table]} { fail "the oscillator stage wrote no osc_table.txt" }
set rows [dict create]
foreach line [split [read_file $table] \n] {
    set line [string trim $line]
    if {$line eq "" || [string match #* $line]} continue
    if {[llength $line] != 3 || ![string is double -strict [lindex $line 1]] \
            || ![string is double -strict [lindex $line 2]]} {
        fail "unreadable line in osc_table.txt: '$line'"
    }
    lassign $line band vctrl mhz
    dict lappend rows [expr {int($band)}] [list $vctrl [expr {$mhz * 1e6}]]
}

# Band whose vctrl for the channel lies nearest 0.6 V, that vctrl, and the
# band's points as a pwl list.
proc band_fit {f_vco} {
    set best {}
    dict for {band points} $::rows {
        set points [lsort -real -index 0 $points]
        foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
            lassign $low v0 f0
            lassign $high v1 f1
            if {$f_vco < min($f0, $f1) || $f_vco > max($f0, $f1) || $f1 == $f0} continue
            set vctrl [expr {$v0 + ($f_vco - $f0) * ($v1 - $v0) / ($f1 - $f0)}]
            set distance [expr {abs($vctrl - 0.6)}]
            if {$best eq "" || $distance < [lindex $best 2]} {
                set best [list $band $vctrl $distance]
            }
        }
    }
    if {$best eq ""} {
        fail "no band reaches [format %.3f [expr {$f_vco / 1e6}]] MHz within the vctrl window"
    }
    lassign $best band vctrl
    set fit {}
    foreach point [lsort -real -index 0 [dict get $::rows $band]] {
        lappend fit [format %.4f [lindex $point 0]] [format %.6e [lindex $point 1]]
    }
    return [list $band $vctrl $fit]
}

set lsb_ps [figure [figures [file join $dtc run.log]] lsb_ps]
if {$lsb_ps <= 0} { fail "DTC LSB of $lsb_ps ps" }

# ------------------------------------------------------------------------------
# logic and preset of each channel
# ------------------------------------------------------------------------------
# Each channel gets three builds: the modulator and code path alone with a
# fixed K (free-running cores and the settling run) and the whole control
# logic, started in track on the channel's band (transistor runs).
dict for {channel setting} $channels {
    lassign $setting n_int frac
    set f_vco [channel_hz $channel]
    set t_ckp [expr {2.0 / $f_vco}]
    set k_preset [expr {round(64.0 * $t_ckp / ($lsb_ps * 1e-12))}]
    if {$k_preset > 126 * 64} { fail "K of [expr {$k_preset / 64.0}] is beyond its bound of 126" }
    lassign [band_fit $f_vco] band vctrl fit
    set logic [file join $folder logic_$channel]
    foreach target {loop_logic_vvp settle_logic_vvp cosim_vvp} {
        if {[catch {exec make -s -C $root $target VVP_DIR=$logic \
                N_INT=$n_int FRAC=$frac K_PRESET=$k_preset \
                BAND=$band ICP=$icp_code M=$m_divide 2>@1} message]} {
            fail "logic build: $message"
        }
    }
    dict set plan $channel [dict create n_int $n_int frac $frac f_vco $f_vco t_ckp $t_ckp \
        k_preset $k_preset logic $logic band $band vctrl $vctrl fit $fit]
}

# ------------------------------------------------------------------------------
# closed-loop decks
# ------------------------------------------------------------------------------
# Register bits that stay put while only the modulator and code path run.
# High bits ramp with the supply, and every preset bit is low, which leaves
# vctrl free.
proc static_lines {band} {
    set levels [dict create bias_enable 1 pump_enable 1 limit 1 sync 0 mld 1 oe 1 \
        logic_pfd_reset 0]
    foreach {prefix value count} [list icp $::icp_code 3 bnd $band 4 m $::m_divide 3] {
        for {set bit 0} {$bit < $count} {incr bit} {
            dict set levels $prefix$bit [expr {($value >> $bit) & 1}]
        }
    }
    foreach port [subckt_ports [file join $::root spice fulcrum_core.spice] fulcrum_core] {
        if {[regexp {^pre\d+$} $port]} { dict set levels $port 0 }
    }
    set lines [list "* register bits that stay put"]
    dict for {net level} $levels {
        lappend lines [format "v%-15s %-15s 0  %s" $net $net \
            [expr {$level ? "pwl(0 0 [format %.3e $::ramp_s] {vdd})" : "0"}]]
    }
    return [join $lines \n]
}

# Logic of a transistor deck: the modulator and code path (loop) or the
# whole control logic (whole). The whole logic takes its register clock from
# a generator that runs from the start, because the PFD's reference stays
# low until it is placed at the release.
proc logic_lines {kind} {
    if {$kind eq "loop"} {
        return "xlogic vdd vss ckdiv rst_n n3 n2 n1 n0 code6 code5 code4 code3 code2 code1 code0\n+ loop_logic_cosim"
    }
    set ports [subckt_ports [file join $::root bench fulcrum_cosim.inc] fulcrum_logic_cosim]
    set nets [lmap port $ports {
        switch -- $port {
            refclk    { string cat logic_ref }
            pfd_reset { string cat logic_pfd_reset }
            default   { string cat $port }
        }
    }]
    return [join [list \
        "vlogref   logic_refgen 0  pulse(0 {vdd} [format %.3e $::logic_ref_s] 50p 50p 9.95n 20n)" \
        "rlogref   logic_refgen logic_refpad  50" \
        "xlogrefrx logic_ref logic_refpad vdd vss sg13g2_buf_2" \
        [wrapped [concat xlogic $nets fulcrum_logic_cosim]]] \n]
}

proc pump_line {} {
    set ports [subckt_ports [file join $::root spice cp.spice] cp]
    set nets [lmap port $ports { expr {$port eq "en" ? "pump_enable" : $port} }]
    return [wrapped [concat xcp $nets cp]]
}

# Filter preset, with the inner plate of every cap_cmim on vctrl and vzero.
proc filter_ics {prefix value} {
    set volts [format %.5f $value]
    set lines [list ".ic v(vctrl)=$volts" ".ic v(${prefix}xlf.vzero)=$volts"]
    foreach line [split [read_file [file join $::root spice lf.spice]] \n] {
        if {[regexp -nocase {^\s*(x\S+)\s+(vctrl|vzero)\s+\S+\s+cap_cmim\y} $line -> instance]} {
            lappend lines ".ic v(${prefix}xlf.[string tolower $instance].1)=$volts"
        }
    }
    return $lines
}

# One run of a template for a channel, with its logic copied beside the deck.
proc loop_deck {name channel template vvp step stop vctrl free_run} {
    global root header netlist folder vdd
    set setting [dict get $::plan $channel]
    set whole [expr {$vvp eq "fulcrum_cosim.vvp"}]
    set logic_start [expr {$whole ? $::whole_start_s : $::logic_start_s}]
    set release [expr {$whole ? $::whole_release_s : $::release_s}]
    set core [expr {[string match *settle* $template] ? "" : "xcore."}]
    set ics [filter_ics $core $vctrl]
    dict for {node value} $::bias_nodes {
        lappend ics ".ic v($core$node)=[format %.5f $value]"
    }
    set map [list \
        @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root \
        @RAMP@ [format %.3e $::ramp_s] \
        @LOGIC_START@ [format %.6e $logic_start] \
        @LOGIC_START_END@ [format %.6e [expr {$logic_start + 50e-12}]] \
        @LOGIC_INCLUDE@ [file join $root bench [expr {$whole ? "fulcrum_cosim.inc" : "logic_cosim.inc"}]] \
        @LOGIC@ [logic_lines [expr {$whole ? "whole" : "loop"}]] \
        @RELEASE@ [format %.6e $release] \
        @RELEASE_END@ [format %.6e [expr {$release + 50e-12}]] \
        @STATIC_BITS@ [expr {$whole ? "" : [static_lines [dict get $setting band]]}] \
        @CORE@ [wrapped [concat xcore [subckt_ports [file join $root spice fulcrum_core.spice] \
            fulcrum_core] fulcrum_core]] \
        @PUMP@ [pump_line] \
        @VCTRL@ [format %.5f $vctrl] @FIT@ [join [dict get $setting fit] ", "] \
        @FREE_RUN@ $free_run @STEP@ [format %.4e $step] @STOP@ [format %.6e $stop] \
        @HALF@ [expr {$vdd / 2.0}] @VDD@ $vdd @TREF@ [format %.6e [expr {1.0 / $::ref_hz}]] \
        @PHASE@ [format %.4e $::phase_error_s] @DATA@ wave.txt \
        @IC@ [join $ics \n]]
    set stage_folder [file join $folder $name]
    file mkdir $stage_folder
    file copy -force [file join [dict get $setting logic] $vvp] $stage_folder
    write_file [file join $stage_folder run.sp] \
        [string map $map [read_file [file join $root bench $template]]]
    return [list $stage_folder run.sp run.log]
}

proc transistor_step {channel} {
    return [expr {[dict get $::plan $channel t_ckp] / 2.0 / 50}]
}

set lock_setting [dict get $plan lock]
set lock_args [list --vdd $vdd --n-int [dict get $lock_setting n_int] \
    --frac [dict get $lock_setting frac] --f-ref $ref_hz --min-cycles $lock_cycles]

# ------------------------------------------------------------------------------
# settling run and free-running cores, side by side
# ------------------------------------------------------------------------------
set loop_columns {ref fbdtc ckvco vctrl reload n3 n2 n1 n0
    code6 code5 code4 code3 code2 code1 code0 pfd_reset pump_enable}
set settle_columns ref,fbdtc,ckvco,vctrl,reload,pfd_reset
# The settling run's oscillator is the bench fit itself, so its preset is
# the fit's vctrl. The transistor runs take theirs from a free-running core.
set settle_run [loop_deck settle lock loop_settle_template.sp settle_logic.vvp 100e-12 \
    [expr {$release_s + $settle_s}] [dict get $lock_setting vctrl] 0]
set free_runs {}
if {!$full} { set settle_handle [start_ngspice {*}$settle_run] }
dict for {channel setting} $plan {
    if {$full && $channel ne "lock"} continue
    lappend free_runs [loop_deck free_$channel $channel loop_template.sp loop_logic.vvp \
        [transistor_step $channel] $free_stop_s [dict get $setting vctrl] 1]
}
run_together $free_runs

set free_start_s [expr {$free_stop_s - 20e-9}]
dict for {channel setting} $plan {
    if {$full && $channel ne "lock"} continue
    set run [file join $folder free_$channel]
    set text [python loopruns free [file join $run wave.txt] --vdd $vdd \
        --start $free_start_s --stop $free_stop_s \
        --fit [join [dict get $setting fit] ,] --vctrl [dict get $setting vctrl] \
        --n-int [dict get $setting n_int] --frac [dict get $setting frac] --f-ref $ref_hz]
    foreach name {free_mhz free_change_ppm vctrl_preset_v} {
        puts "${channel}_$name = [figure $text $name]"
    }
    dict set plan $channel preset [figure $text vctrl_preset_v]
    cpu_line free_$channel $run
}

# ------------------------------------------------------------------------------
# whole transistor loop
# ------------------------------------------------------------------------------
if {$full} {
    set run [loop_deck full lock loop_template.sp fulcrum_cosim.vvp [transistor_step lock] \
        [expr {$whole_release_s + $full_s}] [dict get $plan lock preset] 0]
    run_together [list $run]
    set run [lindex $run 0]
    puts [python measure lock [file join $run wave.txt] {*}$lock_args \
        --columns [join $loop_columns ,]]
    cpu_line full $run
    puts "band = [dict get $lock_setting band]"
    puts "vctrl_preset_v = [format %.4f [dict get $plan lock preset]]"
    exit 0
}

# ------------------------------------------------------------------------------
# ten transistor cycles at both channels
# ------------------------------------------------------------------------------
set short_stop [expr {$whole_release_s + ($short_cycles + 1.5) / $ref_hz}]
set short_handles {}
dict for {channel setting} $plan {
    lappend short_handles [start_ngspice {*}[loop_deck short_$channel $channel \
        loop_template.sp fulcrum_cosim.vvp [transistor_step $channel] $short_stop \
        [dict get $plan $channel preset] 0]]
}

# Block benches of the model, for its run of the same phase step. They read
# nothing of the loop runs, so they go beside them.
set model_folder [file join $folder model]
file mkdir $model_folder
set model_failures [model_block_stages $model_folder $header $netlist $root $corner $vdd]
if {[llength $model_failures]} { fail "model stages: [join $model_failures {; }]" }
set params [file join $model_folder params.json]
python collect $model_folder --corner $corner --vdd $vdd --temp $temp \
    --generated-by "tclsh scripts/loop.tcl $corner" --out $params

wait_for [concat $short_handles [list $settle_handle]]

set settle [lindex $settle_run 0]
set text [python measure lock [file join $settle wave.txt] {*}$lock_args \
    --columns $settle_columns]
puts $text
set drift [python loopruns free [file join $settle wave.txt] --vdd $vdd \
    --columns $settle_columns --start [expr {$logic_start_s - 20e-9}] \
    --stop $logic_start_s --logic-start $logic_start_s]
puts "settle_dtc_drift_ps = [figure $drift dtc_drift_ps]"
set settle_pairing [python loopruns pairing [file join $settle wave.txt] --vdd $vdd \
    --columns $settle_columns --release $release_s]
puts "settle_unpaired_edges = [figure $settle_pairing unpaired_edges]"
puts "settle_pfd_release_ns = [figure $settle_pairing pfd_release_ns]"
cpu_line settle $settle

# ------------------------------------------------------------------------------
# model against the settling run on the same phase step
# ------------------------------------------------------------------------------
set transistor_steps [file join $settle trajectory.txt]
set text [python measure trajectory [file join $settle wave.txt] --vdd $vdd \
    --columns $settle_columns --release $release_s --out $transistor_steps]
set edges [expr {int([figure $text trajectory_edges])}]
set model_steps [file join $model_folder step.txt]
python timeloop step $params --n-int [dict get $lock_setting n_int] \
    --frac [dict get $lock_setting frac] --k [expr {[dict get $lock_setting k_preset] / 64.0}] \
    --band [dict get $lock_setting band] --vctrl [dict get $lock_setting vctrl] \
    --phase $phase_error_s --cycles $edges --icp $icp_code --out $model_steps
set text [python timeloop agree $model_steps $transistor_steps \
    --frac [dict get $lock_setting frac] --phase $phase_error_s]
puts "agree_pct = [format %.2f [figure $text agree_pct]]"
puts "model_stages_cpu_s = [format %.0f [model_cpu_sum $model_folder]]"

set problems {}
dict for {channel setting} $plan {
    set run [file join $folder short_$channel]
    set text [python loopruns short [file join $run wave.txt] --vdd $vdd \
        --release $whole_release_s --lsb [expr {$lsb_ps * 1e-12}] \
        --cycles $short_cycles]
    foreach line [split $text \n] { puts "${channel}_$line" }
    cpu_line short_$channel $run
    if {[figure $text short_count_errors] != 0} {
        lappend problems "$channel channel: a feedback period differs from its count and codes"
    }
    if {[figure $text short_sign_ok] != 1} {
        lappend problems "$channel channel: vctrl moves the wrong way"
    }
    if {[figure $text short_unpaired_edges] != 0} {
        lappend problems "$channel channel: a feedback edge reached the PFD before the paired one"
    }
    if {[figure $text short_dtc_drift_ps] > $drift_limit_ps} {
        lappend problems "$channel channel: the DTC is still settling when the logic starts"
    }
    if {$channel eq "moving" && [figure $text short_count_codes_moved] < $short_cycles} {
        lappend problems "moving channel: the code did not move every cycle"
    }
}
if {[figure $drift dtc_drift_ps] > $drift_limit_ps} {
    lappend problems "settling run: the DTC is still settling when the logic starts"
}
if {[figure $settle_pairing unpaired_edges] != 0} {
    lappend problems "settling run: a feedback edge reached the PFD before the paired one"
}

puts "band = [dict get $lock_setting band]"
puts "vctrl_fit_v = [format %.4f [dict get $lock_setting vctrl]]"
puts "vctrl_preset_v = [format %.4f [dict get $plan lock preset]]"
puts "k_preset = [format %.3f [expr {[dict get $lock_setting k_preset] / 64.0}]]"
puts "lsb_ps = $lsb_ps"
puts "release_ns = [format %.1f [expr {$release_s * 1e9}]]"
puts "transistor_release_ns = [format %.1f [expr {$whole_release_s * 1e9}]]"
if {[catch {exec python3 -m fulcrum.plots lock [file join $settle wave.txt] \
        [file join $folder loop_lock_$corner.png] --vdd $vdd \
        --columns $settle_columns --start $release_s \
        --title "settling run (behavioural oscillator and dividers), $corner, 7 + 31/32"} message]} {
    fail "lock plot: $message"
}
if {[llength $problems]} { fail [join $problems "; "] }
