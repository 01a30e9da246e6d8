dawnbuck power-up, vdda and pvin from 0 to the supply in 100 us with en high, 80 mA, pwm mode
.include circuits/dawnbuck.spice
.include benches/startup.inc
.param iload=80m light=0 supply_rise=100u

.control
save v(out) i(vil) v(vdda) v(xtop.hs) v(xtop.ss_done) v(timer)
set timer_stop = "$&timer_stop"
set end_s = "$&end_s"
set step_s = "$&step_s"
stop when v(timer) > $timer_stop
tran $step_s $end_s 0 $step_s
set wr_singlescale
set wr_vecnames
wrdata powerup.dat v(out) i(vil) v(vdda) v(xtop.hs) v(xtop.ss_done)
.endc
.end
