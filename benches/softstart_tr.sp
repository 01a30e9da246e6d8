softstart ramp, taper, handover and comp floor, with the amplifier and the ramp as its loads
.param t_en=10u t_stop=520u
.csparam ten_s={t_en}
.csparam stop_s={t_stop}
.include circuits/softstart.spice
.include circuits/erramp.spice
.include circuits/ramp.spice

* supplies, softstart on its own sense source
vdda vdda 0 {vdd}
vsense vdda vdda_ss 0

* bias stand-in: 10 uA through 1 kohm into four diode units, and 2.5 uA copies of the same unit
iref 0 ib 10u
rsrc ib ibias 1k
xd1 ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2 ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3 ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4 ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ib_ss, one unit while en_int is high and ss_done is low
xss1 ssf ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsse sse en_int ssf 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsss ib_ss ss_b sse 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xssp ss_b ss_done vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xssn ss_b ss_done 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ib_ea and ib_ramp, four units each
xea1 ib_ea ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xea2 ib_ea ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xea3 ib_ea ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xea4 ib_ea ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp1 ib_ramp ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp2 ib_ramp ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp3 ib_ramp ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp4 ib_ramp ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference from 10 kohm, en_int from 200 ohm
vrefs refs 0 1.0
rref refs vref 10k
ven en_s 0 pwl(0 0 {t_en} 0 {t_en+2n} {vdd})
ren en_s en_int 200

* clock, 1 MHz, 40 ns high
vclk clk_s 0 pulse(0 {vdd} 0 2n 2n 38n 1u)
rclk clk_s clk 200

* the block with the amplifier and the ramp
xss vdda_ss 0 en_int ib_ss vref valley comp sum vref_ss ss_done softstart
xea vdda 0 vref_ss sum sum fb comp ib_ea 0 erramp
xramp vdda 0 clk ib_ramp ramp valley ramp

* pwmcomp's input gates and wire estimates
ccomp comp 0 55f
cramp ramp 0 55f
cvalley valley 0 40f
cvrefss vref_ss 0 40f
csum sum 0 20f
cdone ss_done 0 80f

* fb: 80 mV above vref_ss for 80 us, so the floor holds comp, then 5 mV below it, so comp rises off the floor;
* up to 300 mV above it from 15 us after ss_done, so comp falls below the valley once the floor has let go
vofs ofs 0 pwl(0 0.08 {t_en+80u} 0.08 {t_en+90u} -0.005)
elate late_s 0 ss_done 0 1
rlate late_s late 1meg
clate late 0 5p
bfb fb_s 0 v=v(vref_ss)+v(ofs)+6*max(v(late)/{vdd}-0.95,0)
rfb fb_s fb 1k

.options klu
.control
save vdda vref_ss vref ss_done en_int comp valley i(vsense)
* 20 ns steps move vref_ss by a few microvolts near the handover
tran 2n $&stop_s 0 20n
let gap = v(vref)-v(vref_ss)
let lift = v(comp)-v(valley)
let vh = v(vdda)[0]/2
set vh = "$&vh"

* timing and slope
let t_on = -1
let t_done = -1
let t4 = -1
let t6 = -1
meas tran t_on when v(en_int)=$vh rise=1
meas tran t_done when v(ss_done)=$vh rise=1
meas tran t4 when v(vref_ss)=0.4 rise=1
meas tran t6 when v(vref_ss)=0.6 rise=1
if (t_on > 0) and (t_done > t_on)
  let ss_done_us = (t_done-t_on)*1e6
  echo "ss_done_us = $&ss_done_us"
end
if (t4 > 0) and (t6 > t4)
  let slope_mv_us = 0.2e-3/(t6-t4)
  echo "slope_mv_us = $&slope_mv_us"
end

* taper: three samples 8 us apart from 20 mV below vref, so the time constant does not depend on where it settles
let t20 = -1
meas tran t20 when gap=0.02 fall=1
if (t20 > 0) and (t_done > t20+16u)
  let ta = t20+8u
  let tb = t20+16u
  let v0 = -1
  let va = -1
  let vb = -1
  meas tran v0 find v(vref_ss) at=$&t20
  meas tran va find v(vref_ss) at=$&ta
  meas tran vb find v(vref_ss) at=$&tb
  if (v0 > 0) and (va > v0) and (vb > va)
    let tau_us = 8/ln((va-v0)/(vb-va))
    echo "tau_us = $&tau_us"
  end
end

* handover and the error after it
if t_done > 0
  let tb = t_done-0.2u
  let ta = t_done+2u
  let te = t_done+10u
  let v_before = -1
  let v_after = -1
  let err = 1e9
  meas tran v_before find v(vref_ss) at=$&tb
  meas tran v_after find v(vref_ss) at=$&ta
  meas tran err find gap at=$&te
  if (v_before > 0) and (v_after > 0)
    let handover_mv = (v_after-v_before)*1000
    echo "handover_mv = $&handover_mv"
  end
  if err < 1e9
    let vref_ss_err_mv = -err*1000
    echo "vref_ss_err_mv = $&vref_ss_err_mv"
  end
end

* comp on its floor while fb is 80 mV high
let t1 = ten_s+50u
let t2 = ten_s+75u
let floor = 1e9
meas tran floor avg lift from=$&t1 to=$&t2
if floor < 1e9
  let clamp_mv = floor*1000
  echo "clamp_mv = $&clamp_mv"
end

* supply current with en_int low, at mid ramp and after ss_done
let t1 = 2u
let t2 = ten_s-1u
let iq = -1
meas tran iq avg i(vsense) from=$&t1 to=$&t2
if iq > -1
  let iq_off_ua = iq*1e6
  echo "iq_off_ua = $&iq_off_ua"
end
let t1 = ten_s+100u
let t2 = ten_s+150u
let iq = -1
meas tran iq avg i(vsense) from=$&t1 to=$&t2
if iq > -1
  let iq_ss_ua = iq*1e6
  echo "iq_ss_ua = $&iq_ss_ua"
end
if t_done > 0
  let t1 = t_done+10u
  let t2 = t_done+30u
  let iq = -1
  meas tran iq avg i(vsense) from=$&t1 to=$&t2
  if (iq > -1) and (t2 < stop_s)
    let iq_done_ua = iq*1e6
    echo "iq_done_ua = $&iq_done_ua"
  end
end

* comp after the floor has let go, fb 300 mV above vref
if (t_done > 0) and (t_done+40u < stop_s)
  let t1 = stop_s-5u
  let release = 1e9
  meas tran release avg lift from=$&t1 to=$&stop_s
  if release < 1e9
    let release_mv = release*1000
    echo "release_mv = $&release_mv"
  end
end
.endc
.end
