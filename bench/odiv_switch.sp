odiv and ckbuf phases through divisor changes and output enable
* ==============================================================================
* odiv_switch.sp  runt check through M changes and hold
* ==============================================================================
.include ../spice/odiv.spice
.include ../spice/ckbuf.spice

.param period = 1.25n
.param edge   = 40p
.csparam vhalf = {vdd/2}
.csparam tin   = {period}

* ------------------------------------------------------------------------------
* Supplies and ring clocks
* ------------------------------------------------------------------------------
vbench bench 0 {vdd}
vck  ck_source  0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vckb ckb_source 0 pulse({vdd} 0 0 {edge} {edge} {period/2-edge} {period})
xck  ck  ck_source  bench 0 sg13g2_buf_2
xckb ckb ckb_source bench 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* M 2, 5, 3, 7 and two holds
* ------------------------------------------------------------------------------
* M            2      5      3      7
* mld (ns)     0.5    20.5   40.5   65.5
* oe is low from 58.1 to 70.3 ns, across the change to 7, and again from
* 84.7 to 88.9 ns, shorter than one period of 7.
vm2  m2_source  0 pwl(0 0 20n 0 20.05n {vdd} 40n {vdd} 40.05n 0 65n 0 65.05n {vdd})
vm1  m1_source  0 pwl(0 {vdd} 20n {vdd} 20.05n 0 40n 0 40.05n {vdd})
vm0  m0_source  0 pwl(0 0 20n 0 20.05n {vdd})
vmld mld_source 0 pwl(0 0 0.5n 0 0.55n {vdd} 15.5n {vdd} 15.55n 0
+                     20.5n 0 20.55n {vdd} 28n {vdd} 28.05n 0
+                     40.5n 0 40.55n {vdd} 51.75n {vdd} 51.8n 0
+                     65.5n 0 65.55n {vdd} 74.25n {vdd} 74.3n 0)
voe  oe_source  0 pwl(0 {vdd} 58.1n {vdd} 58.15n 0 70.3n 0 70.35n {vdd}
+                     84.7n {vdd} 84.75n 0 88.9n 0 88.95n {vdd})
xm2  m2  m2_source  bench 0 sg13g2_buf_1
xm1  m1  m1_source  bench 0 sg13g2_buf_1
xm0  m0  m0_source  bench 0 sg13g2_buf_1
xmld mld mld_source bench 0 sg13g2_buf_1
xoe  oe  oe_source  bench 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Output path into the link load
* ------------------------------------------------------------------------------
xodiv  bench 0 ck ckb m2 m1 m0 mld divided odiv
xckbuf bench 0 divided oe forwarded ckbuf
cload  forwarded 0 0.5p

.options method=trap
.tran 25p 100n 0 25p

.control
run

* M in force at each mld, and the longest lag before a change shows
compose segment_start values 0 20.5n 40.5n 65.5n
compose segment_end   values 20.5n 40.5n 65.5n 1
compose segment_m     values 2 5 3 7
let lag = 13.75n
let settled = 16.25n

* every phase after start-up against the shorter period around it
meas tran last_cross when v(forwarded)=$&vhalf cross=last
meas tran cross_time when v(forwarded)=$&vhalf cross=1 td=$&settled
let previous = cross_time
let min_phase_pct = 100
let longest_phase_ns = 0
let phases = 0
let k = 1
while previous < last_cross - 1p
  let k = k + 1
  meas tran cross_time when v(forwarded)=$&vhalf cross=$&k td=$&settled
  let reference = 8
  let j = 0
  while j < 4
    if segment_start[j] < cross_time
      if segment_end[j] > previous - lag
        if segment_m[j] < reference
          let reference = segment_m[j]
        end
      end
    end
    let j = j + 1
  end
  let phase = cross_time - previous
  let share = 100*phase/(reference*tin)
  if share < min_phase_pct
    let min_phase_pct = share
  end
  if phase > longest_phase_ns*1n
    let longest_phase_ns = phase/1n
  end
  let phases = phases + 1
  let previous = cross_time
end

print min_phase_pct longest_phase_ns phases
.endc
.end
