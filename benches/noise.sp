carmix noise: double-sideband noise figure estimate from .noise and the settled gain
.include channel_rig.inc
.include ring_state.inc
.param rf_ac=1
vsup vdd 0 {vdd}

.save v(outip) v(outin) v(outqp) v(outqn) v(rfp) v(rfn) v(vdd) v(xdut.xpg.duty_trim)
+ v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3) v(xdut.lo4) v(xdut.lo5) v(xdut.lo6) v(xdut.lo7)

.control
set wr_singlescale
set wr_vecnames

* 49 % duty and -10 mV, the clock sign of the bandwidth deck
* The whole channel runs once with no tone and records its LO lines for 5 ns past the tone runs, which replay
* them after the parked analyses (benches/channel_replay.inc).
alterparam clock_sign=-1
alterparam tone_amp=0
reset
tran 10p 205n
let vi = v(outip)-v(outin)
let vq = v(outqp)-v(outqn)
let vin = v(rfp)-v(rfn)
let duty_trim = v(xdut.xpg.duty_trim)
wrdata noise_none.txt vi vq vin duty_trim
unset wr_vecnames
wrdata lo_replay.txt v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3) v(xdut.lo4) v(xdut.lo5) v(xdut.lo6) v(xdut.lo7)
set wr_vecnames
destroy all

* parked noise: rf stage at the lo, baseband output at 1 MHz
alterparam park_r=20k
reset
save all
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
print high
let park_ok = 1
if (abs(8*mean(high)-4) gt 0.1) or (abs(8*mean(low)-4) gt 0.1) or (abs(edges-1) gt 0.1)
  let park_ok = 0
end
echo "park_ok = $&park_ok"
echo "park_control_v = $&v(xdut.xpg.xcorrect.control)"
noise v(xdut.bbip,xdut.bbin) vrf lin 1 433meg 433meg
let inoise = inoise_spectrum
wrdata noise_rf.txt inoise
destroy all
noise v(outip,outin) vrf lin 1 1meg 1meg
let onoise = onoise_spectrum
wrdata noise_bb.txt onoise
destroy all

* the replayed channel, as in the channel deck, for the tone runs
set xtrtol = 7
shell cp run.sp replay_head.inc
shell sed -i /^.include.cells.spice/q replay_head.inc
circbyline * carmix channel with its phase generator replayed
circbyline .include replay_head.inc
circbyline .include benches/channel_replay.inc
* the closing card is spelled through a variable, so that the deck holds no second end card
set card = end
circbyline .$card

alterparam clock_sign=-1
alterparam tone_amp=10m
foreach phase 0 90
  alterparam tone_ph=$phase
  reset
  tran 10p 200n 150n
  let vi = v(outip)-v(outin)
  let vq = v(outqp)-v(outqn)
  let vin = v(rfp)-v(rfn)
  let mark = v(replay_mark)
  wrdata noise_h1_{$phase}.txt vi vq vin mark
  destroy all
end
rusage
.endc
.end
