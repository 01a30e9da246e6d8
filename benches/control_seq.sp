control sequence into the driver and powerstage
.include circuits/control.spice
.include circuits/driver.spice
.include circuits/powerstage.spice

vctl vdda 0 {vdd}
vdrv vdda_d 0 {vdd}
vpin pvin 0 {vdd}

* clk every 1 us from 0.1 us, 40 ns high
vclk clk_s 0 pulse(0 {vdd} 100n 2n 2n 38n 1u)
rclk clk_s clk 200

* pwm: normal, a second rise in the same cycle, late start, skipped cycle, light-mode cycles
vpwm pwm_s 0 pwl(0 0 50n 0 52n {vdd} 400n {vdd} 402n 0 600n 0 602n {vdd} 700n {vdd} 702n 0
+ 1160n 0 1162n {vdd} 1450n {vdd} 1452n 0
+ 3120n 0 3122n {vdd} 3400n {vdd} 3402n 0
+ 4120n 0 4122n {vdd} 4400n {vdd} 4402n 0
+ 5120n 0 5122n {vdd} 5350n {vdd} 5352n 0
+ 6120n 0 6122n {vdd} 6400n {vdd} 6402n 0
+ 7120n 0 7122n {vdd} 7400n {vdd} 7402n 0
+ 8120n 0 8122n {vdd} 8400n {vdd} 8402n 0
+ 9120n 0 9122n {vdd} 9400n {vdd} 9402n 0
+ 10120n 0 10122n {vdd} 10400n {vdd} 10402n 0
+ 11120n 0 11122n {vdd} 11400n {vdd} 11402n 0
+ 12120n 0 12122n {vdd} 12400n {vdd} 12402n 0
+ 13120n 0 13122n {vdd} 13400n {vdd} 13402n 0
+ 17120n 0 17122n {vdd} 17400n {vdd} 17402n 0
+ 19120n 0 19122n {vdd} 19300n {vdd} 19302n 0
+ 20120n 0 20122n {vdd} 20300n {vdd} 20302n 0
+ 21120n 0 21122n {vdd} 21300n {vdd} 21302n 0
+ 22120n 0 22122n {vdd} 22300n {vdd} 22302n 0
+ 23120n 0 23122n {vdd} 23300n {vdd} 23302n 0
+ 24120n 0 24122n {vdd} 24400n {vdd} 24402n 0)
rpwm pwm_s pwm 200

* zc: 10 ns after hs falls (blanked), 200 ns after, and held high from 5 ns after
* then for dcm: none (continuous), 70 ns before clk (held), 500 ns before clk (set), 70 ns before clk (held)
vzc zc_s 0 pwl(0 0 3410n 0 3412n {vdd} 3420n {vdd} 3422n 0 3600n 0 3602n {vdd} 3950n {vdd} 3952n 0
+ 4405n 0 4407n {vdd} 4950n {vdd} 4952n 0
+ 7030n 0 7032n {vdd} 7060n {vdd} 7062n 0
+ 7600n 0 7602n {vdd} 7900n {vdd} 7902n 0
+ 9030n 0 9032n {vdd} 9060n {vdd} 9062n 0
+ 13600n 0 13602n {vdd} 13640n {vdd} 13642n 0
+ 19450n 0 19452n {vdd} 19500n {vdd} 19502n 0
+ 20450n 0 20452n {vdd} 20500n {vdd} 20502n 0
+ 21450n 0 21452n {vdd} 21500n {vdd} 21502n 0
+ 22450n 0 22452n {vdd} 22500n {vdd} 22502n 0
+ 23450n 0 23452n {vdd} 23500n {vdd} 23502n 0)
rzc zc_s zc 200

* light_load changes in mid-cycle
vload load_s 0 pwl(0 0 2500n 0 2502n {vdd} 9500n {vdd} 9502n 0 13700n 0 13702n {vdd})
rload load_s light_load 200

* start-up: en_int falls in an on-time, rises in the next on-time, light_load set during soft-start, ss_done,
* en_int falls in an off-time, a soft-start in light-load mode with idles, ss_done, en_int falls while clk is high
ven en_s 0 pwl(0 {vdd} 10250n {vdd} 10252n 0 12300n 0 12302n {vdd} 17500n {vdd} 17502n 0 18300n 0 18302n {vdd}
+ 24115n {vdd} 24117n 0)
ren en_s en_int 200
vss ss_s 0 pwl(0 {vdd} 10600n {vdd} 10602n 0 16300n 0 16302n {vdd} 17600n {vdd} 17602n 0 22300n 0 22302n {vdd}
+ 24300n {vdd} 24302n 0)
rss ss_s ss_done 200

xctl vdda 0 clk pwm zc light_load en_int ss_done hs ls_en light_mode zc_on dcm control
cwdcm dcm 0 40f
* erramp's dcm inverter, load estimate
cdcm dcm 0 5f
xdrv vdda_d pvin 0 hs ls_en light_mode gpa gpb gna gnb driver
xps pvin 0 sw gpa gpb gna gnb powerstage
rsw sw out 12.5
vout out 0 1.0

* wire loads, as in the top netlist
cwhs hs 0 40f
cwls ls_en 0 40f
cwmode light_mode 0 60f

* remaining light_mode loads (bias, erramp, zcd), load estimate
cmode light_mode 0 30f

* zc_on to bias and zcd, wire and gate estimate
cwzcon zc_on 0 60f
czcon zc_on 0 10f

.ic v(xctl.arm)=0 v(xctl.armb)={vdd} v(hs)=0 v(xctl.hsb)={vdd}
.ic v(ls_en)={vdd} v(xctl.lsen_n)=0 v(light_mode)=0 v(xctl.mode_n)={vdd} v(xctl.blank)={vdd}
.ic v(en_int)={vdd} v(ss_done)={vdd}

.options klu
.control
save clk pwm zc hs ls_en light_mode dcm vdda i(vctl)
save en_int ss_done zc_on
tran 0.1n 24.8u 0 0.5n
let vh = v(vdda)[0]/2
set vh = "$&vh"

* normal cycle
meas tran hsd trig v(clk) val=$vh rise=1 targ v(hs) val=$vh rise=1
meas tran hsoff trig v(pwm) val=$vh fall=1 targ v(hs) val=$vh fall=1
meas tran hsrep max v(hs) from=0.5u to=1.05u

* late comparator and skipped cycle
meas tran hslate max v(hs) from=1.1u to=1.45u
meas tran hslated trig v(pwm) val=$vh rise=1 td=1.1u targ v(hs) val=$vh rise=1 td=1.1u
meas tran hsskip max v(hs) from=1.5u to=3.1u

* blanking and zero cross in light mode
meas tran lsblank min v(ls_en) from=3.1u to=3.55u
meas tran zcls trig v(zc) val=$vh rise=2 targ v(ls_en) val=$vh fall=1
meas tran blank trig v(hs) val=$vh fall=1 td=4.2u targ v(ls_en) val=$vh fall=1 td=4.2u
meas tran lsnext find v(ls_en) at=5.3u

* dcm: set after an idle, held, cleared by a cycle without zero cross, held in the band, set, held, off with the mode
meas tran dcm_a find v(dcm) at=3.9u
meas tran dcm_b find v(dcm) at=4.5u
meas tran dcm_c find v(dcm) at=5.5u
meas tran dcm_d find v(dcm) at=6.5u
meas tran dcm_e find v(dcm) at=7.5u
meas tran dcm_f find v(dcm) at=8.5u
meas tran dcm_g find v(dcm) at=9.5u
meas tran dcm_h find v(dcm) at=10.25u
meas tran dcmup trig v(clk) val=$vh rise=5 targ v(dcm) val=$vh rise=1

* mode sampled at clk
meas tran modeup when v(light_mode)=$vh rise=1
meas tran modedown when v(light_mode)=$vh fall=1
meas tran ictl avg i(vctl) from=0.1u to=10.1u

let hs_delay = hsd*1e9
let hs_off_delay = hsoff*1e9
let pwm_to_hs = hslated*1e9
let single_ok = hsrep lt vh
let late_start_ok = hslate gt vh
let skip_ok = hsskip lt vh
let blank_ok = lsblank gt vh
let blank_ns = blank*1e9
let zc_to_lsen = zcls*1e9
let lsen_set_ok = lsnext gt vh
let mode_ok = (modeup gt 3.1u) and (modeup lt 3.15u) and (modedown gt 10.1u) and (modedown lt 10.15u)
let control_iq = -ictl*1e6
let mode_delay = (modeup-3.1u)*1e9
echo "hs_delay_ns = $&hs_delay"
echo "hs_off_delay_ns = $&hs_off_delay"
echo "pwm_to_hs_ns = $&pwm_to_hs"
echo "single_ok = $&single_ok"
echo "late_start_ok = $&late_start_ok"
echo "skip_ok = $&skip_ok"
echo "blank_ok = $&blank_ok"
echo "blank_ns = $&blank_ns"
echo "zc_to_lsen_ns = $&zc_to_lsen"
echo "lsen_set_ok = $&lsen_set_ok"
echo "mode_ok = $&mode_ok"
let dcm_ok = (dcm_a lt vh) and (dcm_b gt vh) and (dcm_c gt vh) and (dcm_d lt vh) and (dcm_e lt vh) and (dcm_f gt vh) and (dcm_g gt vh) and (dcm_h lt vh)
let dcm_delay = dcmup*1e9
echo "dcm_ok = $&dcm_ok"
echo "dcm_delay_ns = $&dcm_delay"
echo "mode_delay_ns = $&mode_delay"
echo "control_iq_ua = $&control_iq"

* en_int low at any phase: hs falls at once, no pulse while low, none in the cycle where it rises
meas tran en_hs trig v(en_int) val=$vh fall=1 targ v(hs) val=$vh fall=1 td=10.2u
meas tran off_hs max v(hs) from=10.3u to=12.3u
meas tran off_ls max v(ls_en) from=10.3u to=12.3u
meas tran rise_hs max v(hs) from=12.3u to=13.05u
meas tran first_hs max v(hs) from=13.1u to=13.45u
meas tran late_hs max v(hs) from=17.51u to=18.3u
meas tran clk_hs max v(hs) from=24.13u to=24.8u
let en_off_ok = (off_hs lt vh) and (off_ls lt vh) and (rise_hs lt vh) and (first_hs gt vh) and (late_hs lt vh) and (clk_hs lt vh)
let en_hs_delay = en_hs*1e9

* soft-start: zero-cross path on in pwm mode, light_load held until ss_done, then taken at the next clk
meas tran ss_zcon find v(zc_on) at=13.5u
meas tran ss_lsen min v(ls_en) from=13.45u to=14.05u
meas tran ss_mode max v(light_mode) from=13.7u to=17.05u
meas tran ss_zcoff find v(zc_on) at=16.8u
meas tran ss_modeup when v(light_mode)=$vh rise=2
meas tran ss_dcm max v(dcm) from=18.3u to=22.9u
meas tran ss_dcmup find v(dcm) at=23.6u
let ss_ok = (ss_zcon gt vh) and (ss_lsen lt vh) and (ss_mode lt vh) and (ss_zcoff lt vh) and (ss_modeup gt 17.1u) and (ss_modeup lt 17.15u) and (ss_dcm lt vh) and (ss_dcmup gt vh)
echo "en_hs_delay_ns = $&en_hs_delay"
echo "en_off_ok = $&en_off_ok"
echo "ss_ok = $&ss_ok"
.endc
.end
