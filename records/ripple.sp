carmix ripple: 50 mV square supply ripple at 1 MHz, LO running, no tone, whole channel
.include ../benches/channel_rig.inc
.include ../benches/ring_state.inc

* supply ripple
* The square wave swings +-25 mV about {vdd}, not 0 to +50 mV, so the mean supply is the corner's. With 1 ns
* edges the pulse width is half a period less one edge, which puts the 50 % crossings half a period apart.
.param ripple=50m fripple=1meg
vsup vdd 0 pulse({vdd-ripple/2} {vdd+ripple/2} 0 1n 1n {0.5/fripple-1n} {1/fripple})

.save v(outip) v(outin) v(outqp) v(outqn) v(vdd)

.control
set wr_singlescale
set wr_vecnames

* both ranges, clock port at 51 % and +10 mV
* A run of 2.5 us leaves 0.5 us of start-up before the two ripple periods that carmix.ripple reads.
alterparam tone_amp=0
alterparam clock_sign=1
foreach range 0 1
  alterparam narrow=$range
  if $range > 0
    set name = narrow
  else
    set name = wide
  end
  reset
  tran 10p 2.5u
  let vi = v(outip)-v(outin)
  let vq = v(outqp)-v(outqn)
  wrdata ripple_{$name}.txt vdd vi vq
  destroy all
end
rusage
.endc
.end
