* four fingers of one switch, two of them drawn with drain and source swapped, a lone dummy and a wire load
.subckt pair in gate out vss
X0 in gate out vss sky130_fd_pr__nfet_01v8 ad=0.93 pd=6.62 as=0.495 ps=3.33 w=3 l=0.15
X1 out gate in vss sky130_fd_pr__nfet_01v8 ad=0.495 pd=3.33 as=0.93 ps=6.62 w=3 l=0.15
X2 in gate out vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.4 as=0.5 ps=3.4
+ w=3 l=0.15
X3 out gate in vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=3.5 as=0.7 ps=3.6 w=3 l=0.15
X4 vss gate vss vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=6.6 as=0.9 ps=6.6 w=3 l=0.15
X5 in gate out vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.4 as=0.5 ps=3.4 w=3 l=0.5
C0 gate vss 1.5f
.ends
