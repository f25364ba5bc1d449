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

* The phase generator comes last, so that a bench which replaces it keeps the mismatch draws of every other
* instance (ngspice draws each instance's mismatch in netlist order from the seed).
xpg vdd vss clkp clkn ib_pg lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 phase_gen
.ends carmix
