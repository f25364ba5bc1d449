carmix channel: conversion gain, harmonic rejection and power
.include channel_rig.inc
.include ring_state.inc
vsup vdd 0 {vdd}

.save v(outip) v(outin) v(outqp) v(outqn) v(rfp) v(rfn) v(vdd) i(vsup) v(xdut.xpg.xcorrect.control) v(xdut.xpg.duty_trim)
+ v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3) v(xdut.lo4) v(xdut.lo5) v(xdut.lo6) v(xdut.lo7)

.control
set wr_singlescale
set wr_vecnames

* whole channel, no tone, each clock sign from t=0: supply power, and the LO lines for the replayed runs. The
* record runs 5 ns past the replayed runs' 200 ns, because a file source that reaches its last point stalls
* the step (seen in the bandwidth deck at slow_cold).
alterparam tone_amp=0
foreach sign 1 -1
  alterparam clock_sign=$sign
  if $sign > 0
    set side = pos
  else
    set side = neg
  end
  reset
  tran 10p 205n
  let psup = -v(vdd)*i(vsup)
  let duty_trim = v(xdut.xpg.duty_trim)
  let vi = v(outip)-v(outin)
  let vq = v(outqp)-v(outqn)
  wrdata channel_{$side}_full.txt psup duty_trim vi vq
  unset wr_vecnames
  wrdata lo_{$side}.txt v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3) v(xdut.lo4) v(xdut.lo5) v(xdut.lo6) v(xdut.lo7)
  set wr_vecnames
  destroy all
end

* parked transimpedance, both ranges, whole channel
alterparam park_r=20k
foreach range 0 1
  alterparam narrow=$range
  reset
  op
  let high = vector(8)
  let low = vector(8)
  let k = 0
  foreach line 0 1 2 3 4 5 6 7
    let high[k] = v(xdut.lo$line) gt 0.9*v(vdd)
    let low[k] = v(xdut.lo$line) lt 0.1*v(vdd)
    let k = k + 1
  end
  let edges = high[0]*(1-high[7]) + high[1]*(1-high[0]) + high[2]*(1-high[1]) + high[3]*(1-high[2]) + high[4]*(1-high[3]) + high[5]*(1-high[4]) + high[6]*(1-high[5]) + high[7]*(1-high[6])
  let park_ok = 1
  if (abs(8*mean(high)-4) gt 0.1) or (abs(8*mean(low)-4) gt 0.1) or (abs(edges-1) gt 0.1)
    let park_ok = 0
  end
  let park_control_v = v(xdut.xpg.xcorrect.control)
  print high
  print park_ok park_control_v
  ac lin 1 100k 100k
  let zi = mag(v(outip)-v(outin))
  let zq = mag(v(outqp)-v(outqn))
  wrdata channel_zt_{$range}.txt zi zq
  destroy all
end

* The replayed channel is a second circuit, loaded now and kept to the end: this deck's own corner lines
* (run.sp up to its cells), then benches/channel_replay.inc. Its LO source reads lo_replay.txt, a copy of
* one clock sign's record, again at every reset. Each replayed file carries mark, from a node that only
* the replayed circuit holds, and the whole channel's files carry duty_trim; the reader refuses a file
* without its own. ngspice lowers trtol to 1 in a circuit with XSPICE devices; xtrtol keeps the default 7
* of the whole channel, whose step the 10 ps cap holds anyway.
set xtrtol = 7
shell cp lo_pos.txt lo_replay.txt
shell cp run.sp replay_head.inc
shell sed -i /^.include.cells.spice/q replay_head.inc
circbyline * carmix channel with its phase generator replayed
circbyline .include replay_head.inc
circbyline .include benches/channel_replay.inc
* the closing card is spelled through a variable, so that the deck holds no second end card
set card = end
circbyline .$card

foreach sign 1 -1
  if $sign > 0
    set side = pos
  else
    set side = neg
  end
  shell cp lo_{$side}.txt lo_replay.txt
  alterparam tone_amp=0
  reset
  tran 10p 200n 150n
  let vi = v(outip)-v(outin)
  let vq = v(outqp)-v(outqn)
  let vin = v(rfp)-v(rfn)
  let mark = v(replay_mark)
  wrdata channel_{$side}_none.txt vi vq vin mark
  destroy all

  alterparam tone_amp=10m
  foreach harmonic 1 3 5
    foreach phase 0 90
      alterparam tone_h=$harmonic
      alterparam tone_ph=$phase
      reset
      tran 10p 200n 150n
      let vi = v(outip)-v(outin)
      let vq = v(outqp)-v(outqn)
      let vin = v(rfp)-v(rfn)
      let mark = v(replay_mark)
      wrdata channel_{$side}_h{$harmonic}_{$phase}.txt vi vq vin mark
      destroy all
    end
  end
end
rusage
.endc

iinji xdut.bbin xdut.bbip dc 0 ac 1
iinjq xdut.bbqn xdut.bbqp dc 0 ac 1
.end
