dawnbuck restart: running at 80 mA in pwm mode, en low for 20 us while the inductor carries current, then high
.param iload=80m light=0 dvout=0
.param comp0={ramp_valley+ramp_slope*((1.0+iload*1.3)/vdd*1u-40n)}
.csparam en_off_s={t_en_off}
.csparam vdd_s={vdd}
* the step limit of the other start-up runs
.csparam step_s=2n
.include circuits/dawnbuck.spice
.include benches/converter.inc
.param t_en_off=10u t_en_on=30u
.include benches/timer.inc

.control
save v(out) i(vil) v(vdda) v(en) v(xtop.ss_done) v(timer)
* the timer has already counted the steady state before en falls
let stop_at = timer_stop + vdd_s*1e6*en_off_s
set stop_at = "$&stop_at"
stop when v(timer) > $stop_at
set step_s = "$&step_s"
tran $step_s 1m 0 $step_s
set wr_singlescale
set wr_vecnames
wrdata restart.dat v(out) i(vil) v(vdda) v(en) v(xtop.ss_done)
.endc
.end
