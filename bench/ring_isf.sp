ring_isf  impulse sensitivity of the ring at 796.875 MHz
* ==============================================================================
* ring_isf.sp  ring impulse sensitivity from charge kicks
* ==============================================================================

.include ../spice/vcobias.spice
.include ../spice/ring.spice

.csparam supply={vdd}
.options method=trap klu

* ------------------------------------------------------------------------------
* Kick schedule
* ------------------------------------------------------------------------------
* Each stage node is kicked once every 12.05 periods, so successive kicks of
* one node step through the cycle by about a twentieth. The two nodes are kicked six
* periods apart, and the ring settles between kicks.

.param tvco        = {1/796.875e6}
.param kick_start  = 40n
.param kick_period = {12.05*tvco}
.param kick_rise   = 3p
.param kick_flat   = 4p
.param kick_count  = 20
.param q_stage     = 4f
.csparam kick_start={kick_start}
.csparam kick_period={kick_period}
.csparam kick_stop={kick_start + kick_count*kick_period - tvco}
.csparam kick_count={kick_count}
.csparam kick_charge={q_stage}
.csparam kick_rise={kick_rise}
.csparam kick_flat={kick_flat}
.csparam kick_offset_a3={6*tvco}

* ------------------------------------------------------------------------------
* Supplies and static inputs
* ------------------------------------------------------------------------------

Vdd      vdd    0      {vdd}
Ven      enset  0      {vdd}
Vb3      b3set  0      0
Vb2      b2set  0      0
Vb1      b1set  0      0
Vb0      b0set  0      0
Ren      enset  en     1k
Rb3      b3set  bnd3   1k
Rb2      b2set  bnd2   1k
Rb1      b1set  bnd1   1k
Rb0      b0set  bnd0   1k

Vctl     ctlset 0      0.6
Rctl     ctlset vctrl  100
Cctl     vctrl  0      1.25p

* ------------------------------------------------------------------------------
* Blocks and loads
* ------------------------------------------------------------------------------

Xbias    vdd    0      en     vctrl  ibias  vring  vcobias
Xring    vring  vdd    0      bnd3   bnd2   bnd1   bnd0   ckvco  ckvcob ring
Cck      ckvco  0      50f  $ as the oscillator bench
Cckb     ckvcob 0      50f

* ------------------------------------------------------------------------------
* Charge kicks
* ------------------------------------------------------------------------------
* The sources reach the ring's internal nodes by their flattened names. a1
* stands for the four inner stage nodes and a3 for the two that also drive the
* output stage.

Ika1     0      xring.a1  pulse(0 {q_stage/(kick_rise + kick_flat)} {kick_start}          {kick_rise} {kick_rise} {kick_flat} {kick_period})
Ika3     0      xring.a3  pulse(0 {q_stage/(kick_rise + kick_flat)} {kick_start + 6*tvco} {kick_rise} {kick_rise} {kick_flat} {kick_period})

* The ring can sit at its symmetric operating point for a whole run, as it
* did once at slow in band 15. A 10 fC kick at 0.2 ns starts every run.
Istart   0      xring.b1  pulse(0 {10f/(kick_rise + kick_flat)} 0.2n {kick_rise} {kick_rise} {kick_flat} 1)

* steady current into vring for the supply gain
Ivstep   0      vring  dc 0

.control
set num_threads=1

setplot const
let half = supply/2
let target = 796.875e6
let fnow = 0
let band = 8
let code = -1
let candidate = 0
let vside = 0
let crossing = 0
let distance = 10
let low = 0
let high = 15
let freq_band = vector(16)*0
let vctl = 0.6
let vprev = 0.6
let fprev = 0
let fbase = 0
let fstep = 0
let tries = 0
let isf_band = -1
let isf_vctrl_v = 0
let isf_f_mhz = 0
let kvring_hz_per_a = 0

* ------------------------------------------------------------------------------
* Band search at vctrl 0.6 V
* ------------------------------------------------------------------------------
* Bisection for the highest band that stays below the target at 0.6 V. That
* band and the next one up are then timed 0.15 V towards the target, and the
* one whose crossing lies nearer 0.6 V is kept, as the oscillator bench does.

while low <= high
  let band = floor((low + high)/2)
  let b3 = supply*floor(band/8)
  let b2 = supply*(floor(band/4) - 2*floor(band/8))
  let b1 = supply*(floor(band/2) - 2*floor(band/4))
  let b0 = supply*(band - 2*floor(band/2))
  alter Vb3 dc=$&b3
  alter Vb2 dc=$&b2
  alter Vb1 dc=$&b1
  alter Vb0 dc=$&b0
  tran 25p 36n 0 25p
  meas tran tstart when v(ckvco)=$&half rise=1 td=20n
  meas tran tstop when v(ckvco)=$&half rise=4 td=20n
  let fnow = 3/(tstop - tstart)
  let freq_band[band] = fnow
  if fnow < target
    let low = band + 1
  else
    let high = band - 1
  end
  setplot const
  destroy all
end

* high is now the last band below the target, or -1
let candidate = 0
while candidate < 2
  let band = high + candidate
  let vside = 0.75 - 0.3*candidate
  if band >= 0 & band <= 15
    let b3 = supply*floor(band/8)
    let b2 = supply*(floor(band/4) - 2*floor(band/8))
    let b1 = supply*(floor(band/2) - 2*floor(band/4))
    let b0 = supply*(band - 2*floor(band/2))
    alter Vb3 dc=$&b3
    alter Vb2 dc=$&b2
    alter Vb1 dc=$&b1
    alter Vb0 dc=$&b0
    if freq_band[band] = 0
      alter Vctl dc=0.6
      tran 25p 36n 0 25p
      meas tran tstart when v(ckvco)=$&half rise=1 td=20n
      meas tran tstop when v(ckvco)=$&half rise=4 td=20n
      let freq_band[band] = 3/(tstop - tstart)
      setplot const
      destroy all
    end
    alter Vctl dc=$&vside
    tran 25p 36n 0 25p
    meas tran tstart when v(ckvco)=$&half rise=1 td=20n
    meas tran tstop when v(ckvco)=$&half rise=4 td=20n
    let fnow = 3/(tstop - tstart)
    setplot const
    destroy all
    let crossing = 0.6 + (vside - 0.6)*(target - freq_band[band])/(fnow - freq_band[band])
    if abs(crossing - 0.6) < distance
      let distance = abs(crossing - 0.6)
      let code = band
      let vprev = vside
      let fprev = fnow
    end
  end
  let candidate = candidate + 1
end
if code < 0
  echo error: no band reaches the target
end

let band = code
let b3 = supply*floor(band/8)
let b2 = supply*(floor(band/4) - 2*floor(band/8))
let b1 = supply*(floor(band/2) - 2*floor(band/4))
let b0 = supply*(band - 2*floor(band/2))
alter Vb3 dc=$&b3
alter Vb2 dc=$&b2
alter Vb1 dc=$&b1
alter Vb0 dc=$&b0

* ------------------------------------------------------------------------------
* vctrl for the target
* ------------------------------------------------------------------------------
* Each run measures six periods at a 10 ps step, so the last one is good to
* about 0.1 MHz.

* Secant steps from the two points of the chosen band
let vctl = 0.6 + (target - freq_band[band])*(vprev - 0.6)/(fprev - freq_band[band])
let tries = 0
while tries < 6
  if vctl < 0.25 or vctl > 0.95
    echo error: vctrl of $&vctl V leaves the pump window
    let vctl = 0.6
  end
  alter Vctl dc=$&vctl
  tran 10p 36n 0 10p
  meas tran tstart when v(ckvco)=$&half rise=1 td=24n
  meas tran tstop when v(ckvco)=$&half rise=7 td=24n
  let fnow = 6/(tstop - tstart)
  setplot const
  destroy all
  if abs(fnow - target) < 0.1e6
    break
  end
  let slope = (fnow - fprev)/(vctl - vprev)
  let vprev = vctl
  let fprev = fnow
  let vctl = vctl + (target - fnow)/slope
  let tries = tries + 1
end
if abs(fnow - target) > 1e6
  echo error: ring runs at $&fnow Hz after the vctrl search
end
let fbase = fnow
let isf_band = band
let isf_vctrl_v = vctl
let isf_f_mhz = fnow/1e6

* ------------------------------------------------------------------------------
* Supply gain
* ------------------------------------------------------------------------------
* 40 uA more into vring, timed the same way as the last search run.

alter Ivstep dc=40u
tran 10p 36n 0 10p
meas tran tstart when v(ckvco)=$&half rise=1 td=24n
meas tran tstop when v(ckvco)=$&half rise=7 td=24n
let fstep = 6/(tstop - tstart)
setplot const
destroy all
let kvring_hz_per_a = (fstep - fbase)/40e-6
alter Ivstep dc=0

* ------------------------------------------------------------------------------
* Kick run
* ------------------------------------------------------------------------------
* 6 ps steps, about 200 a period

tran 6p $&kick_stop 0 6p
set wr_singlescale
wrdata isf_wave.txt v(xring.a1) v(xring.b1) v(xring.a2) v(xring.b2) v(xring.a3) v(xring.b3) v(vring)
setplot const

echo isf_band = $&isf_band
echo isf_vctrl_v = $&isf_vctrl_v
echo isf_f_mhz = $&isf_f_mhz
echo kvring_hz_per_a = $&kvring_hz_per_a
echo kick_start_s = $&kick_start
echo kick_period_s = $&kick_period
echo kick_count = $&kick_count
echo kick_charge_c = $&kick_charge
echo kick_rise_s = $&kick_rise
echo kick_flat_s = $&kick_flat
echo kick_offset_a3_s = $&kick_offset_a3
.endc

.end
