#!/usr/bin/env tclsh
# ==============================================================================
# loop.tcl  closed loop at one corner
# ==============================================================================
# usage: tclsh scripts/loop.tcl ?CORNER? ?--full?
# Under signoff the corner, models and cells come from SIGNOFF_* variables.
#
# A 3 us run with every block on transistors takes several hours of CPU,
# so the bench runs the two that stand in for it: the settling run with a
# behavioural oscillator and dividers fitted at this corner, and ten
# reference cycles on transistors alone, started near lock. --full runs the
# whole transistor loop for 3 us instead.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts corners.tcl]
source [file join $root scripts spice.tcl]

# ------------------------------------------------------------------------------
# channel and run settings
# ------------------------------------------------------------------------------
set channel_int    7
set channel_frac   63488
set ref_hz         50e6
set phase_error_s  0.5e-9
set settle_s       3e-6
set short_cycles   10
set release_s      60e-9
set icp_code       4
set m_divide       2

proc fail {message} {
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
} else {
    set corner [expr {[llength $argv] ? [lindex $argv 0] : "tt"}]
    set folder [file join $root build loop [expr {$full ? "$corner-full" : $corner}]]
    file mkdir $folder
    set header  [file join $folder header.spice]
    set netlist [file join $folder cells.spice]
    write_file $header "[corner_header $corner]\n"
    write_cells $netlist $root
    set vdd [dict get [corner_values $corner] vdd]
}

proc run_stage {stage_folder text} {
    file mkdir $stage_folder
    write_file [file join $stage_folder run.sp] $text
    if {[catch {run_ngspice $stage_folder run.sp run.log} message]} { fail $message }
    return $stage_folder
}

proc bench_stage {name deck} {
    global folder header netlist root
    set body [deck_body [file join $root bench $deck] $root]
    run_stage [file join $folder $name] \
        "* fulcrum-strobe $name stage\n.include $header\n.include $netlist\n$body\n"
}

proc figure {stage_folder name} {
    foreach line [split [figures [file join $stage_folder run.log]] \n] {
        if {[regexp "^$name = (\\S+)$" $line -> value]} { return $value }
    }
    fail "stage [file tail $stage_folder] printed no $name"
}

proc measure {args} {
    if {[catch {exec python3 -m fulcrum.measure {*}$args} result]} {
        fail "measurement [lindex $args 0]: $result"
    }
    return $result
}

proc loopruns {args} {
    if {[catch {exec python3 -m fulcrum.loopruns {*}$args} result]} {
        fail "loop check [lindex $args 0]: $result"
    }
    return $result
}

set f_vco [expr {2.0 * ($channel_int + $channel_frac / 65536.0) * $ref_hz}]
set t_ckp [expr {2.0 / $f_vco}]

# ------------------------------------------------------------------------------
# oscillator: band, vctrl and the band's tuning curve
# ------------------------------------------------------------------------------
set osc [bench_stage osc osc.sp]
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
set best {}
dict for {band points} $rows {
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
foreach point [lsort -real -index 0 [dict get $rows $band]] {
    lappend fit [format %.4f [lindex $point 0]] [format %.6e [lindex $point 1]]
}

# ------------------------------------------------------------------------------
# DTC gain: K = T_ckp / t_lsb
# ------------------------------------------------------------------------------
set dtc [bench_stage dtc dtc.sp]
set lsb_ps [figure $dtc lsb_ps]
if {$lsb_ps <= 0} { fail "DTC LSB of $lsb_ps ps" }
set k_preset [expr {round(64.0 * $t_ckp / ($lsb_ps * 1e-12))}]
if {$k_preset > 126 * 64} { fail "K of [expr {$k_preset / 64.0}] is beyond its bound of 126" }

# ------------------------------------------------------------------------------
# logic for the runs
# ------------------------------------------------------------------------------
set logic_folder [file join $folder logic]
foreach target {loop_logic_vvp settle_logic_vvp} {
    if {[catch {exec make -s -C $root $target VVP_DIR=$logic_folder \
            N_INT=$channel_int FRAC=$channel_frac K_PRESET=$k_preset 2>@1} message]} {
        fail "logic build: $message"
    }
}

# ------------------------------------------------------------------------------
# closed-loop decks
# ------------------------------------------------------------------------------
proc static_lines {band} {
    set levels [dict create bias_enable 1 pump_enable 1 limit 1 pre1 0 pre0 0 sync 0 mld 1 oe 1]
    foreach {prefix value count} [list icp $::icp_code 3 bnd $band 4 m $::m_divide 3] {
        for {set bit 0} {$bit < $count} {incr bit} {
            dict set levels $prefix$bit [expr {($value >> $bit) & 1}]
        }
    }
    set lines {}
    dict for {net level} $levels {
        lappend lines [format "v%-12s %-12s 0  %s" $net $net [expr {$level ? "{vdd}" : "0"}]]
    }
    return [join $lines \n]
}

# One run of a template, with the logic's .vvp copied beside the deck. The
# PFD is held in reset until the release; the deck then places the reference
# phase_error_s after the next feedback edge.
proc loop_run {name template vvp step duration} {
    global root header netlist band vctrl release_s fit folder logic_folder vdd phase_error_s ref_hz
    set map [list \
        @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root \
        @RELEASE@ [format %.6e $release_s] @RELEASE_END@ [format %.6e [expr {$release_s + 50e-12}]] \
        @STATIC_BITS@ [static_lines $band] @VCTRL@ [format %.5f $vctrl] @FIT@ [join $fit ", "] \
        @STEP@ [format %.4e $step] @STOP@ [format %.6e [expr {$release_s + $duration}]] \
        @HALF@ [expr {$vdd / 2.0}] @VDD@ $vdd @TREF@ [format %.6e [expr {1.0 / $ref_hz}]] \
        @PHASE@ [format %.4e $phase_error_s] @DATA@ wave.txt]
    set stage_folder [file join $folder $name]
    file mkdir $stage_folder
    file copy -force [file join $logic_folder $vvp] $stage_folder
    run_stage $stage_folder [string map $map [read_file [file join $root bench $template]]]
}

set lock_args [list --vdd $vdd --n-int $channel_int --frac $channel_frac --f-ref $ref_hz]
set transistor_step [expr {$t_ckp / 2.0 / 50}]

if {$full} {
    set run [loop_run full loop_template.sp loop_logic.vvp $transistor_step $settle_s]
    puts [measure lock [file join $run wave.txt] {*}$lock_args]
    puts "full_cpu_s = [format %.0f [cpu_seconds $run]]"
    set plot_run $run
    set plot_title "every block on transistors, $corner, 7 + 31/32"
} else {
    # settling run: behavioural oscillator and dividers
    set settle [loop_run settle loop_settle_template.sp settle_logic.vvp 100e-12 $settle_s]
    puts [measure lock [file join $settle wave.txt] {*}$lock_args]
    puts "settle_cpu_s = [format %.0f [cpu_seconds $settle]]"

    # ten reference cycles on transistors alone
    set short [loop_run short loop_template.sp loop_logic.vvp $transistor_step \
        [expr {($short_cycles + 0.5) / $ref_hz}]]
    set checks [loopruns short [file join $short wave.txt] --vdd $vdd --n-int $channel_int \
        --frac $channel_frac --f-ref $ref_hz \
        --release $release_s --cycles $short_cycles]
    puts $checks
    puts "short_cpu_s = [format %.0f [cpu_seconds $short]]"
    if {![regexp {short_count_errors = 0(\.0+)?\s} "$checks\n"] || ![regexp {short_sign_ok = 1(\.0+)?\s} "$checks\n"]} {
        fail "ten transistor cycles show a wrong count or a correction of the wrong sign"
    }
    set plot_run $settle
    set plot_title "settling run (behavioural oscillator and dividers), $corner, 7 + 31/32"
}

puts "band = $band"
puts "vctrl_preset_v = [format %.4f $vctrl]"
puts "k_preset = [format %.3f [expr {$k_preset / 64.0}]]"
if {[catch {exec python3 -m fulcrum.plots lock [file join $plot_run wave.txt] \
        [file join $folder loop_lock_$corner.png] --vdd $vdd --title $plot_title \
        --start $release_s} message]} {
    fail "lock plot: $message"
}
