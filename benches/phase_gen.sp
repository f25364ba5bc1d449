carmix phase generator: divide by four from a CML clock into the switch-bank gate load

.param fclk=1.732e9 clock_sign=1
.param tclk={1/fclk} edge=50p
.param duty={0.5+0.01*clock_sign} offset={0.01*clock_sign}
.param low_width={tclk*(1-duty)-edge}

vsup vdd 0 {vdd}
vss vss 0 0

* clock at the port's limits, 50 ohm a side, starting high
* clock_sign=1 gives 51 % duty with clkp 10 mV above clkn, and -1 gives 49 % with clkp 10 mV below.
* A run takes one sign, which signoff sets from the rows' clock_sign.
vclkp clkp_src 0 pulse({1.5+offset/2} {1.1+offset/2} {tclk/2} {edge} {edge} {low_width} {tclk})
vclkn clkn_src 0 pulse({1.1-offset/2} {1.5-offset/2} {tclk/2} {edge} {edge} {low_width} {tclk})
rclkp clkp_src clkp 50
rclkn clkn_src clkn 50

* sign for the control block, which names the run's file after it
.csparam clock_sign={clock_sign}

* reference current, fed apart from vdd so that ipg_ma is the block alone
vref_supply ref_supply 0 {vdd}
iref ref_supply ref_top 20u
xrref ref_top ib_pg 0 sky130_fd_pr__res_high_po w=0.69 l=20

xpg vdd vss clkp clkn ib_pg lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 phase_gen

* switch-bank gate load: the core itself, quad inputs and baseband nets at the switches' bias
* The transconductor side is held at vss, so the core stays off and draws nothing.
vswitch switch 0 0.6
xcore vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ switch switch switch switch switch switch switch switch switch switch switch switch
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 switch switch switch switch hr_core

* routes from the phase generator to the core's edge, as in circuits/carmix.spice
cwire_lo0 lo0 vss 10f
cwire_lo1 lo1 vss 10f
cwire_lo2 lo2 vss 10f
cwire_lo3 lo3 vss 10f
cwire_lo4 lo4 vss 10f
cwire_lo5 lo5 vss 10f
cwire_lo6 lo6 vss 10f
cwire_lo7 lo7 vss 10f

* parked state with lo0, lo5, lo6 and lo7 high
* The clock buffer outputs and the first driver stages are set as well. With the
* latch outputs alone, Newton fails in some mismatch samples, and gmin stepping
* then lands on the balanced ring or on a state off the cycle.
.ic v(xpg.q1)={vdd} v(xpg.q1b)={vdd-0.5} v(xpg.q2)={vdd-0.5} v(xpg.q2b)={vdd}
+ v(xpg.q3)={vdd-0.5} v(xpg.q3b)={vdd} v(xpg.q4)={vdd-0.5} v(xpg.q4b)={vdd}
+ v(xpg.clk)={vdd-0.37} v(xpg.clkb)={vdd-0.82}
+ v(xpg.mid0)={vdd} v(xpg.mid1)=0 v(xpg.mid2)=0 v(xpg.mid3)=0
+ v(xpg.mid4)=0 v(xpg.mid5)={vdd} v(xpg.mid6)={vdd} v(xpg.mid7)={vdd}
+ v(xpg.xcorrect.control)=1.3 v(xpg.xcorrect.mean)={vdd/2} v(xpg.xcorrect.mean_b)={vdd/2}
+ v(xpg.duty_trim)=1.0 v(xpg.xcorrect.line_mean)={vdd/2}

.save v(vdd) i(vsup) v(xpg.duty_trim) v(xpg.xcorrect.control) v(xpg.xcorrect.mean) v(xpg.xcorrect.mean_b) v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7)

.control
set wr_singlescale
set wr_vecnames

if clock_sign > 0
  set side = pos
else
  set side = neg
end

tran 10p 90n 60n
meas tran trim_late find v(xpg.duty_trim) at=89.9n
echo "duty_trim_{$side}_v = $&trim_late"

let supply = v(vdd)
let isup = i(vsup)
foreach line 0 1 2 3 4 5 6 7
  let line$line = v(lo$line)
end
wrdata phase_gen_{$side}.txt supply isup line0 line1 line2 line3 line4 line5 line6 line7
rusage
.endc

.end
