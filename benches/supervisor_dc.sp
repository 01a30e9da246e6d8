supervisor thresholds on slow ramps
.include circuits/supervisor.spice

* power-up at 36 mV/us with en high, then en 0.3 to 1.3 V and back at 0.125 mV/us,
* vdda 2.2 to 3.2 V and back at 0.25 mV/us, and vref 0.6 to 1 V at 0.125 mV/us
* en_int rises about 4 us after its comparators switch, so a rising threshold reads under 1 mV of en or vref late, or about 1.5 mV of vdda
.param tp={vdd/36k}
.param t1={tp+150u} t2={t1+8.04m} t3={t2+100u} t4={t3+8.04m}
.param t5={t4+50u} t6={t5+50u} t7={t6+4m} t8={t7+4m} t9={t8+50u}
.param t10={t9+50u} t11={t10+50u} t12={t11+3.2m}
.csparam vdd={vdd} tp={tp} t1={t1} t2={t2} t3={t3} t4={t4} t6={t6} t7={t7} t8={t8} t11={t11} t12={t12}

* supplies and bias
vdda vdda 0 pwl(0 0 {tp} {vdd} {t5} {vdd} {t6} 2.2 {t7} 3.2 {t8} 2.2 {t9} {vdd})
iref 0 ib 10u
rsrc ib ibias 1k
xd1 ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2 ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3 ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4 ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference through 10 kohm
vref vref_src 0 pwl(0 1 {t10} 1 {t11} 0.6 {t12} 1)
rref vref_src vref 10k

* en through 200 ohm, fast outside 0.3 to 1.3 V
ven en_src 0 pwl(0 1.8 {tp+20u} 1.8 {tp+21u} 0 {t1} 0 {t1+20u} 0.3 {t2-20u} 1.3 {t2} 1.8
+ {t3} 1.8 {t3+20u} 1.3 {t4-20u} 0.3 {t4} 0 {t4+20u} 0 {t4+21u} 1.8)
ren en_src en 200

xsup vdda 0 en vref ibias en_int supervisor

* next stages, gates and wire
cgate en_int 0 60f
cwire en_int 0 40f

.control
save en vref vdda en_int vdda#branch
let tstop = t12 + 20u
tran 0.2u $&tstop 0 2u
let excess = v(en_int) - v(vdda)/2
let idd = -i(vdda)*1e6

* measures go to scratch names, and a figure is printed only when its measure succeeded,
* because a failed meas keeps the value of the last one that worked

* en_int on the power-up ramp up to 2.7 V, which must stay low
let tlow = tp*2.7/vdd
let found = -1
meas tran found max v(en_int) from=0 to=$&tlow
if found gt -1
  let powerup_en_int_v = found
  echo "powerup_en_int_v = $&powerup_en_int_v"
end

* shutdown and running current
let toff = t1 - 50u
let found = -1
meas tran found avg idd from=$&toff to=$&t1
if found gt -1
  let iq_off_ua = found
  echo "iq_off_ua = $&iq_off_ua"
end
let trun = t2 + 50u
let found = -1
meas tran found avg idd from=$&trun to=$&t3
if found gt -1
  let iq_run_ua = found
  echo "iq_run_ua = $&iq_run_ua"
end

* thresholds, each taken only where en_int crosses exactly once in its window
let found = -1
let first = -1
let last = -2
meas tran found find v(en) when excess=0 rise=1 from=$&t1 to=$&t2
meas tran first when excess=0 cross=1 from=$&t1 to=$&t2
meas tran last when excess=0 cross=last from=$&t1 to=$&t2
if found gt 0 and first eq last
  let en_on_v = found
  echo "en_on_v = $&en_on_v"
end
let found = -1
let first = -1
let last = -2
meas tran found find v(en) when excess=0 fall=1 from=$&t3 to=$&t4
meas tran first when excess=0 cross=1 from=$&t3 to=$&t4
meas tran last when excess=0 cross=last from=$&t3 to=$&t4
if found gt 0 and first eq last
  let en_off_v = found
  echo "en_off_v = $&en_off_v"
end

let rise_v = -1
let first = -1
let last = -2
meas tran rise_v find v(vdda) when excess=0 rise=1 from=$&t6 to=$&t7
meas tran first when excess=0 cross=1 from=$&t6 to=$&t7
meas tran last when excess=0 cross=last from=$&t6 to=$&t7
let rise_ok = rise_v gt 0 and first eq last
if rise_ok
  let uvlo_rise_v = rise_v
  echo "uvlo_rise_v = $&uvlo_rise_v"
end
let fall_v = -1
let first = -1
let last = -2
meas tran fall_v find v(vdda) when excess=0 fall=1 from=$&t7 to=$&t8
meas tran first when excess=0 cross=1 from=$&t7 to=$&t8
meas tran last when excess=0 cross=last from=$&t7 to=$&t8
let fall_ok = fall_v gt 0 and first eq last
if fall_ok
  let uvlo_fall_v = fall_v
  echo "uvlo_fall_v = $&uvlo_fall_v"
end
if rise_ok and fall_ok
  let uvlo_hyst_mv = (rise_v - fall_v)*1e3
  echo "uvlo_hyst_mv = $&uvlo_hyst_mv"
end

let found = -1
let first = -1
let last = -2
meas tran found find v(vref) when excess=0 rise=1 from=$&t11 to=$&t12
meas tran first when excess=0 cross=1 from=$&t11 to=$&t12
meas tran last when excess=0 cross=last from=$&t11 to=$&t12
if found gt 0 and first eq last
  let refok_v = found
  echo "refok_v = $&refok_v"
end
.endc
.end
