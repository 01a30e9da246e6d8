* start-up runs: dawnbuck on its board from rest, ending 30 us after ss_done
* a deck sets its own parameters after this file, because a later .param wins
.csparam end_s=1m
* the converter benches' 2 ns step limit: at 5 ns the zero-cross latch tripped falsely in a few cycles of the ramp
.csparam step_s=2n
.include benches/board.inc
.include benches/timer.inc
