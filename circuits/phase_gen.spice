.subckt phase_gen vdd vss clkp clkn ib_pg lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7

* reference
XMref ib_pg ib_pg vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA unit, long channel for mirror accuracy

* clock buffer
* The shared resistor drops the buffer outputs about 0.37 V below vdd, so the
* latch clock pairs and tails keep their headroom at 1.7 V.
XMclk_tail clk_tail ib_pg vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=10 ad=7.25 as=7.25 pd=55.8 ps=55.8 $ 250 uA, steers two latch clock pairs per side
XMclkp clkb clkp clk_tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ switches fully on 0.4 V per side, low offset
XMclkn clk clkn clk_tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ matched to XMclkp
XRclk clk_top clk vss sky130_fd_pr__res_high_po w=0.69 l=2.7 $ 1.8 kOhm, 0.45 V swing at 250 uA
XRclkb clk_top clkb vss sky130_fd_pr__res_high_po w=0.69 l=2.7 $ matched to XRclk
XRshift vdd clk_top vss sky130_fd_pr__res_high_po w=0.69 l=2 $ 1.5 kOhm common-mode shift

* twisted ring
* Latches 1 and 3 track while clk is high, so a static clock (clkp high) parks
* the ring with latches 2 and 4 holding. A parked deck must .nodeset the latch
* outputs, clk, clkb and mid0 to mid7 (mid_k at the level of lo_k), because
* gmin stepping can otherwise land off the cycle.
Xlatch1 vdd vss q4b q4 clk clkb ib_pg q1 q1b phase_gen_latch
Xlatch2 vdd vss q1 q1b clkb clk ib_pg q2 q2b phase_gen_latch
Xlatch3 vdd vss q2 q2b clk clkb ib_pg q3 q3b phase_gen_latch
Xlatch4 vdd vss q3 q3b clkb clk ib_pg q4 q4b phase_gen_latch

* converters
Xconvert0 vdd vss q1b q1 ib_pg cmos0 phase_gen_converter
Xconvert1 vdd vss q2b q2 ib_pg cmos1 phase_gen_converter
Xconvert2 vdd vss q3b q3 ib_pg cmos2 phase_gen_converter
Xconvert3 vdd vss q4b q4 ib_pg cmos3 phase_gen_converter
Xconvert4 vdd vss q1 q1b ib_pg cmos4 phase_gen_converter
Xconvert5 vdd vss q2 q2b ib_pg cmos5 phase_gen_converter
Xconvert6 vdd vss q3 q3b ib_pg cmos6 phase_gen_converter
Xconvert7 vdd vss q4 q4b ib_pg cmos7 phase_gen_converter

* drivers
Xdrive0 vdd vss cmos0 mid0 lo0 phase_gen_driver
Xdrive1 vdd vss cmos1 mid1 lo1 phase_gen_driver
Xdrive2 vdd vss cmos2 mid2 lo2 phase_gen_driver
Xdrive3 vdd vss cmos3 mid3 lo3 phase_gen_driver
Xdrive4 vdd vss cmos4 mid4 lo4 phase_gen_driver
Xdrive5 vdd vss cmos5 mid5 lo5 phase_gen_driver
Xdrive6 vdd vss cmos6 mid6 lo6 phase_gen_driver
Xdrive7 vdd vss cmos7 mid7 lo7 phase_gen_driver

* complementary lines cross together
* Each coupler ties the first-stage outputs of a line and its complement. The
* converter's slow edge then cannot skew the duty cycle at any corner.
Xcouple0 vdd vss mid0 mid4 phase_gen_coupler
Xcouple1 vdd vss mid1 mid5 phase_gen_coupler
Xcouple2 vdd vss mid2 mid6 phase_gen_coupler
Xcouple3 vdd vss mid3 mid7 phase_gen_coupler
.ends phase_gen

.subckt phase_gen_latch vdd vss d db track hold bias q qb
XMtail tail bias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=10 ad=5.8 as=5.8 pd=45.8 ps=45.8 $ 200 uA, ten reference units
XMtrack track_src track tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ clock pair sets the latch skew, kept wider than the data pair
XMhold hold_src hold tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ matched to XMtrack
XMd qb d track_src vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16 $ switches fully on 0.5 V, small load on the previous latch
XMdb q db track_src vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16 $ matched to XMd
XMq qb q hold_src vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16 $ loop gain above one with margin at slow_cold
XMqb q qb hold_src vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16 $ matched to XMq
XRq vdd q vss sky130_fd_pr__res_high_po w=0.69 l=4.2 $ 2.5 kOhm, 0.5 V swing at 200 uA
XRqb vdd qb vss sky130_fd_pr__res_high_po w=0.69 l=4.2 $ matched to XRq
.ends phase_gen_latch

.subckt phase_gen_converter vdd vss inp inn bias out
XMtail tail bias vss vss sky130_fd_pr__nfet_01v8 w=21 l=1.5 nf=7 ad=6.09 as=6.09 pd=46.06 ps=46.06 $ 110 uA, long channel because its current mismatch moves both edges of a line
XMinp mirror inp tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16 $ offset near 12 mV against little load on the latch
XMinn out inn tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16 $ matched to XMinp
XMdiode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16 $ small diode keeps the mirror pole fast
XMmirror out mirror vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 nf=3 ad=1.0875 as=1.0875 pd=9.24 ps=9.24 $ 1:1.25 leaves little skew from mirror mismatch, and 1:1 pushes the duty cycle above 51 %
.ends phase_gen_converter

.subckt phase_gen_driver vdd vss in mid out
XMn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.6 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ weak long nfet raises the threshold to about 0.94 V, which centres the duty cycle, and the length narrows its spread over corners
XMp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16 $ sets the threshold with XMn1
XMn2 pre mid vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16 $ fanout near 3, widened with XMn3 to keep the rise below 61.7 ps at slow_cold
XMp2 pre mid vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 nf=5 ad=3.19 as=3.19 pd=24.9 ps=24.9 $ fanout near 3 toward the output stage
XMn3 out pre vss vss sky130_fd_pr__nfet_01v8 w=13 l=0.15 nf=6 ad=3.77 as=3.77 pd=29.48 ps=29.48 $ fall below 50 ps at slow_cold into 20 switch gates and 30 fF
XMp3 out pre vdd vdd sky130_fd_pr__pfet_01v8 w=34 l=0.15 nf=17 ad=9.86 as=9.86 pd=77.86 ps=77.86 $ rise near 60 ps at slow_cold
.ends phase_gen_driver

.subckt phase_gen_coupler vdd vss a b
XMpa b a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak pull-up only, which holds the duty cycle within 49 to 51 % over corners without a long fight against the first stage
XMpb a b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XMpa
.ends phase_gen_coupler
