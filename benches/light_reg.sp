dawnbuck in light-load mode, regulation at 10 mA and at the loads and starts of the light-load rows
.param iload=10m light=1 dvout=0
* measured cycles after 20 of settling; the output wanders about 0.15 mV over some 20 cycles at 10 mA, so its drift
* needs a window of 30
.param measured=30
.csparam stop_s={20u+measured*1u}
.param ipeak={sqrt(2*iload*1u/(10u*(1/(vdd-1)+1)))}
* on-time of discontinuous conduction, or of continuous conduction through segment a (about 3 ohm in all)
.param ton={min(ipeak*10u/(vdd-1), (1.0+iload*3.0)/vdd*1u)}
.param comp0={ramp_valley+ramp_slope*(ton-40n)}
.include circuits/dawnbuck.spice
.include benches/converter.inc

.control
save v(out) i(vil) v(xtop.ramp) v(xtop.xea.out1) v(xtop.comp)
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
tran 2n 20u 0 2n
meas tran comp_run avg v(xtop.comp) from=10u to=20u
alterparam comp_meas = $&comp_run
set comp_start = "$&comp_run"
reset

* settle 20 cycles, then the measured window, whose output goes to the drift's post script
set t_stop = "$&stop_s"
tran 2n $t_stop 0 2n
meas tran il0 find i(vil) at=0
meas tran vout_mean avg v(out) from=20u to=$t_stop
meas tran il_mean avg i(vil) from=20u to=$t_stop
meas tran il_start avg i(vil) from=0 to=10u
meas tran il_min min i(vil) from=20u to=$t_stop
meas tran vmax max v(out) from=20u to=$t_stop
meas tran vmin min v(out) from=20u to=$t_stop
set wr_singlescale
set wr_vecnames
wrdata out.dat v(out)

* recovery: the last of the first 20 cycles whose mean lies more than 1 mV from the window's mean
let cycle = 0
let recover = 0
while cycle < 20
  let t0 = cycle*1e-6
  let t1 = t0 + 1e-6
  meas tran vcycle avg v(out) from=$&t0 to=$&t1
  if abs(vcycle - vout_mean) > 1e-3
    let recover = cycle + 1
  end
  let cycle = cycle + 1
end

let il0_ma = il0*1000
let il_mean_ma = il_mean*1000
let il_start_ma = il_start*1000
let irev_ma = -il_min*1000
let vout_pp_mv = (vmax-vmin)*1000
echo "il0_ma = $&il0_ma"
echo "comp0_v = $comp_start"
echo "vout_mean_v = $&vout_mean"
echo "il_mean_ma = $&il_mean_ma"
echo "il_start_ma = $&il_start_ma"
echo "recover_cycles = $&recover"
echo "irev_peak_ma = $&irev_ma"
echo "vout_pp_mv = $&vout_pp_mv"
.endc
.end
