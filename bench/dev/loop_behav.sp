* fulcrum-strobe behavioural closed loop, channel 7 + 31/32
* ==============================================================================
* loop_behav.sp  behavioural closed loop with the RTL in d_cosim
* ==============================================================================
* The logic is compiled into the run folder before the run:
*   make -f rtl/rtl.mk loop_logic_vvp VVP_DIR=FOLDER N_INT=7 FRAC=63488 K_PRESET=5182

.include behav.spice
.include ../logic_cosim.inc

* ------------------------------------------------------------------------------
* channel and preset
* ------------------------------------------------------------------------------
* vpreset gives 796.875 MHz in band 10. tref puts the ref edge at 55.3 ns
* 0.5 ns ahead of the feedback edge, read from this deck with the PFD held in
* reset. The PFD is released after the count that follows the logic reset,
* because that count is short by F x T_ckp.
.param vpreset=0.65625
.param tref=15.245n
.param release=45n

* ------------------------------------------------------------------------------
* supplies and reference
* ------------------------------------------------------------------------------
vdd     vdd     0  {vdd}
vss     vss     0  0
vrefgen refgen  0  pulse(0 {vdd} {tref} 50p 50p 9.95n 20n)
rrefgen refgen  refpad  50
xrefrx  ref refpad vdd vss sg13g2_buf_2

* ------------------------------------------------------------------------------
* register bits
* ------------------------------------------------------------------------------
vpfdrst pfd_reset   0  pwl(0 {vdd} {release} {vdd} {release + 50p} 0)
vlogrst rst_n       0  pwl(0 0 4n 0 4.05n {vdd})
vbias   bias_enable 0  {vdd}
vpump   pump_enable 0  {vdd}
vlimit  limit       0  {vdd}
vpre3   pre3        0  0
vpre2   pre2        0  0
vpre1   pre1        0  0
vpre0   pre0        0  0
vicp2   icp2        0  {vdd}
vicp1   icp1        0  0
vicp0   icp0        0  0
vbnd3   bnd3        0  {vdd}
vbnd2   bnd2        0  0
vbnd1   bnd1        0  {vdd}
vbnd0   bnd0        0  0
vsync   sync        0  0
vm2     m2          0  0
vm1     m1          0  {vdd}
vm0     m0          0  0
vmld    mld         0  0
voe     oe          0  {vdd}

* ------------------------------------------------------------------------------
* core, logic and link load
* ------------------------------------------------------------------------------
xcore vdd vss ref bias_enable pump_enable pfd_reset limit
+ pre3 pre2 pre1 pre0 icp2 icp1 icp0 bnd3 bnd2 bnd1 bnd0 n3 n2 n1 n0 sync
+ code6 code5 code4 code3 code2 code1 code0 m2 m1 m0 mld oe
+ vctrl ckdiv wide bbq ckfwd fulcrum_core_behav
xlogic vdd vss ckdiv rst_n n3 n2 n1 n0 code6 code5 code4 code3 code2 code1 code0
+ loop_logic_cosim
cload ckfwd 0 0.5p

.ic v(vctrl)={vpreset} v(xcore.xlf.vzero)={vpreset}
.options method=trap

* ------------------------------------------------------------------------------
* run and lock figures
* ------------------------------------------------------------------------------
* maxstep is 1/50 of the 1.255 ns oscillator period
.control
tran 25p 3u 0 25.1p
wrdata loop_behav.dat v(ref) v(xcore.fbdtc) v(xcore.ckvco) v(vctrl)
let vdd_value = v(vdd)[0]

* The project root is taken from the absolute include path that the runner
* writes into run.sp. ngspice mangles quotes, braces, brackets and $( on a
* shell line, so the pipe uses none. Both streams of the command reach the
* log, where an error line fails the run.
shell grep -h behav.spice run.sp | head -1 | xargs -n 1 | tail -1 | xargs dirname | xargs -I@ env PYTHONPATH=@/../.. python3 -m fulcrum.measure lock loop_behav.dat --vdd $&vdd_value --n-int 7 --frac 63488
.endc
.end
