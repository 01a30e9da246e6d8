dawnbuck at 5 mA in pwm and light-load modes
.param iload=5m light=0 dvout=0
.param ipeak={sqrt(2*iload*1u/(10u*(1/(vdd-1)+1)))}
.param ton={light > 0.5 ? ipeak*10u/(vdd-1) : (1.0+iload*1.3)/vdd*1u}
.param comp0={ramp_valley+ramp_slope*(ton-40n)}
.include circuits/dawnbuck.spice
.include benches/converter.inc

.control
save v(out) v(pvin) v(vdda) v(ibias) i(vpin) i(vdin) i(vload) v(xtop.ramp) v(xtop.xea.out1)
let mode = 0
while mode < 2
  alterparam light = $&mode
  reset

  * short first run: ramp and amplifier balance, then 40 cycles to settle and 10 measured
  tran 2n 2.2u 0 2n
  meas tran ramp_lo find v(xtop.ramp) at=1.045u
  meas tran ramp_hi find v(xtop.ramp) at=1.99u
  meas tran x0_run avg v(xtop.xea.out1) from=300n to=2.2u
  let slope_run = (ramp_hi-ramp_lo)/945n
  alterparam ramp_valley = $&ramp_lo
  alterparam ramp_slope = $&slope_run
  alterparam x0 = $&x0_run
  reset
  tran 2n 50u 0 2n

  let p_pvin = v(pvin)*i(vpin)
  let p_vdda = v(vdda)*i(vdin)
  let p_out = v(out)*i(vload)
  meas tran ppvin avg p_pvin from=40u to=50u
  meas tran pvdda avg p_vdda from=40u to=50u
  meas tran vib avg v(ibias) from=40u to=50u
  meas tran pout avg p_out from=40u to=50u
  if mode = 0
    let pwm_pct = 100*pout/(ppvin+pvdda+vib*10u)
    set pwm_pct = "$&pwm_pct"
  else
    let light_pct = 100*pout/(ppvin+pvdda+vib*10u)
  end
  let mode = mode + 1
end

let gain = light_pct - $pwm_pct
echo "efficiency_pwm_pct = $pwm_pct"
echo "efficiency_light_pct = $&light_pct"
echo "efficiency_gain_pts = $&gain"
.endc
.end
