dawnbuck start-up from en, output from 0 V, 80 mA, pwm mode
.include circuits/dawnbuck.spice
.include benches/startup.inc
.param iload=80m light=0 en_start=0

.control
save v(out) i(vil) v(fb) v(vdda) v(en) v(xtop.vref_ss) v(xtop.ss_done) v(xtop.dcm) v(timer)
set timer_stop = "$&timer_stop"
set end_s = "$&end_s"
set step_s = "$&step_s"
stop when v(timer) > $timer_stop
tran $step_s $end_s 0 $step_s
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(out) i(vil) v(fb) v(vdda) v(en) v(xtop.vref_ss) v(xtop.ss_done) v(xtop.dcm)
.endc
.end
