erramp offset as a follower through its network
.include circuits/bias.spice
.include circuits/erramp.spice
.include circuits/pwmcomp.spice

* supplies, bias and mode
vdda vdda 0 {vdd}
iref 0 ib 10u
rsrc ib ibias 1k
vmode mode 0 0
rmode mode light_mode 200
xbias vdda 0 ibias vdda vdda light_mode light_mode light_mode ib_ea ib_cmp ib_ramp ib_zcd vdda bias

* unused bias outputs
xrp ib_ramp ib_ramp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xzc ib_zcd ib_zcd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference from 10 kohm
vrefs refs 0 1.0
rref refs vref 10k

* follower, fb on comp and inn on sum
vea vdda vdda_ea 0
xea vdda_ea 0 vref sum sum fb fb ib_ea light_mode erramp

* pwmcomp as the load, its ramp input held at fb's level, and fb's wire estimate
vramp rampsrc 0 1.0
rramp rampsrc ramp 1k
xcmp vdda 0 fb ramp ib_cmp pwm pwmcomp
cpwm pwm 0 30f
cwire fb 0 40f

.control
save fb vref i(vea)
op
let offset_mv = (v(fb) - v(vref))*1000
let ea_iq_ua = i(vea)*1e6
echo "offset_mv = $&offset_mv"
echo "ea_iq_ua = $&ea_iq_ua"
.endc
.end
