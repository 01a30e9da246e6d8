dawnbuck in light-load mode at 10 mA, peak reverse current
.param iload=10m light=1 dvout=0
.param ipeak={sqrt(2*iload*1u/(10u*(1/(vdd-1)+1)))}
.param ton={ipeak*10u/(vdd-1)}
* comp starts 16 ns of ramp above the ideal on-time's level, where the regulation bench's second run finds it at tt
* (0.504 V against 0.491 V), so the few cycles measured here are near the settled load current
.param comp0={ramp_valley+ramp_slope*(ton-24n)}
.include circuits/dawnbuck.spice
.include benches/converter.inc

.control
save v(out) i(vil) v(xtop.ramp) v(xtop.xea.out1)
* short first run: ramp valley and slope, and the amplifier's balance point, at this corner and sample
tran 2n 2.2u 0 2n
meas tran ramp_lo find v(xtop.ramp) at=1.045u
meas tran ramp_hi find v(xtop.ramp) at=1.99u
meas tran x0_run avg v(xtop.xea.out1) from=300n to=2.2u
let slope_run = (ramp_hi-ramp_lo)/945n
alterparam ramp_valley = $&ramp_lo
alterparam ramp_slope = $&slope_run
alterparam x0 = $&x0_run
reset

* the zero-cross comparator decides each cycle's reverse current within the cycle: 4 cycles to settle the start,
* 4 measured
tran 2n 8u 0 2n
meas tran il0 find i(vil) at=0
meas tran il_mean avg i(vil) from=4u to=8u
meas tran il_min min i(vil) from=4u to=8u
set wr_singlescale
set wr_vecnames
wrdata out.dat v(out)

let il0_ma = il0*1000
let il_mean_ma = il_mean*1000
let irev_ma = -il_min*1000
echo "il0_ma = $&il0_ma"
echo "il_mean_ma = $&il_mean_ma"
echo "irev_peak_ma = $&irev_ma"
.endc
.end
