TIA block testbench
.param lgv=0 lgi=0 lgcm=0 sig=0 range_level=0

vsup vdd 0 {vdd}

* 20 uA reference through a kit mirror
iref 0 ref 20u
xmref ref ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmmirror ib ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vcm behind 1 kohm
vvcm vcm_source 0 0.6
xrvcm vcm_source vcm 0 sky130_fd_pr__res_high_po w=1.41 l=3.14

* range behind 1 kohm
vrange range_source 0 {range_level*vdd}
xrrange range_source range 0 sky130_fd_pr__res_high_po w=1.41 l=3.14

* mixer side: 6.8 pF of coupling capacitance behind a 100 ohm switch
isigp 0 mixp dc 0 ac {0.5*sig}
isign 0 mixn dc 0 ac {-0.5*sig}
xrswitchp mixp inp 0 sky130_fd_pr__res_high_po w=5.73 l=0.5
xrswitchn mixn inn 0 sky130_fd_pr__res_high_po w=5.73 l=0.5
xcmixp1 mixp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmixp2 mixp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmixp3 mixp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmixp4 mixp 0 sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xcmixn1 mixn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmixn2 mixn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmixn3 mixn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmixn4 mixn 0 sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* 2 pF loads
xcloadp1 outp 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22.5
xcloadp2 outp 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22.5
xcloadn1 outn 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22.5
xcloadn2 outn 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22.5

xtia vdd 0 inp inn outp outn vcm range ib tia lg_v={lgv} lg_i={lgi} lg_cm={lgcm}

* Outputs and inputs start at the rail in the recovery transient, the state a
* supply ramp can leave behind. It has no effect on .op and .ac.
.ic v(outp)={vdd} v(outn)={vdd} v(inp)={vdd} v(inn)={vdd}

.save v(outp) v(outn) v(vcm) v(xtia.second_p) v(xtia.second_n) i(vsup) i(v.xtia.vprobep) i(v.xtia.vproben)

.control

* quiescent point, wide range
op
let idd_ma = -i(vsup)*1e3
let vocm_v = (v(outp)+v(outn))/2
echo "idd_ma = $&idd_ma"
echo "vocm_v = $&vocm_v"

foreach range 0 1

* transimpedance, differential, from 1 kHz
  alterparam range_level=$range
  alterparam sig=1
  alterparam lgv=0
  alterparam lgi=0
  alterparam lgcm=0
  reset
  ac dec 40 1k 1g
  let zt = mag(v(outp)-v(outn))
  let zt0 = zt[0]
  let zt_re = real(v(outp)-v(outn))
  let zt_im = imag(v(outp)-v(outn))
  set wr_singlescale
  set wr_vecnames
  wrdata tia_zt_{$range}.txt zt_re zt_im
  let np = length(zt)
  let k = 1
  let bw = 0
  while k < np
    if bw = 0
      if zt[k] < zt0/sqrt(2)
        let fr = (log(zt[k-1])-log(zt0/sqrt(2)))/(log(zt[k-1])-log(zt[k]))
        let bw = exp(log(frequency[k-1]) + fr*(log(frequency[k])-log(frequency[k-1])))
      end
    end
    let k = k + 1
  end
  let bw_mhz = real(bw)/1e6
  set zt_$range = "$&zt0"
  set bw_$range = "$&bw_mhz"

* Tian's loop gain: a voltage run and a current run, differential (loop 0)
* then common mode (loop 1). The n side is injected with loopsign.
  alterparam sig=0
  foreach loop 0 1
    alterparam lgcm=$loop
    alterparam lgv=1
    alterparam lgi=0
    reset
    ac dec 40 10k 2g
    let loopsign = 2*$loop - 1
    let tv = -(v(xtia.second_p)+loopsign*v(xtia.second_n))/(v(outp)+loopsign*v(outn))
    set vplot = $curplot

    alterparam lgv=0
    alterparam lgi=1
    reset
    ac dec 40 10k 2g
    let loopsign = 2*$loop - 1
    let is = -(i(v.xtia.vprobep)+loopsign*i(v.xtia.vproben))
    let ti = -is/(is+2)
    let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)

* worst margin over every unity crossing; 0 if there is none
    let tmag = mag(t)
    let tph = cph(t)*180/pi
    let np = length(t)
    let k = 1
    let pm = 1e3
    let ugf = 0
    while k < np
      if (tmag[k]-1)*(tmag[k-1]-1) < 0
        let fr = log(tmag[k-1])/(log(tmag[k-1])-log(tmag[k]))
        let phx = tph[k-1] + fr*(tph[k]-tph[k-1])
        if 180+phx < pm
          let pm = 180+phx
          let ugf = exp(log(frequency[k-1]) + fr*(log(frequency[k])-log(frequency[k-1])))
        end
      end
      let k = k + 1
    end
    if ugf = 0
      let pm = 0
    end
    let pm_deg = real(pm)
    let ugf_mhz = real(ugf)/1e6
    set pm_$loop$range = "$&pm_deg"
    set ugf_$loop$range = "$&ugf_mhz"
  end

* recovery from the rail; settled once the output common mode stays within 50 mV of vcm
  alterparam lgcm=0
  alterparam lgi=0
  reset
  tran 5n 5u
  let cm = (v(outp)+v(outn))/2
  let np = length(cm)
  let cm_end = cm[np-1]
  let k = np-1
  let settle = 0
  while k > 0
    if settle = 0
      if abs(cm[k]-v(vcm)[k]) > 0.05
        let settle = time[k]*1e6
      end
    end
    let k = k - 1
  end
  set cm_end_$range = "$&cm_end"
  set settle_$range = "$&settle"
end

* figures, the worse range for the margins
echo "zt_wide_ohm = $zt_0"
echo "zt_narrow_ohm = $zt_1"
echo "bw_wide_mhz = $bw_0"
echo "bw_narrow_mhz = $bw_1"
echo "pm_dm_wide_deg = $pm_00"
echo "pm_dm_narrow_deg = $pm_01"
echo "pm_cm_wide_deg = $pm_10"
echo "pm_cm_narrow_deg = $pm_11"
echo "ugf_dm_wide_mhz = $ugf_00"
echo "ugf_dm_narrow_mhz = $ugf_01"
echo "ugf_cm_wide_mhz = $ugf_10"
echo "ugf_cm_narrow_mhz = $ugf_11"
let pm_dm = $pm_00
let ugf_dm = $ugf_00
if $pm_01 < pm_dm
  let pm_dm = $pm_01
  let ugf_dm = $ugf_01
end
let pm_cm = $pm_10
let ugf_cm = $ugf_10
if $pm_11 < pm_cm
  let pm_cm = $pm_11
  let ugf_cm = $ugf_11
end
echo "pm_dm_deg = $&pm_dm"
echo "pm_cm_deg = $&pm_cm"
echo "ugf_dm_mhz = $&ugf_dm"
echo "ugf_cm_mhz = $&ugf_cm"
echo "recover_wide_us = $settle_0"
echo "recover_narrow_us = $settle_1"
let cm_worst = $cm_end_0
if abs($cm_end_1 - 0.6) > abs(cm_worst - 0.6)
  let cm_worst = $cm_end_1
end
echo "vcm_out_recover_v = $&cm_worst"
rusage
.endc
.end
