* board around dawnbuck: cell, inductor, capacitor, load, reference, clock and enable
* the deck may set a supply rise time (vdda and pvin from 0 V) and en's start, level and low interval
.param supply_rise=0 en_start=1.8 en_level=1.8 t_en_off=1 t_en_on=2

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
vbat bat 0 pwl(0 {supply_rise > 0 ? 0 : vdd} {max(supply_rise, 1n)} {vdd})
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
* the clock swings to vdda while the supply rises
vclk clku 0 pulse(0 1 0 2n 2n 38n 1u)
* a conditional inside a B source's braces evaluated to 1 here, so the choice is made in .param
.param clk_follow={supply_rise > 0 ? 1 : 0} clk_fixed={supply_rise > 0 ? 0 : vdd}
bclk clks 0 v={clk_follow}*v(clku)*v(vdda) + {clk_fixed}*v(clku)
rclk clks clk 200
vll lls 0 {light*vdd}
rll lls light_load 200

* enable from 1.8 V logic
ven ens 0 pwl(0 {en_start} 2n {en_level} {t_en_off} {en_level} {t_en_off+2n} 0 {t_en_on} 0 {t_en_on+2n} {en_level})
ren ens en 200

* 10 uH with 1.05 ohm, 10 uF with 5 mohm
vil sw swl 0
l1 swl lx 10u
rl lx out 1.05
cout out oc 10u
resr oc 0 5m
rfb out fb 1
vload out outl 0
rload outl 0 {iload > 0 ? 1.0/iload : 1e9}

xtop pvin vdda 0 0 sw fb vref ibias clk light_load en dawnbuck
