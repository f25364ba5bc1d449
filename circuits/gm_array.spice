.subckt gm_array vddgm vss gp gn vtrip oim45p oim45n oi0p oi0n oip45p oip45n oq45p oq45n oq90p oq90n oq135p oq135n

* cell im45
xnim45p oim45p gp vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=5 ad=17.4 as=17.4 pd=122.9 ps=122.9 $ 5 units of 12/0.35, 1.1 mS and 39 fF a unit at 45 uA
xpim45p oim45p gp vddgm vddgm sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=5 ad=17.4 as=17.4 pd=122.9 ps=122.9 $ 5 units of 12/0.35
xnim45n oim45n gn vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=5 ad=17.4 as=17.4 pd=122.9 ps=122.9 $ 5 units of 12/0.35
xpim45n oim45n gn vddgm vddgm sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=5 ad=17.4 as=17.4 pd=122.9 ps=122.9 $ 5 units of 12/0.35

* cell i0
xni0p oi0p gp vss vss sky130_fd_pr__nfet_01v8_lvt w=84 l=0.35 nf=7 ad=24.36 as=24.36 pd=172.1 ps=172.1 $ 7 units of 12/0.35
xpi0p oi0p gp vddgm vddgm sky130_fd_pr__pfet_01v8_lvt w=84 l=0.35 nf=7 ad=24.36 as=24.36 pd=172.1 ps=172.1 $ 7 units of 12/0.35
xni0n oi0n gn vss vss sky130_fd_pr__nfet_01v8_lvt w=84 l=0.35 nf=7 ad=24.36 as=24.36 pd=172.1 ps=172.1 $ 7 units of 12/0.35
xpi0n oi0n gn vddgm vddgm sky130_fd_pr__pfet_01v8_lvt w=84 l=0.35 nf=7 ad=24.36 as=24.36 pd=172.1 ps=172.1 $ 7 units of 12/0.35

* cell ip45
xnip45p oip45p gp vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=5 ad=17.4 as=17.4 pd=122.9 ps=122.9 $ 5 units of 12/0.35
xpip45p oip45p gp vddgm vddgm sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=5 ad=17.4 as=17.4 pd=122.9 ps=122.9 $ 5 units of 12/0.35
xnip45n oip45n gn vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=5 ad=17.4 as=17.4 pd=122.9 ps=122.9 $ 5 units of 12/0.35
xpip45n oip45n gn vddgm vddgm sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=5 ad=17.4 as=17.4 pd=122.9 ps=122.9 $ 5 units of 12/0.35

* cell q45
xnq45p oq45p gp vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=5 ad=17.4 as=17.4 pd=122.9 ps=122.9 $ 5 units of 12/0.35
xpq45p oq45p gp vddgm vddgm sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=5 ad=17.4 as=17.4 pd=122.9 ps=122.9 $ 5 units of 12/0.35
xnq45n oq45n gn vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=5 ad=17.4 as=17.4 pd=122.9 ps=122.9 $ 5 units of 12/0.35
xpq45n oq45n gn vddgm vddgm sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=5 ad=17.4 as=17.4 pd=122.9 ps=122.9 $ 5 units of 12/0.35

* cell q90
xnq90p oq90p gp vss vss sky130_fd_pr__nfet_01v8_lvt w=84 l=0.35 nf=7 ad=24.36 as=24.36 pd=172.1 ps=172.1 $ 7 units of 12/0.35
xpq90p oq90p gp vddgm vddgm sky130_fd_pr__pfet_01v8_lvt w=84 l=0.35 nf=7 ad=24.36 as=24.36 pd=172.1 ps=172.1 $ 7 units of 12/0.35
xnq90n oq90n gn vss vss sky130_fd_pr__nfet_01v8_lvt w=84 l=0.35 nf=7 ad=24.36 as=24.36 pd=172.1 ps=172.1 $ 7 units of 12/0.35
xpq90n oq90n gn vddgm vddgm sky130_fd_pr__pfet_01v8_lvt w=84 l=0.35 nf=7 ad=24.36 as=24.36 pd=172.1 ps=172.1 $ 7 units of 12/0.35

* cell q135
xnq135p oq135p gp vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=5 ad=17.4 as=17.4 pd=122.9 ps=122.9 $ 5 units of 12/0.35
xpq135p oq135p gp vddgm vddgm sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=5 ad=17.4 as=17.4 pd=122.9 ps=122.9 $ 5 units of 12/0.35
xnq135n oq135n gn vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=5 ad=17.4 as=17.4 pd=122.9 ps=122.9 $ 5 units of 12/0.35
xpq135n oq135n gn vddgm vddgm sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=5 ad=17.4 as=17.4 pd=122.9 ps=122.9 $ 5 units of 12/0.35

* trip-point replica
xnreplica vtrip vtrip vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one unit
xpreplica vtrip vtrip vddgm vddgm sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one unit

* wiring
cwire_gp gp vss 40f
cwire_gn gn vss 40f
cwire_vddgm vddgm vss 60f
cwire_vtrip vtrip vss 20f
cwire_oim45p oim45p vss 10f
cwire_oim45n oim45n vss 10f
cwire_oi0p oi0p vss 14f
cwire_oi0n oi0n vss 14f
cwire_oip45p oip45p vss 10f
cwire_oip45n oip45n vss 10f
cwire_oq45p oq45p vss 10f
cwire_oq45n oq45n vss 10f
cwire_oq90p oq90p vss 14f
cwire_oq90n oq90n vss 14f
cwire_oq135p oq135p vss 10f
cwire_oq135n oq135n vss 10f
.ends gm_array
