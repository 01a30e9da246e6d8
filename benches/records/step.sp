dawnbuck load step from 10 mA to 80 mA and back, pwm mode
.param iload=10m light=0 dvout=0
.param comp0={ramp_valley+ramp_slope*((1.0+iload*1.3)/vdd*1u-40n)}
* edges of the step, and the end of the run
.param istep=70m t_rise=40u t_fall=140u t_end=240u
.csparam rise_s={t_rise}
.csparam fall_s={t_fall}
.csparam end_s={t_end}
.include circuits/dawnbuck.spice
.include benches/converter.inc

* load step: 70 mA on top of the 10 mA resistor, with 1 us edges
istep outl 0 pwl(0 0 {t_rise} 0 {t_rise+1u} {istep} {t_fall} {istep} {t_fall+1u} 0)

.control
save v(out) i(vil) i(vload) v(xtop.ramp) v(xtop.xea.out1) v(xtop.comp)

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

* comp's level from 20 cycles at 10 mA, before the step
tran 2n 20u 0 2n
meas tran comp_run avg v(xtop.comp) from=10u to=20u
alterparam comp_meas = $&comp_run
set comp_start = "$&comp_run"
reset

* settle at 10 mA, step up, hold, step down, hold
tran 2n $&end_s 0 2n
meas tran il0 find i(vil) at=0
let t0 = rise_s-10u
let t1 = rise_s-5u
meas tran pre_first avg v(out) from=$&t0 to=$&t1
meas tran pre_last avg v(out) from=$&t1 to=$&rise_s
let t0 = fall_s-10u
let t1 = fall_s-5u
meas tran high_first avg v(out) from=$&t0 to=$&t1
meas tran high_last avg v(out) from=$&t1 to=$&fall_s
let t0 = end_s-10u
let t1 = end_s-5u
meas tran post_first avg v(out) from=$&t0 to=$&t1
meas tran post_last avg v(out) from=$&t1 to=$&end_s

* waveform for the figures, in the run's own folder
set wr_singlescale
set wr_vecnames
wrdata step_wave.txt v(out) i(vil) i(vload)

let il0_ma = il0*1000
let rise_us = rise_s*1e6
let fall_us = fall_s*1e6
let end_us = end_s*1e6
let drift_pre = (pre_last-pre_first)*1000/5
let drift_high = (high_last-high_first)*1000/5
let drift_post = (post_last-post_first)*1000/5
echo "rise_us = $&rise_us"
echo "fall_us = $&fall_us"
echo "end_us = $&end_us"
echo "il0_ma = $&il0_ma"
echo "comp0_v = $comp_start"
echo "drift_before_mv_per_cycle = $&drift_pre"
echo "drift_80ma_mv_per_cycle = $&drift_high"
echo "drift_after_mv_per_cycle = $&drift_post"
.endc
.end
