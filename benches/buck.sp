dawnbuck at 80 mA in pwm mode
.param iload=80m light=0 dvout=0
.param comp0={ramp_valley+ramp_slope*((1.0+iload*1.3)/vdd*1u-40n)}
* measured cycles after 20 of settling; the output's cycle means wander about 0.1 mV over some 8 cycles, so its drift
* needs a window of 30
.param measured=30
.csparam stop_s={20u+measured*1u}
.include circuits/dawnbuck.spice
.include benches/converter.inc

.control
save v(out) v(oc) v(pvin) v(vdda) v(ibias) i(vpin) i(vdin) i(vib) i(vload) i(vil) v(xtop.ramp) v(xtop.xea.out1) v(xtop.comp)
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

* a second run of 20 cycles finds comp's level, because the network's slow tail settles from a computed comp
* il0 is taken here, because the main run keeps only its window and starts from the same inductor current
tran 2n 20u 0 2n
meas tran il0 find i(vil) at=0
meas tran comp_run avg v(xtop.comp) from=10u to=20u
alterparam comp_meas = $&comp_run
set comp_start = "$&comp_run"
let il0_ma = il0*1000
set il0_ma = "$&il0_ma"
reset

* settle 20 cycles, then the measured window, keeping only the window for the energy balance and the drift
set t_stop = "$&stop_s"
tran 2n $t_stop 20u 2n
meas tran vout_mean avg v(out) from=20u to=$t_stop
meas tran idda avg i(vdin) from=20u to=$t_stop
let vcap = v(out)-v(oc)
set wr_singlescale
set wr_vecnames
wrdata energy.dat v(pvin) i(vpin) v(vdda) i(vdin) v(ibias) i(vib) v(out) i(vload) vcap i(vil)

let iq = idda*1e6
echo "il0_ma = $il0_ma"
echo "comp0_v = $comp_start"
echo "vout_mean_v = $&vout_mean"
echo "iq_ua = $&iq"
.endc
.end
