.subckt phase_gen vdd vss clkp clkn ib_pg lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7

* reference
XMref ib_pg ib_pg vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA unit, long channel for mirror accuracy

* clock buffer
* The shared resistor drops the buffer outputs about 0.37 V below vdd, so the
* latch clock pairs and tails keep their headroom at 1.7 V.
XMclk_tail clk_tail ib_pg vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=8 ad=5.8 as=5.8 pd=44.64 ps=44.64 $ 200 uA, steers two latch clock pairs per side
XMclkp clkb clkp clk_tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ switches fully on 0.4 V per side, low offset
XMclkn clk clkn clk_tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ matched to XMclkp
XRclk clk_top clk vss sky130_fd_pr__res_high_po w=0.69 l=3.67 $ 2.25 kOhm, 0.45 V swing at 200 uA
XRclkb clk_top clkb vss sky130_fd_pr__res_high_po w=0.69 l=3.67 $ matched to XRclk
XRshift vdd clk_top vss sky130_fd_pr__res_high_po w=1.41 l=3.2 $ 1.0 kOhm, about 0.3 V of shift with the corrector's 50 uA

* duty-cycle corrector
Xcorrect vdd vss ib_pg clkp clkn clk clkb lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 duty_trim phase_gen_corrector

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
Xdrive0 vdd vss cmos0 duty_trim mid0 lo0 phase_gen_driver
Xdrive1 vdd vss cmos1 duty_trim mid1 lo1 phase_gen_driver
Xdrive2 vdd vss cmos2 duty_trim mid2 lo2 phase_gen_driver
Xdrive3 vdd vss cmos3 duty_trim mid3 lo3 phase_gen_driver
Xdrive4 vdd vss cmos4 duty_trim mid4 lo4 phase_gen_driver
Xdrive5 vdd vss cmos5 duty_trim mid5 lo5 phase_gen_driver
Xdrive6 vdd vss cmos6 duty_trim mid6 lo6 phase_gen_driver
Xdrive7 vdd vss cmos7 duty_trim mid7 lo7 phase_gen_driver

* complementary lines cross together
* Each coupler ties the first-stage outputs of a line and its complement. The
* converter's slow edge then cannot skew the duty cycle at any corner.
Xcouple0 vdd vss mid0 mid4 phase_gen_coupler
Xcouple1 vdd vss mid1 mid5 phase_gen_coupler
Xcouple2 vdd vss mid2 mid6 phase_gen_coupler
Xcouple3 vdd vss mid3 mid7 phase_gen_coupler
.ends phase_gen

.subckt phase_gen_corrector vdd vss bias clkp clkn clk clkb lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 duty_trim

* clock image
* Product k of adjacent lines is high from the rise of lo_k to the rise of
* lo_k+1. The even products span the clock's high phase and the odd ones its
* low phase. Each of image and image_b is pulled down by one set of products
* and up by the other, so it switches like an inverter on one lo line at every
* edge and never fights, and their averages differ by the odd-against-even
* shift at rail level.
XMdown0a image_b lo0 down0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ with the pull-ups, an eighth of a line's switch load, alike on every line
XMdown0b down0 lo5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdown2a image_b lo2 down2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdown2b down2 lo7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdown4a image_b lo4 down4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdown4b down4 lo1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdown6a image_b lo6 down6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdown6b down6 lo3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMup1a image_b lo5 up1 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16 $ two and a half times the nfet, so the image still reaches vdd at slow_cold
XMup1b up1 lo2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
XMup3a image_b lo7 up3 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
XMup3b up3 lo4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
XMup5a image_b lo1 up5 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
XMup5b up5 lo6 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
XMup7a image_b lo3 up7 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
XMup7b up7 lo0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
XMdown1a image lo1 down1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdown1b down1 lo6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdown3a image lo3 down3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdown3b down3 lo0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdown5a image lo5 down5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdown5b down5 lo2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdown7a image lo7 down7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdown7b down7 lo4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMup0a image lo4 up0 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
XMup0b up0 lo1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
XMup2a image lo6 up2 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
XMup2b up2 lo3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
XMup4a image lo0 up4 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
XMup4b up4 lo5 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
XMup6a image lo2 up6 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
XMup6b up6 lo7 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16

* averages
XRmean image mean vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kOhm, pole near 100 MHz with the amplifier's gate
XRmeanb image_b mean_b vss sky130_fd_pr__res_high_po w=0.35 l=20 $ matched to XRmean

* integrator
* The cascodes hold both input drains alike, because control sits near the
* clock's common mode while the mirror sits a pfet threshold below vdd, and
* the difference would otherwise read as about 1 ps of offset.
XMtail tail bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA, one reference unit
XMimage image_drain mean tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=3.625 pd=22.32 ps=27.9 $ 20 um2 keeps the offset near 0.2 ps; wide lvt in weak inversion leaves the tail headroom at slow_cold
XMimageb imageb_drain mean_b tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=3.625 pd=22.32 ps=27.9 $ matched to XMimage
XMcascode mirror clock_cm image_drain vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ gate on the clock's common mode, 0.2 V of drain for the pair
XMcascodeb control clock_cm imageb_drain vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ matched to XMcascode
XMdiode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ lvt keeps the mirror above the cascodes' sources at slow_cold; strong inversion, so its mismatch counts a third at the input
XMload control mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ matched to XMdiode
XCint control vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ 1.6 pF, settles within 60 ns

* common duty cycle
* Eight matched resistors average the lines into line_mean, which sits at d
* vdd for a duty cycle d, with ripple only at the edges because four lines are
* high at any time. An integrating amplifier sets the trimmed pull-down
* branch of every driver's first inverter until line_mean matches vdd/2 from a
* divider of the same resistor type, so the lines' duty cycle holds 50 % over
* corners and crossings. In a parked
* clock four lines are high, both sides sit at vdd/2 and the trim rests where
* the amplifier's offset leaves it.
XRsum0 lo0 line_mean vss sky130_fd_pr__res_high_po w=0.35 l=360 $ 400 kOhm, 1.1 uA from a high line, alike on every line
XRsum1 lo1 line_mean vss sky130_fd_pr__res_high_po w=0.35 l=360 $ matched to XRsum0
XRsum2 lo2 line_mean vss sky130_fd_pr__res_high_po w=0.35 l=360 $ matched to XRsum0
XRsum3 lo3 line_mean vss sky130_fd_pr__res_high_po w=0.35 l=360 $ matched to XRsum0
XRsum4 lo4 line_mean vss sky130_fd_pr__res_high_po w=0.35 l=360 $ matched to XRsum0
XRsum5 lo5 line_mean vss sky130_fd_pr__res_high_po w=0.35 l=360 $ matched to XRsum0
XRsum6 lo6 line_mean vss sky130_fd_pr__res_high_po w=0.35 l=360 $ matched to XRsum0
XRsum7 lo7 line_mean vss sky130_fd_pr__res_high_po w=0.35 l=360 $ matched to XRsum0
XRhalf1 vdd half_top vss sky130_fd_pr__res_high_po w=0.35 l=180 $ four 200 kOhm in series, 2.2 uA
XRhalf2 half_top duty_half vss sky130_fd_pr__res_high_po w=0.35 l=180 $ matched to XRhalf1
XRhalf3 duty_half half_bottom vss sky130_fd_pr__res_high_po w=0.35 l=180 $ matched to XRhalf1
XRhalf4 half_bottom vss vss sky130_fd_pr__res_high_po w=0.35 l=180 $ matched to XRhalf1
XMdtail duty_tail bias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 5 uA, a quarter of a reference unit
XMdsense duty_mirror line_mean duty_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode side, so a high line_mean raises the trim and strengthens the drivers' pull-down; 4 um2, about 6 mV of offset sigma, 0.3 % of duty
XMdhalf duty_trim duty_half duty_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XMdsense
XMddiode duty_mirror duty_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt holds the mirror near the trim's level, so both sides of the pair see alike drains; long for gain
XMdload duty_trim duty_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XMddiode

* clock common mode
XRcmp clkp clock_cm vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 93 kOhm, no load on the 50 ohm port
XRcmn clkn clock_cm vss sky130_fd_pr__res_high_po w=0.35 l=100 $ matched to XRcmp
XMcmdecap vss clock_cm vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 1 pF

* correction
* The pair steers at most 50 uA between the buffer outputs, which moves the
* odd lines by about 20 ps either way and leaves a parked clock 0.34 V of steering.
XMctail correct_tail bias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=2 ad=1.45 as=1.45 pd=10.16 ps=10.16 $ 50 uA, two and a half reference units
XMcontrol clk control correct_tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64 $ pulls clk down while the clock is high too long; wide, so control stays within 0.1 V of the clock's common mode
XMreference clkb clock_cm correct_tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64 $ matched to XMcontrol
.ends phase_gen_corrector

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
XMtail tail bias vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=1.5 nf=7 ad=5.075 as=5.075 pd=39.5 ps=39.5 $ 90 uA, long channel because its current mismatch moves both edges of a line
XMinp mirror inp tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16 $ offset near 12 mV against little load on the latch
XMinn out inn tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16 $ matched to XMinp
XMdiode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16 $ small diode keeps the mirror pole fast
XMmirror out mirror vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 nf=3 ad=0.957 as=0.957 pd=7.76 ps=7.76 $ 1:1.1 leaves little skew from mirror mismatch and centres the duty cycle at 90 uA
.ends phase_gen_converter

.subckt phase_gen_driver vdd vss in trim mid out
XMn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak long nfet raises the threshold near 1 V and sets the duty cycle with the trimmed branch; the length narrows its spread over corners
XMn1b mid in trimmed vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ the branch that the duty loop sets
XMtrim trimmed trim vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16 $ a higher trim strengthens the pull-down and lowers the line's duty cycle; 1 um2 moves an edge well under 1 ps
XMp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16 $ sets the threshold with XMn1
XMn2 pre mid vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16 $ fanout near 3, widened with XMn3 to keep the rise below 61.7 ps at slow_cold
XMp2 pre mid vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 nf=5 ad=3.19 as=3.19 pd=24.9 ps=24.9 $ fanout near 3 toward the output stage
XMn3 out pre vss vss sky130_fd_pr__nfet_01v8 w=13 l=0.15 nf=6 ad=3.77 as=3.77 pd=29.48 ps=29.48 $ fall below 50 ps at slow_cold into 20 switch gates and 30 fF
XMp3 out pre vdd vdd sky130_fd_pr__pfet_01v8 w=34 l=0.15 nf=17 ad=9.86 as=9.86 pd=77.86 ps=77.86 $ rise near 60 ps at slow_cold
.ends phase_gen_driver

.subckt phase_gen_coupler vdd vss a b
XMpa b a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak pull-up only, which holds the duty cycle within 49 to 51 % at the three corners without a long fight against the first stage
XMpb a b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XMpa
.ends phase_gen_coupler
