* ==============================================================================
* behav.spice  behavioural models of the analog core
* ==============================================================================
* Development models only. They use B-sources and XSPICE, which the IP never
* does. Every _behav subcircuit keeps the port order of its transistor block.

* ------------------------------------------------------------------------------
* shared bridges and gates
* ------------------------------------------------------------------------------
* Every XSPICE delay is set here because the defaults are 1 ns.
.model behav_in    adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1p fall_delay=1p
.model behav_out   dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=20p t_fall=20p
.model behav_dff   d_dff clk_delay=30p set_delay=20p reset_delay=20p
+ rise_delay=1p fall_delay=1p ic=0
.model behav_and   d_and rise_delay=10p fall_delay=10p input_load=1f
.model behav_or    d_or rise_delay=10p fall_delay=10p input_load=1f
.model behav_xor   d_xor rise_delay=10p fall_delay=10p input_load=1f
.model behav_inv   d_inverter rise_delay=10p fall_delay=10p input_load=1f
.model behav_high  d_pullup load=1f
.model behav_low   d_pulldown load=1f

* down counter next state, inputs q0 q1 q2 q3 and the load bit (LSB first)
.model behav_next0 d_lut table_values="10101010101010101110101010101010"
+ rise_delay=10p fall_delay=10p input_load=1f
.model behav_next1 d_lut table_values="10011001100110011101100110011001"
+ rise_delay=10p fall_delay=10p input_load=1f
.model behav_next2 d_lut table_values="10000111100001111100011110000111"
+ rise_delay=10p fall_delay=10p input_load=1f
.model behav_next3 d_lut table_values="10000000011111111100000001111111"
+ rise_delay=10p fall_delay=10p input_load=1f
.model behav_last  d_lut table_values="0100000000000000"
+ rise_delay=10p fall_delay=10p input_load=1f

* Loadable 4-bit down counter on digital nodes. last is registered on the
* clock edge that loads n, so it is high for the first clock of each count.
.subckt behav_counter dck dn3 dn2 dn1 dn0 dlast
anext0 [dq0 dq1 dq2 dq3 dn0] dnext0 behav_next0
anext1 [dq0 dq1 dq2 dq3 dn1] dnext1 behav_next1
anext2 [dq0 dq1 dq2 dq3 dn2] dnext2 behav_next2
anext3 [dq0 dq1 dq2 dq3 dn3] dnext3 behav_next3
aterm  [dq0 dq1 dq2 dq3] dterm behav_last
aq0    dnext0 dck NULL NULL dq0 NULL behav_dff
aq1    dnext1 dck NULL NULL dq1 NULL behav_dff
aq2    dnext2 dck NULL NULL dq2 NULL behav_dff
aq3    dnext3 dck NULL NULL dq3 NULL behav_dff
alast  dterm  dck NULL NULL dlast NULL behav_dff
.ends behav_counter

* ------------------------------------------------------------------------------
* oscillator and bias
* ------------------------------------------------------------------------------
.subckt vcobias_behav vdd vss en vctrl ibias vring
bring  vring vss v = v(en,vss) > v(vdd,vss)/2 ? v(vctrl,vss) : 0
vibias ibias vss 0.5
.ends vcobias_behav

* Frequency is integrated on phase (1 V per cycle). The current is off at
* the operating point because phase has no DC path but its leak resistor.
.subckt ring_behav vring vdd vss bnd3 bnd2 bnd1 bnd0 ckvco ckvcob
.param kvco=300e6 fband10=780e6 fstep=30e6 vmid=0.6 sharp=8
bband  band vss v = 8*(v(bnd3,vss) > v(vdd,vss)/2) + 4*(v(bnd2,vss) > v(vdd,vss)/2)
+                 + 2*(v(bnd1,vss) > v(vdd,vss)/2) + (v(bnd0,vss) > v(vdd,vss)/2)
bfreq  vss phase i = time > 0 ? 1e-12*(fband10 + fstep*(v(band,vss) - 10)
+                    + kvco*(v(vring,vss) - vmid)) : 0
cphase phase vss 1p
rphase phase vss 1e15
bck    ckvco  vss v = v(vdd,vss)*0.5*(1 + tanh(sharp*sin(2*pi*v(phase,vss))))
bckb   ckvcob vss v = v(vdd,vss) - v(ckvco,vss)
.ends ring_behav

* ------------------------------------------------------------------------------
* feedback path
* ------------------------------------------------------------------------------
.subckt div2_behav vdd vss ck ckp ckpb
ain  [ck] [dck] behav_in
aff  dckpb dck NULL NULL dckp dckpb behav_dff
aout [dckp dckpb] [ckp ckpb] behav_out
.ends div2_behav

* sync high is not modelled because the loop runs with sync low
.subckt fbdiv_behav vdd vss ckp n3 n2 n1 n0 sync ref reload ckdiv
ain    [ckp n3 n2 n1 n0] [dckp dn3 dn2 dn1 dn0] behav_in
xcount dckp dn3 dn2 dn1 dn0 dlast behav_counter
ahold1 dlast  dckp NULL NULL dhold1 NULL behav_dff
ahold2 dhold1 dckp NULL NULL dhold2 NULL behav_dff
areload [dlast dhold1 dhold2] dreload behav_or
aout   [dreload dreload] [reload ckdiv] behav_out
.ends fbdiv_behav

* The ramp runs at 1 V/ns from the rising edge of in, and out fires when it
* passes t0 + code*t_lsb in ns. Smooth steps keep the edge between samples.
* out is gated by in, because the code changes as in falls and a lower
* threshold would fire again on the discharging ramp.
.subckt dtc_behav vdd vss ibias in code6 code5 code4 code3 code2 code1 code0 out
.param t0=0.5 tlsb=0.031 sharp=40 fire=60
bcode code vss v = 64*(v(code6,vss) > v(vdd,vss)/2) + 32*(v(code5,vss) > v(vdd,vss)/2)
+                + 16*(v(code4,vss) > v(vdd,vss)/2) + 8*(v(code3,vss) > v(vdd,vss)/2)
+                + 4*(v(code2,vss) > v(vdd,vss)/2) + 2*(v(code1,vss) > v(vdd,vss)/2)
+                + (v(code0,vss) > v(vdd,vss)/2)
bramp vss ramp i = 0.5*(1 + tanh(sharp*(v(in,vss) - v(vdd,vss)/2)))*1e-3
+                - 0.5*(1 - tanh(sharp*(v(in,vss) - v(vdd,vss)/2)))*1e-2*v(ramp,vss)
cramp ramp vss 1p
bout  out vss v = v(vdd,vss)*0.25*(1 + tanh(fire*(v(ramp,vss) - t0 - tlsb*v(code,vss))))
+               *(1 + tanh(sharp*(v(in,vss) - v(vdd,vss)/2)))
.ends dtc_behav

* ------------------------------------------------------------------------------
* detectors, pump and filter
* ------------------------------------------------------------------------------
.subckt pfd_behav vdd vss ref fb rst lim up upb dn dnb wide
ain    [ref fb rst lim] [dref dfb drst dlim] behav_in
ahigh  dhigh behav_high
alow   dlow behav_low
aup    dhigh dref NULL dclrup dup dupb behav_dff
adn    dhigh dfb  NULL dclrdn ddn ddnb behav_dff

* reset path
aboth  [dup ddn] dboth behav_both
.model behav_both d_and rise_delay=380p fall_delay=10p input_load=1f
aclrup [dboth drst dcapup] dclrup behav_or
aclrdn [dboth drst dcapdn] dclrdn behav_or

* 2 ns cap and wide flag
aupcap dup dupcap behav_cap
adncap ddn ddncap behav_cap
.model behav_cap d_buffer rise_delay=2n fall_delay=2n input_load=1f
acapup [dlim dup dupcap] dcapup behav_and
acapdn [dlim ddn ddncap] dcapdn behav_and
aupwide dup dupwide behav_wide
adnwide ddn ddnwide behav_wide
.model behav_wide d_buffer rise_delay=900p fall_delay=900p input_load=1f
alongup [dup dupwide] dlongup behav_and
alongdn [ddn ddnwide] dlongdn behav_and
along  [dlongup dlongdn] dlong behav_or
aflag  dlow dref dlong NULL dwide NULL behav_dff

aout [dup dupb ddn ddnb dwide] [up upb dn dnb wide] behav_out
.ends pfd_behav

.subckt bbpd_behav vdd vss d ck q
ain  [d ck] [dd dck] behav_in
aff  dd dck NULL NULL dq NULL behav_dff
aout [dq] [q] behav_out
.ends bbpd_behav

* Preset code k ties vctrl to k/16 of vdd through 2 kOhm, which settles the
* 50 pF well inside 1 us.
.subckt cp_behav vdd vss ibias up upb dn dnb en pre3 pre2 pre1 pre0 icp2 icp1 icp0 vctrl
.param iunit=10u ratio=1.22 rpre=2k sharp=40
bcode code vss v = 4*(v(icp2,vss) > v(vdd,vss)/2) + 2*(v(icp1,vss) > v(vdd,vss)/2)
+                + (v(icp0,vss) > v(vdd,vss)/2)
bpre  pre  vss v = 8*(v(pre3,vss) > v(vdd,vss)/2) + 4*(v(pre2,vss) > v(vdd,vss)/2)
+                + 2*(v(pre1,vss) > v(vdd,vss)/2) + (v(pre0,vss) > v(vdd,vss)/2)
bpump vss vctrl i = (v(en,vss) > v(vdd,vss)/2) * iunit * pwr(ratio, v(code,vss))
+     * 0.5*(tanh(sharp*(v(up,vss) - v(vdd,vss)/2)) - tanh(sharp*(v(dn,vss) - v(vdd,vss)/2)))
btie  vss vctrl i = v(pre,vss) > 0.5 ? (v(vdd,vss)*v(pre,vss)/16 - v(vctrl,vss))/rpre : 0
.ends cp_behav

.subckt lf_behav vctrl vss
r1 vctrl vzero 16k
c1 vzero vss   50p
c2 vctrl vss   1.25p
.ends lf_behav

* ------------------------------------------------------------------------------
* forwarded clock
* ------------------------------------------------------------------------------
* The counter runs on both edges of ck, so out toggles every M half periods
* and keeps 50 % duty for odd M. m is read at every reload and mld is ignored.
.subckt odiv_behav vdd vss ck ckb m2 m1 m0 mld out
ain    [ck m2 m1 m0] [dck dm2 dm1 dm0] behav_in
alow   dlow behav_low
adelay dck dckdelay behav_edge
.model behav_edge d_buffer rise_delay=20p fall_delay=20p input_load=1f
aedge  [dck dckdelay] dedge behav_xor
xcount dedge dlow dm2 dm1 dm0 dlast behav_counter
aturn  dturnb dlast NULL NULL dturn dturnb behav_dff
aout   [dturn] [out] behav_out
.ends odiv_behav

.subckt ckbuf_behav vdd vss in oe out
.param sharp=40
bout out vss v = v(vdd,vss)*0.25*(1 + tanh(sharp*(v(in,vss) - v(vdd,vss)/2)))
+                *(1 + tanh(sharp*(v(oe,vss) - v(vdd,vss)/2)))
.ends ckbuf_behav

* ------------------------------------------------------------------------------
* core
* ------------------------------------------------------------------------------
.subckt fulcrum_core_behav vdd vss ref bias_enable pump_enable pfd_reset limit
+ pre3 pre2 pre1 pre0 icp2 icp1 icp0 bnd3 bnd2 bnd1 bnd0 n3 n2 n1 n0 sync
+ code6 code5 code4 code3 code2 code1 code0 m2 m1 m0 mld oe
+ vctrl ckdiv wide bbq ckfwd

* bias and oscillator
xbias  vdd vss bias_enable vctrl ibias vring vcobias_behav
xring  vring vdd vss bnd3 bnd2 bnd1 bnd0 ckvco ckvcob ring_behav

* feedback path
xdiv2  vdd vss ckvco ckp ckpb div2_behav
xfbdiv vdd vss ckp n3 n2 n1 n0 sync ref reload ckdiv fbdiv_behav
xdtc   vdd vss ibias reload code6 code5 code4 code3 code2 code1 code0 fbdtc dtc_behav

* detectors, pump and filter
xpfd   vdd vss ref fbdtc pfd_reset limit up upb dn dnb wide pfd_behav
xbbpd  vdd vss ref fbdtc bbq bbpd_behav
xcp    vdd vss ibias up upb dn dnb pump_enable pre3 pre2 pre1 pre0 icp2 icp1 icp0 vctrl cp_behav
xlf    vctrl vss lf_behav

* forwarded clock
xodiv  vdd vss ckvco ckvcob m2 m1 m0 mld ckodiv odiv_behav
xckbuf vdd vss ckodiv oe ckfwd ckbuf_behav
.ends fulcrum_core_behav
