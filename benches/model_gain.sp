carmix model gain: whole-channel wide-range gain at the lo, tone runs replayed from the recorded lo lines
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

* whole channel, no tone, lo lines recorded
* The record runs 5 ns past the replayed runs' 200 ns, because a file source that reaches its last point
* stalls the step.
alterparam tone_amp=0
reset
tran 10p 205n
let vi = v(outip)-v(outin)
let vq = v(outqp)-v(outqn)
let vin = v(rfp)-v(rfn)
let duty_trim = v(xdut.xpg.duty_trim)
wrdata model_none.txt vi vq vin duty_trim
unset wr_vecnames
wrdata lo_replay.txt v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3) v(xdut.lo4) v(xdut.lo5) v(xdut.lo6) v(xdut.lo7)
set wr_vecnames
destroy all

* replayed circuit, as in the channel deck
set xtrtol = 7
shell cp run.sp replay_head.inc
shell sed -i /^.include.cells.spice/q replay_head.inc
circbyline * carmix channel with its phase generator replayed
circbyline .include replay_head.inc
circbyline .include benches/channel_replay.inc
* the closing card is spelled through a variable, so that the deck holds no second end card
set card = end
circbyline .$card

* lo tone at 0 and 90 degrees
alterparam tone_amp=10m
alterparam tone_h=1
foreach phase 0 90
  alterparam tone_ph=$phase
  reset
  tran 10p 200n 150n
  let vi = v(outip)-v(outin)
  let vq = v(outqp)-v(outqn)
  let vin = v(rfp)-v(rfn)
  let mark = v(replay_mark)
  wrdata model_h1_{$phase}.txt vi vq vin mark
  destroy all
end
rusage
.endc
.end
