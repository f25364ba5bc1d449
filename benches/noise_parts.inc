* The noise deck's parts: the transconductor array from the 50 Ohm source into bench virtual grounds, and the two
* TIAs on the source resistance that the running quads present to them.
* The noise deck loads this file as a second circuit behind the corner's lines of its own run.sp. Bias,
* gm_network, hr_core and the TIAs are the blocks of circuits/carmix.spice with its estimated routes, less the
* phase generator, whose reference diode stands in for it as in benches/channel_replay.inc.
*
* Array. The quads' baseband sides, the TIA inputs in the channel, sit at ideal virtual grounds held at vcm, the
* TIA inputs' DC level, and the LO lines at bench levels. The noise output is the differential current into the
* grounds of one path, turned into volts by two current-controlled sources of 1 Ohm, so that neither a TIA nor a
* sense resistor adds noise to it. rf_path=0 parks lo7, lo0, lo1 and lo2 high, which passes all 17 units of the
* I cells into the I grounds with one sign; rf_path=1 parks lo1 to lo4 high, which does the same for the Q cells.
* With probe=1 the RF source is silent and each path's grounds carry a differential AC drive, so that an .ac
* reads the admittance of the quads' RF side through their parked switches.
*
* TIAs. Each TIA's inputs are joined by req_i or req_q, the resistance that the quads present at baseband while
* the LO runs (the deck computes it from the probe run). It is written noiseless, because its noise is the
* array's, which the array's own run counts. itesti and itestq inject the differential test current that refers
* each TIA's output noise to its input.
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
