* ==============================================================================
* ckbuf.spice  forwarded-clock buffer with glitch-free enable
* ==============================================================================

.subckt ckbuf vdd vss in oe out

* ------------------------------------------------------------------------------
* Enable synchroniser
* ------------------------------------------------------------------------------
* Both flip-flops are clocked on the falling edge of in, so enable only
* changes during a low phase of in and the gate below opens and closes on
* whole phases. oe must stay put for three periods of in, since a shorter
* pulse can be missed.
xclock in_n   in       vdd  vss                 sg13g2_inv_1   $ two clock pins
xsync1 sync1  sync1_n  in_n oe    vdd vdd vss   sg13g2_dfrbp_1 $ kit flop
xsync2 enable enable_n in_n sync1 vdd vdd vss   sg13g2_dfrbp_1 $ kit flop

* ------------------------------------------------------------------------------
* Gate and taper into 0.5 pF
* ------------------------------------------------------------------------------
xgp1 gate       in     vdd        vdd sg13_lv_pmos w=1.5u l=0.13u ng=1  as=0.51p  ad=0.51p  ps=3.68u   pd=3.68u   $ trimmed for equal rise and fall delay
xgp2 gate       enable vdd        vdd sg13_lv_pmos w=1.5u l=0.13u ng=1  as=0.51p  ad=0.51p  ps=3.68u   pd=3.68u   $ equal to the in side
xgn1 gate       in     gate_stack vss sg13_lv_nmos w=1.5u l=0.13u ng=1  as=0.51p  ad=0.51p  ps=3.68u   pd=3.68u   $ threshold near vdd/2
xgn2 gate_stack enable vss        vss sg13_lv_nmos w=1.5u l=0.13u ng=1  as=0.51p  ad=0.51p  ps=3.68u   pd=3.68u   $ threshold near vdd/2

xt1p drive1     gate   vdd        vdd sg13_lv_pmos w=4u   l=0.13u ng=2  as=1.36p  ad=1.36p  ps=9.36u   pd=9.36u   $ fan-out 3.5
xt1n drive1     gate   vss        vss sg13_lv_nmos w=2u   l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u   $ fan-out 3.5
xt2p drive2     drive1 vdd        vdd sg13_lv_pmos w=14u  l=0.13u ng=4  as=4.76p  ad=4.76p  ps=30.72u  pd=30.72u  $ fan-out 3.5
xt2n drive2     drive1 vss        vss sg13_lv_nmos w=7u   l=0.13u ng=2  as=2.38p  ad=2.38p  ps=15.36u  pd=15.36u  $ fan-out 3.5
xt3p out        drive2 vdd        vdd sg13_lv_pmos w=48u  l=0.13u ng=12 as=16.32p ad=16.32p ps=104.16u pd=104.16u $ 0.5 pF in about 65 ps
xt3n out        drive2 vss        vss sg13_lv_nmos w=28u  l=0.13u ng=7  as=9.52p  ad=9.52p  ps=60.76u  pd=60.76u  $ trimmed for equal rise and fall delay

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cwin     in     vss 3f
cwgate   gate   vss 2f
cwdrive1 drive1 vss 4f
cwdrive2 drive2 vss 10f
cwout    out    vss 20f
.ends ckbuf
