dawnbuck at 5 mA in pwm and light-load modes
.param iload=5m light=0 dvout=0
.param ipeak={sqrt(2*iload*1u/(10u*(1/(vdd-1)+1)))}
.param comp0={light > 0.5 ? 0.4+0.8*ipeak*10u/(vdd-1)/1u : 0.4+0.8*(1.0+iload*1.3)/vdd}
.include circuits/dawnbuck.spice
.include benches/converter.inc

.control
save v(out) v(pvin) v(vdda) v(ibias) i(vpin) i(vdin) i(vload)

* pwm mode, settle 40 cycles, measure 10
tran 2n 50u 0 5n
let p_pvin = v(pvin)*i(vpin)
let p_vdda = v(vdda)*i(vdin)
let p_out = v(out)*i(vload)
meas tran ppvin avg p_pvin from=40u to=50u
meas tran pvdda avg p_vdda from=40u to=50u
meas tran vib avg v(ibias) from=40u to=50u
meas tran pout avg p_out from=40u to=50u
let pwm_pct = 100*pout/(ppvin+pvdda+vib*10u)
echo "efficiency_pwm_pct = $&pwm_pct"
set pwm_pct = "$&pwm_pct"

* light-load mode
alterparam light=1
reset
tran 2n 50u 0 5n
let p_pvin = v(pvin)*i(vpin)
let p_vdda = v(vdda)*i(vdin)
let p_out = v(out)*i(vload)
meas tran ppvin avg p_pvin from=40u to=50u
meas tran pvdda avg p_vdda from=40u to=50u
meas tran vib avg v(ibias) from=40u to=50u
meas tran pout avg p_out from=40u to=50u
let light_pct = 100*pout/(ppvin+pvdda+vib*10u)
let gain = light_pct - $pwm_pct
echo "efficiency_light_pct = $&light_pct"
echo "efficiency_gain_pts = $&gain"
.endc
.end
