* ==============================================================================
* fbdiv.spice  4-bit full-range feedback counter with retimed reload
* ==============================================================================

.subckt fbdiv vdd vss ckp n3 n2 n1 n0 sync ref reload ckdiv

* ------------------------------------------------------------------------------
* divisor register
* ------------------------------------------------------------------------------

* loaded on the rising reload edge only
xn3  held3 heldb3 divisor_clock n3 vdd vdd vss sg13g2_dfrbp_1  $ drive 1, one gate load each
xn2  held2 heldb2 divisor_clock n2 vdd vdd vss sg13g2_dfrbp_1  $ same as xn3
xn1  held1 heldb1 divisor_clock n1 vdd vdd vss sg13g2_dfrbp_1  $ same as xn3
xn0  held0 heldb0 divisor_clock n0 vdd vdd vss sg13g2_dfrbp_1  $ same as xn3

* ------------------------------------------------------------------------------
* asynchronous down counter
* ------------------------------------------------------------------------------

* The clear value 13 (1101) makes the period exactly n, because the count
* starts one ckp period after the reload edge and the decode is retimed.
* Bits that clear to one take their value from Q_N.
xbit0  q0 q0b ckp  q0b clear vdd vss sg13g2_dfrbp_1  $ drive 1, one clock pin and two gates per output
xbit1  q1 q1b q0b  q1b clear vdd vss sg13g2_dfrbp_1  $ same as xbit0
xbit2  q2 q2b q1   q2b clear vdd vss sg13g2_dfrbp_1  $ same as xbit0
xbit3  q3 q3b q2b  q3b clear vdd vss sg13g2_dfrbp_1  $ same as xbit0

* ------------------------------------------------------------------------------
* reload generator
* ------------------------------------------------------------------------------

* bit values q3b q2b q1 q0b, complements q3 q2 q1b q0
* two transmission gates per bit, match high when the bit equals its divisor bit
XM1  match3 q3b   held3   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ drives one pull-down gate only
XM2  match3 q3    held3   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ same as XM1
XM3  match3 q3    heldb3  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ same as XM1
XM4  match3 q3b   heldb3  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ same as XM1
XM5  match2 q2b   held2   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ same as XM1
XM6  match2 q2    held2   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ same as XM1
XM7  match2 q2    heldb2  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ same as XM1
XM8  match2 q2b   heldb2  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ same as XM1
XM9  match1 q1    held1   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ same as XM1
XM10 match1 q1b   held1   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ same as XM1
XM11 match1 q1b   heldb1  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ same as XM1
XM12 match1 q1    heldb1  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ same as XM1
XM13 match0 q0b   held0   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ same as XM1
XM14 match0 q0    held0   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ same as XM1
XM15 match0 q0    heldb0  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ same as XM1
XM16 match0 q0b   heldb0  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ same as XM1

* pseudo-NMOS decode, high only at count 15 - n
XM17 term   match3 vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ wide, so one device alone pulls term well low
XM18 term   match2 vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ same as XM17
XM19 term   match1 vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ same as XM17
XM20 term   match0 vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ same as XM17
XM21 term   vss    vdd    vdd  sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ long load keeps the static current small

* restoring inverters
XM22 termb  term   vss    vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u  $ minimum, light load on term
XM23 termb  term   vdd    vdd  sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u  $ twice XM22
XM24 found  termb  vss    vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u  $ drives one mux input
XM25 found  termb  vdd    vdd  sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u  $ twice XM24

* ------------------------------------------------------------------------------
* reload flip-flop and drivers
* ------------------------------------------------------------------------------

* found is sampled on ckp, after the ripple has settled, and only while reload
* is low
xreload  reload_q reload_qb ckp next vdd vdd vss sg13g2_dfrbp_1       $ Q carries only the two drivers
xnext    next found release local_reload vdd vss sg13g2_mux2_1       $ drive 1, one D input
xlocal   local_reload reload_qb vdd vss sg13g2_inv_2                 $ drive 2 for nine gate loads
xdclock  divisor_clock reload_qb vdd vss sg13g2_inv_1                $ four clock pins

* separate drivers, so the logic load cannot move the DTC edge
xdrvr    reload reload_q vdd vss sg13g2_buf_2                         $ drive 2 for the 10 fF DTC input
xdrvc    ckdiv  reload_q vdd vss sg13g2_buf_2                         $ drive 2 for the 20 fF logic clock

* ------------------------------------------------------------------------------
* reload length timer
* ------------------------------------------------------------------------------

* The clear ends on a flip-flop of its own. A decode of the ripple timer read
* zero for about 250 ps on the step from one to two and cleared the counter
* a second time.
xstart   started startedb ckp vdd local_reload vdd vss sg13g2_dfrbp_1 $ drive 1, one gate load
xtime0   t0 t0b ckp  t0b local_reload vdd vss sg13g2_dfrbp_1        $ drive 1, sampled logic only
xtime1   t1 t1b t0b  t1b local_reload vdd vss sg13g2_dfrbp_1        $ same as xtime0
xtime2   t2 t2b t1b  t2b local_reload vdd vss sg13g2_dfrbp_1        $ same as xtime0
xtime3   t3 t3b t2b  t3b local_reload vdd vss sg13g2_dfrbp_1        $ same as xtime0
xelapsed elapsed t1 t2 t3 vdd vss sg13g2_or3_1                      $ drive 1, one gate load
xlimit   before_limit t0 t1 t2 t3 vdd vss sg13g2_nand4_1            $ drive 1, one gate load

* ------------------------------------------------------------------------------
* reference alignment
* ------------------------------------------------------------------------------

xarm     armed local_reload sync vdd vss sg13g2_and2_1              $ three reset pins
xrefhit  refhit refhitb ref vdd armed vdd vss sg13g2_dfrbp_1        $ drive 1, one D input
xsync1   seen1 seen1b ckp refhit armed vdd vss sg13g2_dfrbp_1       $ drive 1, two flip-flops against metastability
xsync2   seen seenb ckp seen1 armed vdd vss sg13g2_dfrbp_1          $ same as xsync1
xwaitb   waitingb sync seenb before_limit vdd vss sg13g2_nand3_1    $ drive 1, two gate loads
xwait    waiting waitingb vdd vss sg13g2_inv_1                      $ drive 1, one gate load

* ------------------------------------------------------------------------------
* reload control
* ------------------------------------------------------------------------------

* Divisors 2 and 3 end reload after one period, since three would not fit.
xshort   short held3 held2 vdd vss sg13g2_nor2_1                    $ drive 1, one gate load
xrelease release elapsed waitingb short vdd vss sg13g2_a21oi_1      $ drive 1, one mux input
xclear   clear startedb waiting local_reload vdd vss sg13g2_o21ai_1 $ drive 1, four reset pins

* ------------------------------------------------------------------------------
* wire loads
* ------------------------------------------------------------------------------

Cw_q0b           q0b            vss  1.5f
Cw_q1            q1             vss  1.5f
Cw_q2b           q2b            vss  1.5f
Cw_q3b           q3b            vss  1.5f
Cw_clear         clear          vss  2.0f
Cw_term          term           vss  1.5f
Cw_found         found          vss  0.5f
Cw_next          next           vss  0.5f
Cw_reload_q      reload_q       vss  1.0f
Cw_reload_qb     reload_qb      vss  1.0f
Cw_local_reload  local_reload   vss  3.0f
Cw_divisor_clock divisor_clock  vss  2.0f
Cw_t0b           t0b            vss  1.0f
Cw_armed         armed          vss  1.5f
Cw_waiting       waiting        vss  0.5f
Cw_release       release        vss  0.5f
.ends fbdiv
