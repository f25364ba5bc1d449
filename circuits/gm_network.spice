.subckt gm_network rfp rfn gp gn vtrip vddgm vss oim45p oim45n oi0p oi0n oip45p oip45n oq45p oq45n oq90p oq90n oq135p oq135n sim45p sim45n si0p si0n sip45p sip45n sq45p sq45n sq90p sq90n sq135p sq135n

* input coupling
xcinp1 rfp gp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ eight 1.8 pF plates, 14.5 pF against 1.65 pF of gates
xcinp2 rfp gp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinp3 rfp gp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinp4 rfp gp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinp5 rfp gp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinp6 rfp gp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinp7 rfp gp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinp8 rfp gp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinn1 rfn gn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ eight 1.8 pF plates, 14.5 pF against 1.65 pF of gates
xcinn2 rfn gn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinn3 rfn gn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinn4 rfn gn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinn5 rfn gn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinn6 rfn gn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinn7 rfn gn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinn8 rfn gn sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* gate bias
xrgatep vtrip gp vss sky130_fd_pr__res_high_po w=0.35 l=54 $ 50 kOhm, high-pass near 200 kHz
xrgaten vtrip gn vss sky130_fd_pr__res_high_po w=0.35 l=54 $ 50 kOhm

* output coupling and loads
* one unit capacitor and one unit resistor per gm unit, because a single scaled
* device would lose the 5:7 ratio as the passive corners move its edges

xccim45p1 oim45p sim45p sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF unit, 5 in parallel
xccim45p2 oim45p sim45p sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xccim45p3 oim45p sim45p sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xccim45p4 oim45p sim45p sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xccim45p5 oim45p sim45p sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrloadim45p1 oim45p vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42 $ 40 kOhm unit, 5 in parallel
xrloadim45p2 oim45p vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42
xrloadim45p3 oim45p vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42
xrloadim45p4 oim45p vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42
xrloadim45p5 oim45p vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42

xccim45n1 oim45n sim45n sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF unit, 5 in parallel
xccim45n2 oim45n sim45n sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xccim45n3 oim45n sim45n sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xccim45n4 oim45n sim45n sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xccim45n5 oim45n sim45n sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrloadim45n1 oim45n vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42 $ 40 kOhm unit, 5 in parallel
xrloadim45n2 oim45n vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42
xrloadim45n3 oim45n vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42
xrloadim45n4 oim45n vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42
xrloadim45n5 oim45n vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42

xcci0p1 oi0p si0p sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF unit, 7 in parallel
xcci0p2 oi0p si0p sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcci0p3 oi0p si0p sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcci0p4 oi0p si0p sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcci0p5 oi0p si0p sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcci0p6 oi0p si0p sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcci0p7 oi0p si0p sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrloadi0p1 oi0p vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42 $ 40 kOhm unit, 7 in parallel
xrloadi0p2 oi0p vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42
xrloadi0p3 oi0p vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42
xrloadi0p4 oi0p vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42
xrloadi0p5 oi0p vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42
xrloadi0p6 oi0p vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42
xrloadi0p7 oi0p vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42

xcci0n1 oi0n si0n sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF unit, 7 in parallel
xcci0n2 oi0n si0n sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcci0n3 oi0n si0n sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcci0n4 oi0n si0n sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcci0n5 oi0n si0n sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcci0n6 oi0n si0n sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcci0n7 oi0n si0n sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrloadi0n1 oi0n vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42 $ 40 kOhm unit, 7 in parallel
xrloadi0n2 oi0n vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42
xrloadi0n3 oi0n vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42
xrloadi0n4 oi0n vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42
xrloadi0n5 oi0n vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42
xrloadi0n6 oi0n vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42
xrloadi0n7 oi0n vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42

xccip45p1 oip45p sip45p sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF unit, 5 in parallel
xccip45p2 oip45p sip45p sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xccip45p3 oip45p sip45p sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xccip45p4 oip45p sip45p sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xccip45p5 oip45p sip45p sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrloadip45p1 oip45p vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42 $ 40 kOhm unit, 5 in parallel
xrloadip45p2 oip45p vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42
xrloadip45p3 oip45p vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42
xrloadip45p4 oip45p vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42
xrloadip45p5 oip45p vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42

xccip45n1 oip45n sip45n sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF unit, 5 in parallel
xccip45n2 oip45n sip45n sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xccip45n3 oip45n sip45n sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xccip45n4 oip45n sip45n sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xccip45n5 oip45n sip45n sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrloadip45n1 oip45n vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42 $ 40 kOhm unit, 5 in parallel
xrloadip45n2 oip45n vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42
xrloadip45n3 oip45n vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42
xrloadip45n4 oip45n vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42
xrloadip45n5 oip45n vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42

xccq45p1 oq45p sq45p sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF unit, 5 in parallel
xccq45p2 oq45p sq45p sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xccq45p3 oq45p sq45p sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xccq45p4 oq45p sq45p sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xccq45p5 oq45p sq45p sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrloadq45p1 oq45p vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42 $ 40 kOhm unit, 5 in parallel
xrloadq45p2 oq45p vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42
xrloadq45p3 oq45p vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42
xrloadq45p4 oq45p vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42
xrloadq45p5 oq45p vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42

xccq45n1 oq45n sq45n sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF unit, 5 in parallel
xccq45n2 oq45n sq45n sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xccq45n3 oq45n sq45n sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xccq45n4 oq45n sq45n sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xccq45n5 oq45n sq45n sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrloadq45n1 oq45n vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42 $ 40 kOhm unit, 5 in parallel
xrloadq45n2 oq45n vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42
xrloadq45n3 oq45n vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42
xrloadq45n4 oq45n vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42
xrloadq45n5 oq45n vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42

xccq90p1 oq90p sq90p sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF unit, 7 in parallel
xccq90p2 oq90p sq90p sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xccq90p3 oq90p sq90p sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xccq90p4 oq90p sq90p sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xccq90p5 oq90p sq90p sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xccq90p6 oq90p sq90p sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xccq90p7 oq90p sq90p sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrloadq90p1 oq90p vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42 $ 40 kOhm unit, 7 in parallel
xrloadq90p2 oq90p vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42
xrloadq90p3 oq90p vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42
xrloadq90p4 oq90p vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42
xrloadq90p5 oq90p vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42
xrloadq90p6 oq90p vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42
xrloadq90p7 oq90p vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42

xccq90n1 oq90n sq90n sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF unit, 7 in parallel
xccq90n2 oq90n sq90n sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xccq90n3 oq90n sq90n sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xccq90n4 oq90n sq90n sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xccq90n5 oq90n sq90n sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xccq90n6 oq90n sq90n sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xccq90n7 oq90n sq90n sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrloadq90n1 oq90n vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42 $ 40 kOhm unit, 7 in parallel
xrloadq90n2 oq90n vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42
xrloadq90n3 oq90n vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42
xrloadq90n4 oq90n vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42
xrloadq90n5 oq90n vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42
xrloadq90n6 oq90n vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42
xrloadq90n7 oq90n vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42

xccq135p1 oq135p sq135p sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF unit, 5 in parallel
xccq135p2 oq135p sq135p sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xccq135p3 oq135p sq135p sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xccq135p4 oq135p sq135p sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xccq135p5 oq135p sq135p sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrloadq135p1 oq135p vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42 $ 40 kOhm unit, 5 in parallel
xrloadq135p2 oq135p vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42
xrloadq135p3 oq135p vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42
xrloadq135p4 oq135p vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42
xrloadq135p5 oq135p vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42

xccq135n1 oq135n sq135n sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF unit, 5 in parallel
xccq135n2 oq135n sq135n sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xccq135n3 oq135n sq135n sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xccq135n4 oq135n sq135n sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xccq135n5 oq135n sq135n sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrloadq135n1 oq135n vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42 $ 40 kOhm unit, 5 in parallel
xrloadq135n2 oq135n vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42
xrloadq135n3 oq135n vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42
xrloadq135n4 oq135n vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42
xrloadq135n5 oq135n vtrip vss sky130_fd_pr__res_high_po w=0.35 l=42

* decoupling
xdecapgm vss vddgm vss vss sky130_fd_pr__nfet_01v8 w=400 l=5 nf=40 ad=116 as=116 pd=823.2 ps=823.2 $ 17 pF
xdecaptrip vss vtrip vss vss sky130_fd_pr__nfet_01v8 w=300 l=2 nf=30 ad=87 as=87 pd=617.4 ps=617.4 $ 4 pF at 0.6 V, short fingers for 433 MHz
.ends gm_network
