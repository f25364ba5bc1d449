carmix function: whole-channel conversion gain and the replay's error on the 3LO response
.include channel_rig.inc
.include ring_state.inc
vsup vdd 0 {vdd}

.save v(outip) v(outin) v(outqp) v(outqn) v(rfp) v(rfn) v(xdut.xpg.duty_trim)
+ v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3) v(xdut.lo4) v(xdut.lo5) v(xdut.lo6) v(xdut.lo7)

.control
set wr_singlescale
set wr_vecnames

* clock port at 51 % and +10 mV
alterparam clock_sign=1

* whole channel, no tone, LO lines recorded
* The record runs 5 ns past the replayed run's 200 ns, because a file source that reaches its last point
* stalls the step.
alterparam tone_amp=0
reset
tran 10p 205n
let vi = v(outip)-v(outin)
let vq = v(outqp)-v(outqn)
let duty_trim = v(xdut.xpg.duty_trim)
wrdata function_none.txt vi vq duty_trim
unset wr_vecnames
wrdata lo_replay.txt v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3) v(xdut.lo4) v(xdut.lo5) v(xdut.lo6) v(xdut.lo7)
set wr_vecnames
destroy all

* whole channel, lo tone at 0 and 90 degrees
alterparam tone_amp=10m
alterparam tone_h=1
foreach phase 0 90
  alterparam tone_ph=$phase
  reset
  tran 10p 200n 150n
  let vi = v(outip)-v(outin)
  let vq = v(outqp)-v(outqn)
  let vin = v(rfp)-v(rfn)
  let duty_trim = v(xdut.xpg.duty_trim)
  wrdata function_h1_{$phase}.txt vi vq vin duty_trim
  destroy all
end

* whole channel, 3lo tone at 0 degrees
alterparam tone_h=3
alterparam tone_ph=0
reset
tran 10p 200n 150n
let vi = v(outip)-v(outin)
let vq = v(outqp)-v(outqn)
let vin = v(rfp)-v(rfn)
let duty_trim = v(xdut.xpg.duty_trim)
wrdata function_h3_0.txt vi vq vin duty_trim
destroy all

* replayed circuit, loaded as in the channel deck and never left
* The replay error is read on the raw settled outputs, so no replayed no-tone run is needed and the figure
* also holds the two circuits' offset difference.
set xtrtol = 7
shell cp run.sp replay_head.inc
shell sed -i /^.include.cells.spice/q replay_head.inc
circbyline * carmix channel with its phase generator replayed
circbyline .include replay_head.inc
circbyline .include benches/channel_replay.inc
* the closing card is spelled through a variable, so that the deck holds no second end card
set card = end
circbyline .$card

* replayed 3lo tone at 0 degrees
alterparam tone_amp=10m
alterparam tone_h=3
alterparam tone_ph=0
reset
tran 10p 200n 150n
let vi = v(outip)-v(outin)
let vq = v(outqp)-v(outqn)
let vin = v(rfp)-v(rfn)
let mark = v(replay_mark)
wrdata function_replayed_h3_0.txt vi vq vin mark
destroy all
rusage
.endc
.end
