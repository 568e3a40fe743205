cp_tran  lock point over vctrl at every icp code
* ==============================================================================
* cp_tran.sp  charge per cycle and lock point at every icp code
* ==============================================================================
.include ../spice/cp.spice
.include ../spice/vcobias.spice

.param tref=20n tpulse=0.4n tedge=40p
.csparam vsup={vdd}
.options klu

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdd    vdd  0 {vdd}
vddp   vddp 0 {vdd}
vddd   vddd 0 {vdd}
vbc    bctrl 0 0.6

* ------------------------------------------------------------------------------
* Pump drive, UP and DN together as at lock
* ------------------------------------------------------------------------------
* The dc values hold the inputs for the current readings after each transient.
vups   ups  0 dc 0      pulse(0 {vdd} 5n {tedge} {tedge} {tpulse} {tref})
vupbs  upbs 0 dc {vdd}  pulse({vdd} 0 5n {tedge} {tedge} {tpulse} {tref})
vdns   dns  0 dc 0      pulse(0 {vdd} 5n {tedge} {tedge} {tpulse} {tref})
vdnbs  dnbs 0 dc {vdd}  pulse({vdd} 0 5n {tedge} {tedge} {tpulse} {tref})

.subckt drive ups upbs dns dnbs up upb dn dnb vddd
xbup   up   ups  vddd 0 sg13g2_buf_2
xbupb  upb  upbs vddd 0 sg13g2_buf_2
xbdn   dn   dns  vddd 0 sg13g2_buf_2
xbdnb  dnb  dnbs vddd 0 sg13g2_buf_2
.ends drive

* ------------------------------------------------------------------------------
* Static controls, code set by the control block
* ------------------------------------------------------------------------------
vhi    hi   0 {vdd}
vc2    c2s  0 0
vc1    c1s  0 0
vc0    c0s  0 0
xbhi   on   hi  vddd 0 sg13g2_buf_2
xblo   off  0   vddd 0 sg13g2_buf_2
xbc2   icp2 c2s vddd 0 sg13g2_buf_2
xbc1   icp1 c1s vddd 0 sg13g2_buf_2
xbc0   icp0 c0s vddd 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Pumps held at 0.3, 0.6 and 0.9 V, each with its own drivers
* ------------------------------------------------------------------------------
vq3    vq3  0 0.3
vq6    vq6  0 0.6 ac 1
vq9    vq9  0 0.9
xd3    ups upbs dns dnbs up3 upb3 dn3 dnb3 vddd drive
xd6    ups upbs dns dnbs up6 upb6 dn6 dnb6 vddd drive
xd9    ups upbs dns dnbs up9 upb9 dn9 dnb9 vddd drive

* Each pump takes ibias from a vcobias of its own, as in the core, so no
* pump's edges reach another through a shared ibias. A resistor stands in
* for the ring on vring.
xbias3  vdd    0  vdd  bctrl  ib3  bring3  vcobias
xbias6  vdd    0  vdd  bctrl  ib6  bring6  vcobias
xbias9  vdd    0  vdd  bctrl  ib9  bring9  vcobias
rring3  bring3 0  700
rring6  bring6 0  700
rring9  bring9 0  700

xcp3   vdd  0 ib3  up3 upb3 dn3 dnb3 on off off off off icp2 icp1 icp0 vq3 cp
xcp6   vddp 0 ib6  up6 upb6 dn6 dnb6 on off off off off icp2 icp1 icp0 vq6 cp
xcp9   vdd  0 ib9  up9 upb9 dn9 dnb9 on off off off off icp2 icp1 icp0 vq9 cp

.control
* results live in the constants plot, because every analysis opens a new plot
foreach k 3 6 9
  let q{$k} = 0
  let iu{$k} = 0
  let id{$k} = 0
end
let pwr = 0

* Every code starts from its own operating point. After a code step the bias
* rings for more than three cycles, so one transient cannot serve them all.
* The third pulse is measured, and the first two let the bias settle. The
* charge of one cycle scatters by about 0.05 fC from cycle to cycle at this
* step size (fast, code 4, cycles 2 to 6), about 5 ps at code 0 and 1 ps at
* code 7.
foreach code 0 1 2 3 4 5 6 7
  let b0 = (($code % 2) gt 0) * vsup
  let b1 = ((floor($code / 2) % 2) gt 0) * vsup
  let b2 = ($code gt 3) * vsup
  alter vc0 dc = $&b0
  alter vc1 dc = $&b1
  alter vc2 dc = $&b2
  alter vups dc = 0
  alter vupbs dc = $&vsup
  alter vdns dc = 0
  alter vdnbs dc = $&vsup
  tran 10p 65n 0 20p

  * net charge into vctrl over the measured cycle
  foreach k 3 6 9
    meas tran qk integ i(vq{$k}) from=44n to=64n
    let const.q{$k} = qk
    let qc = qk * 1e15
    echo qcycle_code{$code}_0{$k}0_fc = $&qc
  end

  * pump power while pulsing
  if $code eq 4
    meas tran ipump avg i(vddp) from=44n to=64n
    meas tran vpump avg v(vddp) from=44n to=64n
    let const.pwr = -ipump * vpump * 1e6
  end

  * UP alone, then DN alone
  alter vups dc = $&vsup
  alter vupbs dc = 0
  op
  foreach k 3 6 9
    let const.iu{$k} = vq{$k}#branch
  end
  alter vups dc = 0
  alter vupbs dc = $&vsup
  alter vdns dc = $&vsup
  alter vdnbs dc = 0
  op
  foreach k 3 6 9
    let const.id{$k} = -vq{$k}#branch
  end

  * Lock point, the UP width minus the DN width that gives zero net charge
  setplot const
  foreach k 3 6 9
    let lp = -q{$k} / ((iu{$k} + id{$k}) / 2) * 1e12
    echo lock_point_code{$code}_0{$k}0_ps = $&lp
  end
end
echo power_code4_uw = $&pwr

* capacitance the idle pump adds to vctrl, at code 4
alter vc2 dc = $&vsup
alter vc1 dc = 0
alter vc0 dc = 0
alter vdns dc = 0
alter vdnbs dc = $&vsup
ac lin 1 1meg 1meg
let cvc = imag(i(vq6)) / (2 * pi * 1e6) * 1e15
let cvcabs = abs(cvc)
echo cvctrl_ff = $&cvcabs
.endc
.end
