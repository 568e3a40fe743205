# ==============================================================================
# corners.tcl  process, supply and temperature corners
# ==============================================================================

# The supply is written as signoff writes it. With 1.20 in place of 1.2 in
# its .ic and alter lines, the loop bench's free-running deck at tt gave a
# waveform that parted from the sign-off run's, so ngspice does not read the
# two texts alike, and make printed other figures than the sign-off run.
# name      process  res  cap  hbt  vdd   temp
set ::corner_table {
    tt      tt       typ  typ  typ  1.2    25
    slow    ss       wcs  wcs  wcs  1.14  125
    fast    ff       bcs  bcs  bcs  1.26  -40
    slow_cold ss     wcs  wcs  wcs  1.14  -40
    fast_hot_low ff  bcs  bcs  bcs  1.14  125
}

proc corner_values {name} {
    foreach {corner process res cap hbt vdd temp} $::corner_table {
        if {$corner eq $name} {
            return [dict create process $process res $res cap $cap hbt $hbt vdd $vdd temp $temp]
        }
    }
    error "unknown corner '$name' (known: [join [lmap {c p r k h v t} $::corner_table {set c}] {, }])"
}

# Model lines as signoff writes them, so a development run sees the same models.
proc corner_header {name {mismatch 0}} {
    set values [corner_values $name]
    set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    set suffix [expr {$mismatch ? "_mismatch" : ""}]
    set lines [list "* corner $name"]
    lappend lines ".lib $models/cornerMOSlv.lib mos_[dict get $values process]$suffix"
    lappend lines ".lib $models/cornerMOShv.lib mos_[dict get $values process]"
    lappend lines ".lib $models/cornerRES.lib res_[dict get $values res]"
    lappend lines ".lib $models/cornerCAP.lib cap_[dict get $values cap]"
    lappend lines ".lib $models/cornerHBT.lib hbt_[dict get $values hbt]"
    lappend lines ".lib $models/cornerDIO.lib dio_tt"
    lappend lines ".include $models/sg13g2_bondpad.lib"
    lappend lines ".option seed=1"
    lappend lines ".temp [dict get $values temp]"
    lappend lines ".param vdd=[dict get $values vdd]"
    return [join $lines \n]
}
