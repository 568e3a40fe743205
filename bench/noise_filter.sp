noise_filter  open-loop noise of the loop filter at vctrl
* ==============================================================================
* noise_filter.sp  loop filter noise at vctrl
* ==============================================================================
.include ../spice/lf.spice

* The pump is a current source, so vctrl sees the filter alone. The 100 GOhm
* path only sets the DC level of the capacitors.
xlf      vctrl  0      lf
vlevel   level  0      0.6
rlevel   level  vctrl  100g
iin      0      vctrl  dc 0 ac 1

.control
set num_threads=1
set filetype=ascii
setplot const
let resistance = 0
let vctrl_noise_nv = 0
let filter_resistance_kohm = 0
let frequency_check = 0

* Re(Z) at 1 MHz, for the Nyquist check 4 k T Re(Z) of a passive network
ac lin 1 1meg 1meg
let resistance = real(v(vctrl))
setplot const
destroy all

noise v(vctrl) iin dec 4 1k 10g
setplot noise1
write filter
let density = onoise_spectrum[12]
let frequency_check = frequency[12]
let filter_resistance_kohm = resistance/1e3
let vctrl_noise_nv = density*1e9
setplot const
echo vctrl_noise_nv = $&vctrl_noise_nv
echo filter_resistance_kohm = $&filter_resistance_kohm
echo check_frequency_hz = $&frequency_check
.endc

.end
