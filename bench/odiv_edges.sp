odiv duty cycle for M of 2 and 3 at 800 MHz
* ==============================================================================
* odiv_edges.sp  quick duty check for one even and one odd M
* ==============================================================================
.include ../spice/odiv.spice
.include ../spice/ckbuf.spice

.param period = 1.25n
.param edge   = 40p
.param load   = 0.5p
.csparam vhalf  = {vdd/2}
.csparam supply = {vdd}
.csparam tin    = {period}
.csparam link   = {load}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vbench bench 0 {vdd}
vdiv   vdiv  0 {vdd}
vbuf   vbuf  0 {vdd}

* ------------------------------------------------------------------------------
* Ring clocks through kit buffers
* ------------------------------------------------------------------------------
vck  ck_source  0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vckb ckb_source 0 pulse({vdd} 0 0 {edge} {edge} {period/2-edge} {period})
xck  ck  ck_source  bench 0 sg13g2_buf_2
xckb ckb ckb_source bench 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Divisor steps
* ------------------------------------------------------------------------------
* The same steps as odiv.sp, of which only M = 2 and 3 are run.
* M            2      3      4      5      6      7
* start (ns)   0      22.5   40     61.25  86.25  115
vm2  m2_source  0 pwl(0 0 40n 0 40.05n {vdd})
vm1  m1_source  0 pwl(0 {vdd} 40n {vdd} 40.05n 0 86.25n 0 86.3n {vdd})
vm0  m0_source  0 pwl(0 0 22.5n 0 22.55n {vdd} 40n {vdd} 40.05n 0 61.25n 0 61.3n {vdd}
+                     86.25n {vdd} 86.3n 0 115n 0 115.05n {vdd})
vmld mld_source 0 pwl(0 0 0.5n 0 0.55n {vdd} 15.5n {vdd} 15.55n 0
+                     23n 0 23.05n {vdd} 30.5n {vdd} 30.55n 0
+                     40.5n 0 40.55n {vdd} 49.25n {vdd} 49.3n 0
+                     61.75n 0 61.8n {vdd} 71.75n {vdd} 71.8n 0
+                     86.75n 0 86.8n {vdd} 98n {vdd} 98.05n 0
+                     115.5n 0 115.55n {vdd} 128n {vdd} 128.05n 0)
voe  oe_source  0 {vdd}
xm2  m2  m2_source  bench 0 sg13g2_buf_1
xm1  m1  m1_source  bench 0 sg13g2_buf_1
xm0  m0  m0_source  bench 0 sg13g2_buf_1
xmld mld mld_source bench 0 sg13g2_buf_1
xoe  oe  oe_source  bench 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Output path into the link load
* ------------------------------------------------------------------------------
xodiv  vdiv 0 ck ckb m2 m1 m0 mld divided odiv
xckbuf vbuf 0 divided oe forwarded ckbuf
cload  forwarded 0 {load}

.options method=trap
.tran 25p 40n 0 25p

.control
run

* duty at both outputs and ratio for M = 2 and 3
let duty = vector(2)
let divided_duty = vector(2)
let ratio_error = vector(2)
compose settled values 16.25n 31.25n
let k = 0
while k < 2
  let start = settled[k]
  meas tran rise_first  when v(forwarded)=$&vhalf rise=1 td=$&start
  meas tran fall_first  when v(forwarded)=$&vhalf fall=1 td=$&rise_first
  meas tran rise_second when v(forwarded)=$&vhalf rise=1 td=$&fall_first
  let duty[k] = 100*(fall_first - rise_first)/(rise_second - rise_first)
  meas tran div_rise_first  when v(divided)=$&vhalf rise=1 td=$&start
  meas tran div_fall_first  when v(divided)=$&vhalf fall=1 td=$&div_rise_first
  meas tran div_rise_second when v(divided)=$&vhalf rise=1 td=$&div_fall_first
  let divided_duty[k] = 100*(div_fall_first - div_rise_first)/(div_rise_second - div_rise_first)
  let ratio_error[k] = abs((rise_second - rise_first)/tin - (k + 2))
  let k = k + 1
end
let duty_m2_pct = duty[0]
let duty_m3_pct = duty[1]
let divided_m2_pct = divided_duty[0]
let divided_m3_pct = divided_duty[1]
let duty_min_pct = vecmin(duty)
let duty_max_pct = vecmax(duty)
let ratio_error_max = vecmax(ratio_error)

* ckbuf edge delays at M = 2
meas tran in_rise  when v(divided)=$&vhalf rise=1 td=16.25n
meas tran out_rise when v(forwarded)=$&vhalf rise=1 td=$&in_rise
meas tran in_fall  when v(divided)=$&vhalf fall=1 td=16.25n
meas tran out_fall when v(forwarded)=$&vhalf fall=1 td=$&in_fall
let ckbuf_rise_ps = 1e12*(out_rise - in_rise)
let ckbuf_fall_ps = 1e12*(out_fall - in_fall)
let ckbuf_skew_ps = ckbuf_rise_ps - ckbuf_fall_ps

* power at M = 2, 400 MHz forwarded
meas tran divider_current avg i(vdiv) from=16.25n to=21.25n
meas tran buffer_current  avg i(vbuf) from=16.25n to=21.25n
let odiv_power_mw  = -1e3*supply*divider_current
let ckbuf_total_mw = -1e3*supply*buffer_current
let load_power_mw  = 1e3*link*supply*supply/(2*tin)
let ckbuf_power_mw = ckbuf_total_mw - load_power_mw

print duty_m2_pct duty_m3_pct divided_m2_pct divided_m3_pct
print duty_min_pct duty_max_pct ratio_error_max
print ckbuf_rise_ps ckbuf_fall_ps ckbuf_skew_ps
print odiv_power_mw ckbuf_power_mw load_power_mw ckbuf_total_mw
.endc
.end
