zero-cross trip on the real sw ramp
.include circuits/bias.spice
.include circuits/zcd.spice

* supplies and bias
vdda vdda 0 {vdd}
vsense vdda vdda_zcd 0
iref 0 ib 10u
rsrc ib ibias 1k
.param lm=1
vmode mode 0 {vdd*lm}
rmode mode light_mode 200
xbias vdda 0 ibias vdda vdda light_mode light_mode light_mode ib_ea ib_cmp ib_ramp ib_zcd vdda bias
xea ib_ea ib_ea vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcm ib_cmp ib_cmp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrp ib_ramp ib_ramp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sw: high side on for 300 ns, low side on from 37.5 mA, then the current decays at 0.1 mA/ns through 1.6 ohm
* two cycles of 1 us, each ramp at 0.16 mV/ns from -60 mV to +50 mV
vsw sw_src 0 pwl(0 0 10n {vdd} 300n {vdd} 305n -0.06 992.5n 0.05 1000n 0.05
+ 1010n {vdd} 1300n {vdd} 1305n -0.06 1992.5n 0.05 2000n 0.05)
rsw sw_src sw 0.5

xzcd vdda_zcd 0 0 sw light_mode ib_zcd zc zcd
czc zc 0 20f $ load estimate, control gate input
vhalf half 0 {vdd/2}

.options klu
.control
save sw zc half vsense#branch

tran 0.2n 2u
meas tran zc_rise when v(zc)=v(half) rise=1 td=1400n
meas tran sw_zero when v(sw)=0 rise=1 td=1400n
meas tran sw_trip find v(sw) when v(zc)=v(half) rise=1 td=1400n
let trip_ma = -sw_trip/1.6*1e3
let delay_ns = (zc_rise - sw_zero)*1e9
echo "trip_ma = $&trip_ma"
echo "delay_ns = $&delay_ns"
let izcd = i(vsense)*1e6
meas tran zcd_iq_ua avg izcd from=1u to=2u

alterparam lm=0
reset
tran 0.2n 1u
meas tran zc_pwm_v max v(zc) from=0.5u to=1u
.endc
.end
