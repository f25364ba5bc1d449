carmix noise: double-sideband noise figure estimate from .noise of its parts and the settled gain
.include channel_rig.inc
.include ring_state.inc
vsup vdd 0 {vdd}

.save v(outip) v(outin) v(outqp) v(outqn) v(rfp) v(rfn) v(vdd) v(xdut.xpg.duty_trim)
+ v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3) v(xdut.lo4) v(xdut.lo5) v(xdut.lo6) v(xdut.lo7)

.control
set wr_singlescale
set wr_vecnames

* 49 % duty and -10 mV, the clock sign of the bandwidth deck
* The whole channel runs once with no tone and records its LO lines for 5 ns past the tone runs, which replay
* them after the parked analyses (benches/channel_replay.inc) and give the settled conversion gain.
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

* the whole channel parked, for the row park_noise; the parts below park their own lo lines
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
destroy all

* the parts (benches/noise_parts.inc): the transconductor array into virtual grounds and the TIAs on the source
* resistance of the running quads. carmix.reader joins them, per path, by the staircase mixer's noise equation
*   F = sum over odd n of |W_n|^2/(n^2 |W_1|^2) + (pi^2/8) (U/|W_1|)^2 (F_park - 1) + N_tia/(2 G^2 H^2 4kT 50)
* with W_n = sum of w_k exp(-j n theta_k), weights 5, 7, 5 at -45, 0 and 45 degrees, U = 17 units, F_park the
* parked array's noise factor at the lo, N_tia the TIA's input noise current at 1 MHz times its transimpedance at
* 10 kHz, squared, G the settled conversion gain of the tone runs and H the pin division of the source. The first
* term is the source folded from the harmonics that the staircase passes, 1.053.
shell cp run.sp replay_head.inc
shell sed -i /^.include.cells.spice/q replay_head.inc
* the closing card is spelled through a variable, so that the deck holds no second end card
set card = end
circbyline * carmix noise parts
circbyline .include replay_head.inc
circbyline .include benches/noise_parts.inc
circbyline .$card

* Source resistance of each TIA while the LO runs. A quad of 50 % duty turns its RF side's differential admittance
* Y(f) into a baseband conductance of sum over odd n of 8/(pi^2 n^2) Re Y(n flo); the three quads of a path add.
* Y is read through the parked switches at the odd harmonics up to 79 flo.
alterparam probe=1
reset
op
ac lin 40 433meg 34.207g
let weight = 8/(pi^2*(real(frequency)/433e6)^2)
let req_i = 1/(mean(weight*real(-i(vbbip)))*length(weight))
let req_q = 1/(mean(weight*real(-i(vbbqp)))*length(weight))
echo "tia_source_i_ohm = $&req_i"
echo "tia_source_q_ohm = $&req_q"
set req_i = "$&req_i"
set req_q = "$&req_q"
destroy all

* the pin division of the rf source at the lo, each TIA's transimpedance at 10 kHz and its noise at 1 MHz on its
* source resistance, and the array's noise at the lo into each path's grounds
alterparam probe=0
alterparam req_i=$req_i
alterparam req_q=$req_q
reset
op
ac lin 1 433meg 433meg
let pins = mag(v(rfp)-v(rfn))
set pins = "$&pins"
destroy all
ac lin 1 10k 10k
let zt_i = mag(v(outip)-v(outin))
let zt_q = mag(v(outqp)-v(outqn))
set zt_i = "$&zt_i"
set zt_q = "$&zt_q"
destroy all
noise v(outip,outin) itesti lin 1 1meg 1meg
let inoise = inoise_spectrum
let onoise = onoise_spectrum
let transimpedance = $zt_i
wrdata noise_tia_i.txt inoise onoise transimpedance
destroy all
noise v(outqp,outqn) itestq lin 1 1meg 1meg
let inoise = inoise_spectrum
let onoise = onoise_spectrum
let transimpedance = $zt_q
wrdata noise_tia_q.txt inoise onoise transimpedance
destroy all
noise v(sensei) vrf lin 1 433meg 433meg
let inoise = inoise_spectrum
let onoise = onoise_spectrum
let pins = $pins
wrdata noise_rf_i.txt inoise onoise pins
destroy all
alterparam rf_path=1
reset
op
noise v(senseq) vrf lin 1 433meg 433meg
let inoise = inoise_spectrum
let onoise = onoise_spectrum
let pins = $pins
wrdata noise_rf_q.txt inoise onoise pins
destroy all

* the replayed channel, as in the channel deck, for the tone runs
set xtrtol = 7
circbyline * carmix channel with its phase generator replayed
circbyline .include replay_head.inc
circbyline .include benches/channel_replay.inc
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
