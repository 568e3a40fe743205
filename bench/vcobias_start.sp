vcobias testbench: ring current and ibias after power-up
* ==============================================================================
* vcobias_start.sp  floor precharge and bias settling from power-up
* ==============================================================================
.include ../spice/vcobias.spice

.csparam supply = {vdd}

* ------------------------------------------------------------------------------
* supplies and loads
* ------------------------------------------------------------------------------
* The operating point takes the dc values and gives the settled currents. The
* transient starts from zero with uic, as the loop decks do.

vsup   vdd    0      dc {vdd} pwl(0 0 20n {vdd})
vctl   vctrl  0      dc 0.6 pwl(0 0 20n 0.6)
ren    vdd    en     1k
vsring vring  ring   0
rring  ring   0      700
xcring vring  0      cap_cmim w=15u l=15u

xbias  vdd 0 en vctrl ibias vring vcobias

* one consumer mirror of ibias, held near its own Vgs
vsib   ibtop  0      dc 0.45 pwl(0 0 20n 0.45)
xcopy  ibtop  ibias  0      0      sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.options method=trap

.control
set num_threads=1

* settled values
op
let ring_final = i(vsring)
let ibias_final = i(vsib)
let fgate_final = v(xbias.fgate)
let core_final = v(xbias.core)
let ring_final_ma = ring_final * 1e3
let fgate_offset_mv = (fgate_final - core_final) * 1e3
echo "ring_final_ma = $&ring_final_ma"
echo "fgate_offset_mv = $&fgate_offset_mv"

* power-up
tran 1n 8u 0 1n uic
let ring_ratio = i(vsring) / op1.ring_final
let ibias_ratio = i(vsib) / op1.ibias_final
let half = supply / 2
meas tran release_s when v(xbias.hold)=$&half rise=1
meas tran ring_1us find ring_ratio at=1u
meas tran ring_2us find ring_ratio at=2u
meas tran ring_4us find ring_ratio at=4u
meas tran ring_8us find ring_ratio at=8u
meas tran ibias_1us find ibias_ratio at=1u
let release_us = release_s * 1e6
let ring_1us_pct = (ring_1us - 1) * 100
let ring_2us_pct = (ring_2us - 1) * 100
let ring_4us_pct = (ring_4us - 1) * 100
let ring_8us_pct = (ring_8us - 1) * 100
let ibias_1us_pct = (ibias_1us - 1) * 100
let ring_error = abs(ring_ratio - 1)

* largest ring current error from the release to the end
meas tran ring_after max ring_error from=$&release_s to=8u
let ring_after_pct = 100 * ring_after
echo "release_us = $&release_us"
echo "ring_1us_pct = $&ring_1us_pct"
echo "ring_2us_pct = $&ring_2us_pct"
echo "ring_4us_pct = $&ring_4us_pct"
echo "ring_8us_pct = $&ring_8us_pct"
echo "ring_after_release_pct = $&ring_after_pct"
echo "ibias_1us_pct = $&ibias_1us_pct"
.endc
.end
