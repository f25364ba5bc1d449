carmix core: cell transconductances and weight ratios of hr_core, switches parked
.param runit=40k cunit=0.4p
.param couple=1 parked=0 gate_ac=1 line_ac=0 probe=0

vsup vdd 0 {vdd}

* gm supply and decoupling
igm vdd vddgm dc 3.1m
cdecapgm vddgm 0 17p
cdecaptrip vtrip 0 4p

* gates at vtrip with a differential 433 MHz drive
ebiasp biasp 0 vtrip 0 1
ebiasn biasn 0 vtrip 0 1
vgp gp biasp dc 0 ac {0.5*gate_ac}
vgn gn biasn dc 0 ac {0.5*gate_ac} 180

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

* parked lo, lo0 to lo3 high, or lo4 to lo7 high with parked=1, every line low with probe=1
vlo0 lo0 0 dc {(1-parked)*(1-probe)*vdd} ac {line_ac}
vlo1 lo1 0 dc {(1-parked)*(1-probe)*vdd} ac {line_ac}
vlo2 lo2 0 dc {(1-parked)*(1-probe)*vdd} ac {line_ac}
vlo3 lo3 0 dc {(1-parked)*(1-probe)*vdd} ac {line_ac}
vlo4 lo4 0 dc {parked*(1-probe)*vdd} ac {line_ac}
vlo5 lo5 0 dc {parked*(1-probe)*vdd} ac {line_ac}
vlo6 lo6 0 dc {parked*(1-probe)*vdd} ac {line_ac}
vlo7 lo7 0 dc {parked*(1-probe)*vdd} ac {line_ac}

* probes for the cell output and quad input loads
* With probe=1 every cell output is held at vtrip and every quad input at the baseband level, each
* through its own source, the p nets driven in phase and the n nets in antiphase as the signal drives them.
eprobeoim45p baseoim45p 0 vtrip 0 1
vprobeoim45p driveoim45p baseoim45p dc 0 ac {probe}
rprobeoim45p driveoim45p oim45p {probe > 0 ? 1m : 1t}
eprobeoim45n baseoim45n 0 vtrip 0 1
vprobeoim45n driveoim45n baseoim45n dc 0 ac {probe} 180
rprobeoim45n driveoim45n oim45n {probe > 0 ? 1m : 1t}
eprobeoi0p baseoi0p 0 vtrip 0 1
vprobeoi0p driveoi0p baseoi0p dc 0 ac {probe}
rprobeoi0p driveoi0p oi0p {probe > 0 ? 1m : 1t}
eprobeoi0n baseoi0n 0 vtrip 0 1
vprobeoi0n driveoi0n baseoi0n dc 0 ac {probe} 180
rprobeoi0n driveoi0n oi0n {probe > 0 ? 1m : 1t}
eprobeoip45p baseoip45p 0 vtrip 0 1
vprobeoip45p driveoip45p baseoip45p dc 0 ac {probe}
rprobeoip45p driveoip45p oip45p {probe > 0 ? 1m : 1t}
eprobeoip45n baseoip45n 0 vtrip 0 1
vprobeoip45n driveoip45n baseoip45n dc 0 ac {probe} 180
rprobeoip45n driveoip45n oip45n {probe > 0 ? 1m : 1t}
eprobeoq45p baseoq45p 0 vtrip 0 1
vprobeoq45p driveoq45p baseoq45p dc 0 ac {probe}
rprobeoq45p driveoq45p oq45p {probe > 0 ? 1m : 1t}
eprobeoq45n baseoq45n 0 vtrip 0 1
vprobeoq45n driveoq45n baseoq45n dc 0 ac {probe} 180
rprobeoq45n driveoq45n oq45n {probe > 0 ? 1m : 1t}
eprobeoq90p baseoq90p 0 vtrip 0 1
vprobeoq90p driveoq90p baseoq90p dc 0 ac {probe}
rprobeoq90p driveoq90p oq90p {probe > 0 ? 1m : 1t}
eprobeoq90n baseoq90n 0 vtrip 0 1
vprobeoq90n driveoq90n baseoq90n dc 0 ac {probe} 180
rprobeoq90n driveoq90n oq90n {probe > 0 ? 1m : 1t}
eprobeoq135p baseoq135p 0 vtrip 0 1
vprobeoq135p driveoq135p baseoq135p dc 0 ac {probe}
rprobeoq135p driveoq135p oq135p {probe > 0 ? 1m : 1t}
eprobeoq135n baseoq135n 0 vtrip 0 1
vprobeoq135n driveoq135n baseoq135n dc 0 ac {probe} 180
rprobeoq135n driveoq135n oq135n {probe > 0 ? 1m : 1t}
vprobesim45p drivesim45p 0 dc 0.6 ac {probe}
rprobesim45p drivesim45p sim45p {probe > 0 ? 1m : 1t}
vprobesim45n drivesim45n 0 dc 0.6 ac {probe} 180
rprobesim45n drivesim45n sim45n {probe > 0 ? 1m : 1t}
vprobesi0p drivesi0p 0 dc 0.6 ac {probe}
rprobesi0p drivesi0p si0p {probe > 0 ? 1m : 1t}
vprobesi0n drivesi0n 0 dc 0.6 ac {probe} 180
rprobesi0n drivesi0n si0n {probe > 0 ? 1m : 1t}
vprobesip45p drivesip45p 0 dc 0.6 ac {probe}
rprobesip45p drivesip45p sip45p {probe > 0 ? 1m : 1t}
vprobesip45n drivesip45n 0 dc 0.6 ac {probe} 180
rprobesip45n drivesip45n sip45n {probe > 0 ? 1m : 1t}
vprobesq45p drivesq45p 0 dc 0.6 ac {probe}
rprobesq45p drivesq45p sq45p {probe > 0 ? 1m : 1t}
vprobesq45n drivesq45n 0 dc 0.6 ac {probe} 180
rprobesq45n drivesq45n sq45n {probe > 0 ? 1m : 1t}
vprobesq90p drivesq90p 0 dc 0.6 ac {probe}
rprobesq90p drivesq90p sq90p {probe > 0 ? 1m : 1t}
vprobesq90n drivesq90n 0 dc 0.6 ac {probe} 180
rprobesq90n drivesq90n sq90n {probe > 0 ? 1m : 1t}
vprobesq135p drivesq135p 0 dc 0.6 ac {probe}
rprobesq135p drivesq135p sq135p {probe > 0 ? 1m : 1t}
vprobesq135n drivesq135n 0 dc 0.6 ac {probe} 180
rprobesq135n drivesq135n sq135n {probe > 0 ? 1m : 1t}

* tia virtual grounds at vcm
vbbip bbip 0 0.6
vbbin bbin 0 0.6
vbbqp bbqp 0 0.6
vbbqn bbqn 0 0.6

.save v(vddgm) v(vtrip) v(gp) v(gn) i(vlo0) i(vlo1) i(vlo2) i(vlo3) i(vlo4) i(vlo5) i(vlo6) i(vlo7)
+ i(vprobeoim45p) i(vprobeoim45n) i(vprobeoi0p) i(vprobeoi0n) i(vprobeoip45p) i(vprobeoip45n) i(vprobeoq45p) i(vprobeoq45n) i(vprobeoq90p) i(vprobeoq90n) i(vprobeoq135p) i(vprobeoq135n)
+ i(vprobesim45p) i(vprobesim45n) i(vprobesi0p) i(vprobesi0n) i(vprobesip45p) i(vprobesip45n) i(vprobesq45p) i(vprobesq45n) i(vprobesq90p) i(vprobesq90n) i(vprobesq135p) i(vprobesq135n)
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
* Every line is driven alike from its bench source at 1 GHz, in both parked states, so each reads its load to
* everything but the other lines once high and once low while every quad keeps one pair of switches on. The
* real part of a line's impedance is the series resistance of its route and gates, the imaginary part of its
* admittance its capacitance.
alterparam gate_ac=0
alterparam line_ac=1
foreach parked 0 1
  alterparam parked=$parked
  reset
  ac lin 1 1g 1g
  foreach line 0 1 2 3 4 5 6 7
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
* The bench's coupling capacitors are opened, every switch is off, and every cell output and quad input is
* driven through its probe, the p nets against the n nets, so each net reads its load in the differential
* mode. An on switch is left out because at zero drain-source voltage the device model reads up to 6 fF
* more on a quad input whose switch has unequal source and drain areas.
alterparam line_ac=0
alterparam parked=0
alterparam couple=1e-6
alterparam probe=1
reset
ac lin 1 1g 1g
foreach cell im45 i0 ip45 q45 q90 q135
  foreach net o s
    let femto_p = imag(-i(vprobe{$net}{$cell}p))/(2*pi*1e9)*1e15
    let femto_n = imag(i(vprobe{$net}{$cell}n))/(2*pi*1e9)*1e15
    set c{$net}p = "$&femto_p"
    set c{$net}n = "$&femto_n"
    echo "{$net}{$cell}p_c_ff = $&femto_p"
    echo "{$net}{$cell}n_c_ff = $&femto_n"
  end
  let out_diff = abs($cop - $con)
  let in_diff = abs($csp - $csn)
  let out_mean = ($cop + $con)/2
  let in_mean = ($csp + $csn)/2
  set out{$cell} = "$&out_diff"
  set in{$cell} = "$&in_diff"
  set o{$cell} = "$&out_mean"
  set s{$cell} = "$&in_mean"
end
compose out_diffs values $outim45 $outi0 $outip45 $outq45 $outq90 $outq135
compose in_diffs values $inim45 $ini0 $inip45 $inq45 $inq90 $inq135
let out_pair_diff_ff = vecmax(out_diffs)
let in_pair_diff_ff = vecmax(in_diffs)
echo "out_pair_diff_ff = $&out_pair_diff_ff"
echo "in_pair_diff_ff = $&in_pair_diff_ff"

* loads against the weights
* Each cell's output and input load must scale with its units, or the paths' division differs between the
* centre and side cells at the harmonics and the staircase no longer cancels them.
let ratios = vector(8)
let ratios[0] = abs($oi0/$oim45/1.4 - 1)*100
let ratios[1] = abs($oi0/$oip45/1.4 - 1)*100
let ratios[2] = abs($oq90/$oq45/1.4 - 1)*100
let ratios[3] = abs($oq90/$oq135/1.4 - 1)*100
let ratios[4] = abs($si0/$sim45/1.4 - 1)*100
let ratios[5] = abs($si0/$sip45/1.4 - 1)*100
let ratios[6] = abs($sq90/$sq45/1.4 - 1)*100
let ratios[7] = abs($sq90/$sq135/1.4 - 1)*100
let load_ratio_err_pct = vecmax(ratios)
let likes = vector(6)
let likes[0] = abs($oim45/$oq45 - 1)*100
let likes[1] = abs($oi0/$oq90 - 1)*100
let likes[2] = abs($oip45/$oq135 - 1)*100
let likes[3] = abs($sim45/$sq45 - 1)*100
let likes[4] = abs($si0/$sq90 - 1)*100
let likes[5] = abs($sip45/$sq135 - 1)*100
let load_iq_err_pct = vecmax(likes)
echo "load_ratio_err_pct = $&load_ratio_err_pct"
echo "load_iq_err_pct = $&load_iq_err_pct"

* loads per unit
let per_unit = vector(12)
let per_unit[0] = $oim45/5
let per_unit[1] = $oi0/7
let per_unit[2] = $oip45/5
let per_unit[3] = $oq45/5
let per_unit[4] = $oq90/7
let per_unit[5] = $oq135/5
let per_unit[6] = $sim45/5
let per_unit[7] = $si0/7
let per_unit[8] = $sip45/5
let per_unit[9] = $sq45/5
let per_unit[10] = $sq90/7
let per_unit[11] = $sq135/5
let out_load_unit_ff = vecmax(per_unit[0,5])
let in_load_unit_ff = vecmax(per_unit[6,11])
echo "out_load_unit_ff = $&out_load_unit_ff"
echo "in_load_unit_ff = $&in_load_unit_ff"
rusage
.endc
.end
