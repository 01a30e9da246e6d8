dawnbuck efficiency at one light load, in light-load or pwm mode
.param iload=10m light=1 dvout=0
.param ipeak={sqrt(2*iload*1u/(10u*(1/(vdd-1)+1)))}
* below about 3 mA in light-load mode the on-time of discontinuous conduction is shorter than the shortest pulse, and
* comp sits where a cycle just starts to switch, 82 ns of ramp at tt (hs rises about 70 ns after clk); a start below
* that level left the output drooping for 240 us at 0.1 mA before the first pulse
.param ton_min=82n
.param ton={light > 0.5 ? max(ton_min, min(ipeak*10u/(vdd-1), (1.0+iload*3.0)/vdd*1u)) : (1.0+iload*1.3)/vdd*1u}
.param comp0={ramp_valley+ramp_slope*(ton-40n)}
.csparam load_a={iload}
.csparam mode={light}
.include circuits/dawnbuck.spice
.include benches/converter.inc

.control
save v(out) v(oc) v(pvin) v(vdda) v(ibias) i(vpin) i(vdin) i(vib) i(vload) i(vil) v(xtop.hs) v(xtop.ramp) v(xtop.xea.out1) v(xtop.comp)

* settling and window by load
* in light-load mode the loop slows as the load falls and cycles are skipped below about 3 mA, so both grow there,
* and the window holds several pulses even at 0.1 mA
let settle_cycles = 40
let window_cycles = 20
if mode > 0.5
  let settle_cycles = 60
  if load_a < 4.9m
    let settle_cycles = 100
    let window_cycles = 40
  end
  if load_a < 1.9m
    let settle_cycles = 150
  end
  if load_a < 0.9m
    let settle_cycles = 200
    let window_cycles = 60
  end
  if load_a < 0.49m
    let settle_cycles = 300
    let window_cycles = 100
  end
end
let t_start = settle_cycles*1u
let t_half = t_start + window_cycles*0.5u
let t_stop = t_start + window_cycles*1u

* short first run: ramp and amplifier balance
tran 2n 2.2u 0 2n
meas tran ramp_lo find v(xtop.ramp) at=1.045u
meas tran ramp_hi find v(xtop.ramp) at=1.99u
meas tran x0_run avg v(xtop.xea.out1) from=300n to=2.2u
let slope_run = (ramp_hi-ramp_lo)/945n
alterparam ramp_valley = $&ramp_lo
alterparam ramp_slope = $&slope_run
alterparam x0 = $&x0_run
reset

* comp's level from 20 cycles; il0 here, because the main run keeps only its window and starts from the same current
tran 2n 20u 0 2n
meas tran il0 find i(vil) at=0
meas tran comp_run avg v(xtop.comp) from=10u to=20u
alterparam comp_meas = $&comp_run
set comp_start = "$&comp_run"
let il0_ma = il0*1000
set il0_ma = "$&il0_ma"
reset

* settle, then measure whole cycles, keeping the window for the energy balance from just before its first edge, because
* the computed start lands a rounding step past it
let t_keep = t_start - 1n
tran 2n $&t_stop $&t_keep 2n
meas tran vfirst avg v(out) from=$&t_start to=$&t_half
meas tran vlast avg v(out) from=$&t_half to=$&t_stop
meas tran vout_mean avg v(out) from=$&t_start to=$&t_stop
meas tran vmax max v(out) from=$&t_start to=$&t_stop
meas tran vmin min v(out) from=$&t_start to=$&t_stop
meas tran il_mean avg i(vil) from=$&t_start to=$&t_stop
meas tran il_min min i(vil) from=$&t_start to=$&t_stop
meas tran idda avg i(vdin) from=$&t_start to=$&t_stop
let vcap = v(out)-v(oc)
set wr_singlescale
set wr_vecnames
wrdata energy.dat v(pvin) i(vpin) v(vdda) i(vdin) v(ibias) i(vib) v(out) i(vload) vcap i(vil)

* pulses: rising edges of hs in the window
let points = length(time)
let hs_high = v(xtop.hs) gt 1.8
let pulses = mean(hs_high[1,points-1] gt hs_high[0,points-2])*(points-1)
let drift_mv = (vlast-vfirst)*1000/(window_cycles/2)

let load_ma = load_a*1000
let il_mean_ma = il_mean*1000
let irev_ma = -il_min*1000
let vout_pp_mv = (vmax-vmin)*1000
let iq = idda*1e6
echo "load_ma = $&load_ma"
echo "light_mode = $&mode"
echo "settle_cycles = $&settle_cycles"
echo "window_cycles = $&window_cycles"
echo "il0_ma = $il0_ma"
echo "comp0_v = $comp_start"
echo "drift_mv_per_cycle = $&drift_mv"
echo "vout_mean_v = $&vout_mean"
echo "vout_pp_mv = $&vout_pp_mv"
echo "irev_peak_ma = $&irev_ma"
echo "il_mean_ma = $&il_mean_ma"
echo "pulses = $&pulses"
echo "iq_ua = $&iq"
.endc
.end
