* start-up runs: dawnbuck on its board from rest, ending 30 us after ss_done
* a deck sets its own parameters after this file, because a later .param wins
* a bench timer charges with ss_done, 3.6 V/us at 3.6 V, and the run stops when it reaches 30 us of that
.param t_after=30u
.csparam timer_stop={vdd*t_after*1e6}
.csparam end_s=1m
* the converter benches' 2 ns step limit: at 5 ns the zero-cross latch tripped falsely in a few cycles of the ramp
.csparam step_s=2n
.include benches/board.inc

gtimer 0 timer xtop.ss_done 0 1u
ctimer timer 0 1p
.ic v(timer)=0
