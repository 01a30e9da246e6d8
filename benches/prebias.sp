dawnbuck start-up from en onto an output pre-charged to 0.5 V, no load, light-load mode
.include circuits/dawnbuck.spice
.include benches/startup.inc
.param iload=0 light=1 en_start=0
.ic v(out)=0.5 v(fb)=0.5 v(sw)=0.5

.control
save v(out) i(vil) v(vdda) v(xtop.ss_done) v(timer)
set timer_stop = "$&timer_stop"
set end_s = "$&end_s"
set step_s = "$&step_s"
stop when v(timer) > $timer_stop
tran $step_s $end_s 0 $step_s
set wr_singlescale
set wr_vecnames
wrdata prebias.dat v(out) i(vil) v(vdda) v(xtop.ss_done)
.endc
.end
