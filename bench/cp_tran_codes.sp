cp_tran_codes  lock point over vctrl at icp codes 0 and 7
* ==============================================================================
* cp_tran_codes.sp  lock point at the smallest and largest icp code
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
vddd   vddd 0 {vdd}
vbc    bctrl 0 0.6

* ------------------------------------------------------------------------------
* Pump drive, UP and DN together as at lock
* ------------------------------------------------------------------------------
* The dc values hold the inputs for the current readings after the transient.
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
* Pumps held at 0.3 to 0.9 V, each with its own drivers
* ------------------------------------------------------------------------------
vq3    vq3  0 0.3
vq4    vq4  0 0.4
vq5    vq5  0 0.5
vq6    vq6  0 0.6
vq7    vq7  0 0.7
vq8    vq8  0 0.8
vq9    vq9  0 0.9
xd3    ups upbs dns dnbs up3 upb3 dn3 dnb3 vddd drive
xd4    ups upbs dns dnbs up4 upb4 dn4 dnb4 vddd drive
xd5    ups upbs dns dnbs up5 upb5 dn5 dnb5 vddd drive
xd6    ups upbs dns dnbs up6 upb6 dn6 dnb6 vddd drive
xd7    ups upbs dns dnbs up7 upb7 dn7 dnb7 vddd drive
xd8    ups upbs dns dnbs up8 upb8 dn8 dnb8 vddd drive
xd9    ups upbs dns dnbs up9 upb9 dn9 dnb9 vddd drive

* Each pump takes ibias from a vcobias of its own, as in the core, so no
* pump's edges reach another through a shared ibias. A resistor stands in
* for the ring on vring.
xbias3  vdd    0  vdd  bctrl  ib3  bring3  vcobias
xbias4  vdd    0  vdd  bctrl  ib4  bring4  vcobias
xbias5  vdd    0  vdd  bctrl  ib5  bring5  vcobias
xbias6  vdd    0  vdd  bctrl  ib6  bring6  vcobias
xbias7  vdd    0  vdd  bctrl  ib7  bring7  vcobias
xbias8  vdd    0  vdd  bctrl  ib8  bring8  vcobias
xbias9  vdd    0  vdd  bctrl  ib9  bring9  vcobias
rring3  bring3 0  700
rring4  bring4 0  700
rring5  bring5 0  700
rring6  bring6 0  700
rring7  bring7 0  700
rring8  bring8 0  700
rring9  bring9 0  700

xcp3   vdd  0 ib3  up3 upb3 dn3 dnb3 on off off off off icp2 icp1 icp0 vq3 cp
xcp4   vdd  0 ib4  up4 upb4 dn4 dnb4 on off off off off icp2 icp1 icp0 vq4 cp
xcp5   vdd  0 ib5  up5 upb5 dn5 dnb5 on off off off off icp2 icp1 icp0 vq5 cp
xcp6   vdd  0 ib6  up6 upb6 dn6 dnb6 on off off off off icp2 icp1 icp0 vq6 cp
xcp7   vdd  0 ib7  up7 upb7 dn7 dnb7 on off off off off icp2 icp1 icp0 vq7 cp
xcp8   vdd  0 ib8  up8 upb8 dn8 dnb8 on off off off off icp2 icp1 icp0 vq8 cp
xcp9   vdd  0 ib9  up9 upb9 dn9 dnb9 on off off off off icp2 icp1 icp0 vq9 cp

.control
* results live in the constants plot, because every analysis opens a new plot
foreach k 3 4 5 6 7 8 9
  let q{$k} = 0
  let iu{$k} = 0
  let id{$k} = 0
end

foreach code 0 7
  let bit = ($code gt 0) * vsup
  alter vc2 dc = $&bit
  alter vc1 dc = $&bit
  alter vc0 dc = $&bit
  alter vups dc = 0
  alter vupbs dc = $&vsup
  alter vdns dc = 0
  alter vdnbs dc = $&vsup
  tran 10p 105n 0 20p
  foreach k 3 4 5 6 7 8 9
    meas tran qk integ i(vq{$k}) from=84n to=104n
    let const.q{$k} = qk
  end

  alter vups dc = $&vsup
  alter vupbs dc = 0
  op
  foreach k 3 4 5 6 7 8 9
    let const.iu{$k} = vq{$k}#branch
  end
  alter vups dc = 0
  alter vupbs dc = $&vsup
  alter vdns dc = $&vsup
  alter vdnbs dc = 0
  op
  foreach k 3 4 5 6 7 8 9
    let const.id{$k} = -vq{$k}#branch
  end

  * lock point, the UP width minus the DN width that gives zero net charge
  setplot const
  let lpmin = 1e9
  let lpmax = -1e9
  foreach k 3 4 5 6 7 8 9
    let lp = -q{$k} / ((iu{$k} + id{$k}) / 2) * 1e12
    echo lock_point_code{$code}_0{$k}0_ps = $&lp
    if lp lt lpmin
      let lpmin = lp
    end
    if lp gt lpmax
      let lpmax = lp
    end
  end
  echo lock_point_code{$code}_min_ps = $&lpmin
  echo lock_point_code{$code}_max_ps = $&lpmax
end
.endc
.end
