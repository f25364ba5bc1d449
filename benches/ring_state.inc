* ring state: q1, q2 and q3 high, q4 low, so lo7, lo0, lo1 and lo2 are high
.ic v(xdut.xpg.q1)={vdd} v(xdut.xpg.q1b)={vdd-0.5} v(xdut.xpg.q2)={vdd} v(xdut.xpg.q2b)={vdd-0.5}
+ v(xdut.xpg.q3)={vdd} v(xdut.xpg.q3b)={vdd-0.5} v(xdut.xpg.q4)={vdd-0.5} v(xdut.xpg.q4b)={vdd}
+ v(xdut.xpg.clk)={vdd-0.37} v(xdut.xpg.clkb)={vdd-0.82}
+ v(xdut.xpg.mid7)={vdd} v(xdut.xpg.mid0)={vdd} v(xdut.xpg.mid1)={vdd} v(xdut.xpg.mid2)={vdd}
+ v(xdut.xpg.mid3)=0 v(xdut.xpg.mid4)=0 v(xdut.xpg.mid5)=0 v(xdut.xpg.mid6)=0
+ v(xdut.xpg.xcorrect.control)=1.3 v(xdut.xpg.xcorrect.mean)={vdd/2} v(xdut.xpg.xcorrect.mean_b)={vdd/2}
+ v(xdut.xpg.duty_trim)=1.0 v(xdut.xpg.xcorrect.line_mean)={vdd/2}
.nodeset v(xdut.xpg.q1)={vdd} v(xdut.xpg.q1b)={vdd-0.5} v(xdut.xpg.q2)={vdd} v(xdut.xpg.q2b)={vdd-0.5}
+ v(xdut.xpg.q3)={vdd} v(xdut.xpg.q3b)={vdd-0.5} v(xdut.xpg.q4)={vdd-0.5} v(xdut.xpg.q4b)={vdd}
+ v(xdut.xpg.clk)={vdd-0.37} v(xdut.xpg.clkb)={vdd-0.82}
+ v(xdut.xpg.mid7)={vdd} v(xdut.xpg.mid0)={vdd} v(xdut.xpg.mid1)={vdd} v(xdut.xpg.mid2)={vdd}
+ v(xdut.xpg.mid3)=0 v(xdut.xpg.mid4)=0 v(xdut.xpg.mid5)=0 v(xdut.xpg.mid6)=0

* park steering
* ngspice's gmin stepping ignores .nodeset and lands on the balanced, metastable state of the holding latches,
* with all eight lo lines at one level. Parked decks set park_r to 20 kOhm, which leaves the holding latches a
* single solution and the lo lines at the rails. Transients keep the default, an open circuit.
.param park_r=1e15
rpark_q2b xdut.xpg.q2b 0 {park_r}
rpark_q4 xdut.xpg.q4 0 {park_r}
