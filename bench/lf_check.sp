lf_check  loop filter element values
* ==============================================================================
* lf_check.sp  loop filter element values
* ==============================================================================
.include ../spice/lf.spice

vdd    vdd 0 {vdd}
vin    vin 0 dc 0.6 ac 1
xlf    vin 0 lf

.control
* total capacitance at 1 kHz
ac lin 1 1k 1k
let ctot = -imag(i(vin)) / (2 * pi * 1e3)

* R1 and C2 at 100 MHz, where C1 is a short
ac lin 1 100meg 100meg
let yhf = -i(vin)
let r1 = 1 / real(yhf)
let c2 = imag(yhf) / (2 * pi * 100e6)
let c1 = ac1.ctot - c2

let fz = 1 / (2 * pi * r1 * c1)
let fp = (c1 + c2) / (2 * pi * r1 * c1 * c2)
let r1k = r1 / 1e3
let c1p = c1 * 1e12
let c2p = c2 * 1e12
let fzk = fz / 1e3
let fpm = fp / 1e6
echo r1_kohm = $&r1k
echo c1_pf = $&c1p
echo c2_pf = $&c2p
echo zero_khz = $&fzk
echo pole_mhz = $&fpm
.endc
.end
