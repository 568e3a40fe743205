* fulcrum-strobe loop logic through d_cosim, channel 7 + 31/32, K = 80
* ==============================================================================
* cosim_logic.sp  loop logic seen from the analog side
* ==============================================================================
* Needs loop_logic.vvp in the run folder, built with N_INT=7 FRAC=63488
* K_PRESET=5120 (make -f rtl/rtl.mk loop_logic_vvp VVP_DIR=FOLDER).
.include ../logic_cosim.inc

* ------------------------------------------------------------------------------
* supplies
* ------------------------------------------------------------------------------
vdd  vdd  0  {vdd}
vss  vss  0  0

* ------------------------------------------------------------------------------
* ckdiv and rst_n through 50 ohm and kit buffers
* ------------------------------------------------------------------------------
* ckdiv is 50 MHz and high for 7.5 ns. rst_n rises 0.5 ns after the first
* falling edge, so edge k falls at 12.5 ns + k * 20 ns.
vckgen   ckgen   0  pulse(0 {vdd} 5n 40p 40p 7.46n 20n)
rckgen   ckgen   ckpad   50
xckbuf   ckdiv   ckpad   vdd vss sg13g2_buf_2
vrstgen  rstgen  0  pwl(0 0 13n 0 13.04n {vdd})
rrstgen  rstgen  rstpad  50
xrstbuf  rst_n   rstpad  vdd vss sg13g2_buf_2

* ------------------------------------------------------------------------------
* logic and its loads
* ------------------------------------------------------------------------------
xlogic vdd vss ckdiv rst_n n3 n2 n1 n0 code6 code5 code4 code3 code2 code1 code0
+ loop_logic_cosim

* fbdiv and dtc inputs
cn3    n3    0  5f
cn2    n2    0  5f
cn1    n1    0  5f
cn0    n0    0  5f
ccode6 code6 0  5f
ccode5 code5 0  5f
ccode4 code4 0  5f
ccode3 code3 0  5f
ccode2 code2 0  5f
ccode1 code1 0  5f
ccode0 code0 0  5f

.options method=trap

.control
tran 10p 835n 0 20p

let half = v(vdd)[0] / 2

* ------------------------------------------------------------------------------
* ckdiv fall to code out, edge 2 (code6 rises)
* ------------------------------------------------------------------------------
meas tran code_delay trig v(ckdiv) val=$&half fall=3 targ v(code6) val=$&half rise=1
let code_delay_ps = code_delay * 1e12
echo cosim_code_delay_ps = $&code_delay_ps

* ------------------------------------------------------------------------------
* words seen on the analog side
* ------------------------------------------------------------------------------
let nword = 8*(v(n3) gt half) + 4*(v(n2) gt half) + 2*(v(n1) gt half) + (v(n0) gt half)
let cword = 64*(v(code6) gt half) + 32*(v(code5) gt half) + 16*(v(code4) gt half)
let cword = cword + 8*(v(code3) gt half) + 4*(v(code2) gt half) + 2*(v(code1) gt half)
let cword = cword + (v(code0) gt half)

* Resample on a 10 ps grid so edge k can be read by index. The resampled
* words carry interpolation residue of about 1e-11, so they are rounded.
linearize nword cword

* ------------------------------------------------------------------------------
* reference arithmetic
* ------------------------------------------------------------------------------
* The words must match the compiled parameters. The code register is loaded
* from the accumulator before the step, so it lags n by one edge.
let n_int    = 7
let frac     = 63488
let gain     = 5120
let acc      = 0
let error    = 0
let edges    = 40
let misses   = 0
let edge     = 1

repeat 40
  let index  = 2250 + 2000 * edge
  let nseen  = floor(nword[index] + 0.5)
  let cseen  = floor(cword[index] + 0.5)

  let total  = acc + frac
  let carry  = floor(total / 65536)
  let nref   = n_int + carry
  let s      = gain * acc + error
  let cref   = floor(s / 4194304)
  let error  = s - 4194304 * cref
  let acc    = total - 65536 * carry

  if (nseen ne nref) or (cseen ne cref)
    let misses = misses + 1
    echo edge $&edge n $&nseen code $&cseen expected $&nref $&cref  MISS
  else
    echo edge $&edge n $&nseen code $&cseen expected $&nref $&cref
  end
  let edge = edge + 1
end

echo cosim_edges = $&edges
echo cosim_mismatches = $&misses
* Exit with status 1 on a mismatch, so the runner fails the run.
if misses gt 0
  echo error: the logic seen through d_cosim differs from the reference
  quit 1
end
.endc
.end
