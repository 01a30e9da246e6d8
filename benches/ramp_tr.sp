ramp valley, peak and supply current
.include circuits/bias.spice
.include circuits/ramp.spice
.include circuits/pwmcomp.spice

* supplies and bias
vdda vdda 0 {vdd}
vsense vdda vdda_ramp 0
iref 0 ib 10u
rsrc ib ibias 1k
rmode 0 light_mode 200
xbias vdda 0 ibias vdda vdda light_mode light_mode light_mode ib_ea ib_cmp ib_ramp ib_zcd vdda bias
xea ib_ea ib_ea vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xzc ib_zcd ib_zcd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* clock, 1 MHz, 40 ns high
vclk clk_src 0 pulse(0 {vdd} 0 2n 2n 38n 1u)
rclk clk_src clk 200

* ramp with the comparator as its load
xramp vdda_ramp 0 clk ib_ramp ramp valley ramp
vcomp comp_src 0 0.8
rcomp comp_src comp 1k
xcmp vdda 0 comp ramp ib_cmp pwm pwmcomp
cpwm pwm 0 20f $ load estimate, control gate input

.options klu
.control
save ramp vsense#branch
tran 1n 5u
meas tran valley_v min v(ramp) from=3.02u to=3.5u
meas tran peak_v max v(ramp) from=3.5u to=4u
let amplitude_v = peak_v - valley_v
echo "amplitude_v = $&amplitude_v"
let iramp = i(vsense)*1e6
meas tran ramp_iq_ua avg iramp from=1u to=4u
.endc
.end
