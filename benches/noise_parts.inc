* Loaded by the noise deck as a second circuit behind the corner's lines of its own run.sp. rf_path=0 parks lo7,
* lo0, lo1 and lo2 high, so all 17 I units reach the I grounds with one sign, and rf_path=1 parks lo1 to lo4 high
* for the Q units. The grounds' currents are read through 1 Ohm current-controlled sources, so that no sense
* resistor adds noise. With probe=1 the source is silent and the grounds carry a differential drive, for the
* quads' RF-side admittance. req_i and req_q, the running quads' baseband resistance, are written noiseless,
* because their noise is the array's, which its own run counts.
.param rf_path=0 probe=0 req_i=1e12 req_q=1e12

vsup vdd 0 {vdd}
xbias vdd 0 vddgm vcm ib_tiai ib_tiaq ib_pg bias
* the phase generator's reference diode, the only dc load of ib_pg, copied from circuits/phase_gen.spice
xpgref ib_pg ib_pg 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* rf source, 25 ohm a leg, as in benches/channel_sources.inc
vrf rfsp rfsn dc 0 ac {1-probe}
rsrcp rfsp rfp 25
rsrcn rfsn rfn 25
rsrcref rfsn 0 100meg

xnet rfp rfn gp gn vtrip vddgm 0
+ oim45p oim45n oi0p oi0n oip45p oip45n oq45p oq45n oq90p oq90n oq135p oq135n
+ sim45p sim45n si0p si0n sip45p sip45n sq45p sq45n sq90p sq90n sq135p sq135n gm_network
xcore vddgm 0 gp gn vtrip
+ oim45p oim45n oi0p oi0n oip45p oip45n oq45p oq45n oq90p oq90n oq135p oq135n
+ sim45p sim45n si0p si0n sip45p sip45n sq45p sq45n sq90p sq90n sq135p sq135n
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 bbip bbin bbqp bbqn hr_core

* estimated routes outside the core, copied from circuits/carmix.spice; the LO routes and the core's baseband
* routes sit on ideal sources here and are left out
cwire_gp gp 0 15f
cwire_gn gn 0 15f
cwire_vddgm vddgm 0 20f
cwire_vtrip vtrip 0 10f
cwire_oim45p oim45p 0 4f
cwire_oim45n oim45n 0 4f
cwire_oi0p oi0p 0 4f
cwire_oi0n oi0n 0 4f
cwire_oip45p oip45p 0 4f
cwire_oip45n oip45n 0 4f
cwire_oq45p oq45p 0 4f
cwire_oq45n oq45n 0 4f
cwire_oq90p oq90p 0 4f
cwire_oq90n oq90n 0 4f
cwire_oq135p oq135p 0 4f
cwire_oq135n oq135n 0 4f
cwire_sim45p sim45p 0 4f
cwire_sim45n sim45n 0 4f
cwire_si0p si0p 0 4f
cwire_si0n si0n 0 4f
cwire_sip45p sip45p 0 4f
cwire_sip45n sip45n 0 4f
cwire_sq45p sq45p 0 4f
cwire_sq45n sq45n 0 4f
cwire_sq90p sq90p 0 4f
cwire_sq90n sq90n 0 4f
cwire_sq135p sq135p 0 4f
cwire_sq135n sq135n 0 4f

* parked lo lines, one line of each complementary pair high
vlo0 lo0 0 {(1-rf_path)*vdd}
vlo1 lo1 0 {vdd}
vlo2 lo2 0 {vdd}
vlo3 lo3 0 {rf_path*vdd}
vlo4 lo4 0 {rf_path*vdd}
vlo5 lo5 0 0
vlo6 lo6 0 0
vlo7 lo7 0 {(1-rf_path)*vdd}

* virtual grounds at vcm, and each path's differential current into them as volts across 1 Ohm
evground ground 0 vcm 0 1
vbbip bbip ground dc 0 ac {0.5*probe}
vbbin bbin ground dc 0 ac {0.5*probe} 180
vbbqp bbqp ground dc 0 ac {0.5*probe}
vbbqn bbqn ground dc 0 ac {0.5*probe} 180
hsenseip senseip 0 vbbip 1
hsensei sensei senseip vbbin -1
hsenseqp senseqp 0 vbbqp 1
hsenseq senseq senseqp vbbqn -1

* the TIAs, wide range, on their translated source resistance and the channel's loads
vrange range 0 0
xtiai vdd 0 tiaip tiain outip outin vcm range ib_tiai tia
xtiaq vdd 0 tiaqp tiaqn outqp outqn vcm range ib_tiaq tia
rtransi tiaip tiain {req_i} noisy=0
rtransq tiaqp tiaqn {req_q} noisy=0
itesti tiaip tiain dc 0 ac 1
itestq tiaqp tiaqn dc 0 ac 1
cwire_tiaip tiaip 0 10f $ core to tia inputs, as in circuits/carmix.spice
cwire_tiain tiain 0 10f
cwire_tiaqp tiaqp 0 10f
cwire_tiaqn tiaqn 0 10f
cloadip outip 0 2p
cloadin outin 0 2p
cloadqp outqp 0 2p
cloadqn outqn 0 2p
