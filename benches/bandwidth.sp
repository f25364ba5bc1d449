carmix bandwidth: wide-range baseband response from offset tones
.include channel_rig.inc
.include ring_state.inc
vsup vdd 0 {vdd}

.save v(outip) v(outin) v(outqp) v(outqn) v(rfp) v(rfn)
+ v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3) v(xdut.lo4) v(xdut.lo5) v(xdut.lo6) v(xdut.lo7)

.control
set wr_singlescale
set wr_vecnames

* 49 % duty and -10 mV, the clock sign that reads the lower bandwidth
* The whole channel runs once with no tone and records its LO lines for 5 ns past the longest run's 720 ns,
* because a file source that reaches its last point stalls the step; the runs below replay them
* (benches/channel_replay.inc).
alterparam clock_sign=-1
alterparam tone_amp=0
reset
tran 10p 725n
unset wr_vecnames
wrdata lo_replay.txt v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3) v(xdut.lo4) v(xdut.lo5) v(xdut.lo6) v(xdut.lo7)
set wr_vecnames
destroy all

* the replayed channel, as in the channel deck; its LO source reads lo_replay.txt again at every reset, and
* each file carries mark, from a node that only the replayed circuit holds
set xtrtol = 7
shell cp run.sp replay_head.inc
shell sed -i /^.include.cells.spice/q replay_head.inc
circbyline * carmix channel with its phase generator replayed
circbyline .include replay_head.inc
circbyline .include benches/channel_replay.inc
* the closing card is spelled through a variable, so that the deck holds no second end card
set card = end
circbyline .$card

alterparam tone_amp=0
reset
tran 10p 200n 150n
let vi = v(outip)-v(outin)
let vq = v(outqp)-v(outqn)
let vin = v(rfp)-v(rfn)
let mark = v(replay_mark)
wrdata bandwidth_none.txt vi vq vin mark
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
  let mark = v(replay_mark)
  wrdata bandwidth_h1_{$phase}.txt vi vq vin mark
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
let mark = v(replay_mark)
wrdata bandwidth_off1.txt vi vq vin mark
destroy all

alterparam tone_h=1.011547344
reset
tran 10p 520n 300n
let vi = v(outip)-v(outin)
let vq = v(outqp)-v(outqn)
let vin = v(rfp)-v(rfn)
let mark = v(replay_mark)
wrdata bandwidth_off2.txt vi vq vin mark
destroy all
rusage
.endc
.end
