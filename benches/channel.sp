carmix channel: conversion gain, harmonic rejection and power
.include channel_rig.inc
.include ring_state.inc
vsup vdd 0 {vdd}

.save v(outip) v(outin) v(outqp) v(outqn) v(rfp) v(rfn) v(vdd) i(vsup) v(xdut.xpg.xcorrect.control)
+ v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3) v(xdut.lo4) v(xdut.lo5) v(xdut.lo6) v(xdut.lo7)

.control
set wr_singlescale
set wr_vecnames

foreach sign 1 -1
  alterparam clock_sign=$sign
  if $sign > 0
    set side = pos
  else
    set side = neg
  end

  alterparam tone_amp=0
  reset
  tran 10p 200n 150n
  let vi = v(outip)-v(outin)
  let vq = v(outqp)-v(outqn)
  let vin = v(rfp)-v(rfn)
  let psup = -v(vdd)*i(vsup)
  wrdata channel_{$side}_none.txt vi vq vin psup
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
      wrdata channel_{$side}_h{$harmonic}_{$phase}.txt vi vq vin
      destroy all
    end
  end
end

* parked transimpedance, both ranges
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
rusage
.endc

iinji xdut.bbin xdut.bbip dc 0 ac 1
iinjq xdut.bbqn xdut.bbqp dc 0 ac 1
.end
