* board around dawnbuck: cell, inductor, capacitor, load, reference, clock
* the deck sets iload, light, dvout and comp0 (and may set dcm0), and a short first run measures ramp_valley, ramp_slope and x0
.param ramp_valley=0.4 ramp_slope=0.8e6 x0=0.9
.param dcm0={light}
* comp's level measured by a deck's second run, in place of comp0
.param comp_meas=-1

* a trapezoidal step of 5 ns across a switching edge flipped a latch, and at 5 ns the body diodes of the switches stalled the
* timestep after a reverse-current turn-off, so the runs use gear and a 2 ns step limit
.options method=gear
* klu runs a converter transient about 1.2 times faster than sparse 1.3, with its figures within what they resolve
.options klu
* with the pwm latch's inputs swapped the timestep stalled at a driver node, so every node has 1 Tohm to ground
* (a picoamp at these voltages); with KLU it stalled again at a driver's body node until the current tolerance was
* 10 pA, where 10 Gohm to ground instead moved the output by 1 mV
.options rshunt=1e12 abstol=1e-11

* cell with 50 mohm and its ceramic, vdda through an rc filter
vbat bat 0 {vdd}
rbat bat cell 50m
ccell cell 0 10u
vpin cell pvin 0
rdda cell vdda_f 10
cdda vdda_f 0 1u
vdin vdda_f vdda 0

* references and clock
iib 0 ibs 10u
vib ibs ibias 0
vrefs refs 0 1.0
rref refs vref 10k
vclk clks 0 pulse(0 {vdd} 0 2n 2n 38n 1u)
rclk clks clk 200
vll lls 0 {light*vdd}
rll lls light_load 200

* 10 uH with 1.05 ohm, 10 uF with 5 mohm
vil sw swl 0
l1 swl lx 10u
rl lx out 1.05
cout out oc 10u
resr oc 0 5m
rfb out fb 1
vload out outl 0
rload outl 0 {1.0/iload}

xtop pvin vdda 0 0 sw fb vref ibias clk light_load dawnbuck

* steady-state start: the operating point carries the current that l1 has as clk rises, the load current less
* half the ripple, or none in discontinuous conduction
.param ripple={(vdd-1.0)/vdd*1u/10u}
.param il_start={light > 0.5 ? max(0, iload-ripple/2) : iload-ripple/2}
.ic v(out)={1.0+dvout} v(fb)={1.0+dvout} v(sw)={1.0+dvout+il_start*1.05}
.ic v(xtop.comp)={comp_meas > 0 ? comp_meas : comp0} v(xtop.ramp)={ramp_valley+ramp_slope*960n} v(xtop.xramp.valley)={ramp_valley}
.ic v(xtop.xctl.arm)=0 v(xtop.xctl.armb)={vdd} v(xtop.hs)=0 v(xtop.xctl.hsb)={vdd}
.ic v(xtop.ls_en)={vdd} v(xtop.xctl.lsen_n)=0 v(xtop.xctl.blank)={vdd}
.ic v(xtop.light_mode)={light*vdd} v(xtop.xctl.mode_n)={(1-light)*vdd}
.ic v(xtop.dcm)={dcm0*vdd} v(xtop.xctl.dcm_n)={(1-dcm0)*vdd} v(xtop.xctl.any)={dcm0*vdd} v(xtop.xctl.any_n)={(1-dcm0)*vdd}
.ic v(xtop.xctl.idle)={dcm0*vdd}
* amplifier's first stage at its balance point, so the miller capacitor starts charged
.ic v(xtop.xea.out1)={x0} v(xtop.xea.cz)={x0}
