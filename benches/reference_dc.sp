reference levels, currents, start from en, line, supply rejection and noise
.include circuits/reference.spice
.csparam vdd={vdd}

* en low for 5 us, then high with a 2 ns edge; the corner's supply until 105 us, then 2.4, 3.0, 3.6 and 4.2 V for
* 50 us each with 2 us ramps; measure.reference reads the last 10 us of each plateau
.param ton=5u tset=105u
.csparam tstop={tset+200u}

* cell through the 10 ohm of the vdda filter, en at vdda through 200 ohm; en follows every supply step, because en
* under vdda turns the start-up's set device on
vbat bat 0 dc {vdd} ac 1 pwl(0 {vdd} {tset} {vdd} {tset+2u} 2.4 {tset+50u} 2.4 {tset+52u} 3.0 {tset+100u} 3.0
+ {tset+102u} 3.6 {tset+150u} 3.6 {tset+152u} 4.2 {tset+200u} 4.2)
rdda bat vdda 10
ven ens 0 dc {vdd} pwl(0 0 {ton} 0 {ton+2n} {vdd} {tset} {vdd} {tset+2u} 2.4 {tset+50u} 2.4 {tset+52u} 3.0
+ {tset+100u} 3.0 {tset+102u} 3.6 {tset+150u} 3.6 {tset+152u} 4.2 {tset+200u} 4.2)
ren ens en 200
cw_en en 0 40f

* ibias: four diode units as in bias, and its wire
vib ib10 ibias 0
xd1 ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2 ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3 ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4 ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_ibias ibias 0 40f

* vref: gates of the supervisor, softstart and, through the join switches, erramp's input pair, and the wire
cgate_vref vbg 0 2.5p
cw_vref vbg 0 60f

xref vdda 0 en vbg ib10 reference

* levels come from transients: the core has a state with no current, and the start-up's window node floats in an
* operating point, which then landed in a wrong state in some mismatch samples at -20 C and 2.4 V
* the operating point for the supply rejection and the noise starts from the running state
.nodeset v(vbg)=1 v(xref.a)=0.68 v(xref.b)=0.68 v(xref.drive)=1.1 v(xref.first)=1.15 v(xref.win)=0
* the default tolerance resolves vbg only to about 1 mV
.options reltol=1e-5

.control
* supply rejection at 1 MHz as attenuation, printed only from a running core
op
let vbg_op = v(vbg)
set vbg_op = "$&vbg_op"
ac lin 1 1meg 1meg
let psrr_1mhz_db = -db(v(vbg)/v(vdda))
if $vbg_op gt 0.9 and $vbg_op lt 1.1
  echo "psrr_1mhz_db = $&psrr_1mhz_db"
end

* output noise density, and r3's share of it
noise v(vbg) vbat dec 1 1k 100k 1
setplot noise1
let noise_1khz_nv = onoise_spectrum[0]*1e9
let noise_100khz_nv = onoise_spectrum[2]*1e9
let r3_sq = onoise_r.xref.xr3_1.rbody[0]^2 + onoise_r.xref.xr3_2.rbody[0]^2 + onoise_r.xref.xr3_3.rbody[0]^2 + onoise_r.xref.xr3_4.rbody[0]^2
let noise_r3_1khz_nv = sqrt(r3_sq)*1e9
if $vbg_op gt 0.9 and $vbg_op lt 1.1
  echo "noise_1khz_nv = $&noise_1khz_nv"
  echo "noise_100khz_nv = $&noise_100khz_nv"
  echo "noise_r3_1khz_nv = $&noise_r3_1khz_nv"
end

* the plateaus at the corner's temperature, then at both ends of the range
save vbg vdda vbat#branch vib#branch
set wr_singlescale
set wr_vecnames
tran 20n $&tstop 0 100n
wrdata levels.dat v(vbg) v(vdda) i(vbat) i(vib)
set temp = -20
tran 20n $&tstop 0 100n
wrdata levels_cold.dat v(vbg) v(vdda) i(vbat) i(vib)
set temp = 85
tran 20n $&tstop 0 100n
wrdata levels_hot.dat v(vbg) v(vdda) i(vbat) i(vib)
.endc
.end
