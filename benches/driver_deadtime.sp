driver dead time with the powerstage switching an inductor
.include circuits/driver.spice
.include circuits/powerstage.spice
.param light=0

* separate pvin sources, so vpd carries only the buffer and gate charge
vdd vdda 0 {vdd}
vpd pvin_d 0 {vdd}
vps pvin_s 0 {vdd}

* control inputs, 30 % duty at 1 mhz
vhs hs_s 0 pulse(0 {vdd} 200n 2n 2n 298n 1u)
rhs hs_s hs 200
vls ls_s 0 {vdd}
rls ls_s ls_en 200
vmode mode_s 0 {vdd*light}
rmode mode_s light_mode 200

xdrv vdda pvin_d 0 hs ls_en light_mode gpa gpb gna gnb driver
xps pvin_s 0 sw gpa gpb gna gnb powerstage

* gate wiring, load estimate
cwpa gpa 0 0.4p
cwpb gpb 0 1p
cwna gna 0 0.4p
cwnb gnb 0 1p

* 10 uh into 1.0 v, starting at 80 ma
l1 sw out 10u ic=80m
vout out 0 1.0

.options klu
.control
save gpa gpb gna gnb sw vdda i(vpd) i(vdd)
tran 0.05n 2.2u 0 0.2n uic

* second cycle, from 1.2 us
let vhigh = v(vdda)[0]-0.5
set vhigh = "$&vhigh"
meas tran dtr trig v(gna) val=0.5 fall=1 td=1.1u targ v(gpa) val=$vhigh fall=1 td=1.1u
meas tran dtf trig v(gpa) val=$vhigh rise=1 td=1.1u targ v(gna) val=0.5 rise=1 td=1.1u
meas tran dtrb trig v(gnb) val=0.5 fall=1 td=1.1u targ v(gpb) val=$vhigh fall=1 td=1.1u
meas tran dtfb trig v(gpb) val=$vhigh rise=1 td=1.1u targ v(gnb) val=0.5 rise=1 td=1.1u
meas tran qpvin integ i(vpd) from=1.1u to=2.1u
meas tran idda avg i(vdd) from=1.1u to=2.1u
let deadtime_rise = dtr*1e9
let deadtime_fall = dtf*1e9
let deadtime_rise_b = dtrb*1e9
let deadtime_fall_b = dtfb*1e9
let gate_charge = -qpvin*1e12
let iq = -idda*1e6
echo "deadtime_rise_ns = $&deadtime_rise"
echo "deadtime_fall_ns = $&deadtime_fall"
echo "deadtime_rise_b_ns = $&deadtime_rise_b"
echo "deadtime_fall_b_ns = $&deadtime_fall_b"
echo "gate_charge_pc = $&gate_charge"
echo "driver_iq_ua = $&iq"

* light-load mode, segment b must stay off
alterparam light=1
reset
tran 0.05n 2.2u 0 0.2n uic
meas tran dtrl trig v(gna) val=0.5 fall=1 td=1.1u targ v(gpa) val=$vhigh fall=1 td=1.1u
meas tran dtfl trig v(gpa) val=$vhigh rise=1 td=1.1u targ v(gna) val=0.5 rise=1 td=1.1u
meas tran gnbmax max v(gnb) from=0.3u to=2.2u
meas tran gpbmin min v(gpb) from=0.3u to=2.2u
meas tran qlight integ i(vpd) from=1.1u to=2.1u
let deadtime_rise_light = dtrl*1e9
let deadtime_fall_light = dtfl*1e9
let gnb_max_light = gnbmax
let gpb_drop_light = v(vdda)[0]-gpbmin
let gate_charge_light = -qlight*1e12
echo "deadtime_rise_light_ns = $&deadtime_rise_light"
echo "deadtime_fall_light_ns = $&deadtime_fall_light"
echo "gnb_max_light_v = $&gnb_max_light"
echo "gpb_drop_light_v = $&gpb_drop_light"
echo "gate_charge_light_pc = $&gate_charge_light"
.endc
.end
