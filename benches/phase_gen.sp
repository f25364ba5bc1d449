phase generator, divide by four from a CML clock into the switch-bank gate load

.param fclk=1.732e9 clock_duty_pct=50 clock_offset_mv=0
.param tclk={1/fclk} edge=50p
.param low_width={tclk*(1-clock_duty_pct/100)-edge}
.param shift={clock_offset_mv/2000}

vsup vdd 0 {vdd}
vss vss 0 0

* clock from 50 ohm per side, starting high
vclkp clkp_src 0 pulse({1.5+shift} {1.1+shift} {tclk/2} {edge} {edge} {low_width} {tclk})
vclkn clkn_src 0 pulse({1.1-shift} {1.5-shift} {tclk/2} {edge} {edge} {low_width} {tclk})
rclkp clkp_src clkp 50
rclkn clkn_src clkn 50

* reference current, fed apart from vdd so that ipg_ma is the block alone
vref_supply ref_supply 0 {vdd}
iref ref_supply ref_top 20u
xrref ref_top ib_pg 0 sky130_fd_pr__res_high_po w=0.69 l=20

xpg vdd vss clkp clkn ib_pg lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 phase_gen

* switch-bank gates and wires
vswitch switch 0 0.6
xgate0 switch lo0 switch 0 sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=20 ad=17.4 as=17.4 pd=131.6 ps=131.6
xgate1 switch lo1 switch 0 sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=20 ad=17.4 as=17.4 pd=131.6 ps=131.6
xgate2 switch lo2 switch 0 sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=20 ad=17.4 as=17.4 pd=131.6 ps=131.6
xgate3 switch lo3 switch 0 sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=20 ad=17.4 as=17.4 pd=131.6 ps=131.6
xgate4 switch lo4 switch 0 sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=20 ad=17.4 as=17.4 pd=131.6 ps=131.6
xgate5 switch lo5 switch 0 sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=20 ad=17.4 as=17.4 pd=131.6 ps=131.6
xgate6 switch lo6 switch 0 sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=20 ad=17.4 as=17.4 pd=131.6 ps=131.6
xgate7 switch lo7 switch 0 sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=20 ad=17.4 as=17.4 pd=131.6 ps=131.6
cwire_lo0 lo0 0 30f
cwire_lo1 lo1 0 30f
cwire_lo2 lo2 0 30f
cwire_lo3 lo3 0 30f
cwire_lo4 lo4 0 30f
cwire_lo5 lo5 0 30f
cwire_lo6 lo6 0 30f
cwire_lo7 lo7 0 30f

* parked state with lo0, lo5, lo6 and lo7 high
* The clock buffer outputs and the first driver stages are set as well. With the
* latch outputs alone, Newton fails in some mismatch samples, and gmin stepping
* then lands on the balanced ring or on a state off the cycle.
.ic v(xpg.q1)={vdd} v(xpg.q1b)={vdd-0.5} v(xpg.q2)={vdd-0.5} v(xpg.q2b)={vdd}
+ v(xpg.q3)={vdd-0.5} v(xpg.q3b)={vdd} v(xpg.q4)={vdd-0.5} v(xpg.q4b)={vdd}
+ v(xpg.clk)={vdd-0.37} v(xpg.clkb)={vdd-0.82}
+ v(xpg.mid0)={vdd} v(xpg.mid1)=0 v(xpg.mid2)=0 v(xpg.mid3)=0
+ v(xpg.mid4)=0 v(xpg.mid5)={vdd} v(xpg.mid6)={vdd} v(xpg.mid7)={vdd}

.control
save vdd lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vsup#branch
tran 10p 36n

* four late periods of lo0
let half = v(vdd)[0]/2
let low = v(vdd)[0]*0.1
let high = v(vdd)[0]*0.9
let first = -1
let last = -1
meas tran first when v(lo0)=$&half rise=1 from=24n > /dev/null
meas tran last when v(lo0)=$&half rise=5 from=24n > /dev/null
let valid = (first gt 0) and (last gt first)
let period = (last-first)/4
let iavg = 0
if valid
  meas tran iavg avg vsup#branch from=$&first to=$&last > /dev/null
end
let ipg_ma = -iavg*1e3

* edges, levels and duty of every line in the first of those periods
let worst = 0
let duty_min = 100
let duty_max = 0
let level_high = v(vdd)[0]
let level_low = 0
let rise_max = 0
let fall_max = 0
let start = first-100p
foreach k 0 1 2 3 4 5 6 7
  let up = -1
  let down = -1
  let r10 = -1
  let r90 = -1
  let f90 = -1
  let f10 = -1
  if valid
    meas tran up when v(lo$k)=$&half rise=1 from=$&start > /dev/null
  end
  let valid = valid and (up gt start)
  if valid
    meas tran down when v(lo$k)=$&half fall=1 from=$&up > /dev/null
    meas tran r10 when v(lo$k)=$&low rise=1 from=$&start > /dev/null
    meas tran r90 when v(lo$k)=$&high rise=1 from=$&r10 > /dev/null
    meas tran f90 when v(lo$k)=$&high fall=1 from=$&up > /dev/null
    meas tran f10 when v(lo$k)=$&low fall=1 from=$&f90 > /dev/null
  end
  let valid = valid and (down gt up) and (r10 gt 0) and (r90 gt r10) and (f90 gt up) and (f10 gt f90)
  if valid
    let at_high = up+period/4
    let at_low = up+period*3/4
    meas tran vh find v(lo$k) at=$&at_high > /dev/null
    meas tran vl find v(lo$k) at=$&at_low > /dev/null
    let error = abs((up-first)/period*360-45*$k)
    let duty = (down-up)/period*100
    if $k > 0
      let t_lo{$k}_ps = (up-first)*1e12
      print t_lo{$k}_ps
    end
    let worst = (error gt worst) ? error : worst
    let duty_min = (duty lt duty_min) ? duty : duty_min
    let duty_max = (duty gt duty_max) ? duty : duty_max
    let level_high = (vh lt level_high) ? vh : level_high
    let level_low = (vl gt level_low) ? vl : level_low
    let rise = (r90-r10)*1e12
    let fall = (f10-f90)*1e12
    let rise_max = (rise gt rise_max) ? rise : rise_max
    let fall_max = (fall gt fall_max) ? fall : fall_max
  end
end

if valid
  let phase_err_deg = worst
  let duty_min_pct = duty_min
  let duty_max_pct = duty_max
  let swing_min_v = level_high-level_low
  let rise_max_ps = rise_max
  let fall_max_ps = fall_max
  print phase_err_deg duty_min_pct duty_max_pct ipg_ma swing_min_v rise_max_ps fall_max_ps
else
  echo "error: an lo line does not divide, so no figures are printed"
end
.endc

.end
