carmix supply: rejection from vdd to the differential outputs, switches parked
.include channel_rig.inc
.include ring_state.inc
.param park_r=20k
vsup vdd 0 dc {vdd} ac 1

.save v(outip) v(outin) v(outqp) v(outqn) v(vdd)
+ v(xdut.xpg.xcorrect.control) v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3) v(xdut.lo4) v(xdut.lo5) v(xdut.lo6) v(xdut.lo7)

.control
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

ac dec 5 1 1meg
set wr_singlescale
set wr_vecnames
let vi_re = real(v(outip)-v(outin))
let vi_im = imag(v(outip)-v(outin))
let vq_re = real(v(outqp)-v(outqn))
let vq_im = imag(v(outqp)-v(outqn))
wrdata supply_ac.txt vi_re vi_im vq_re vq_im
let gain_i = vecmax(mag(v(outip)-v(outin)))
let gain_q = vecmax(mag(v(outqp)-v(outqn)))
let psr_i_db = -20*log10(gain_i)
let psr_q_db = -20*log10(gain_q)
let psr_db = psr_i_db
if psr_q_db < psr_i_db
  let psr_db = psr_q_db
end
print psr_i_db psr_q_db psr_db
rusage
.endc
.end
