.subckt gm_array vddgm vss gp gn vtrip oim45p oim45n oi0p oi0n oip45p oip45n oq45p oq45n oq90p oq90n oq135p oq135n

* cell im45
xnim45p oim45p gp vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=10 ad=8.7 as=8.7 pd=62.9 ps=62.9 $ 5 units of two 6/0.35 fingers around a shared drain, 1.1 mS a unit at 45 uA
xpim45p oim45p gp vddgm vddgm sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=10 ad=8.7 as=8.7 pd=62.9 ps=62.9 $ 5 units of two 6/0.35 fingers
xnim45n oim45n gn vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=10 ad=8.7 as=8.7 pd=62.9 ps=62.9 $ 5 units of two 6/0.35 fingers
xpim45n oim45n gn vddgm vddgm sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=10 ad=8.7 as=8.7 pd=62.9 ps=62.9 $ 5 units of two 6/0.35 fingers

* cell i0
xni0p oi0p gp vss vss sky130_fd_pr__nfet_01v8_lvt w=84 l=0.35 nf=14 ad=12.18 as=12.18 pd=88.06 ps=88.06 $ 7 units of two 6/0.35 fingers
xpi0p oi0p gp vddgm vddgm sky130_fd_pr__pfet_01v8_lvt w=84 l=0.35 nf=14 ad=12.18 as=12.18 pd=88.06 ps=88.06 $ 7 units of two 6/0.35 fingers
xni0n oi0n gn vss vss sky130_fd_pr__nfet_01v8_lvt w=84 l=0.35 nf=14 ad=12.18 as=12.18 pd=88.06 ps=88.06 $ 7 units of two 6/0.35 fingers
xpi0n oi0n gn vddgm vddgm sky130_fd_pr__pfet_01v8_lvt w=84 l=0.35 nf=14 ad=12.18 as=12.18 pd=88.06 ps=88.06 $ 7 units of two 6/0.35 fingers

* cell ip45
xnip45p oip45p gp vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=10 ad=8.7 as=8.7 pd=62.9 ps=62.9 $ 5 units of two 6/0.35 fingers
xpip45p oip45p gp vddgm vddgm sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=10 ad=8.7 as=8.7 pd=62.9 ps=62.9 $ 5 units of two 6/0.35 fingers
xnip45n oip45n gn vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=10 ad=8.7 as=8.7 pd=62.9 ps=62.9 $ 5 units of two 6/0.35 fingers
xpip45n oip45n gn vddgm vddgm sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=10 ad=8.7 as=8.7 pd=62.9 ps=62.9 $ 5 units of two 6/0.35 fingers

* cell q45
xnq45p oq45p gp vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=10 ad=8.7 as=8.7 pd=62.9 ps=62.9 $ 5 units of two 6/0.35 fingers
xpq45p oq45p gp vddgm vddgm sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=10 ad=8.7 as=8.7 pd=62.9 ps=62.9 $ 5 units of two 6/0.35 fingers
xnq45n oq45n gn vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=10 ad=8.7 as=8.7 pd=62.9 ps=62.9 $ 5 units of two 6/0.35 fingers
xpq45n oq45n gn vddgm vddgm sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=10 ad=8.7 as=8.7 pd=62.9 ps=62.9 $ 5 units of two 6/0.35 fingers

* cell q90
xnq90p oq90p gp vss vss sky130_fd_pr__nfet_01v8_lvt w=84 l=0.35 nf=14 ad=12.18 as=12.18 pd=88.06 ps=88.06 $ 7 units of two 6/0.35 fingers
xpq90p oq90p gp vddgm vddgm sky130_fd_pr__pfet_01v8_lvt w=84 l=0.35 nf=14 ad=12.18 as=12.18 pd=88.06 ps=88.06 $ 7 units of two 6/0.35 fingers
xnq90n oq90n gn vss vss sky130_fd_pr__nfet_01v8_lvt w=84 l=0.35 nf=14 ad=12.18 as=12.18 pd=88.06 ps=88.06 $ 7 units of two 6/0.35 fingers
xpq90n oq90n gn vddgm vddgm sky130_fd_pr__pfet_01v8_lvt w=84 l=0.35 nf=14 ad=12.18 as=12.18 pd=88.06 ps=88.06 $ 7 units of two 6/0.35 fingers

* cell q135
xnq135p oq135p gp vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=10 ad=8.7 as=8.7 pd=62.9 ps=62.9 $ 5 units of two 6/0.35 fingers
xpq135p oq135p gp vddgm vddgm sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=10 ad=8.7 as=8.7 pd=62.9 ps=62.9 $ 5 units of two 6/0.35 fingers
xnq135n oq135n gn vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=10 ad=8.7 as=8.7 pd=62.9 ps=62.9 $ 5 units of two 6/0.35 fingers
xpq135n oq135n gn vddgm vddgm sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=10 ad=8.7 as=8.7 pd=62.9 ps=62.9 $ 5 units of two 6/0.35 fingers

* trip-point replica
xnreplica vtrip vtrip vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=2 ad=3.48 as=1.74 pd=25.16 ps=12.58 $ one unit, a 6 um finger in each row of its type
xpreplica vtrip vtrip vddgm vddgm sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=3.48 as=1.74 pd=25.16 ps=12.58 $ one unit, a 6 um finger in each row of its type

.ends gm_array
