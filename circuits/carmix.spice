.subckt carmix vdd vss rfp rfn clkp clkn range outip outin outqp outqn params: lg_v=0 lg_i=0 lg_cm=0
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

* The phase generator comes last, so that a bench which replaces it keeps the mismatch draws of every other
* instance (ngspice draws each instance's mismatch in netlist order from the seed).
xpg vdd vss clkp clkn ib_pg lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 phase_gen
.ends carmix
