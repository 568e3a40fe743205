vcobias testbench: bias current and mirror headroom
* ==============================================================================
* vcobias_dc.sp  bias current, I R and mirror headroom
* ==============================================================================
.include ../spice/vcobias.spice

.csparam supply = {vdd}

* ------------------------------------------------------------------------------
* supplies and loads
* ------------------------------------------------------------------------------
vsup   vdd    0      {vdd}
vaux   aux    0      {vdd}
ven    enset  0      {vdd}
ren    enset  en     1k
vctl   vctrl  0      0.6
rring  vring  0      700

xbias  vdd 0 en vctrl ibias vring vcobias

* one consumer mirror of ibias, read across an rppd equal to the core resistor
xrir   aux    irtop  0      rppd w=1u l=46u
xcopy  irtop  ibias  0      0      sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
op
let ibias_ir_mv = (v(aux) - v(irtop)) * 1e3
let core_v = v(xbias.core)
let mirror_v = v(xbias.mirror)
let pmos_vds_v = supply - v(xbias.core)
let pmos_vdsat_v = abs(@n.xbias.xmp2.nsg13_lv_pmos[vdss])
let pmos_vsg_v = supply - v(xbias.mirror)
let nmos_vds_v = v(xbias.mirror) - v(xbias.degen)
let nmos_vdsat_v = abs(@n.xbias.xmn2.nsg13_lv_nmos[vdss])
let branch_ua = abs(@n.xbias.xmp2.nsg13_lv_pmos[ids]) * 1e6
let diode_ua = abs(@n.xbias.xmp1.nsg13_lv_pmos[ids]) * 1e6
echo "ibias_ir_mv = $&ibias_ir_mv"
echo "core_v = $&core_v"
echo "mirror_v = $&mirror_v"
echo "pmos_vds_v = $&pmos_vds_v"
echo "pmos_vdsat_v = $&pmos_vdsat_v"
echo "pmos_vsg_v = $&pmos_vsg_v"
echo "nmos_vds_v = $&nmos_vds_v"
echo "nmos_vdsat_v = $&nmos_vdsat_v"
echo "branch_ua = $&branch_ua"
echo "diode_ua = $&diode_ua"

* reference loop and output copy
let ibias_ua = abs(@n.xbias.xmn3.nsg13_lv_nmos[ids]) * 1e6
let reference_ua = abs(@n.xbias.xvp1.nsg13_lv_pmos[ids]) * 1e6
let vn1_margin_v = v(xbias.sense) - abs(@n.xbias.xvn1.nsg13_lv_nmos[vdss])
let vn2_margin_v = v(xbias.refdiode) - v(xbias.drop) - abs(@n.xbias.xvn2.nsg13_lv_nmos[vdss])
let vp2_margin_v = supply - v(xbias.sense) - abs(@n.xbias.xvp2.nsg13_lv_pmos[vdss])
let vo_margin_v = supply - v(ibias) - abs(@n.xbias.xvo.nsg13_lv_pmos[vdss])
let vn1_vgs_v = v(xbias.drop)
let vn1_vov_v = v(xbias.drop) - @n.xbias.xvn1.nsg13_lv_nmos[vth]
let vn2_vov_v = v(xbias.sense) - v(xbias.drop) - @n.xbias.xvn2.nsg13_lv_nmos[vth]
let vp1_vov_v = supply - v(xbias.refdiode) - abs(@n.xbias.xvp1.nsg13_lv_pmos[vth])
let mn1_vov_v = v(xbias.core) - @n.xbias.xmn1.nsg13_lv_nmos[vth]
let mp1_vov_v = supply - v(xbias.mirror) - abs(@n.xbias.xmp1.nsg13_lv_pmos[vth])
echo "ibias_ua = $&ibias_ua"
echo "reference_ua = $&reference_ua"
echo "vn1_margin_v = $&vn1_margin_v"
echo "vn2_margin_v = $&vn2_margin_v"
echo "vp2_margin_v = $&vp2_margin_v"
echo "vo_margin_v = $&vo_margin_v"
echo "vn1_vgs_v = $&vn1_vgs_v"
echo "vn1_vov_v = $&vn1_vov_v"
echo "vn2_vov_v = $&vn2_vov_v"
echo "vp1_vov_v = $&vp1_vov_v"
echo "mn1_vov_v = $&mn1_vov_v"
echo "mp1_vov_v = $&mp1_vov_v"

* I R with the supply 5 % high, from the same corner
let raised = supply * 1.05
alter vsup dc=$&raised
alter vaux dc=$&raised
op
let ir_raised_pct = 100 * ((v(aux) - v(irtop)) / (op1.v(aux) - op1.v(irtop)) - 1)
echo "ir_raised_pct = $&ir_raised_pct"
.endc
.end
