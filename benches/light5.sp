dawnbuck at 5 mA in pwm and light-load modes
.param iload=5m light=0 dvout=0
.param ipeak={sqrt(2*iload*1u/(10u*(1/(vdd-1)+1)))}
.param ton={light > 0.5 ? ipeak*10u/(vdd-1) : (1.0+iload*1.3)/vdd*1u}
.param comp0={ramp_valley+ramp_slope*(ton-40n)}
* measured cycles of each mode, each long enough that a window twice as long moves its efficiency by under 0.1 points;
* pwm mode's cycle means wander by about 0.1 mV, which moves a short window's stored energy, and light-load mode at
* 5 mA hardly wanders and settles in 10 cycles
.param pwm_cycles=100 light_cycles=10
.csparam pwm_window={pwm_cycles}
.csparam light_window={light_cycles}
.csparam pwm_settle=20
.csparam light_settle=10
.include circuits/dawnbuck.spice
.include benches/converter.inc

.control
save v(out) v(oc) v(pvin) v(vdda) v(ibias) i(vpin) i(vdin) i(vib) i(vload) i(vil) v(xtop.ramp) v(xtop.xea.out1) v(xtop.comp)
set wr_singlescale
set wr_vecnames
let mode = 0
while mode < 2
  alterparam light = $&mode
  alterparam comp_meas = -1
  reset

  * short first run: ramp and amplifier balance, then 20 cycles for comp's level as in light_reg.sp
  tran 2n 2.2u 0 2n
  meas tran ramp_lo find v(xtop.ramp) at=1.045u
  meas tran ramp_hi find v(xtop.ramp) at=1.99u
  meas tran x0_run avg v(xtop.xea.out1) from=300n to=2.2u
  let slope_run = (ramp_hi-ramp_lo)/945n
  alterparam ramp_valley = $&ramp_lo
  alterparam ramp_slope = $&slope_run
  alterparam x0 = $&x0_run
  reset
  tran 2n 20u 0 2n
  meas tran comp_run avg v(xtop.comp) from=10u to=20u
  alterparam comp_meas = $&comp_run
  reset

  * settle, then the mode's window, kept from just before its first edge, because the computed start can land a
  * rounding step past it
  * the window's ends are kept as variables, because a vector belongs to the plot of the run before
  let t_start = (pwm_settle*(1-mode) + light_settle*mode)*1e-6
  let t_stop = t_start + (pwm_window*(1-mode) + light_window*mode)*1e-6
  let t_keep = t_start - 1n
  set t_keep = "$&t_keep"
  set t_stop = "$&t_stop"
  tran 2n $t_stop $t_keep 2n
  let vcap = v(out)-v(oc)
  if mode = 0
    wrdata energy_pwm.dat v(pvin) i(vpin) v(vdda) i(vdin) v(ibias) i(vib) v(out) i(vload) vcap i(vil)
  else
    wrdata energy_light.dat v(pvin) i(vpin) v(vdda) i(vdin) v(ibias) i(vib) v(out) i(vload) vcap i(vil)
  end
  let mode = mode + 1
end

.endc
.end
