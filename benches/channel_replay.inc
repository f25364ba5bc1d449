* LO replay: the channel of circuits/carmix.spice with its phase generator replaced by the eight LO
* waveforms that the phase generator drove in the same deck, at the same corner and sample.
* A deck first runs the whole channel with no tone from t=0 and writes its LO lines to lo_replay.txt (time and
* lo0 to lo7, no header). It then loads this file as a second circuit, behind the corner's lines of its own
* run.sp, and runs its no-tone and tone transients on it. The tone does not reach the phase generator, whose
* supply is the ideal vdd source, so its LO lines are the same in every run of one clock sign. The replayed
* runs simulate the bias, gm network, core and TIAs at every timepoint and leave out the phase generator's
* 192 transistors. The instances of carmix_lo_replay are those of circuits/carmix.spice less xpg, in the same
* order, and the reference diode takes xpg's place at the end, so a mismatch sample draws the same values for
* every device that the two circuits share (tests/test_replay.py compares the order; the channel deck prints
* the difference of the two circuits' no-tone outputs).
.subckt carmix_lo_replay vdd vss rfp rfn range outip outin outqp outqn params: lg_v=0 lg_i=0 lg_cm=0
xbias vdd vss vddgm vcm ib_tiai ib_tiaq ib_pg bias

xnet rfp rfn gp gn vtrip vddgm vss
+ oim45p oim45n oi0p oi0n oip45p oip45n oq45p oq45n oq90p oq90n oq135p oq135n
+ sim45p sim45n si0p si0n sip45p sip45n sq45p sq45n sq90p sq90n sq135p sq135n gm_network

xcore vddgm vss gp gn vtrip
+ oim45p oim45n oi0p oi0n oip45p oip45n oq45p oq45n oq90p oq90n oq135p oq135n
+ sim45p sim45n si0p si0n sip45p sip45n sq45p sq45n sq90p sq90n sq135p sq135n
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 bbip bbin bbqp bbqn hr_core

xtiai vdd vss bbip bbin outip outin vcm range ib_tiai tia lg_v={lg_v} lg_i={lg_i} lg_cm={lg_cm}
xtiaq vdd vss bbqp bbqn outqp outqn vcm range ib_tiaq tia lg_v={lg_v} lg_i={lg_i} lg_cm={lg_cm}
* estimated routes outside the core
cwire_gp gp vss 15f $ input capacitors to the core's gate straps
cwire_gn gn vss 15f
cwire_vddgm vddgm vss 20f
cwire_vtrip vtrip vss 10f
cwire_oim45p oim45p vss 4f $ cell outputs to their coupling capacitors, about 30 um of met2
cwire_oim45n oim45n vss 4f
cwire_oi0p oi0p vss 4f
cwire_oi0n oi0n vss 4f
cwire_oip45p oip45p vss 4f
cwire_oip45n oip45n vss 4f
cwire_oq45p oq45p vss 4f
cwire_oq45n oq45n vss 4f
cwire_oq90p oq90p vss 4f
cwire_oq90n oq90n vss 4f
cwire_oq135p oq135p vss 4f
cwire_oq135n oq135n vss 4f
cwire_sim45p sim45p vss 4f $ coupling capacitors back to the quads
cwire_sim45n sim45n vss 4f
cwire_si0p si0p vss 4f
cwire_si0n si0n vss 4f
cwire_sip45p sip45p vss 4f
cwire_sip45n sip45n vss 4f
cwire_sq45p sq45p vss 4f
cwire_sq45n sq45n vss 4f
cwire_sq90p sq90p vss 4f
cwire_sq90n sq90n vss 4f
cwire_sq135p sq135p vss 4f
cwire_sq135n sq135n vss 4f
cwire_bbip bbip vss 10f $ core to tia inputs
cwire_bbin bbin vss 10f
cwire_bbqp bbqp vss 10f
cwire_bbqn bbqn vss 10f
cwire_lo0 lo0 vss 10f $ phase generator to the core's edge, about 60 um of shielded met2
cwire_lo1 lo1 vss 10f
cwire_lo2 lo2 vss 10f
cwire_lo3 lo3 vss 10f
cwire_lo4 lo4 vss 10f
cwire_lo5 lo5 vss 10f
cwire_lo6 lo6 vss 10f
cwire_lo7 lo7 vss 10f
* the phase generator's reference diode, the only dc load of ib_pg, copied from circuits/phase_gen.spice
XMpgref ib_pg ib_pg vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the recorded LO lines, interpolated between the recorded timepoints
alo %vd([lo0 vss lo1 vss lo2 vss lo3 vss lo4 vss lo5 vss lo6 vss lo7 vss]) lo_record
.model lo_record filesource (file="lo_replay.txt" amploffset=[0 0 0 0 0 0 0 0]
+ amplscale=[1 1 1 1 1 1 1 1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
.ends carmix_lo_replay

.include channel_sources.inc
xdut vdd 0 rfp rfn range outip outin outqp outqn carmix_lo_replay lg_v={lgv} lg_i={lgi} lg_cm={lgcm}
vsup vdd 0 {vdd}
* a node that only this circuit holds, written with every replayed run
vreplay_mark replay_mark 0 1
.save v(outip) v(outin) v(outqp) v(outqn) v(rfp) v(rfn) v(replay_mark)
