carmix stability: differential and common-mode loop gain of both tias, switches parked
.include channel_rig.inc
.include ring_state.inc
.param park_r=20k
vsup vdd 0 {vdd}

.save v(vdd) v(outip) v(outin) v(outqp) v(outqn)
+ v(xdut.xpg.xcorrect.control) v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3) v(xdut.lo4) v(xdut.lo5) v(xdut.lo6) v(xdut.lo7)
+ v(xdut.xtiai.second_p) v(xdut.xtiai.second_n) v(xdut.xtiaq.second_p) v(xdut.xtiaq.second_n)
+ i(v.xdut.xtiai.vprobep) i(v.xdut.xtiai.vproben) i(v.xdut.xtiaq.vprobep) i(v.xdut.xtiaq.vproben)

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

* Tian's method: a voltage run and a current run for each loop, differential (0) then common mode (1).
* Both tias are injected at once and each is read from its own probe.
foreach loop 0 1
  alterparam lgcm=$loop
  alterparam lgv=1
  alterparam lgi=0
  reset
  ac dec 40 10k 2g
  let sign = 2*$loop - 1
  let tvi = -(v(xdut.xtiai.second_p)+sign*v(xdut.xtiai.second_n))/(v(outip)+sign*v(outin))
  let tvq = -(v(xdut.xtiaq.second_p)+sign*v(xdut.xtiaq.second_n))/(v(outqp)+sign*v(outqn))
  set vplot = $curplot

  alterparam lgv=0
  alterparam lgi=1
  reset
  ac dec 40 10k 2g
  let sign = 2*$loop - 1
  let isi = -(i(v.xdut.xtiai.vprobep)+sign*i(v.xdut.xtiai.vproben))
  let isq = -(i(v.xdut.xtiaq.vprobep)+sign*i(v.xdut.xtiaq.vproben))
  let tii = -isi/(isi+2)
  let tiq = -isq/(isq+2)
  let ti_i = ({$vplot}.tvi*tii - 1)/({$vplot}.tvi + tii + 2)
  let ti_q = ({$vplot}.tvq*tiq - 1)/({$vplot}.tvq + tiq + 2)

* worst margin over every unity crossing of either tia; 0 where there is none
  let np = length(frequency)
  let pm = 1e3
  let crossings = 0
  foreach path i q
    let tmag = mag(ti_{$path})
    let tph = cph(ti_{$path})*180/pi
    let k = 1
    while k < np
      if (tmag[k]-1)*(tmag[k-1]-1) < 0
        let fraction = log(tmag[k-1])/(log(tmag[k-1])-log(tmag[k]))
        let phase = tph[k-1] + fraction*(tph[k]-tph[k-1])
        let crossings = crossings + 1
        if 180+phase < pm
          let pm = 180+phase
        end
      end
      let k = k + 1
    end
  end
  if crossings = 0
    let pm = 0
  end
  set pm_$loop = "$&pm"
end

let pm_dm_deg = $pm_0
let pm_cm_deg = $pm_1
print pm_dm_deg pm_cm_deg
rusage
.endc
.end
