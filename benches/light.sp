dawnbuck in light-load mode at 10 mA
.param iload=10m light=1 dvout=0
.param ipeak={sqrt(2*iload*1u/(10u*(1/(vdd-1)+1)))}
.param comp0={0.4+0.8*ipeak*10u/(vdd-1)/1u}
.include circuits/dawnbuck.spice
.include benches/converter.inc

.control
save v(out) i(vil)
tran 2n 50u 0 5n

* settle 40 cycles, measure 10
meas tran il0 find i(vil) at=0
meas tran vfirst avg v(out) from=40u to=41u
meas tran vlast avg v(out) from=49u to=50u
meas tran vout_mean avg v(out) from=40u to=50u
meas tran il_mean avg i(vil) from=40u to=50u
meas tran il_min min i(vil) from=40u to=50u

let il0_ma = il0*1000
let drift_mv = (vlast-vfirst)*1000/9
let il_mean_ma = il_mean*1000
let irev_ma = -il_min*1000
echo "il0_ma = $&il0_ma"
echo "drift_mv_per_cycle = $&drift_mv"
echo "vout_mean_v = $&vout_mean"
echo "il_mean_ma = $&il_mean_ma"
echo "irev_peak_ma = $&irev_ma"
.endc
.end
