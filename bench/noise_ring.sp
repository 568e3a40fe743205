noise_ring  device noise at the ring nodes over one cycle
* ==============================================================================
* noise_ring.sp  ring node and vring noise currents
* ==============================================================================
* Template: scripts/noise.tcl fills the @...@ fields from the kick run.

.include ../spice/vcobias.spice
.include ../spice/ring.spice

* ------------------------------------------------------------------------------
* Supplies and static inputs
* ------------------------------------------------------------------------------

Vdd      vdd    0      {vdd}
Ven      enset  0      {vdd}
Ren      enset  en     1k
Vb3      b3set  0      @B3@
Vb2      b2set  0      @B2@
Vb1      b1set  0      @B1@
Vb0      b0set  0      @B0@
Rb3      b3set  bnd3   1k
Rb2      b2set  bnd2   1k
Rb1      b1set  bnd1   1k
Rb0      b0set  bnd0   1k

* ------------------------------------------------------------------------------
* Ring held at one point of its cycle
* ------------------------------------------------------------------------------
* Every stage node and vring is held by a source, so each .noise run sees the
* devices at that bias point. The held supply keeps the bias block's noise out
* of these runs.

Vhring   hring  0      @VRING@
Xheld    hring  vdd    0      bnd3   bnd2   bnd1   bnd0   hck    hckb   ring
Chck     hck    0      50f  $ as the oscillator bench
Chckb    hckb   0      50f

Vfa1     xheld.a1  0   dc 0 ac 1
Vfb1     xheld.b1  0   0
Vfa2     xheld.a2  0   0
Vfb2     xheld.b2  0   0
Vfa3     xheld.a3  0   dc 0 ac 1
Vfb3     xheld.b3  0   0

* current sense, 1 V per A
Hsa1     sa1    0      Vfa1   1
Hsa3     sa3    0      Vfa3   1

* ------------------------------------------------------------------------------
* Bias block with vring held
* ------------------------------------------------------------------------------
* vctrl comes from an ideal source, because the filter's noise at vctrl is a
* source of its own in the model.

Vctl     vctrl  0      @VCTRL@
Xbias    vdd    0      en     vctrl  ibias  vringb vcobias
Vfvr     vringb 0      dc @VRING@ ac 1
Hsvr     svr    0      Vfvr   1

.control
set num_threads=1
set filetype=ascii

setplot const
compose va1 values @A1@
compose vb1 values @B1V@
compose va2 values @A2@
compose vb2 values @B2V@
compose va3 values @A3@
compose vb3 values @B3V@
let bias_points = length(va1)

* ------------------------------------------------------------------------------
* Stage nodes at every bias point
* ------------------------------------------------------------------------------
* One raw file per node and point holds every device's contribution, so the
* flicker of each device can be weighted by the ISF on its own.

let k = 0
while k < bias_points
  let level = va1[k]
  alter Vfa1 dc=$&level
  let level = vb1[k]
  alter Vfb1 dc=$&level
  let level = va2[k]
  alter Vfa2 dc=$&level
  let level = vb2[k]
  alter Vfb2 dc=$&level
  let level = va3[k]
  alter Vfa3 dc=$&level
  let level = vb3[k]
  alter Vfb3 dc=$&level

  noise v(sa1) Vfa1 dec 4 1k 10g 1
  setplot noise1
  write ring_a1_$&k
  setplot const
  destroy all

  noise v(sa3) Vfa3 dec 4 1k 10g 1
  setplot noise1
  write ring_a3_$&k
  setplot const
  destroy all

  let k = k + 1
end

* ------------------------------------------------------------------------------
* Bias block noise into vring
* ------------------------------------------------------------------------------

noise v(svr) Vfvr dec 4 1k 10g
setplot noise1
write vcobias
setplot const
destroy all

echo bias_points = $&bias_points
.endc

.end
