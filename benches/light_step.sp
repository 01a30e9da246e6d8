dawnbuck load step from 5 mA to 60 mA and back, light-load mode
.param iload=5m light=1 dvout=0
.param ipeak={sqrt(2*iload*1u/(10u*(1/(vdd-1)+1)))}
.param ton={ipeak*10u/(vdd-1)}
.param comp0={ramp_valley+ramp_slope*(ton-40n)}
* edges of the step, and the end of the run, once the cycle 50 us after the step down is over
.param istep=55m t_rise=20u t_fall=81u t_end=132u
.csparam rise_s={t_rise}
.csparam fall_s={t_fall}
.csparam end_s={t_end}
.include circuits/dawnbuck.spice
.include benches/converter.inc

* load step: 55 mA on top of the 5 mA resistor, with 1 us edges
istep outl 0 pwl(0 0 {t_rise} 0 {t_rise+1u} {istep} {t_fall} {istep} {t_fall+1u} 0)

.control
save v(out) i(vil) v(xtop.ramp) v(xtop.xea.out1) v(xtop.comp)

* short first run: ramp and amplifier balance
tran 2n 2.2u 0 2n
meas tran ramp_lo find v(xtop.ramp) at=1.045u
meas tran ramp_hi find v(xtop.ramp) at=1.99u
meas tran x0_run avg v(xtop.xea.out1) from=300n to=2.2u
let slope_run = (ramp_hi-ramp_lo)/945n
alterparam ramp_valley = $&ramp_lo
alterparam ramp_slope = $&slope_run
alterparam x0 = $&x0_run
reset

* comp's level from 20 cycles at 5 mA, before the step
tran 2n 20u 0 2n
meas tran comp_run avg v(xtop.comp) from=10u to=20u
alterparam comp_meas = $&comp_run
set comp_start = "$&comp_run"
reset

* settle 10 cycles at 5 mA and measure 10, step up, hold 60 us, step down
tran 2n $&end_s 0 2n
meas tran il0 find i(vil) at=0
set wr_singlescale
set wr_vecnames
wrdata out.dat v(out)
let t0 = rise_s-10u
meas tran pre_mean avg v(out) from=$&t0 to=$&rise_s
meas tran vmin min v(out) from=$&rise_s to=$&fall_s
* the step down is taken against the cycle before it, because 60 us after the step up the output has not yet
* recovered
let t0 = fall_s-1u
meas tran fall_mean avg v(out) from=$&t0 to=$&fall_s
meas tran vmax max v(out) from=$&fall_s to=$&end_s
let t0 = rise_s+50u
let t1 = rise_s+51u
meas tran up_mean avg v(out) from=$&t0 to=$&t1
let t0 = fall_s+50u
let t1 = fall_s+51u
meas tran down_mean avg v(out) from=$&t0 to=$&t1

let il0_ma = il0*1000
let undershoot_mv = (pre_mean-vmin)*1000
let overshoot_mv = (vmax-fall_mean)*1000
let settle_up_abs_mv = abs(up_mean-pre_mean)*1000
let settle_down_abs_mv = abs(down_mean-pre_mean)*1000
echo "il0_ma = $&il0_ma"
echo "comp0_v = $comp_start"
echo "vout_before_v = $&pre_mean"
echo "vout_before_fall_v = $&fall_mean"
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"
echo "settle_up_abs_mv = $&settle_up_abs_mv"
echo "settle_down_abs_mv = $&settle_down_abs_mv"
.endc
.end
