.subckt bias vdd vss vddgm vcm ib_tiai ib_tiaq ib_pg

* constant-gm core
xcoren1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ unit device, reads the reference current
xcoren2 pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=64 l=4 nf=8 ad=18.56 as=18.56 pd=132.6 ps=132.6 $ four units, gm = 1/R
xrcore degen vss vss sky130_fd_pr__res_high_po w=1.41 l=17 $ 4.2 kOhm sets 20 uA at tt
xcorep1 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=4 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32 $ wide, so pbias leaves xcoren2 saturated at slow_cold
xcorep2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=4 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32 $ matches xcorep1

* start-up
xstartpull start vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, under 1 uA
xstartsense start nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers the pull-up once nbias is up
xstartkick pbias start vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls pbias down while nbias is low

* tia and phase generator currents
xsinki ib_tiai nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ copy of xcoren1
xsinkq ib_tiaq nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ copy of xcoren1
xsourcepg ib_pg pbias vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=4 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32 $ copy of xcorep2

* gm supply source
xsinkgm gmgate nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ copy of xcoren1
xgmref gmgate gmgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ one finger of xgmsource
xgmsource vddgm gmgate vdd vdd sky130_fd_pr__pfet_01v8 w=3100 l=1 nf=155 ad=899 as=899 pd=6290 ps=6290 $ 155 fingers, 3.1 mA with vdsat of 0.13 to 0.16 V
xgmdecap vdd gmgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3 pF to vdd, beside 16 pF of xgmsource gate

* common-mode reference
xrvcmtop1 vdd vcmtap vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 187 kOhm units, vcm = vdd/3
xrvcmtop2 vcmtap vcm vss sky130_fd_pr__res_high_po w=0.35 l=200
xrvcmbottom vcm vss vss sky130_fd_pr__res_high_po w=0.35 l=200
xvcmdecap vss vcm vss vss sky130_fd_pr__nfet_01v8 w=120 l=10 nf=6 ad=34.8 as=34.8 pd=243.5 ps=243.5 $ 9 pF, pole near 140 kHz with the divider
.ends bias
