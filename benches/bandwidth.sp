carmix bandwidth: wide-range baseband response from offset tones
.include channel_rig.inc
.include ring_state.inc
vsup vdd 0 {vdd}

.save v(outip) v(outin) v(outqp) v(outqn) v(rfp) v(rfn)

.control
set wr_singlescale
set wr_vecnames

* 49 % duty and -10 mV, the clock sign that reads the lower bandwidth
alterparam clock_sign=-1
alterparam tone_amp=0
reset
tran 10p 200n 150n
let vi = v(outip)-v(outin)
let vq = v(outqp)-v(outqn)
let vin = v(rfp)-v(rfn)
wrdata bandwidth_none.txt vi vq vin
destroy all

alterparam tone_amp=10m
alterparam tone_h=1
foreach phase 0 90
  alterparam tone_ph=$phase
  reset
  tran 10p 200n 150n
  let vi = v(outip)-v(outin)
  let vq = v(outqp)-v(outqn)
  let vin = v(rfp)-v(rfn)
  wrdata bandwidth_h1_{$phase}.txt vi vq vin
  destroy all
end

* tones at lo + 2.5 MHz and lo + 5 MHz, one whole offset period after 300 ns of settling
alterparam tone_ph=0
alterparam tone_h=1.005773672
reset
tran 10p 720n 300n
let vi = v(outip)-v(outin)
let vq = v(outqp)-v(outqn)
let vin = v(rfp)-v(rfn)
wrdata bandwidth_off1.txt vi vq vin
destroy all

alterparam tone_h=1.011547344
reset
tran 10p 520n 300n
let vi = v(outip)-v(outin)
let vq = v(outqp)-v(outqn)
let vin = v(rfp)-v(rfn)
wrdata bandwidth_off2.txt vi vq vin
destroy all
rusage
.endc
.end
