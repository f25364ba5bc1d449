carmix startup: bias current and tia common mode after a supply ramp, and from outputs preset at vdd
.include channel_rig.inc
.param ramp_us=1 preset=0 settle_us=10
.param clk_delay=1
.param tstop={(ramp_us*(1-preset)+settle_us)*1u}

* The supply ramps from zero. With preset=1 it stands at vdd and the tia outputs and inputs start at vdd.
vsup vdd 0 pwl(0 {preset*vdd} {ramp_us*1u} {vdd})
.ic v(outip)={preset*vdd} v(outin)={preset*vdd} v(outqp)={preset*vdd} v(outqn)={preset*vdd}
+ v(xdut.bbip)={preset*vdd} v(xdut.bbin)={preset*vdd} v(xdut.bbqp)={preset*vdd} v(xdut.bbqn)={preset*vdd}
.tran 10n {tstop}

.save v(outip) v(outin) v(outqp) v(outqn) v(xdut.vcm) @m.xdut.xbias.xcoren1.msky130_fd_pr__nfet_01v8[id]

.control
foreach start 0 1
  alterparam preset=$start
  reset
  run
  let last = length(time) - 1
  let iref = @m.xdut.xbias.xcoren1.msky130_fd_pr__nfet_01v8[id]
  let offset_i = (v(outip) + v(outin))/2 - v(xdut.vcm)
  let offset_q = (v(outqp) + v(outqn))/2 - v(xdut.vcm)
  let deviation = 1e3*max(abs(offset_i[last]), abs(offset_q[last]))
  let current = 1e6*iref[last]
  if $start = 0
    let iref_ua = current
    let vocm_dev_mv = deviation
    print iref_ua vocm_dev_mv
  else
    let iref_preset_ua = current
    let vocm_preset_dev_mv = deviation
    print iref_preset_ua vocm_preset_dev_mv
  end
  destroy all
end
rusage
.endc
.end
