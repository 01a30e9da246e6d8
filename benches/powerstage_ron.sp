powerstage on-resistance at 3.0 V gate drive
.include circuits/powerstage.spice
.param drive=3.0
vin pvin 0 {vdd}

* pmos, both segments
xpf pvin 0 swpf gpon gpon 0 0 powerstage
ipf swpf 0 100m

* pmos, segment a
xpa pvin 0 swpa gpon pvin 0 0 powerstage
ipa swpa 0 100m

* nmos, both segments
xnf pvin 0 swnf pvin pvin gnon gnon powerstage
inf pvin swnf 100m

* nmos, segment a
xna pvin 0 swna pvin pvin gnon 0 powerstage
ina pvin swna 100m

vgp gpon 0 {vdd-drive}
vgn gnon 0 {drive}

* gate capacitance with the switch on and its drain at its source
xcp pvin 0 pvin gcp gcp 0 0 powerstage
vcp gcp 0 dc {vdd-drive} ac 1
xcn pvin 0 0 pvin pvin gcn gcn powerstage
vcn gcn 0 dc {drive} ac 1

.control
save pvin swpf swpa swnf swna
op
let rp = (v(pvin)-v(swpf))/0.1
let rpa = (v(pvin)-v(swpa))/0.1
let rn = v(swnf)/0.1
let rna = v(swna)/0.1
echo "rp_ohm = $&rp"
echo "rn_ohm = $&rn"
echo "rpa_ohm = $&rpa"
echo "rna_ohm = $&rna"
save i(vcp) i(vcn)
ac lin 1 1meg 1meg
let cgp = abs(imag(i(vcp)))/(2*pi*1e6)*1e12
let cgn = abs(imag(i(vcn)))/(2*pi*1e6)*1e12
echo "cg_p_pf = $&cgp"
echo "cg_n_pf = $&cgn"
.endc
.end
