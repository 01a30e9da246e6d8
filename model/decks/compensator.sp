compensator from fb to comp, and the amplifier's open loop from inn to comp
.param lm=0 dm=0 compdc=0.65

* bias and mode, one bias block for each copy
vdda vdda 0 {vdd}
vmode mode 0 {vdd*lm}
rmode mode light_mode 200
vdcm dcms 0 {vdd*dm}
rdcm dcms dcm 200
iref 0 ib 10u
rsrc ib ibias 1k
xbias vdda 0 ibias vdda vdda light_mode light_mode dcm ib_ea ib_cmp ib_ramp ib_zcd vdda bias
xrp ib_ramp ib_ramp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xzc ib_zcd ib_zcd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
iref2 0 ib2 10u
rsrc2 ib2 ibias2 1k
xbias2 vdda 0 ibias2 vdda vdda light_mode light_mode dcm ib_ea2 ib_cmp2 ib_ramp2 ib_zcd2 vdda bias
xrp2 ib_ramp2 ib_ramp2 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xzc2 ib_zcd2 ib_zcd2 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference through 10 kohm, kept out of the noise figure because the reference is not part of the cell
vrefs refs 0 1.0
rref refs vref 10k noisy=0

* compensator as in the converter, fb driven through 1 ohm; its dc level follows comp through a 1 GH choke, so comp
* sits at compdc
xea vdda 0 vref sum sum fb comp ib_ea dcm erramp
vramp rampsrc 0 {compdc}
rramp rampsrc ramp 1k
xcmp vdda 0 comp ramp ib_cmp pwm pwmcomp
cpwm pwm 0 30f
cwire comp 0 40f
lchoke comp shift 1g
vshift fbdc shift {1.0-compdc}
cfb fbdc 0 1
vac fbs fbdc dc 0 ac 1
rfb fbs fb 1

* amplifier alone, its loop broken between sum and inn, the same loads
xea2 vdda 0 vref inn2 sum2 fb2 comp2 ib_ea2 dcm erramp
vac2 inn2 sum2 dc 0 ac 1
vramp2 rampsrc2 0 {compdc}
rramp2 rampsrc2 ramp2 1k
xcmp2 vdda 0 comp2 ramp2 ib_cmp2 pwm2 pwmcomp
cpwm2 pwm2 0 30f
cwire2 comp2 0 40f
lchoke2 comp2 shift2 1g
vshift2 fb2 shift2 {1.0-compdc}
cfb2 fb2 0 1
.end
