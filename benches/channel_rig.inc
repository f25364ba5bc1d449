.include ../circuits/carmix.spice

.param flo=433e6 tclk={0.25/flo}
.param clock_sign=1 clk_delay=0
.param clk_duty={0.5+0.01*clock_sign} clk_offset={0.01*clock_sign}
.param tone_amp=10m tone_h=1 tone_ph=0 rf_ac=0
.param narrow=0
.param lgv=0 lgi=0 lgcm=0

xdut vdd 0 rfp rfn clkp clkn range outip outin outqp outqn carmix lg_v={lgv} lg_i={lgi} lg_cm={lgcm}

* rf source, 25 ohm a leg
vrf rfsp rfsn dc 0 ac {rf_ac} sin(0 {tone_amp} {tone_h*flo} 0 0 {tone_ph})
rsrcp rfsp rfp 25
rsrcn rfsn rfn 25
rsrcref rfsn 0 100meg

* cml clock behind 50 ohm
* The clock sits at the duty and offset limits of the clock port, 51 % and +10 mV for clock_sign=1 and 49 % and
* -10 mV for clock_sign=-1, and starts high so that the operating point parks the ring.
vclkp clkps 0 pulse({1.5+clk_offset/2} {1.1+clk_offset/2} {clk_delay} 50p 50p {(1-clk_duty)*tclk-50p} {tclk})
vclkn clkns 0 pulse({1.1-clk_offset/2} {1.5-clk_offset/2} {clk_delay} 50p 50p {(1-clk_duty)*tclk-50p} {tclk})
rclkp clkps clkp 50
rclkn clkns clkn 50

vrange ranges 0 {narrow*vdd}
rrange ranges range 1k

* baseband loads
cloadip outip 0 2p
cloadin outin 0 2p
cloadqp outqp 0 2p
cloadqn outqn 0 2p
