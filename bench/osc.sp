fulcrum-strobe oscillator bench
* ==============================================================================
* osc.sp  ring and bias over every band and vctrl
* ==============================================================================

.include ../spice/vcobias.spice
.include ../spice/ring.spice

.csparam supply={vdd}
.options method=trap klu

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------
* vdd feeds the two blocks alone, so its current is their power.

Vdd      vdd    0      {vdd}
Vaux     aux    0      {vdd}

* enable and band bits are static, so they come through plain resistors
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

* vctrl steps every 12 ns after 20 ns of start-up
Vctl     ctlset 0      pwl(0 0.3 32n 0.3 32.2n 0.45 44n 0.45 44.2n 0.6 56n 0.6 56.2n 0.75 68n 0.75 68.2n 0.9)
Rctl     ctlset vctrl  100
Cctl     vctrl  0      1.25p

* ------------------------------------------------------------------------------
* Blocks and loads
* ------------------------------------------------------------------------------

Xbias    vdd    0      en     vctrl  ibias  vring  vcobias
Xring    vring  vdd    0      bnd3   bnd2   bnd1   bnd0   ckvco  ckvcob ring

* divide-by-2 and output divider inputs, plus the core's 20 fF of route each
Cck      ckvco  0      50f
Cckb     ckvcob 0      50f

* The balanced ring rests at its DC point until something upsets it. At slow
* in band 14 that outlasted the 20 ns start, so a 3 fC kick into a1 starts
* every run, as in the duty bench.
Ikick    0      xring.a1 pwl(0 0 10p 50u 70p 50u 80p 0)

* one consumer mirror of ibias, its current read across an rppd
XRir     aux    irtop  0      rppd w=1u l=46u
Xmirror  irtop  ibias  0      0      sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
set num_threads=1

* sweep results and figures live in the constants plot, seen from every run
setplot const
let half = supply/2
let periods = 3
let vsteps = vector(5)*0.15 + 0.3
let freq = vector(80)*0
let cover_low_mhz = 0
let cover_high_mhz = 0
let overlap_min_pct = 1000
let band_top_mhz = 0
let kvco_mhz_per_v = 0
let power_mw = 0
let duty_pct = 0
let band_used = -1
let vctrl_used_v = 0
let fcheck_mhz = 0
let vring_v = 0
let order_faults = 0
let ibias_ir_mv = 0
let off_vring_mv = 0
let off_current_ua = 0

* ------------------------------------------------------------------------------
* Band and vctrl sweep
* ------------------------------------------------------------------------------
* One run per band from its own operating point. At slow_cold the ring leaves
* its DC point only after about 10 ns and the slicer bias then needs a few of
* its 4 ns time constants, so the first level is measured from 20 ns. Later
* levels get 1.5 ns to settle. Three periods are timed where they fit in the
* level, otherwise two.

let code = 0
while code < 16
  let b3 = supply*floor(code/8)
  let b2 = supply*(floor(code/4) - 2*floor(code/8))
  let b1 = supply*(floor(code/2) - 2*floor(code/4))
  let b0 = supply*(code - 2*floor(code/2))
  alter Vb3 dc=$&b3
  alter Vb2 dc=$&b2
  alter Vb1 dc=$&b1
  alter Vb0 dc=$&b0
  tran 25p 80n 0 25p
  let step = 0
  while step < 5
    let from = 20e-9 + 12e-9*step
    if step > 0
      let from = from + 1.5e-9
    end
    let until = 32e-9 + 12e-9*step
    meas tran tstart when v(ckvco)=$&half rise=1 td=$&from
    meas tran tstop when v(ckvco)=$&half rise=3 td=$&from
    let periods = 2
    if tstop + (tstop - tstart)/2 < until
      meas tran tstop when v(ckvco)=$&half rise=4 td=$&from
      let periods = 3
    end
    if tstop > until
      echo error: band $&code level $&step runs past its window
    end
    let point = 5*code + step
    let freq[point] = periods/(tstop - tstart)/1e6
    let fnow = freq[point]
    let vc = vsteps[step]
    if point = 0
      echo $&code $&vc $&fnow > osc_table.txt
    else
      echo $&code $&vc $&fnow >> osc_table.txt
    end
    let step = step + 1
  end
  setplot const
  destroy all
  let code = code + 1
end

* ------------------------------------------------------------------------------
* Coverage, order and overlap
* ------------------------------------------------------------------------------
* A pair of adjacent bands counts when both reach into 640 to 800 MHz.

setplot const
let cover_low_mhz = vecmin(freq)
let cover_high_mhz = vecmax(freq)
let band_top_mhz = freq[79]
let order_faults = 0
let overlap_min_pct = 1000
let code = 0
while code < 16
  let first = 5*code
  let step = 1
  while step < 5
    if freq[first + step] <= freq[first + step - 1]
      let order_faults = order_faults + 1
    end
    if code > 0
      if freq[first + step] <= freq[first + step - 5]
        let order_faults = order_faults + 1
      end
    end
    let step = step + 1
  end
  if code < 15
    let low = vecmin(freq[first, first + 4])
    let high = vecmax(freq[first, first + 4])
    let nextlow = vecmin(freq[first + 5, first + 9])
    let nexthigh = vecmax(freq[first + 5, first + 9])
    if high >= 640 & low <= 800 & nexthigh >= 640 & nextlow <= 800
      let shared = min(high, nexthigh) - max(low, nextlow)
      let narrower = min(high - low, nexthigh - nextlow)
      let share = 100*shared/narrower
      if share < overlap_min_pct
        let overlap_min_pct = share
      end
    end
  end
  let code = code + 1
end
if overlap_min_pct > 999
  echo error: no adjacent bands inside 640 to 800 MHz
end

* ------------------------------------------------------------------------------
* Gain and power at 796.875 MHz
* ------------------------------------------------------------------------------
* The band whose crossing lies nearest vctrl = 0.6 V is used.

let target = 796.875
let best = -1
let bestdistance = 10
let bestvc = 0.6
let code = 0
while code < 16
  let step = 0
  while step < 4
    let lower = freq[5*code + step]
    let upper = freq[5*code + step + 1]
    if lower <= target & upper > target
      let crossing = vsteps[step] + 0.15*(target - lower)/(upper - lower)
      if abs(crossing - 0.6) < bestdistance
        let bestdistance = abs(crossing - 0.6)
        let best = code
        let bestvc = crossing
      end
    end
    let step = step + 1
  end
  let code = code + 1
end
if best < 0
  echo error: no band crosses 796.875 MHz
end

let code = best
let b3 = supply*floor(code/8)
let b2 = supply*(floor(code/4) - 2*floor(code/8))
let b1 = supply*(floor(code/2) - 2*floor(code/4))
let b0 = supply*(code - 2*floor(code/2))
alter Vb3 dc=$&b3
alter Vb2 dc=$&b2
alter Vb1 dc=$&b1
alter Vb0 dc=$&b0

* gain from the levels 0.05 V either side, power and duty at the crossing
let vlow = bestvc - 0.05
let vhigh = bestvc + 0.05
alter @Vctl[pwl] = [ 0 $&bestvc 32n $&bestvc 32.2n $&vlow 44n $&vlow 44.2n $&vhigh ]
tran 25p 56n 0 25p
meas tran tstart when v(ckvco)=$&half rise=1 td=20n
meas tran tstop when v(ckvco)=$&half rise=4 td=20n
meas tran tfall when v(ckvco)=$&half fall=1 td=$&tstart
meas tran supplycurrent avg i(Vdd) from=$&tstart to=$&tstop
meas tran vringavg avg v(vring) from=$&tstart to=$&tstop
let period = (tstop - tstart)/3
let fcheck_mhz = 1/period/1e6
let duty_pct = 100*(tfall - tstart)/period
let power_mw = -supplycurrent*supply*1e3
let vring_v = vringavg
meas tran tstart when v(ckvco)=$&half rise=1 td=33.5n
meas tran tstop when v(ckvco)=$&half rise=4 td=33.5n
let fbelow = 3/(tstop - tstart)/1e6
meas tran tstart when v(ckvco)=$&half rise=1 td=45.5n
meas tran tstop when v(ckvco)=$&half rise=4 td=45.5n
let fabove = 3/(tstop - tstart)/1e6
let kvco_mhz_per_v = (fabove - fbelow)/0.1
let band_used = best
let vctrl_used_v = bestvc
if abs(fcheck_mhz - target) > 20
  echo error: frequency at the chosen point is $&fcheck_mhz MHz
end
setplot const
destroy all

* ------------------------------------------------------------------------------
* Bias current and disable
* ------------------------------------------------------------------------------

op
let ibias_ir_mv = (v(aux) - v(irtop))*1e3
alter Ven dc=0
op
let off_vring_mv = v(vring)*1e3
let off_current_ua = -i(Vdd)*1e6
setplot const

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

echo cover_low_mhz = $&cover_low_mhz
echo cover_high_mhz = $&cover_high_mhz
echo overlap_min_pct = $&overlap_min_pct
echo band_top_mhz = $&band_top_mhz
echo kvco_mhz_per_v = $&kvco_mhz_per_v
echo power_mw = $&power_mw
echo duty_pct = $&duty_pct
echo band_used = $&band_used
echo vctrl_used_v = $&vctrl_used_v
echo fcheck_mhz = $&fcheck_mhz
echo vring_v = $&vring_v
echo order_faults = $&order_faults
echo ibias_ir_mv = $&ibias_ir_mv
echo off_vring_mv = $&off_vring_mv
echo off_current_ua = $&off_current_ua
.endc

.end
