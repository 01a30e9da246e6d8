bias currents at both settings
.include circuits/bias.spice
vdda vdda 0 {vdd}
iref 0 ib 10u
rsrc ib ibias 1k
vmode mode 0 {vdd*lm}
.param lm=0 dc=0
rmode mode light_mode 200
vdcm dcms 0 {vdd*dc}
rdcm dcms dcm 200
* receiving diodes as in the blocks
vea vdda ea 0
xea ib_ea ib_ea ea ea sky130_fd_pr__pfet_g5v0d10v5 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcm vdda cm 0
xcm ib_cmp ib_cmp cm cm sky130_fd_pr__pfet_g5v0d10v5 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
vrp vdda rp 0
xrp ib_ramp ib_ramp rp rp sky130_fd_pr__pfet_g5v0d10v5 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
vzc vdda zc 0
xzc ib_zcd ib_zcd zc zc sky130_fd_pr__pfet_g5v0d10v5 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb vdda 0 ibias vdda vdda light_mode light_mode dcm ib_ea ib_cmp ib_ramp ib_zcd vdda bias
.control
op
let ea_full = i(vea)*1e6
let cmp_full = i(vcm)*1e6
let ramp_full = i(vrp)*1e6
let zcd_full = i(vzc)*1e6
echo "ib_ea_full_ua = $&ea_full"
echo "ib_cmp_full_ua = $&cmp_full"
echo "ib_ramp_full_ua = $&ramp_full"
echo "ib_zcd_full_ua = $&zcd_full"
alterparam lm=1
alterparam dc=1
reset
op
let ea_low = i(vea)*1e6
let cmp_low = i(vcm)*1e6
let zcd_low = i(vzc)*1e6
echo "ib_ea_low_ua = $&ea_low"
echo "ib_cmp_low_ua = $&cmp_low"
echo "ib_zcd_low_ua = $&zcd_low"

* light-load mode in continuous conduction
alterparam dc=0
reset
op
let ea_ccm = i(vea)*1e6
let cmp_ccm = i(vcm)*1e6
echo "ib_ea_ccm_ua = $&ea_ccm"
echo "ib_cmp_ccm_ua = $&cmp_ccm"
.endc
.end
