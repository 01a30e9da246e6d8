pwm comparator delay at full and low bias
.include circuits/bias.spice
.include circuits/pwmcomp.spice

* supplies and bias
vdda vdda 0 {vdd}
vsense vdda vdda_cmp 0
iref 0 ib 10u
rsrc ib ibias 1k
.param lm=0
vmode mode 0 {vdd*lm}
rmode mode light_mode 200
xbias vdda 0 ibias vdda vdda light_mode light_mode light_mode ib_ea ib_cmp ib_ramp ib_zcd vdda bias
xea ib_ea ib_ea vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrp ib_ramp ib_ramp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xzc ib_zcd ib_zcd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* comp from the error amplifier
.param vc=0.6
vcomp comp_src 0 {vc}
rcomp comp_src comp 1k

* ramp-like input
* 0 to 0.6 us: clk reset from the peak to 10 mV below comp, then the real 0.8 V/us slope through comp
* 1.2 to 1.7 us: 10 mV steps about comp in both directions
vramp ramp_src 0 pwl(0 {vc+0.6} 100n {vc+0.6} 105n {vc-0.01} 200n {vc-0.01} 205n 0.4 300n 0.4 800n 0.8
+ 1.2u 0.8 1.202u {vc-0.01} 1.4u {vc-0.01} 1.402u {vc+0.01} 1.7u {vc+0.01})
rramp ramp_src ramp 100

xcmp vdda_cmp 0 comp ramp ib_cmp pwm pwmcomp
cpwm pwm 0 20f $ load estimate, control gate input
vhalf half 0 {vdd/2}

.options klu
.control
save comp ramp pwm half vsense#branch

* full bias
tran 0.1n 1.7u
meas tran cross_fast_full when v(ramp)=v(comp) fall=1
meas tran out_fast_full when v(pwm)=v(half) rise=1
meas tran cross_slope_full when v(ramp)=v(comp) rise=1 td=250n
meas tran out_slope_full when v(pwm)=v(half) fall=1 td=250n
meas tran out_step_rise_full when v(pwm)=v(half) rise=1 td=1.2u
meas tran out_step_fall_full when v(pwm)=v(half) fall=1 td=1.4u
let rise_fast_full = (out_fast_full - cross_fast_full)*1e9
let rise_step_full = (out_step_rise_full - 1.201u)*1e9
let fall_slope_full = (out_slope_full - cross_slope_full)*1e9
let fall_step_full = (out_step_fall_full - 1.401u)*1e9
let delay_rise_full_ns = max(rise_fast_full, rise_step_full)
let delay_fall_full_ns = max(fall_slope_full, fall_step_full)
let icmp = i(vsense)*1e6
meas tran pwmcomp_iq_full_ua avg icmp from=0 to=1.7u
echo "delay_rise_full_ns = $&delay_rise_full_ns"
echo "delay_fall_full_ns = $&delay_fall_full_ns"

* low bias
alterparam lm=1
reset
tran 0.1n 1.7u
meas tran cross_fast_low when v(ramp)=v(comp) fall=1
meas tran out_fast_low when v(pwm)=v(half) rise=1
meas tran cross_slope_low when v(ramp)=v(comp) rise=1 td=250n
meas tran out_slope_low when v(pwm)=v(half) fall=1 td=250n
meas tran out_step_rise_low when v(pwm)=v(half) rise=1 td=1.2u
meas tran out_step_fall_low when v(pwm)=v(half) fall=1 td=1.4u
let rise_fast_low = (out_fast_low - cross_fast_low)*1e9
let rise_step_low = (out_step_rise_low - 1.201u)*1e9
let fall_slope_low = (out_slope_low - cross_slope_low)*1e9
let fall_step_low = (out_step_fall_low - 1.401u)*1e9
let delay_rise_low_ns = max(rise_fast_low, rise_step_low)
let delay_fall_low_ns = max(fall_slope_low, fall_step_low)
let icmp = i(vsense)*1e6
meas tran pwmcomp_iq_low_ua avg icmp from=0 to=1.7u
echo "delay_rise_low_ns = $&delay_rise_low_ns"
echo "delay_fall_low_ns = $&delay_fall_low_ns"

.endc
.end
