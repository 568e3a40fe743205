* ==============================================================================
* odiv.spice  duty-cycle-improved output divider, M 2 to 7
* ==============================================================================

.subckt odiv vdd vss ck ckb m2 m1 m0 mld out

* ------------------------------------------------------------------------------
* Clock buffers
* ------------------------------------------------------------------------------
* The rise and fall flip-flops get their own equal buffers on ck and ckb, so
* the skew between the two output edges does not depend on the counter's load.
* The spare buffer on ckb gives both ring outputs the same input load.
xclockcount clock_count ck  vdd vss sg13g2_buf_4 $ eight clock pins, setup at slow
xclockspare clock_spare ckb vdd vss sg13g2_buf_4 $ matches ck's load on ckb
xclockrise  clock_rise  ck  vdd vss sg13g2_buf_1 $ one clock pin
xclockfall  clock_fall  ckb vdd vss sg13g2_buf_1 $ one clock pin

* ------------------------------------------------------------------------------
* Divisor load under mld
* ------------------------------------------------------------------------------
* m must hold from before mld rises until three ck periods after it falls, and
* mld must stay high for the M in force plus 4 ck periods so that a reload falls
* inside it.
xsync1 sync1 sync1_n clock_count mld   vdd vdd vss sg13g2_dfrbp_1 $ kit flop
xsync2 sync2 sync2_n clock_count sync1 vdd vdd vss sg13g2_dfrbp_1 $ kit flop

* load is a copy of the reload NOR with sync2_n as a fourth input. A kit gate
* after reload put the multiplexers out of setup at slow with mismatch.
xld2   load   reload_x2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ beats the pull-up 5 to 1
xld1   load   reload_x1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ beats the pull-up 5 to 1
xld0   load   reload_x0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ beats the pull-up 5 to 1
xlds   load   sync2_n   vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ beats the pull-up 5 to 1
xlu    load   vss       vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 23 uA at slow, rises in 0.2 ns
xloadn load_n load      vdd vss sg13g2_inv_2                                                           $ three select pins

xpick2    divisor_next2 m2         divisor2    load_n        vdd vss     sg13g2_mux2_1  $ one flop load
xpick1    divisor_next1 m1         divisor1    load_n        vdd vss     sg13g2_mux2_1  $ one flop load
xpick0    divisor_next0 m0         divisor0    load_n        vdd vss     sg13g2_mux2_1  $ one flop load
xdivisor2 divisor2      divisor2_n clock_count divisor_next2 vdd vdd vss sg13g2_dfrbp_1 $ kit flop
xdivisor1 divisor1      divisor1_n clock_count divisor_next1 vdd vdd vss sg13g2_dfrbp_1 $ kit flop
xdivisor0 divisor0      divisor0_n clock_count divisor_next0 vdd vdd vss sg13g2_dfrbp_1 $ kit flop

* ------------------------------------------------------------------------------
* Counter, 1 to M
* ------------------------------------------------------------------------------
xcount2 count2 count2_n clock_count count_next2 vdd vdd vss sg13g2_dfrbp_1 $ kit flop
xcount1 count1 count1_n clock_count count_next1 vdd vdd vss sg13g2_dfrbp_1 $ kit flop
xcount0 count0 count0_n clock_count count_next0 vdd vdd vss sg13g2_dfrbp_1 $ kit flop

xcarry carry       count1   count0 vdd vss sg13g2_and2_1  $ one gate load
xsum2  sum2        count2   carry  vdd vss sg13g2_xor2_1  $ one gate load
xsum1  sum1        count1   count0 vdd vss sg13g2_xor2_1  $ one gate load
xnext2 count_next2 reload_n sum2   vdd vss sg13g2_and2_1  $ one flop load
xnext1 count_next1 reload_n sum1   vdd vss sg13g2_and2_1  $ one flop load
xnext0 count_next0 reload_n count0 vdd vss sg13g2_nand2_1 $ one flop load

* ------------------------------------------------------------------------------
* Reload generator, count equal to M
* ------------------------------------------------------------------------------
* Each bit's XOR is two transmission gates into one NMOS of a pseudo-NMOS NOR.
* reload floats high only while every NMOS is off.
xrp2  count2_n divisor2_n reload_x2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ gate load only
xrn2  count2_n divisor2   reload_x2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ gate load only
xrp2n count2   divisor2   reload_x2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ gate load only
xrn2n count2   divisor2_n reload_x2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ gate load only
xrp1  count1_n divisor1_n reload_x1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ gate load only
xrn1  count1_n divisor1   reload_x1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ gate load only
xrp1n count1   divisor1   reload_x1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ gate load only
xrn1n count1   divisor1_n reload_x1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ gate load only
xrp0  count0_n divisor0_n reload_x0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ gate load only
xrn0  count0_n divisor0   reload_x0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ gate load only
xrp0n count0   divisor0   reload_x0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ gate load only
xrn0n count0   divisor0_n reload_x0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ gate load only

xrd2     reload   reload_x2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ beats the pull-up 5 to 1
xrd1     reload   reload_x1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ beats the pull-up 5 to 1
xrd0     reload   reload_x0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ beats the pull-up 5 to 1
xru      reload   vss       vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 23 uA at slow, rises in 0.2 ns
xreloadn reload_n reload    vdd vss sg13g2_inv_1                                                           $ restores the ratioed low

* ------------------------------------------------------------------------------
* Duty reload generator, count equal to M shifted right
* ------------------------------------------------------------------------------
xdp1  count1_n divisor2_n duty_x1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ gate load only
xdn1  count1_n divisor2   duty_x1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ gate load only
xdp1n count1   divisor2   duty_x1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ gate load only
xdn1n count1   divisor2_n duty_x1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ gate load only
xdp0  count0_n divisor1_n duty_x0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ gate load only
xdn0  count0_n divisor1   duty_x0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ gate load only
xdp0n count0   divisor1   duty_x0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ gate load only
xdn0n count0   divisor1_n duty_x0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ gate load only

xdd2   duty   count2  vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ beats the pull-up 5 to 1
xdd1   duty   duty_x1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ beats the pull-up 5 to 1
xdd0   duty   duty_x0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ beats the pull-up 5 to 1
xdu    duty   vss     vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 23 uA at slow, rises in 0.2 ns
xdutyb duty_b duty    vdd vss sg13g2_inv_1                                                           $ restores the ratioed low

* ------------------------------------------------------------------------------
* Output control
* ------------------------------------------------------------------------------
* rise is set at reload and cleared at duty reload. For an odd M, fall
* repeats rise half a ck period later, which stretches out to M/2.
xholdrise rise_hold rise     duty_b     vdd       vss         sg13g2_nand2_1 $ one gate load
xrisenext rise_next reload_n rise_hold  vdd       vss         sg13g2_nand2_1 $ one flop load
xrise     rise      rise_n   clock_rise rise_next vdd vdd vss sg13g2_dfrbp_1 $ kit flop
xoddnext  fall_next rise     divisor0   vdd       vss         sg13g2_and2_1  $ one flop load
xfall     fall      fall_n   clock_fall fall_next vdd vdd vss sg13g2_dfrbp_1 $ kit flop

* Only the Q_N outputs reach the gate, each with this one load, so both
* output edges see the same flop stage. Q_N falls about 20 ps later than it
* rises, which the low-ratio first inverter takes back.
xop1 out_n     rise_n vdd       vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ equal rise and fall slew
xop2 out_n     fall_n vdd       vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ equal rise and fall slew
xon1 out_n     rise_n out_stack vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ equal rise and fall slew
xon2 out_stack fall_n vss       vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ equal rise and fall slew
xip1 out_p     out_n  vdd       vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ trims the duty to 50 %
xin1 out_p     out_n  vss       vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ trims the duty to 50 %
xip2 out       out_p  vdd       vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ equal edges into ckbuf
xin2 out       out_p  vss       vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ equal edges into ckbuf

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cwck     ck          vss 4f
cwckb    ckb         vss 4f
cwcount  clock_count vss 8f
cwspare  clock_spare vss 8f
cwrise   rise_n      vss 2f
cwfall   fall_n      vss 2f
cwreload reload      vss 2f
cwload   load        vss 2f
cwduty   duty        vss 2f
cwout    out         vss 5f
.ends odiv
