carmix core: cell transconductances and weight ratios of hr_core, switches parked
.param runit=40k cunit=0.4p
.param couple=1 parked=0

vsup vdd 0 {vdd}

* gm supply and decoupling
igm vdd vddgm dc 3.1m
cdecapgm vddgm 0 17p
cdecaptrip vtrip 0 4p

* gates at vtrip with a differential 433 MHz drive
ebiasp biasp 0 vtrip 0 1
ebiasn biasn 0 vtrip 0 1
vgp gp biasp dc 0 ac 0.5
vgn gn biasn dc 0 ac 0.5 180

xcore vddgm 0 gp gn vtrip oim45p oim45n oi0p oi0n oip45p oip45n oq45p oq45n oq90p oq90n oq135p oq135n
+ sim45p sim45n si0p si0n sip45p sip45n sq45p sq45n sq90p sq90n sq135p sq135n
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 bbip bbin bbqp bbqn hr_core

* output loads and coupling, as in gm_network
* The ammeters sit between each coupling capacitor and its quad, so every cell is read on its own path
* whatever sign its parked quad gives it.
rloadim45p oim45p vtrip {runit/5}
ccoupleim45p oim45p cim45p {5*cunit*couple}
vsenseim45p cim45p sim45p 0
rloadim45n oim45n vtrip {runit/5}
ccoupleim45n oim45n cim45n {5*cunit*couple}
vsenseim45n cim45n sim45n 0

rloadi0p oi0p vtrip {runit/7}
ccouplei0p oi0p ci0p {7*cunit*couple}
vsensei0p ci0p si0p 0
rloadi0n oi0n vtrip {runit/7}
ccouplei0n oi0n ci0n {7*cunit*couple}
vsensei0n ci0n si0n 0

rloadip45p oip45p vtrip {runit/5}
ccoupleip45p oip45p cip45p {5*cunit*couple}
vsenseip45p cip45p sip45p 0
rloadip45n oip45n vtrip {runit/5}
ccoupleip45n oip45n cip45n {5*cunit*couple}
vsenseip45n cip45n sip45n 0

rloadq45p oq45p vtrip {runit/5}
ccoupleq45p oq45p cq45p {5*cunit*couple}
vsenseq45p cq45p sq45p 0
rloadq45n oq45n vtrip {runit/5}
ccoupleq45n oq45n cq45n {5*cunit*couple}
vsenseq45n cq45n sq45n 0

rloadq90p oq90p vtrip {runit/7}
ccoupleq90p oq90p cq90p {7*cunit*couple}
vsenseq90p cq90p sq90p 0
rloadq90n oq90n vtrip {runit/7}
ccoupleq90n oq90n cq90n {7*cunit*couple}
vsenseq90n cq90n sq90n 0

rloadq135p oq135p vtrip {runit/5}
ccoupleq135p oq135p cq135p {5*cunit*couple}
vsenseq135p cq135p sq135p 0
rloadq135n oq135n vtrip {runit/5}
ccoupleq135n oq135n cq135n {5*cunit*couple}
vsenseq135n cq135n sq135n 0

* parked lo, lo0 to lo3 high, or lo4 to lo7 high with parked=1
vlo0 lo0 0 dc {(1-parked)*vdd} ac 0
vlo1 lo1 0 dc {(1-parked)*vdd} ac 0
vlo2 lo2 0 dc {(1-parked)*vdd} ac 0
vlo3 lo3 0 dc {(1-parked)*vdd} ac 0
vlo4 lo4 0 dc {parked*vdd} ac 0
vlo5 lo5 0 dc {parked*vdd} ac 0
vlo6 lo6 0 dc {parked*vdd} ac 0
vlo7 lo7 0 dc {parked*vdd} ac 0

* probes for the cell output and quad input loads
iprobeoim45p 0 oim45p dc 0 ac 0
iprobeoim45n 0 oim45n dc 0 ac 0
iprobeoi0p 0 oi0p dc 0 ac 0
iprobeoi0n 0 oi0n dc 0 ac 0
iprobeoip45p 0 oip45p dc 0 ac 0
iprobeoip45n 0 oip45n dc 0 ac 0
iprobeoq45p 0 oq45p dc 0 ac 0
iprobeoq45n 0 oq45n dc 0 ac 0
iprobeoq90p 0 oq90p dc 0 ac 0
iprobeoq90n 0 oq90n dc 0 ac 0
iprobeoq135p 0 oq135p dc 0 ac 0
iprobeoq135n 0 oq135n dc 0 ac 0
iprobesim45p 0 sim45p dc 0 ac 0
iprobesim45n 0 sim45n dc 0 ac 0
iprobesi0p 0 si0p dc 0 ac 0
iprobesi0n 0 si0n dc 0 ac 0
iprobesip45p 0 sip45p dc 0 ac 0
iprobesip45n 0 sip45n dc 0 ac 0
iprobesq45p 0 sq45p dc 0 ac 0
iprobesq45n 0 sq45n dc 0 ac 0
iprobesq90p 0 sq90p dc 0 ac 0
iprobesq90n 0 sq90n dc 0 ac 0
iprobesq135p 0 sq135p dc 0 ac 0
iprobesq135n 0 sq135n dc 0 ac 0

* tia virtual grounds at vcm
vbbip bbip 0 0.6
vbbin bbin 0 0.6
vbbqp bbqp 0 0.6
vbbqn bbqn 0 0.6

.save v(vddgm) v(vtrip) v(gp) v(gn) i(vlo0) i(vlo1) i(vlo2) i(vlo3) i(vlo4) i(vlo5) i(vlo6) i(vlo7)
+ v(oim45p) v(oim45n) v(oi0p) v(oi0n) v(oip45p) v(oip45n) v(oq45p) v(oq45n) v(oq90p) v(oq90n) v(oq135p) v(oq135n)
+ v(sim45p) v(sim45n) v(si0p) v(si0n) v(sip45p) v(sip45n) v(sq45p) v(sq45n) v(sq90p) v(sq90n) v(sq135p) v(sq135n)
+ i(vsenseim45p) i(vsenseim45n) i(vsensei0p) i(vsensei0n) i(vsenseip45p) i(vsenseip45n)
+ i(vsenseq45p) i(vsenseq45n) i(vsenseq90p) i(vsenseq90n) i(vsenseq135p) i(vsenseq135n)

.control
op
echo "vddgm_v = $&v(vddgm)"
echo "vtrip_v = $&v(vtrip)"

ac lin 1 433meg 433meg
let vin = v(gp) - v(gn)

* cell transconductances
let gim45 = (i(vsenseim45p) - i(vsenseim45n))/vin
let gi0 = (i(vsensei0p) - i(vsensei0n))/vin
let gip45 = (i(vsenseip45p) - i(vsenseip45n))/vin
let gq45 = (i(vsenseq45p) - i(vsenseq45n))/vin
let gq90 = (i(vsenseq90p) - i(vsenseq90n))/vin
let gq135 = (i(vsenseq135p) - i(vsenseq135n))/vin
foreach cell im45 i0 ip45 q45 q90 q135
  let gm = mag(g{$cell})*1e3
  echo "gm_{$cell}_ms = $&gm"
end

* weight ratios
* Ratios are taken on the complex values, so a cell of the wrong sign or phase reads as a large error.
let errors = vector(4)
let errors[0] = mag(gi0/gim45/sqrt(2) - 1)*100
let errors[1] = mag(gi0/gip45/sqrt(2) - 1)*100
let errors[2] = mag(gq90/gq45/sqrt(2) - 1)*100
let errors[3] = mag(gq90/gq135/sqrt(2) - 1)*100
let centre_ratio_err_pct = vecmax(errors)

let mismatches = vector(3)
let mismatches[0] = mag(gim45/gq45 - 1)*100
let mismatches[1] = mag(gi0/gq90 - 1)*100
let mismatches[2] = mag(gip45/gq135 - 1)*100
let iq_mismatch_pct = vecmax(mismatches)

let gm_unit_ms = mag(gim45 + gi0 + gip45 + gq45 + gq90 + gq135)/34*1e3
echo "centre_ratio_err_pct = $&centre_ratio_err_pct"
echo "iq_mismatch_pct = $&iq_mismatch_pct"
echo "gm_unit_ms = $&gm_unit_ms"
* line loads
* Each line is driven alone from its bench source at 1 GHz, the gate drive quiet, in both parked states, so
* every line is read once high and once low while every quad keeps one pair of switches on. The real part
* of a line's impedance is the series resistance of its route and gates, the imaginary part of its
* admittance its capacitance.
alter @vgp[acmag] = 0
alter @vgn[acmag] = 0
foreach parked 0 1
  alterparam parked=$parked
  reset
  op
  foreach line 0 1 2 3 4 5 6 7
    alter @vlo{$line}[acmag] = 1
    ac lin 1 1g 1g
    let admittance = -i(vlo{$line})
    let ohm = real(1/admittance)
    let femto = imag(admittance)/(2*pi*1e9)*1e15
    if ($line < 4 and $parked = 0) or ($line > 3 and $parked = 1)
      set level = high
    else
      set level = low
    end
    set r{$level}{$line} = "$&ohm"
    set c{$level}{$line} = "$&femto"
    echo "lo{$line}_{$level}_r_ohm = $&ohm"
    echo "lo{$line}_{$level}_c_ff = $&femto"
    alter @vlo{$line}[acmag] = 0
  end
end
compose high_c values $chigh0 $chigh1 $chigh2 $chigh3 $chigh4 $chigh5 $chigh6 $chigh7
compose low_c values $clow0 $clow1 $clow2 $clow3 $clow4 $clow5 $clow6 $clow7
compose high_r values $rhigh0 $rhigh1 $rhigh2 $rhigh3 $rhigh4 $rhigh5 $rhigh6 $rhigh7
compose low_r values $rlow0 $rlow1 $rlow2 $rlow3 $rlow4 $rlow5 $rlow6 $rlow7
let spread_high = (vecmax(high_c) - vecmin(high_c))/mean(high_c)*100
let spread_low = (vecmax(low_c) - vecmin(low_c))/mean(low_c)*100
let lo_cap_spread_pct = spread_high
if spread_low > spread_high
  let lo_cap_spread_pct = spread_low
end
let lo_res_spread_ohm = vecmax(high_r) - vecmin(high_r)
if vecmax(low_r) - vecmin(low_r) > lo_res_spread_ohm
  let lo_res_spread_ohm = vecmax(low_r) - vecmin(low_r)
end
echo "lo_cap_spread_pct = $&lo_cap_spread_pct"
echo "lo_res_spread_ohm = $&lo_res_spread_ohm"

* output and input pair loads
* The bench's coupling capacitors are opened, so each cell output is read on its own core net and each
* quad input on its switches alone, one pair of them on, alike on both sides of a pair.
alterparam parked=0
alterparam couple=1e-6
reset
op
foreach cell im45 i0 ip45 q45 q90 q135
  foreach net o s
    foreach side p n
      alter @iprobe{$net}{$cell}{$side}[acmag] = 1
      ac lin 1 1g 1g
      let femto = imag(1/v({$net}{$cell}{$side}))/(2*pi*1e9)*1e15
      set c{$net}{$side} = "$&femto"
      echo "{$net}{$cell}{$side}_c_ff = $&femto"
      alter @iprobe{$net}{$cell}{$side}[acmag] = 0
    end
  end
  let out_diff = abs($cop - $con)
  let in_diff = abs($csp - $csn)
  set out{$cell} = "$&out_diff"
  set in{$cell} = "$&in_diff"
end
compose out_diffs values $outim45 $outi0 $outip45 $outq45 $outq90 $outq135
compose in_diffs values $inim45 $ini0 $inip45 $inq45 $inq90 $inq135
let out_pair_diff_ff = vecmax(out_diffs)
let in_pair_diff_ff = vecmax(in_diffs)
echo "out_pair_diff_ff = $&out_pair_diff_ff"
echo "in_pair_diff_ff = $&in_pair_diff_ff"
rusage
.endc
.end
