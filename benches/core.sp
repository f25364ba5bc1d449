carmix core: cell transconductances and weight ratios of hr_core, switches parked
.param runit=40k cunit=0.4p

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
ccoupleim45p oim45p cim45p {5*cunit}
vsenseim45p cim45p sim45p 0
rloadim45n oim45n vtrip {runit/5}
ccoupleim45n oim45n cim45n {5*cunit}
vsenseim45n cim45n sim45n 0

rloadi0p oi0p vtrip {runit/7}
ccouplei0p oi0p ci0p {7*cunit}
vsensei0p ci0p si0p 0
rloadi0n oi0n vtrip {runit/7}
ccouplei0n oi0n ci0n {7*cunit}
vsensei0n ci0n si0n 0

rloadip45p oip45p vtrip {runit/5}
ccoupleip45p oip45p cip45p {5*cunit}
vsenseip45p cip45p sip45p 0
rloadip45n oip45n vtrip {runit/5}
ccoupleip45n oip45n cip45n {5*cunit}
vsenseip45n cip45n sip45n 0

rloadq45p oq45p vtrip {runit/5}
ccoupleq45p oq45p cq45p {5*cunit}
vsenseq45p cq45p sq45p 0
rloadq45n oq45n vtrip {runit/5}
ccoupleq45n oq45n cq45n {5*cunit}
vsenseq45n cq45n sq45n 0

rloadq90p oq90p vtrip {runit/7}
ccoupleq90p oq90p cq90p {7*cunit}
vsenseq90p cq90p sq90p 0
rloadq90n oq90n vtrip {runit/7}
ccoupleq90n oq90n cq90n {7*cunit}
vsenseq90n cq90n sq90n 0

rloadq135p oq135p vtrip {runit/5}
ccoupleq135p oq135p cq135p {5*cunit}
vsenseq135p cq135p sq135p 0
rloadq135n oq135n vtrip {runit/5}
ccoupleq135n oq135n cq135n {5*cunit}
vsenseq135n cq135n sq135n 0

* parked lo, lo0 to lo3 high
vlo0 lo0 0 {vdd}
vlo1 lo1 0 {vdd}
vlo2 lo2 0 {vdd}
vlo3 lo3 0 {vdd}
vlo4 lo4 0 0
vlo5 lo5 0 0
vlo6 lo6 0 0
vlo7 lo7 0 0

* tia virtual grounds at vcm
vbbip bbip 0 0.6
vbbin bbin 0 0.6
vbbqp bbqp 0 0.6
vbbqn bbqn 0 0.6

.save v(vddgm) v(vtrip) v(gp) v(gn)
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
rusage
.endc
.end
