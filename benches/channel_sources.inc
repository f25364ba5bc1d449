* the channel decks' shared sources and loads: parameters, rf source, range and baseband loads

.param flo=433e6 tclk={0.25/flo}
.param clock_sign=1 clk_delay=0
.param clk_duty={0.5+0.01*clock_sign} clk_offset={0.01*clock_sign}
.param tone_amp=10m tone_h=1 tone_ph=0 rf_ac=0
.param narrow=0
.param lgv=0 lgi=0 lgcm=0

* rf source, 25 ohm a leg
vrf rfsp rfsn dc 0 ac {rf_ac} sin(0 {tone_amp} {tone_h*flo} 0 0 {tone_ph})
rsrcp rfsp rfp 25
rsrcn rfsn rfn 25
rsrcref rfsn 0 100meg

vrange ranges 0 {narrow*vdd}
rrange ranges range 1k

* baseband loads
cloadip outip 0 2p
cloadin outin 0 2p
cloadqp outqp 0 2p
cloadqn outqn 0 2p
