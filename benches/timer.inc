* bench timer of the start-up runs: charges with ss_done, 3.6 V/us at 3.6 V, and the run stops when it reaches
* t_after of that
.param t_after=30u
.csparam timer_stop={vdd*t_after*1e6}
gtimer 0 timer xtop.ss_done 0 1u
ctimer timer 0 1p
.ic v(timer)=0
