erramp open-loop gain from inn to comp, loaded by its network
.include circuits/bias.spice
.include circuits/erramp.spice
.include circuits/pwmcomp.spice

* supplies, bias and mode
.param lm=0
vdda vdda 0 {vdd}
iref 0 ib 10u
rsrc ib ibias 1k
vmode mode 0 {vdd*lm}
rmode mode light_mode 200
xbias vdda 0 ibias vdda vdda light_mode light_mode light_mode ib_ea ib_cmp ib_ramp ib_zcd vdda bias

* unused bias outputs
xrp ib_ramp ib_ramp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xzc ib_zcd ib_zcd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference from 10 kohm
vrefs refs 0 1.0
rref refs vref 10k

* loop broken between sum and inn
vac inn sum dc 0 ac 1
xea vdda 0 vref inn sum fb comp ib_ea light_mode erramp

* pwmcomp as the load, its ramp input held at comp's level, and comp's wire estimate
vramp rampsrc 0 0.65
rramp rampsrc ramp 1k
xcmp vdda 0 comp ramp ib_cmp pwm pwmcomp
cpwm pwm 0 30f
cwire comp 0 40f

* dc path from comp to fb only, so comp sits 0.35 V below vref
lchoke comp shift 1g
vshift fb shift 0.35
cfb fb 0 1

.control
save comp inn
op
let comp_v = v(comp)
echo "comp_v = $&comp_v"

* dc gain, at 0.1 Hz, well below the dominant pole
ac lin 1 0.1 0.1
let gain_db = db(v(comp)/v(inn))
echo "gain_db = $&gain_db"

* full bias
* a failed meas keeps the value set before it, so each figure is printed only when its
* measure has moved off that sentinel
ac dec 40 10 1g
let gain = v(comp)/v(inn)
let gain_mag = db(gain)
let phase = 180/pi*cph(-gain)
let ugf_hz = -1
let phase_deg = 1e9
meas ac ugf_hz when gain_mag=0 fall=1
meas ac phase_deg find phase at=ugf_hz
if ugf_hz > 0
  let ugf_full_mhz = ugf_hz/1e6
  echo "ugf_full_mhz = $&ugf_full_mhz"
end
if phase_deg < 1e9
  let pm_full_deg = 180 + phase_deg
  echo "pm_full_deg = $&pm_full_deg"
end

* low bias, second r2 segment in
alterparam lm=1
reset
ac dec 40 10 1g
let gain = v(comp)/v(inn)
let gain_mag = db(gain)
let phase = 180/pi*cph(-gain)
let ugf_hz = -1
let phase_deg = 1e9
meas ac ugf_hz when gain_mag=0 fall=1
meas ac phase_deg find phase at=ugf_hz
if ugf_hz > 0
  let ugf_low_mhz = ugf_hz/1e6
  echo "ugf_low_mhz = $&ugf_low_mhz"
end
if phase_deg < 1e9
  let pm_low_deg = 180 + phase_deg
  echo "pm_low_deg = $&pm_low_deg"
end
alterparam lm=0
reset
.endc
.end
