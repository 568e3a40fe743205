vcobias testbench: bias current and mirror headroom
* ==============================================================================
* vcobias_dc.sp  constant-gm current, I R and mirror headroom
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

* I R with the supply 5 % high, from the same corner
let raised = supply * 1.05
alter vsup dc=$&raised
alter vaux dc=$&raised
op
let ir_raised_pct = 100 * ((v(aux) - v(irtop)) / (op1.v(aux) - op1.v(irtop)) - 1)
echo "ir_raised_pct = $&ir_raised_pct"
.endc
.end
