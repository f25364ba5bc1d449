.subckt tia vdd vss inp inn outp outn vcm range ib params: lg_v=0 lg_i=0 lg_cm=0

* bias from the ib reference
xmref ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ lvt keeps ib near 1 V for the bias block's sink; 0.2 V overdrive
xmtail tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=16 ad=18.56 as=18.56 pd=137.28 ps=137.28 $ 8x ref, about 165 uA
xmloadp second_p ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=40 ad=46.4 as=46.4 pd=343.2 ps=343.2 $ 20x ref, 0.5 mA with its higher vds
xmloadn second_n ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=40 ad=46.4 as=46.4 pd=343.2 ps=343.2 $ 20x ref, 0.5 mA with its higher vds

* first stage
xminp first_p inp tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64 $ near weak inversion for gm and flicker; lvt leaves the tail headroom at slow_cold
xminn first_n inn tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64 $ near weak inversion for gm and flicker; lvt leaves the tail headroom at slow_cold
xmsinkp first_p load_bias vss vss sky130_fd_pr__nfet_01v8_lvt w=6.3 l=1 nf=1 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ lvt for its far lower flicker noise; l=1 keeps the load_bias pole above the cm crossing
xmsinkn first_n load_bias vss vss sky130_fd_pr__nfet_01v8_lvt w=6.3 l=1 nf=1 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ lvt for its far lower flicker noise; l=1 keeps the load_bias pole above the cm crossing
cwire_first_p first_p vss 10f
cwire_first_n first_n vss 10f
cwire_tail tail vss 10f

* second stage
xmoutp second_p first_p vss vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.35 nf=12 ad=27.84 as=27.84 pd=198.96 ps=198.96 $ about 7 mS at 0.5 mA; lvt lowers first_p to give the input pair vds at fast_hot
xmoutn second_n first_n vss vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.35 nf=12 ad=27.84 as=27.84 pd=198.96 ps=198.96 $ about 7 mS at 0.5 mA; lvt lowers first_n to give the input pair vds at fast_hot
xrzp first_p zero_p vss sky130_fd_pr__res_high_po w=2.85 l=6 $ 0.83 kohm puts the Miller zero in the left half plane near the output pole
xrzn first_n zero_n vss sky130_fd_pr__res_high_po w=2.85 l=6 $ 0.83 kohm puts the Miller zero in the left half plane near the output pole
xccp zero_p second_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF sets the wide crossing near 35 MHz
xccn zero_n second_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF sets the wide crossing near 35 MHz

* loop-gain probe, a plain wire while lg_v, lg_i and lg_cm are 0
vprobep outp second_p dc 0 ac {lg_v}
vproben outn second_n dc 0 ac {lg_v*(2*lg_cm-1)}
iprobep vss outp dc 0 ac {lg_i}
iproben vss outn dc 0 ac {lg_i*(2*lg_cm-1)}
cwire_out_p outp vss 30f
cwire_out_n outn vss 30f

* common-mode feedback
* The reference side of each pair drives both first-stage nodes directly. It
* pulls them up even with the input pair cut off (outputs and inputs at vdd
* after a supply ramp), which the load_bias path alone cannot do.
xmcmtailp cm_tail_p ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 1x ref, 20 uA
xmsensep load_bias outp cm_tail_p cm_tail_p sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ lvt for tail headroom at slow_cold
xmrefpp first_p vcm cm_tail_p cm_tail_p sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of the reference side, so no differential feedback
xmrefpn first_n vcm cm_tail_p cm_tail_p sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of the reference side, so no differential feedback
xmcmtailn cm_tail_n ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 1x ref, 20 uA
xmsensen load_bias outn cm_tail_n cm_tail_n sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ lvt for tail headroom at slow_cold
xmrefnp first_p vcm cm_tail_n cm_tail_n sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of the reference side, so no differential feedback
xmrefnn first_n vcm cm_tail_n cm_tail_n sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of the reference side, so no differential feedback
xmsinkbias load_bias load_bias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=1 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ sinks are 4.5x, so all of the sense current can sink twice the input pair current

* feedback, narrow branch always connected
xrfnp outp inn vss sky130_fd_pr__res_high_po w=1.41 l=40.53 $ 9.6 kohm
xrfnn outn inp vss sky130_fd_pr__res_high_po w=1.41 l=40.53 $ 9.6 kohm
xcfnp1 outp inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 3.6 pF in all, pole 4.5 MHz with 9.6 kohm
xcfnp2 outp inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 3.6 pF in all, pole 4.5 MHz with 9.6 kohm
xcfnn1 outn inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 3.6 pF in all, pole 4.5 MHz with 9.6 kohm
xcfnn2 outn inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 3.6 pF in all, pole 4.5 MHz with 9.6 kohm

* feedback, wide branch
xrfwp outp extra_p vss sky130_fd_pr__res_high_po w=1.41 l=12.70 $ 3.2 kohm, 2.4 kohm with the narrow branch
xrfwn outn extra_n vss sky130_fd_pr__res_high_po w=1.41 l=12.70 $ 3.2 kohm, 2.4 kohm with the narrow branch
xcfwp1 outp extra_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 10.9 pF, 14.5 pF with the narrow branch
xcfwp2 outp extra_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 10.9 pF, 14.5 pF with the narrow branch
xcfwp3 outp extra_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 10.9 pF, 14.5 pF with the narrow branch
xcfwp4 outp extra_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 10.9 pF, 14.5 pF with the narrow branch
xcfwp5 outp extra_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 10.9 pF, 14.5 pF with the narrow branch
xcfwp6 outp extra_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 10.9 pF, 14.5 pF with the narrow branch
xcfwn1 outn extra_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 10.9 pF, 14.5 pF with the narrow branch
xcfwn2 outn extra_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 10.9 pF, 14.5 pF with the narrow branch
xcfwn3 outn extra_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 10.9 pF, 14.5 pF with the narrow branch
xcfwn4 outn extra_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 10.9 pF, 14.5 pF with the narrow branch
xcfwn5 outn extra_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 10.9 pF, 14.5 pF with the narrow branch
xcfwn6 outn extra_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 10.9 pF, 14.5 pF with the narrow branch

* range switches on the virtual-ground side
xmswitchp extra_p wide inn vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=12 ad=34.8 as=34.8 pd=246.96 ps=246.96 $ 22 ohm at ss, 1.7 V, 85 C, so the pole with 10.9 pF stays near 650 MHz
xmswitchn extra_n wide inp vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=12 ad=34.8 as=34.8 pd=246.96 ps=246.96 $ 22 ohm at ss, 1.7 V, 85 C, so the pole with 10.9 pF stays near 650 MHz

* range decode
xmdecoden wide range vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, drives 0.4 pF of switch gates
xmdecodep wide range vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static, drives 0.4 pF of switch gates

* input capacitors
xcbbp1 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 8.1 pF in all
xcbbp2 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 8.1 pF in all
xcbbp3 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 8.1 pF in all
xcbbp4 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 8.1 pF in all
xcbbp5 inp vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 8.1 pF in all
xcbbn1 inn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 8.1 pF in all
xcbbn2 inn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 8.1 pF in all
xcbbn3 inn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 8.1 pF in all
xcbbn4 inn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 8.1 pF in all
xcbbn5 inn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 8.1 pF in all
cwire_in_p inp vss 30f
cwire_in_n inn vss 30f

.ends tia
