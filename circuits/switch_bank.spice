.subckt switch_bank sim45p sim45n si0p si0n sip45p sip45n sq45p sq45n sq90p sq90n sq135p sq135n
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 bbip bbin bbqp bbqn vss

* quad im45 on lo7 and lo3
xmim45pp sim45p lo7 bbip vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=5 ad=4.35 as=4.35 pd=32.90 ps=32.90 $ 5 units of 3 um, so ron scales as 1/weight
xmim45pn sim45p lo3 bbin vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=5 ad=4.35 as=4.35 pd=32.90 ps=32.90
xmim45np sim45n lo7 bbin vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=5 ad=4.35 as=4.35 pd=32.90 ps=32.90
xmim45nn sim45n lo3 bbip vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=5 ad=4.35 as=4.35 pd=32.90 ps=32.90

* quad i0 on lo0 and lo4
xmi0pp si0p lo0 bbip vss sky130_fd_pr__nfet_01v8 w=21 l=0.15 nf=7 ad=6.09 as=6.09 pd=46.06 ps=46.06 $ 7 units of 3 um
xmi0pn si0p lo4 bbin vss sky130_fd_pr__nfet_01v8 w=21 l=0.15 nf=7 ad=6.09 as=6.09 pd=46.06 ps=46.06
xmi0np si0n lo0 bbin vss sky130_fd_pr__nfet_01v8 w=21 l=0.15 nf=7 ad=6.09 as=6.09 pd=46.06 ps=46.06
xmi0nn si0n lo4 bbip vss sky130_fd_pr__nfet_01v8 w=21 l=0.15 nf=7 ad=6.09 as=6.09 pd=46.06 ps=46.06

* quad ip45 on lo1 and lo5
xmip45pp sip45p lo1 bbip vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=5 ad=4.35 as=4.35 pd=32.90 ps=32.90 $ 5 units of 3 um, so ron scales as 1/weight
xmip45pn sip45p lo5 bbin vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=5 ad=4.35 as=4.35 pd=32.90 ps=32.90
xmip45np sip45n lo1 bbin vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=5 ad=4.35 as=4.35 pd=32.90 ps=32.90
xmip45nn sip45n lo5 bbip vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=5 ad=4.35 as=4.35 pd=32.90 ps=32.90

* quad q45 on lo1 and lo5
xmq45pp sq45p lo1 bbqp vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=5 ad=4.35 as=4.35 pd=32.90 ps=32.90 $ 5 units of 3 um, so ron scales as 1/weight
xmq45pn sq45p lo5 bbqn vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=5 ad=4.35 as=4.35 pd=32.90 ps=32.90
xmq45np sq45n lo1 bbqn vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=5 ad=4.35 as=4.35 pd=32.90 ps=32.90
xmq45nn sq45n lo5 bbqp vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=5 ad=4.35 as=4.35 pd=32.90 ps=32.90

* quad q90 on lo2 and lo6
xmq90pp sq90p lo2 bbqp vss sky130_fd_pr__nfet_01v8 w=21 l=0.15 nf=7 ad=6.09 as=6.09 pd=46.06 ps=46.06 $ 7 units of 3 um
xmq90pn sq90p lo6 bbqn vss sky130_fd_pr__nfet_01v8 w=21 l=0.15 nf=7 ad=6.09 as=6.09 pd=46.06 ps=46.06
xmq90np sq90n lo2 bbqn vss sky130_fd_pr__nfet_01v8 w=21 l=0.15 nf=7 ad=6.09 as=6.09 pd=46.06 ps=46.06
xmq90nn sq90n lo6 bbqp vss sky130_fd_pr__nfet_01v8 w=21 l=0.15 nf=7 ad=6.09 as=6.09 pd=46.06 ps=46.06

* quad q135 on lo3 and lo7
xmq135pp sq135p lo3 bbqp vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=5 ad=4.35 as=4.35 pd=32.90 ps=32.90 $ 5 units of 3 um, so ron scales as 1/weight
xmq135pn sq135p lo7 bbqn vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=5 ad=4.35 as=4.35 pd=32.90 ps=32.90
xmq135np sq135n lo3 bbqn vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=5 ad=4.35 as=4.35 pd=32.90 ps=32.90
xmq135nn sq135n lo7 bbqp vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=5 ad=4.35 as=4.35 pd=32.90 ps=32.90

* dummy gates
xmdummylo0 vss lo0 vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=6 ad=5.22 as=5.22 pd=39.48 ps=39.48 $ six unit gates, so every phase drives 20
xmdummylo2 vss lo2 vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=6 ad=5.22 as=5.22 pd=39.48 ps=39.48 $ six unit gates, so every phase drives 20
xmdummylo4 vss lo4 vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=6 ad=5.22 as=5.22 pd=39.48 ps=39.48 $ six unit gates, so every phase drives 20
xmdummylo6 vss lo6 vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=6 ad=5.22 as=5.22 pd=39.48 ps=39.48 $ six unit gates, so every phase drives 20

* estimated wire loads
cwire_lo0 lo0 vss 30f $ equal-length lo route to all quads
cwire_lo1 lo1 vss 30f $ equal-length lo route to all quads
cwire_lo2 lo2 vss 30f $ equal-length lo route to all quads
cwire_lo3 lo3 vss 30f $ equal-length lo route to all quads
cwire_lo4 lo4 vss 30f $ equal-length lo route to all quads
cwire_lo5 lo5 vss 30f $ equal-length lo route to all quads
cwire_lo6 lo6 vss 30f $ equal-length lo route to all quads
cwire_lo7 lo7 vss 30f $ equal-length lo route to all quads
cwire_bbip bbip vss 20f
cwire_bbin bbin vss 20f
cwire_bbqp bbqp vss 20f
cwire_bbqn bbqn vss 20f
.ends switch_bank
