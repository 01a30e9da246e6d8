* dawnbuck on its board, started at its steady state
* the deck sets iload, light, dvout and comp0 (and may set dcm0), and a short first run measures ramp_valley, ramp_slope and x0
.param ramp_valley=0.4 ramp_slope=0.8e6 x0=0.9
.param dcm0={light}
* comp's level measured by a deck's second run, in place of comp0
.param comp_meas=-1

.include benches/board.inc

* steady-state start: the operating point carries the current that l1 has as clk rises, the load current less
* half the ripple, or none in discontinuous conduction
.param ripple={(vdd-1.0)/vdd*1u/10u}
.param il_start={light > 0.5 ? max(0, iload-ripple/2) : iload-ripple/2}
.ic v(out)={1.0+dvout} v(fb)={1.0+dvout} v(sw)={1.0+dvout+il_start*1.05}
.ic v(xtop.comp)={comp_meas > 0 ? comp_meas : comp0} v(xtop.ramp)={ramp_valley+ramp_slope*960n} v(xtop.valley)={ramp_valley}
.ic v(xtop.xctl.arm)=0 v(xtop.xctl.armb)={vdd} v(xtop.hs)=0 v(xtop.xctl.hsb)={vdd}
.ic v(xtop.ls_en)={vdd} v(xtop.xctl.lsen_n)=0 v(xtop.xctl.blank)={vdd}
.ic v(xtop.light_mode)={light*vdd} v(xtop.xctl.mode_n)={(1-light)*vdd}
.ic v(xtop.dcm)={dcm0*vdd} v(xtop.xctl.dcm_n)={(1-dcm0)*vdd} v(xtop.xctl.any)={dcm0*vdd} v(xtop.xctl.any_n)={(1-dcm0)*vdd}
.ic v(xtop.xctl.idle)={dcm0*vdd}
* en high from t = 0, soft-start done
.ic v(xtop.en_int)={vdd} v(xtop.ss_done)={vdd} v(xtop.xss.done_n)=0 v(xtop.vref_ss)=1.0
* amplifier's first stage at its balance point, so the miller capacitor starts charged
.ic v(xtop.xea.out1)={x0} v(xtop.xea.cz)={x0}
