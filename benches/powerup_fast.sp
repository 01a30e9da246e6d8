dawnbuck fast power-up, vdda and pvin from 0 to the supply in 10 us with en high, pwm mode, ending 10 us after en_int
.include circuits/dawnbuck.spice
.csparam step_s=2n
.include benches/board.inc
.param iload=80m light=0 supply_rise=10u

* bench timer: charges with en_int, 3.6 V/us at 3.6 V, and the run stops t_after after en_int rises
.param t_after=10u
.csparam timer_stop={vdd*t_after*1e6}
gtimer 0 timer xtop.en_int 0 1u
ctimer timer 0 1p
.ic v(timer)=0

.control
save v(out) i(vil) v(vdda) v(xtop.en_int) v(timer)
set timer_stop = "$&timer_stop"
set step_s = "$&step_s"
stop when v(timer) > $timer_stop
tran $step_s 200u 0 $step_s
set wr_singlescale
set wr_vecnames
wrdata powerup_fast.dat v(out) i(vil) v(vdda) v(xtop.en_int)
.endc
.end
