gm unit: transconductor array with its bias and coupling network

vsup vdd 0 {vdd}

* bias and its loads
xbias vdd 0 vddgm vcm ib_tiai ib_tiaq ib_pg bias
xtiabiasi ib_tiai ib_tiai vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtiabiasq ib_tiaq ib_tiaq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpgbias ib_pg ib_pg 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmfbi 0 vcm 0 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xcmfbq 0 vcm 0 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16

* rf source, 25 ohm a leg
vrfp rfsrcp 0 dc 0 ac 0.5
vrfn rfsrcn 0 dc 0 ac 0.5 180
rrfp rfsrcp rfp 25
rrfn rfsrcn rfn 25

* transconductors, coupling and switches
xnetwork rfp rfn gp gn vtrip vddgm 0 oim45p oim45n oi0p oi0n oip45p oip45n oq45p oq45n oq90p oq90n oq135p oq135n
+ sim45p sim45n si0p si0n sip45p sip45n sq45p sq45n sq90p sq90n sq135p sq135n gm_network
xcore vddgm 0 gp gn vtrip oim45p oim45n oi0p oi0n oip45p oip45n oq45p oq45n oq90p oq90n oq135p oq135n
+ sim45p sim45n si0p si0n sip45p sip45n sq45p sq45n sq90p sq90n sq135p sq135n
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 bbip bbin bbqp bbqn hr_core

* parked lo, lo0 to lo3 high
* In this state every Q quad passes its cell with the same sign, so the Q outputs carry all 17 units.
vlohigh lohigh 0 {vdd}
rlo0 lohigh lo0 100
rlo1 lohigh lo1 100
rlo2 lohigh lo2 100
rlo3 lohigh lo3 100
rlo4 0 lo4 100
rlo5 0 lo5 100
rlo6 0 lo6 100
rlo7 0 lo7 100

* tia virtual grounds
vbbip bbip 0 0.6
vbbin bbin 0 0.6
vbbqp bbqp 0 0.6
vbbqn bbqn 0 0.6

.control
save vdd vddgm vtrip vcm gp gn rfp rfn vrfp#branch vbbqp#branch vbbqn#branch
+ @m.xbias.xcoren1.msky130_fd_pr__nfet_01v8[id] @m.xbias.xgmsource.msky130_fd_pr__pfet_01v8[id]
op
let iref = @m.xbias.xcoren1.msky130_fd_pr__nfet_01v8[id]
let igm = @m.xbias.xgmsource.msky130_fd_pr__pfet_01v8[id]
let units = 69
let headroom_v = v(vdd) - v(vddgm)
echo "vddgm_v = $&v(vddgm)"
echo "headroom_v = $&headroom_v"
echo "vtrip_v = $&v(vtrip)"
echo "vcm_v = $&v(vcm)"
let iref_ua = iref*1e6
let id_unit_ua = igm/units*1e6
echo "iref_ua = $&iref_ua"
echo "id_unit_ua = $&id_unit_ua"

ac lin 1 433meg 433meg
let w = 2*pi*433e6
let vin = v(gp) - v(gn)
let vrf = v(rfp) - v(rfn)
let iq = i(vbbqp) - i(vbbqn)
let gm_unit_ms = abs(iq/vin)/17*1e3
let gm_path_ms = abs(iq/vrf)*(7 + 10*cos(pi/4))/17*1e3
let cgate_pf = imag(-i(vrfp)/v(gp))/w*1e12
let in_div = abs(v(gp))/abs(vrf/2)
echo "gm_unit_ms = $&gm_unit_ms"
echo "gm_path_ms = $&gm_path_ms"
echo "cgate_pf = $&cgate_pf"
echo "in_div = $&in_div"
rusage
.endc
.end
