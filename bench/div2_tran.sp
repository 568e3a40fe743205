div2 testbench: 800 MHz operation, power and highest input frequency
* ==============================================================================
* div2_tran.sp  divide-by-2 timing, power and frequency sweep
* ==============================================================================

.include ../spice/div2.spice

* ------------------------------------------------------------------------------
* supplies and clock source
* ------------------------------------------------------------------------------

vsup     vdd      0  {vdd}
vdiv     vdd_div  0  {vdd}
vclock   source   0  pulse(0 {vdd} 0 40p 40p 585p 1250p)
xdriver  ck source vdd 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* device under test and loads
* ------------------------------------------------------------------------------

xdiv2    vdd_div 0 ck ckp ckpb div2
cckp     ckp   0  20f
cckpb    ckpb  0  2f

.control
* 800 MHz operation
tran 25p 40n 0 25p
let half = @vsup[dc]/2
meas tran supply_avg avg i(vdiv) from=20n to=40n
meas tran ckp_first when v(ckp)=$&half rise=8
meas tran ckp_last  when v(ckp)=$&half rise=13
let before = ckp_first - 300p
meas tran ckpb_fall when v(ckpb)=$&half fall=1 td=$&before
meas tran ckp_fall  when v(ckp)=$&half fall=1 td=$&ckp_first
let early = ckp_first - 1n
meas tran ck_edge   when v(ck)=$&half rise=1 td=$&early
let div2_power_uw = -supply_avg*@vdiv[dc]*1e6
let ckp_period_ns = (ckp_last - ckp_first)/5*1e9
let div2_skew_ps  = (ckpb_fall - ckp_first)*1e12
let div2_duty_pct = 100*(ckp_fall - ckp_first)/(ckp_last - ckp_first)*5
let div2_delay_ps = (ckp_first - ck_edge)*1e12
echo "div2_power_uw = $&div2_power_uw"
echo "ckp_period_ns = $&ckp_period_ns"
echo "div2_skew_ps = $&div2_skew_ps"
echo "div2_duty_pct = $&div2_duty_pct"
echo "div2_delay_ps = $&div2_delay_ps"

* frequency sweep
* Edges are counted on linearized vectors, not with meas, because a divider
* past its limit gives no crossings and a failed meas would stop the run.
set fmax_mhz = 0
set failed = 0
foreach megahertz 400 800 1000 1100 1200 1300 1400 1600 1800 2000 2200 2400 2600 2800 3000 3200 3500 3800 4100 4400 4700 5000 5400 5800
  let period = 1e-6/$megahertz
  let width = 0.5*period - 40e-12
  let step = period/50
  let stop = 24*period
  let supply = @vsup[dc]
  alter @vclock[pulse] = [ 0 $&supply 0 40p 40p $&width $&period ]
  tran $&step $&stop 0 $&step
  linearize v(ck) v(ckp) v(ckpb)
  let supply = @vsup[dc]
  let last = length(v(ck)) - 1
  let first = last - 16*50
  let clock_in = v(ck)[first,last] gt 0.6
  let clock_out = v(ckp)[first,last] gt 0.6
  let clock_bar = v(ckpb)[first,last] gt 0.6
  let edges = length(clock_in) - 1
  let in_rises = mean((clock_in[1,edges] - clock_in[0,edges-1]) gt 0.5)*edges
  let out_rises = mean((clock_out[1,edges] - clock_out[0,edges-1]) gt 0.5)*edges
  let bar_rises = mean((clock_bar[1,edges] - clock_bar[0,edges-1]) gt 0.5)*edges
  let swing_ok = (vecmax(v(ckp)[first,last]) gt 0.9*supply) * (vecmin(v(ckp)[first,last]) lt 0.1*supply)
  let swing_ok = swing_ok * (vecmax(v(ckpb)[first,last]) gt 0.9*supply) * (vecmin(v(ckpb)[first,last]) lt 0.1*supply)
  let count_ok = (abs(in_rises - 16) lt 0.5) * (abs(out_rises - 8) lt 0.5) * (abs(bar_rises - 8) lt 0.5)
  let works = count_ok * swing_ok
  echo "sweep $megahertz MHz: input edges $&in_rises, ckp edges $&out_rises, ckpb edges $&bar_rises, full swing $&swing_ok"
  if works = 0
    set failed = 1
  end
  if $failed = 0
    set fmax_mhz = $megahertz
  end
end
echo "div2_fmax_mhz = $fmax_mhz"
.endc
.end
