.subckt switch_bank sim45p sim45n si0p si0n sip45p sip45n sq45p sq45n sq90p sq90n sq135p sq135n
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 bbip bbin bbqp bbqn vss

* quad im45 on lo7 and lo3
xmim45pp sim45p lo7 bbip vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=5 ad=2.925 as=3.3032 pd=16.95 ps=19.8108 $ 5 units of 3 um, so ron scales as 1/weight
xmim45pn sim45p lo3 bbin vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=5 ad=2.925 as=3.3032 pd=16.95 ps=19.8108
xmim45np sim45n lo7 bbin vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=5 ad=2.925 as=3.3032 pd=16.95 ps=19.8108
xmim45nn sim45n lo3 bbip vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=5 ad=2.925 as=3.3032 pd=16.95 ps=19.8108

* quad i0 on lo0 and lo4
xmi0pp si0p lo0 bbip vss sky130_fd_pr__nfet_01v8 w=21 l=0.15 nf=7 ad=4.095 as=4.6246 pd=23.73 ps=27.7352 $ 7 units of 3 um
xmi0pn si0p lo4 bbin vss sky130_fd_pr__nfet_01v8 w=21 l=0.15 nf=7 ad=4.095 as=4.6246 pd=23.73 ps=27.7352
xmi0np si0n lo0 bbin vss sky130_fd_pr__nfet_01v8 w=21 l=0.15 nf=7 ad=4.095 as=4.6246 pd=23.73 ps=27.7352
xmi0nn si0n lo4 bbip vss sky130_fd_pr__nfet_01v8 w=21 l=0.15 nf=7 ad=4.095 as=4.6246 pd=23.73 ps=27.7352

* quad ip45 on lo1 and lo5
xmip45pp sip45p lo1 bbip vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=5 ad=2.925 as=3.3032 pd=16.95 ps=19.8108 $ 5 units of 3 um, so ron scales as 1/weight
xmip45pn sip45p lo5 bbin vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=5 ad=2.925 as=3.3032 pd=16.95 ps=19.8108
xmip45np sip45n lo1 bbin vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=5 ad=2.925 as=3.3032 pd=16.95 ps=19.8108
xmip45nn sip45n lo5 bbip vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=5 ad=2.925 as=3.3032 pd=16.95 ps=19.8108

* quad q45 on lo1 and lo5
xmq45pp sq45p lo1 bbqp vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=5 ad=2.925 as=3.3032 pd=16.95 ps=19.8108 $ 5 units of 3 um, so ron scales as 1/weight
xmq45pn sq45p lo5 bbqn vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=5 ad=2.925 as=3.3032 pd=16.95 ps=19.8108
xmq45np sq45n lo1 bbqn vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=5 ad=2.925 as=3.3032 pd=16.95 ps=19.8108
xmq45nn sq45n lo5 bbqp vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=5 ad=2.925 as=3.3032 pd=16.95 ps=19.8108

* quad q90 on lo2 and lo6
xmq90pp sq90p lo2 bbqp vss sky130_fd_pr__nfet_01v8 w=21 l=0.15 nf=7 ad=4.095 as=4.6246 pd=23.73 ps=27.7352 $ 7 units of 3 um
xmq90pn sq90p lo6 bbqn vss sky130_fd_pr__nfet_01v8 w=21 l=0.15 nf=7 ad=4.095 as=4.6246 pd=23.73 ps=27.7352
xmq90np sq90n lo2 bbqn vss sky130_fd_pr__nfet_01v8 w=21 l=0.15 nf=7 ad=4.095 as=4.6246 pd=23.73 ps=27.7352
xmq90nn sq90n lo6 bbqp vss sky130_fd_pr__nfet_01v8 w=21 l=0.15 nf=7 ad=4.095 as=4.6246 pd=23.73 ps=27.7352

* quad q135 on lo3 and lo7
xmq135pp sq135p lo3 bbqp vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=5 ad=2.925 as=3.3032 pd=16.95 ps=19.8108 $ 5 units of 3 um, so ron scales as 1/weight
xmq135pn sq135p lo7 bbqn vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=5 ad=2.925 as=3.3032 pd=16.95 ps=19.8108
xmq135np sq135n lo3 bbqn vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=5 ad=2.925 as=3.3032 pd=16.95 ps=19.8108
xmq135nn sq135n lo7 bbqp vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=5 ad=2.925 as=3.3032 pd=16.95 ps=19.8108

* dummy gates
* Source and drain sit on the baseband nets, at the switches' own bias, so the even lines take the same
* charge as the odd ones at every voltage of their edges. Each even line gets six unit gates, spread so
* that every tia input carries six of them.
xmdummylo0ip bbip lo0 bbip vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.3213 as=1.3213 pd=7.9243 ps=7.9243 $ six unit gates a line, so every phase drives 20
xmdummylo0in bbin lo0 bbin vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.3213 as=1.3213 pd=7.9243 ps=7.9243
xmdummylo0qp bbqp lo0 bbqp vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.6606 as=0.6606 pd=3.9622 ps=3.9622
xmdummylo0qn bbqn lo0 bbqn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.6606 as=0.6606 pd=3.9622 ps=3.9622
xmdummylo2qp bbqp lo2 bbqp vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.3213 as=1.3213 pd=7.9243 ps=7.9243 $ six unit gates a line, so every phase drives 20
xmdummylo2qn bbqn lo2 bbqn vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.3213 as=1.3213 pd=7.9243 ps=7.9243
xmdummylo2ip bbip lo2 bbip vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.6606 as=0.6606 pd=3.9622 ps=3.9622
xmdummylo2in bbin lo2 bbin vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.6606 as=0.6606 pd=3.9622 ps=3.9622
xmdummylo4ip bbip lo4 bbip vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.3213 as=1.3213 pd=7.9243 ps=7.9243 $ six unit gates a line, so every phase drives 20
xmdummylo4in bbin lo4 bbin vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.3213 as=1.3213 pd=7.9243 ps=7.9243
xmdummylo4qp bbqp lo4 bbqp vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.6606 as=0.6606 pd=3.9622 ps=3.9622
xmdummylo4qn bbqn lo4 bbqn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.6606 as=0.6606 pd=3.9622 ps=3.9622
xmdummylo6qp bbqp lo6 bbqp vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.3213 as=1.3213 pd=7.9243 ps=7.9243 $ six unit gates a line, so every phase drives 20
xmdummylo6qn bbqn lo6 bbqn vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.3213 as=1.3213 pd=7.9243 ps=7.9243
xmdummylo6ip bbip lo6 bbip vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.6606 as=0.6606 pd=3.9622 ps=3.9622
xmdummylo6in bbin lo6 bbin vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.6606 as=0.6606 pd=3.9622 ps=3.9622
.ends switch_bank
