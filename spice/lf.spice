* ==============================================================================
* lf.spice  second-order passive loop filter
* ==============================================================================

.subckt lf vctrl vss

* ------------------------------------------------------------------------------
* Zero resistor
* ------------------------------------------------------------------------------
XR1     vctrl vzero vss rppd w=2u l=123.6u                        $ 16 kohm, wide for matching

* ------------------------------------------------------------------------------
* Integrating capacitor, eight plates of 6.25 pF
* ------------------------------------------------------------------------------
XC1A    vzero vss   cap_cmim w=64.5u l=64.5u                      $ 6.25 pF
XC1B    vzero vss   cap_cmim w=64.5u l=64.5u                      $ 6.25 pF
XC1C    vzero vss   cap_cmim w=64.5u l=64.5u                      $ 6.25 pF
XC1D    vzero vss   cap_cmim w=64.5u l=64.5u                      $ 6.25 pF
XC1E    vzero vss   cap_cmim w=64.5u l=64.5u                      $ 6.25 pF
XC1F    vzero vss   cap_cmim w=64.5u l=64.5u                      $ 6.25 pF
XC1G    vzero vss   cap_cmim w=64.5u l=64.5u                      $ 6.25 pF
XC1H    vzero vss   cap_cmim w=64.5u l=64.5u                      $ 6.25 pF

* ------------------------------------------------------------------------------
* Ripple capacitor
* ------------------------------------------------------------------------------
* Drawn 1.1 pF, because the pump adds about 0.1 pF to vctrl and the vcobias
* input the rest.
XC2     vctrl vss   cap_cmim w=27u l=27u                          $ 1.1 pF

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
CWZERO  vzero vss 20f
CWCTRL  vctrl vss 10f
.ends lf
