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
# model stages, run as a child of the bench
# ------------------------------------------------------------------------------
# The model's step run needs every block stage but the oscillator and DTC,
# which the bench has run already, and no noise deck.
set step_stages {cp_tran fbdiv_count dtc_memory pfd cp_pre cp_dc bbpd_offset lf_check}

if {[lindex $argv 0] eq "--model-stages"} {
    lassign [lrange $argv 1 end] folder header netlist corner vdd
    set failures [model_block_stages $folder $header $netlist $root $corner $vdd none $step_stages]
    foreach failure $failures { puts stderr $failure }
    exit [expr {[llength $failures] ? 1 : 0}]
}

# ------------------------------------------------------------------------------
# channels and run settings
# ------------------------------------------------------------------------------
# settling run: 7 + 31/32. Transistor runs: 7 + 23/32, whose code moves by a
# quarter of K or more every cycle, reaches 7/8 of K and takes counts 7 and 8.
set channels        {lock {7 63488} moving {7 47104}}
set ref_hz          50e6
set phase_error_s   0.5e-9
# Before the logic starts, the feedback edges of the free-running core sweep
# past both edges of the reference, and the DTC delay moves by up to 4.3 ps
# in a cycle where a reference edge falls within 0.5 ns of its trip. Those
# passes fall near 53, 123 and 193 ns at every corner, so the settling run's
# logic starts at 115 ns and the drift check sees the four edges between the
# first two passes, the DTC's own settling and not the sweep.
set logic_start_s   115e-9
set release_s       180e-9
set settle_s        2.6e-6
set full_s          3e-6
set short_cycles    10
set drift_limit_ps  3.0
set free_offset_limit_pct 0.5

# The free-running core starts at full supply and runs its window once the
# ring has started.
set free_window_s   20e-9
set free_stop_s     30e-9

# The whole logic of the transistor runs enters track on the third ckdiv
# falling edge after its reset, because the harness loads the ckdiv side of
# its settings directly. The reset ends at 110 ns and the entry follows near
# 170 ns. At fast the DTC delay still moves by 3.3 ps in a cycle near 90 ns
# and settles within 1.4 ps by 110 ns. The run fails if the entry has not
# come by entry_limit_s.
set whole_start_s   110e-9
set logic_ref_s     1e-9
set entry_limit_s   250e-9

# Every preset node is held at its preset until hold_s (see the templates).
set hold_s          2e-9

set lock_cycles     64
set icp_code        4
set m_divide        2

proc fail {message} {
    catch stop_ngspice
    catch stop_model_stages
    puts stderr "loop: $message"
    exit 1
}

set full [expr {"--full" in $argv}]
set argv [lsearch -all -inline -not -exact $argv --full]
set transistor_channel [expr {$full ? "lock" : "moving"}]
set bench_start [clock milliseconds]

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
    file delete -force $folder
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
# Written as the model bench writes its stages
proc bench_stage {name deck} {
    global folder header netlist root
    set stage_folder [model_write_stage $folder $header $netlist $root $name $deck]
    return [list $stage_folder run.sp run.log]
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

# Each command is timed into a file of its own, so the bench's CPU counts it.
proc python {module args} {
    set timing [file join $::folder cpu_python_[incr ::python_runs].txt]
    if {[catch {exec /usr/bin/time -f "%U %S" -o $timing python3 -m fulcrum.$module {*}$args} result]} {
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

# Instance line of a block, its ports renamed through a map and otherwise
# kept, so a port added to the subcircuit needs only its entry here.
proc instance_line {instance block map} {
    set ports [subckt_ports [file join $::root spice $block.spice] $block]
    set nets [lmap port $ports {
        expr {[dict exists $map $port] ? [dict get $map $port] : $port}
    }]
    return [wrapped [concat $instance $nets $block]]
}

# Levels of a bus, MSB first, as port and level pairs.
proc bit_levels {prefix value count} {
    set levels {}
    for {set bit [expr {$count - 1}]} {$bit >= 0} {incr bit -1} {
        lappend levels $prefix$bit [expr {($value >> $bit) & 1}]
    }
    return $levels
}

# ------------------------------------------------------------------------------
# DC point of the bias, pump, PFD and DTC
# ------------------------------------------------------------------------------
# The whole core has no DC point at slow and fast, so these blocks alone
# give the preset of every run. The pump is solved enabled and disabled,
# because the settling and free-running runs enable it from the start and
# the whole logic only at the entry. The PFD is in reset, as in every run
# before the release. The DTC holds its trained trim, which sets no node
# but its switch gates, so its sink and replica gates have a DC point of
# their own.
proc bias_stage {trim} {
    global folder header netlist icp_code
    set stage_folder [file join $folder bias]
    file mkdir $stage_folder
    set pump [dict create up up upb upb dn dn dnb dnb pre3 0 pre2 0 pre1 0 pre0 0 vss 0]
    foreach bit {2 1 0} {
        dict set pump icp$bit [expr {($icp_code >> $bit) & 1 ? "vdd" : "0"}]
    }
    set dtc [dict create vss 0 ref 0 code6 0 code5 0 code4 0 code3 0 code2 0 code1 0 code0 0]
    foreach {port level} [bit_levels trim $trim 5] {
        dict set dtc $port [expr {$level ? "vdd" : "0"}]
    }
    set lines [list "* fulcrum-strobe bias stage" ".include $header" ".include $netlist" \
        "vsup  vdd   0  {vdd}" "vctl  vctrl 0  0.6" \
        "xbias vdd 0 vdd vctrl ibias vring vcobias" "rring vring 0  700" \
        "vin   in    0  0" \
        [instance_line xdtc dtc $dtc] \
        [instance_line xpfd pfd {vss 0 ref 0 fb 0 rst vdd lim 0}] \
        [instance_line xcpon cp [dict merge $pump {en vdd vctrl vctrl}]] \
        [instance_line xcpoff cp [dict merge $pump {en 0 vctrl vctrl}]] \
        ".control" "op" "print all" ".endc" ".end"]
    write_file [file join $stage_folder run.sp] [join $lines \n]\n
    return [list $stage_folder run.sp run.log]
}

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

# ------------------------------------------------------------------------------
# oscillator, DTC and bias stages, side by side
# ------------------------------------------------------------------------------
set osc_run [bench_stage osc osc.sp]
set dtc_run [bench_stage dtc dtc.sp]
set osc_handle [start_ngspice {*}$osc_run]
wait_for [list [start_ngspice {*}$dtc_run]]
set osc [lindex $osc_run 0]
set dtc [lindex $dtc_run 0]

# Every closed-loop deck holds the trim that the DTC stage trained.
set trim_code [figure [figures [file join $dtc run.log]] trim_code]
if {$trim_code != round($trim_code) || $trim_code < 0 || $trim_code > 31} {
    fail "DTC trim code of $trim_code"
}
set trim_code [expr {int(round($trim_code))}]
set bias_run [bias_stage $trim_code]
wait_for [list $osc_handle [start_ngspice {*}$bias_run]]
cpu_line osc $osc
cpu_line dtc $dtc
cpu_line bias [lindex $bias_run 0]

# Kit-cell nodes, resistor bodies and nets between rppd alone are left out,
# because KLU cannot take an .ic on a node without a matrix entry.
set skip {}
foreach {block instances} {dtc xdtc vcobias xbias pfd xpfd cp {xcpon xcpoff}} {
    foreach net [resistor_nets $block] {
        foreach instance $instances { lappend skip $instance.$net }
    }
}
set bias_nodes {}
foreach line [split [read_file [file join [lindex $bias_run 0] run.log]] \n] {
    if {[regexp {^\s*(?:v\()?((?:xbias|xdtc|xpfd|xcpon|xcpoff)\.[^\s)]+|ibias|up|upb|dn|dnb|wide)\)?\s*=\s*(\S+)\s*$} \
            $line -> node value]
            && [string is double -strict $value]
            && ![regexp {\.(net\d+|dt)$} $node] && $node ni $skip} {
        lappend bias_nodes $node $value
    }
}
if {[llength $bias_nodes] < 40 || ![dict exists $bias_nodes xdtc.nbias]
        || ![dict exists $bias_nodes xdtc.ncopy]
        || ![dict exists $bias_nodes xbias.fgate] || ![dict exists $bias_nodes xcpoff.enb]} {
    fail "the bias stage printed no operating point"
}
puts "trim_code = $trim_code"
puts "nbias_dc_v = [format %.4f [dict get $bias_nodes xdtc.nbias]]"
puts "fgate_dc_v = [format %.4f [dict get $bias_nodes xbias.fgate]]"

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
# The settling channel gets the modulator and code path with a fixed K
# around the behavioural counter. The transistor channel gets the same
# logic alone for its free-running core and the whole control logic,
# started in track on the channel's band, for the transistor run.
dict for {channel setting} $channels {
    if {$full && $channel ne $transistor_channel} continue
    lassign $setting n_int frac
    set f_vco [channel_hz $channel]
    set t_ckp [expr {2.0 / $f_vco}]
    set k_preset [expr {round(64.0 * $t_ckp / ($lsb_ps * 1e-12))}]
    if {$k_preset > 126 * 64} { fail "K of [expr {$k_preset / 64.0}] is beyond its bound of 126" }
    lassign [band_fit $f_vco] band vctrl fit
    set logic [file join $folder logic_$channel]
    set targets [expr {$channel eq $transistor_channel ? {loop_logic_vvp cosim_vvp} : {settle_logic_vvp}}]
    foreach target $targets {
        # The harness drives trim from its TRIM parameter, which rtl.mk does not pass.
        set compiler [expr {$target eq "cosim_vvp" ? "iverilog -P fulcrum_cosim.TRIM=$trim_code" : "iverilog"}]
        if {[catch {exec make -s -C $root $target VVP_DIR=$logic \
                N_INT=$n_int FRAC=$frac K_PRESET=$k_preset \
                BAND=$band ICP=$icp_code M=$m_divide IVERILOG=$compiler 2>@1} message]} {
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
# Every preset bit is low, which leaves vctrl free.
proc static_lines {band} {
    set levels [dict create bias_enable 1 pump_enable 1 limit 1 sync 0 mld 1 oe 1 \
        logic_pfd_reset 0]
    set levels [dict merge $levels [bit_levels icp $::icp_code 3] [bit_levels bnd $band 4] \
        [bit_levels m $::m_divide 3] [bit_levels trim $::trim_code 5]]
    foreach port [subckt_ports [file join $::root spice fulcrum_core.spice] fulcrum_core] {
        if {[regexp {^pre\d+$} $port]} { dict set levels $port 0 }
    }
    set lines [list "* register bits that stay put"]
    dict for {net level} $levels {
        lappend lines [format "v%-15s %-15s 0  %s" $net $net [expr {$level ? "{vdd}" : "0"}]]
    }
    return [join $lines \n]
}

# Levels of the whole logic's outputs in reset, the starting guess for its
# kit buffers. The deck's PFD hold is high, so pfd_reset is too.
proc whole_levels {band} {
    set levels [dict create bias_enable 1 pump_enable 0 pfd_reset 1 limit 0 sync 0 \
        mld 0 oe 0 lock 0 ref_lost 0]
    set levels [dict merge $levels [bit_levels pre 0 4] [bit_levels icp $::icp_code 3] \
        [bit_levels bnd $band 4] [bit_levels n 9 4] [bit_levels code 0 7] \
        [bit_levels m $::m_divide 3] [bit_levels trim $::trim_code 5]]
    return $levels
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
    return [instance_line xcp cp {en pump_enable}]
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

# DC nodes of the bias stage under their names in a deck. The pump's come
# from the instance solved with the deck's enable.
proc bias_ics {core pump_on} {
    set pump [expr {$pump_on ? "xcpon" : "xcpoff"}]
    set other [expr {$pump_on ? "xcpoff" : "xcpon"}]
    set lines {}
    dict for {node value} $::bias_nodes {
        if {[string match $other.* $node]} continue
        regsub "^$pump\\." $node "xcp." node
        lappend lines ".ic v($core$node)=[format %.5f $value]"
    }
    return $lines
}

# Sources and switches that hold the nodes of .ic lines until hold_s. The
# PFD's own nodes are only preset, because the PFD stays in reset.
proc hold_lines {ics} {
    set lines [list [format "vholdctl hold_ctl 0  pwl(0 {vdd} %.3e {vdd} %.3e 0)" \
        $::hold_s [expr {$::hold_s + 50e-12}]]]
    set index 0
    foreach line $ics {
        if {![regexp {^\.ic v\((\S+)\)=(\S+)$} $line -> node value]
                || [string match *xpfd.* $node]} continue
        incr index
        lappend lines "shold$index $node held$index hold_ctl 0 hold_switch" \
            "vheld$index held$index 0 $value"
    }
    return [join $lines \n]
}

# Slow nodes whose drift from the preset is printed, with their presets.
proc slow_nodes {core vctrl} {
    return [dict create fgate [list ${core}xbias.fgate [dict get $::bias_nodes xbias.fgate]] \
        nbias [list ${core}xdtc.nbias [dict get $::bias_nodes xdtc.nbias]] \
        dtc_ncopy [list ${core}xdtc.ncopy [dict get $::bias_nodes xdtc.ncopy]] \
        vctrl [list vctrl $vctrl]]
}

# One run of a template for a channel, with its logic copied beside the deck.
proc loop_deck {name channel template vvp step stop vctrl free_run {tail 0} {tolerance {}}} {
    global root header netlist folder vdd
    set setting [dict get $::plan $channel]
    set whole [expr {$vvp eq "fulcrum_cosim.vvp"}]
    set settle [string match *settle* $template]
    set logic_start [expr {$whole ? $::whole_start_s : $::logic_start_s}]
    set core [expr {$settle ? "" : "xcore."}]
    set ics [concat [filter_ics $core $vctrl] [bias_ics $core [expr {!$whole}]]]
    set hold [hold_lines $ics]
    if {$whole} {
        dict for {net level} [whole_levels [dict get $setting band]] {
            lappend ics ".ic v($net)=[expr {$level ? $vdd : 0}]"
            lappend ics ".ic v(xlogic.xb$net.net1)=[expr {$level ? 0 : $vdd}]"
        }
        lappend ics ".ic v(logic_pfd_reset)=$vdd"
    }
    if {!$settle} {
        lappend ics ".ic v(pfd_reset)=$vdd" ".ic v(pfd_resetb)=0"
    }
    set slow [slow_nodes $core $vctrl]
    dict set ::plan $channel slow_$name $slow
    set map [list \
        @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root \
        @LOGIC_START@ [format %.6e $logic_start] \
        @LOGIC_START_END@ [format %.6e [expr {$logic_start + 50e-12}]] \
        @LOGIC_INCLUDE@ [file join $root bench [expr {$whole ? "fulcrum_cosim.inc" : "logic_cosim.inc"}]] \
        @LOGIC@ [logic_lines [expr {$whole ? "whole" : "loop"}]] \
        @RELEASE@ [format %.6e $::release_s] \
        @STATIC_BITS@ [expr {$whole ? "" : [static_lines [dict get $setting band]]}] \
        @CORE@ [wrapped [concat xcore [subckt_ports [file join $root spice fulcrum_core.spice] \
            fulcrum_core] fulcrum_core]] \
        @PUMP@ [pump_line] \
        @DTC@ [instance_line xdtc dtc {in reload out fbdtc}] \
        @VCTRL@ [format %.5f $vctrl] @FIT@ [join [dict get $setting fit] ", "] \
        @FREE_RUN@ $free_run @STEP@ [format %.4e $step] @STOP@ [format %.6e $stop] \
        @TAIL@ [format %.6e $tail] @ENTRY_LIMIT@ [format %.6e $::entry_limit_s] \
        @HALF@ [expr {$vdd / 2.0}] @VDD@ $vdd @TREF@ [format %.6e [expr {1.0 / $::ref_hz}]] \
        @PHASE@ [format %.4e $::phase_error_s] @DATA@ wave.txt @SLOW_DATA@ slow.txt \
        @SLOW_NODES@ [join [lmap {key entry} $slow { format v(%s) [lindex $entry 0] }]] \
        @IC@ [join $ics \n] @HOLD@ $hold @HOLD_END@ [format %.1e $::hold_s] \
        @TOLERANCE@ $tolerance]
    set stage_folder [file join $folder $name]
    file mkdir $stage_folder
    file copy -force [file join [dict get $setting logic] $vvp] $stage_folder
    set text [string map $map [read_file [file join $root bench $template]]]
    if {[regexp {@[A-Z_]+@} $text field]} { fail "$template: field $field was left unfilled" }
    write_file [file join $stage_folder run.sp] $text
    return [list $stage_folder run.sp run.log]
}

# Drift of the slow nodes of a run at a moment, printed under a prefix.
proc drift_lines {prefix channel name moment} {
    set slow [dict get $::plan $channel slow_$name]
    set presets [lmap {key entry} $slow { format %s=%s $key [lindex $entry 1] }]
    set text [python loopruns drift [file join $::folder $name slow.txt] \
        --columns [join [dict keys $slow] ,] --at $moment \
        {*}[concat {*}[lmap preset $presets { list --preset $preset }]]]
    foreach key [dict keys $slow] {
        puts "${prefix}_drift_${key}_mv = [format %.2f [figure $text drift_${key}_mv]]"
    }
}

proc transistor_step {channel} {
    return [expr {[dict get $::plan $channel t_ckp] / 2.0 / 50}]
}

# ------------------------------------------------------------------------------
# model stages in a child process
# ------------------------------------------------------------------------------
# The stages read nothing of the loop runs, so they go beside them.
proc start_model_stages {model_folder} {
    global header netlist corner vdd
    file mkdir $model_folder
    set command [list [info nameofexecutable] [file join $::root scripts loop.tcl] \
        --model-stages $model_folder $header $netlist $corner $vdd]
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0
    set ::model_child [dict create channel $channel output "" status ""]
    fileevent $channel readable model_stages_read
}

proc model_stages_read {} {
    set channel [dict get $::model_child channel]
    dict append ::model_child output [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    dict set ::model_child status [catch {close $channel}]
    set ::model_child_done 1
}

proc wait_model_stages {} {
    if {[dict get $::model_child status] eq ""} { vwait ::model_child_done }
    if {[dict get $::model_child status]} {
        fail "model stages: [string trim [dict get $::model_child output]]"
    }
}

proc stop_model_stages {} {
    if {![info exists ::model_child] || [dict get $::model_child status] ne ""} return
    foreach id [pid [dict get $::model_child channel]] { kill_tree $id }
}

# The bench's own oscillator and DTC logs go beside the model stages, without
# their CPU, which the bench has counted once.
proc share_stage {name model_folder} {
    set from [file join $::folder $name]
    set to [file join $model_folder $name]
    file mkdir $to
    foreach file {run.log osc_table.txt} {
        if {[file exists [file join $from $file]]} {
            file copy -force [file join $from $file] $to
        }
    }
}

# The settling run that the step run is compared with is a transient, whose
# devices are silent, so the model's DTC runs without noise as well.
proc write_silent_noise {path} {
    set note "no noise: the step run is compared with a noiseless transient"
    write_file $path "{\"_note\": \"$note\", \"dtc\": {\"edge_white_s_rms\": 0.0}}\n"
}

set lock_setting [dict get $plan lock]
set lock_args [list --vdd $vdd --n-int [dict get $lock_setting n_int] \
    --frac [dict get $lock_setting frac] --f-ref $ref_hz --min-cycles $lock_cycles]
set moving [dict get $plan $transistor_channel]
set tref [expr {1.0 / $ref_hz}]

# ------------------------------------------------------------------------------
# settling run, free-running core and model stages, side by side
# ------------------------------------------------------------------------------
set loop_columns {ref fbdtc ckvco vctrl reload n3 n2 n1 n0
    code6 code5 code4 code3 code2 code1 code0 pfd_reset pump_enable}
set settle_columns ref,fbdtc,ckvco,vctrl,reload,pfd_reset

# The settling run's oscillator is the bench fit itself, so its preset is
# the fit's vctrl.
if {!$full} {
    set settle_run [loop_deck settle lock loop_settle_template.sp settle_logic.vvp 100e-12 \
        [expr {$release_s + $settle_s}] [dict get $lock_setting vctrl] 0]
    set settle_handle [start_ngspice {*}$settle_run]
    set model_folder [file join $folder model]
    start_model_stages $model_folder
}

# The free-running core sits at the bench fit's vctrl for the channel,
# with its logic held in reset past the end of the run.
set free_run [loop_deck free $transistor_channel loop_template.sp loop_logic.vvp \
    [transistor_step $transistor_channel] $free_stop_s [dict get $moving vctrl] 1]
wait_for [list [start_ngspice {*}$free_run]]

set free_start_s [expr {$free_stop_s - $free_window_s}]
set free [lindex $free_run 0]
set text [python loopruns free [file join $free wave.txt] --vdd $vdd \
    --start $free_start_s --stop $free_stop_s --fit [join [dict get $moving fit] ,]]
foreach name {free_mhz free_change_ppm bench_mhz vctrl_window_v free_offset_pct} {
    puts "$name = [figure $text $name]"
}

# The core must run within 0.5 % of the oscillator bench at the same band and
# vctrl. A miss is reported here and fails no row.
set free_offset [figure $text free_offset_pct]
puts [format "free-running core %+.2f %% from the oscillator bench, %s the %.1f %% bound" $free_offset \
    [expr {abs($free_offset) <= $free_offset_limit_pct ? "within" : "outside"}] $free_offset_limit_pct]
drift_lines free $transistor_channel free $free_stop_s
dict set plan $transistor_channel preset [figure $text vctrl_window_v]
set moving [dict get $plan $transistor_channel]
cpu_line free $free

# ------------------------------------------------------------------------------
# whole transistor loop
# ------------------------------------------------------------------------------
set short_stop [expr {$entry_limit_s + 4 * $tref + $phase_error_s + $short_cycles * $tref + 2e-9}]
if {$full} {
    set run [loop_deck full lock loop_template.sp fulcrum_cosim.vvp [transistor_step lock] \
        [expr {$entry_limit_s + 4 * $tref + $full_s}] [dict get $plan lock preset] 0 $full_s]
    wait_for [list [start_ngspice {*}$run]]
    set run [lindex $run 0]
    puts [python measure lock [file join $run wave.txt] {*}$lock_args \
        --columns [join $loop_columns ,]]
    cpu_line full $run
    puts "band = [dict get $plan lock band]"
    puts "vctrl_preset_v = [format %.4f [dict get $plan lock preset]]"
    exit 0
}

# ------------------------------------------------------------------------------
# ten transistor cycles
# ------------------------------------------------------------------------------
# The run ends 2 ns after the last reference edge that the checks read. Its
# periods are checked to a tenth of a VCO period, about 130 ps, so it runs at
# reltol 2e-3 and chgtol 3e-14. The default chgtol of 1e-14 C floors the
# truncation tolerance of the devices' small charges, and in a 60 ns trial
# of this deck at fast (reltol 2e-3) it rejected 1,054 of 4,584 time points.
# With chgtol 3e-14 the whole run at fast took 1,499 s of CPU against 1,781
# s, with the same counts, codes and sign, and the DTC delay's five steps
# from cycle to cycle before the entry differed from the run at the default
# by at most 0.7 ps. chgtol 5e-14 and 1e-13 took 1,270 and 1,088 s, but
# moved those steps by up to 2.3 and 2.8 ps, near the drift check's 3 ps.
set short_run [loop_deck short moving loop_template.sp fulcrum_cosim.vvp \
    [transistor_step moving] $short_stop [dict get $plan moving preset] 0 \
    [expr {$short_cycles * $tref + 2e-9}] "reltol=2e-3 chgtol=3e-14"]
set short_handle [start_ngspice {*}$short_run]

wait_model_stages
share_stage osc $model_folder
share_stage dtc $model_folder
set silent [file join $model_folder silent_noise.json]
write_silent_noise $silent
set params [file join $model_folder params.json]
python collect $model_folder --corner $corner --vdd $vdd --temp $temp --noise $silent \
    --generated-by "tclsh scripts/loop.tcl $corner" --out $params

wait_for [list $settle_handle]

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
drift_lines settle lock settle [expr {[figure $settle_pairing pfd_release_ns] * 1e-9}]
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
    --phase $phase_error_s --cycles $edges --icp $icp_code \
    --logic-start $logic_start_s --release $release_s --out $model_steps
set text [python timeloop agree $model_steps $transistor_steps \
    --frac [dict get $lock_setting frac] --phase $phase_error_s]
puts "agree_pct = [format %.2f [figure $text agree_pct]]"
puts "model_stages_cpu_s = [format %.0f [model_cpu_sum $model_folder]]"

# ------------------------------------------------------------------------------
# checks of the ten cycles
# ------------------------------------------------------------------------------
wait_for [list $short_handle]
set problems {}
set run [file join $folder short]
set text [python loopruns short [file join $run wave.txt] --vdd $vdd \
    --lsb [expr {$lsb_ps * 1e-12}] --cycles $short_cycles]
puts $text
puts "transistor_errors = [expr {int([figure $text short_transistor_errors])}]"
drift_lines short moving short [expr {[figure $text short_pfd_release_ns] * 1e-9}]
cpu_line short $run

set k [expr {[dict get $moving k_preset] / 64.0}]
set n_int [dict get $moving n_int]
if {[figure $text short_unpaired_edges] != 0} {
    lappend problems "ten-cycle run: a feedback edge reached the PFD before the paired one"
}
if {[figure $text short_dtc_drift_ps] > $drift_limit_ps} {
    lappend problems "ten-cycle run: the DTC is still settling when the logic enters track"
}
if {[figure $text short_count_codes_moved] < $short_cycles
        || [figure $text short_code_step_min] < $k / 4.0} {
    lappend problems "ten-cycle run: the code did not move by a quarter of K or more every cycle"
}
if {[figure $text short_code_max] <= 0.75 * $k} {
    lappend problems "ten-cycle run: the code stayed below three quarters of K"
}
if {[figure $text short_count_low] != $n_int || [figure $text short_count_high] != $n_int + 1} {
    lappend problems "ten-cycle run: the counts were not both $n_int and [expr {$n_int + 1}]"
}
if {[figure $drift dtc_drift_ps] > $drift_limit_ps} {
    lappend problems "settling run: the DTC is still settling when the logic starts"
}
if {[figure $settle_pairing unpaired_edges] != 0} {
    lappend problems "settling run: a feedback edge reached the PFD before the paired one"
}

puts "band = [dict get $lock_setting band]"
puts "vctrl_fit_v = [format %.4f [dict get $lock_setting vctrl]]"
puts "k_preset = [format %.3f [expr {[dict get $lock_setting k_preset] / 64.0}]]"
puts "short_band = [dict get $moving band]"
puts "short_vctrl_fit_v = [format %.4f [dict get $moving vctrl]]"
puts "short_vctrl_preset_v = [format %.4f [dict get $moving preset]]"
puts "short_k_preset = [format %.3f $k]"
puts "lsb_ps = $lsb_ps"
puts "release_ns = [format %.1f [expr {$release_s * 1e9}]]"
if {[catch {exec python3 -m fulcrum.plots lock [file join $settle wave.txt] \
        [file join $folder loop_lock_$corner.png] --vdd $vdd \
        --columns $settle_columns --start $release_s \
        --title "settling run (behavioural oscillator and dividers), $corner, 7 + 31/32"} message]} {
    fail "lock plot: $message"
}
puts "loop_cpu_s = [format %.0f [model_cpu_sum $folder]]"
puts "loop_wall_s = [format %.0f [expr {([clock milliseconds] - $bench_start) / 1000.0}]]"
if {[llength $problems]} { fail [join $problems "; "] }
