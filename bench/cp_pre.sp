cp_pre  preset levels and settling into 50 pF
* ==============================================================================
* cp_pre.sp  preset levels and settling
* ==============================================================================
.include ../spice/cp.spice

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
vdd    vdd  0 {vdd}
vddd   vddd 0 {vdd}
iref   vdd  ibias 10u
xmb    ibias ibias 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Controls through kit buffers
* ------------------------------------------------------------------------------
vhi    hi   0 {vdd}
xbhi   on   hi  vddd 0 sg13g2_buf_2
xblo   off  0   vddd 0 sg13g2_buf_2
vpre1  p1s  0 pwl(0 0 1.1u 0 1.11u {vdd} 3.5u {vdd})
vpre0  p0s  0 pwl(0 0 0.1u 0 0.11u {vdd} 1.1u {vdd} 1.11u 0 2.1u 0 2.11u {vdd} 3.5u {vdd})
xbp1   pre1 p1s vddd 0 sg13g2_buf_2
xbp0   pre0 p0s vddd 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Disabled pump presetting 50 pF
* ------------------------------------------------------------------------------
xcpp   vdd  0 ibias off on off on off pre1 pre0 on off off vpre cp
cpre   vpre 0 50p
.ic v(vpre)=0.9

.control
tran 1n 3.1u 0 2n
* levels and settling to 2 mV
meas tran pre45 avg v(vpre) from=1.05u to=1.1u
meas tran pre60 avg v(vpre) from=2.05u to=2.1u
meas tran pre75 avg v(vpre) from=3.05u to=3.1u
let l45 = pre45 + 0.002
let h60 = pre60 - 0.002
let h75 = pre75 - 0.002
meas tran t45 when v(vpre)=$&l45 fall=1
meas tran t60 when v(vpre)=$&h60 rise=1
meas tran t75 when v(vpre)=$&h75 rise=1
let settle45 = (t45 - 0.1u) * 1e9
let settle60 = (t60 - 1.1u) * 1e9
let settle75 = (t75 - 2.1u) * 1e9
echo pre_045_v = $&pre45
echo pre_060_v = $&pre60
echo pre_075_v = $&pre75
echo pre_settle_045_ns = $&settle45
echo pre_settle_060_ns = $&settle60
echo pre_settle_075_ns = $&settle75

* ladder current while presetting
meas tran ilad avg i(vdd) from=2.5u to=3.1u
meas tran vsup avg v(vdd) from=2.5u to=3.1u
let pwr = -ilad * vsup * 1e6
echo preset_power_uw = $&pwr
.endc
.end
