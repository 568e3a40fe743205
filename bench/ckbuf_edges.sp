ckbuf edge delays into 0.5 pF at 400 MHz
* ==============================================================================
* ckbuf_edges.sp  rise and fall delay of the forwarded-clock buffer
* ==============================================================================
.include ../spice/ckbuf.spice

.param period = 2.5n
.param edge   = 40p
.csparam vhalf  = {vdd/2}
.csparam supply = {vdd}

vbench bench 0 {vdd}
vbuf   vbuf  0 {vdd}
vin  in_source 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
xin  in in_source bench 0 sg13g2_buf_2
voe  oe 0 {vdd}

xckbuf vbuf 0 in oe forwarded ckbuf
cload  forwarded 0 0.5p

.options method=trap
.tran 25p 15n 0 25p

.control
run
meas tran in_rise  when v(in)=$&vhalf rise=1 td=10n
meas tran out_rise when v(forwarded)=$&vhalf rise=1 td=$&in_rise
meas tran in_fall  when v(in)=$&vhalf fall=1 td=10n
meas tran out_fall when v(forwarded)=$&vhalf fall=1 td=$&in_fall
meas tran out_slew_rise trig v(forwarded) val=0.2*$&supply rise=1 td=10n targ v(forwarded) val=0.8*$&supply rise=1 td=10n
meas tran buffer_current avg i(vbuf) from=10n to=15n
let ckbuf_rise_ps = 1e12*(out_rise - in_rise)
let ckbuf_fall_ps = 1e12*(out_fall - in_fall)
let ckbuf_skew_ps = ckbuf_rise_ps - ckbuf_fall_ps
let ckbuf_edge_ps = 1e12*out_slew_rise
let ckbuf_total_mw = -1e3*supply*buffer_current
print ckbuf_rise_ps ckbuf_fall_ps ckbuf_skew_ps ckbuf_edge_ps ckbuf_total_mw
.endc
.end
