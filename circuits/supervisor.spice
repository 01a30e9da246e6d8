* supervisor
.subckt supervisor vdda agnd en vref ibias en_int

* en input, ratioed against a weak load
* no bias is used here, because the reference that feeds ibias is itself off while en is low
xenin en_stage en agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=1 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ wide, so en_on stays under 0.93 V at ss, -20 C and 4.2 V
xenl1 en_stage agnd en_load1 vdda sky130_fd_pr__pfet_g5v0d10v5 l=20 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ load, 0.3 to 0.7 uA over the corners
xenl2 en_load1 agnd en_load2 vdda sky130_fd_pr__pfet_g5v0d10v5 l=20 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xenl3 en_load2 agnd en_load3 vdda sky130_fd_pr__pfet_g5v0d10v5 l=20 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xenl4 en_load3 agnd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=20 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xenfb en_stage en_ok vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=20 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ four loads more while en is low, 70 to 100 mV of hysteresis
xenip en_ok en_stage vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum logic
xeninn en_ok en_stage agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenbp en_b en_ok vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenbn en_b en_ok agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias copy into the pmos gate, off while en is low
xbc bias_copy ibias agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ a quarter unit, 0.55 uA
xbs bias_shift en_ok bias_copy agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbl pbias pbias bias_shift agnd sky130_fd_pr__nfet_g5v0d10v5 l=1 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ level shift, see below
xbd pbias pbias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=4 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ copies of w=2 carry about 0.35 uA
xboff pbias en_ok vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* the level shift keeps pbias a diode drop above agnd, so the copies never switch fully on while vdda is too low for the pmos diode
* without it en_int pulsed high near 1.3 V on a power-up ramp

* leak reference, flows without bias
xlk1 leak en_b leak1 vdda sky130_fd_pr__pfet_g5v0d10v5 l=20 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as the en load
xlk2 leak1 en_b leak2 vdda sky130_fd_pr__pfet_g5v0d10v5 l=20 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlk3 leak2 en_b leak3 vdda sky130_fd_pr__pfet_g5v0d10v5 l=20 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlk4 leak3 en_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=20 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlkd leak leak agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=4 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* uvlo divider, 32 units, sense at 12 from the bottom
* the bottom unit is shorted while uvlo is low, so vdda rises through 31/11 vref and falls through 32/12 vref
xdsw div_top en_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ wide, its drop moves the thresholds by under 1 mV
xdsh div1 uvlo_b agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 0.6 kohm against a 75 kohm unit
xr1 div1 agnd agnd sky130_fd_pr__res_high_po w=0.69 l=158  $ 75 kohm units, 1.5 uA at 3.6 V
xr2 div2 div1 agnd sky130_fd_pr__res_high_po w=0.69 l=158
xr3 div3 div2 agnd sky130_fd_pr__res_high_po w=0.69 l=158
xr4 div4 div3 agnd sky130_fd_pr__res_high_po w=0.69 l=158
xr5 div5 div4 agnd sky130_fd_pr__res_high_po w=0.69 l=158
xr6 div6 div5 agnd sky130_fd_pr__res_high_po w=0.69 l=158
xr7 div7 div6 agnd sky130_fd_pr__res_high_po w=0.69 l=158
xr8 div8 div7 agnd sky130_fd_pr__res_high_po w=0.69 l=158
xr9 div9 div8 agnd sky130_fd_pr__res_high_po w=0.69 l=158
xr10 div10 div9 agnd sky130_fd_pr__res_high_po w=0.69 l=158
xr11 div11 div10 agnd sky130_fd_pr__res_high_po w=0.69 l=158
xr12 sense div11 agnd sky130_fd_pr__res_high_po w=0.69 l=158
xr13 div13 sense agnd sky130_fd_pr__res_high_po w=0.69 l=158
xr14 div14 div13 agnd sky130_fd_pr__res_high_po w=0.69 l=158
xr15 div15 div14 agnd sky130_fd_pr__res_high_po w=0.69 l=158
xr16 div16 div15 agnd sky130_fd_pr__res_high_po w=0.69 l=158
xr17 div17 div16 agnd sky130_fd_pr__res_high_po w=0.69 l=158
xr18 div18 div17 agnd sky130_fd_pr__res_high_po w=0.69 l=158
xr19 div19 div18 agnd sky130_fd_pr__res_high_po w=0.69 l=158
xr20 div20 div19 agnd sky130_fd_pr__res_high_po w=0.69 l=158
xr21 div21 div20 agnd sky130_fd_pr__res_high_po w=0.69 l=158
xr22 div22 div21 agnd sky130_fd_pr__res_high_po w=0.69 l=158
xr23 div23 div22 agnd sky130_fd_pr__res_high_po w=0.69 l=158
xr24 div24 div23 agnd sky130_fd_pr__res_high_po w=0.69 l=158
xr25 div25 div24 agnd sky130_fd_pr__res_high_po w=0.69 l=158
xr26 div26 div25 agnd sky130_fd_pr__res_high_po w=0.69 l=158
xr27 div27 div26 agnd sky130_fd_pr__res_high_po w=0.69 l=158
xr28 div28 div27 agnd sky130_fd_pr__res_high_po w=0.69 l=158
xr29 div29 div28 agnd sky130_fd_pr__res_high_po w=0.69 l=158
xr30 div30 div29 agnd sky130_fd_pr__res_high_po w=0.69 l=158
xr31 div31 div30 agnd sky130_fd_pr__res_high_po w=0.69 l=158
xr32 div_top div31 agnd sky130_fd_pr__res_high_po w=0.69 l=158

* uvlo comparator, high only while sense is above vref and the bias flows
xut uvlo_tail pbias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xui1 uvlo_first sense uvlo_tail uvlo_tail sky130_fd_pr__pfet_g5v0d10v5 l=2 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 16 um2 a side, about 6 mV sigma
xui2 uvlo_mirror vref uvlo_tail uvlo_tail sky130_fd_pr__pfet_g5v0d10v5 l=2 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xum1 uvlo_mirror uvlo_mirror agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xum2 uvlo_first uvlo_mirror agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xucs uvlo_cmp uvlo_first agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=2 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice the mirror at twice its current
xuop uvlo_cmp pbias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ the only pull-up
xuc uvlo_cmp agnd sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ 0.5 pF, see below
xulk uvlo_cmp leak agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=4 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ a quarter of the leak reference, low without bias
xuoff uvlo_cmp en_b agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xuip uvlo_b uvlo_cmp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xuin uvlo_b uvlo_cmp agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xubp uvlo uvlo_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xubn uvlo uvlo_b agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the copy takes about 4 us to charge the cap, and the first stage discharges it at once
* on a supply ramp the first stage settles after the copies turn on, so without the cap the output pulsed high

* ref_ok threshold, 7/10 of two diodes near the density of the ibias units
xrpc1 ref_diode pbias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrpc2 ref_diode pbias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrd1 ref_diode ref_diode ref_mid agnd sky130_fd_pr__nfet_g5v0d10v5 l=8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 0.45 uA in quarter units
xrd2 ref_mid ref_diode agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1 ref1 agnd agnd sky130_fd_pr__res_high_po w=0.35 l=500  $ 0.5 Mohm units, 0.25 uA
xt2 ref2 ref1 agnd sky130_fd_pr__res_high_po w=0.35 l=500
xt3 ref3 ref2 agnd sky130_fd_pr__res_high_po w=0.35 l=500
xt4 ref4 ref3 agnd sky130_fd_pr__res_high_po w=0.35 l=500
xt5 ref5 ref4 agnd sky130_fd_pr__res_high_po w=0.35 l=500
xt6 ref6 ref5 agnd sky130_fd_pr__res_high_po w=0.35 l=500
xt7 ref_limit ref6 agnd sky130_fd_pr__res_high_po w=0.35 l=500
xt8 ref8 ref_limit agnd sky130_fd_pr__res_high_po w=0.35 l=500
xt9 ref9 ref8 agnd sky130_fd_pr__res_high_po w=0.35 l=500
xt10 ref_diode ref9 agnd sky130_fd_pr__res_high_po w=0.35 l=500

* ref_ok comparator, high only while vref is above ref_limit and the bias flows
xrt ref_tail pbias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xri1 ref_first vref ref_tail ref_tail sky130_fd_pr__pfet_g5v0d10v5 l=2 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as the uvlo pair
xri2 ref_mirror ref_limit ref_tail ref_tail sky130_fd_pr__pfet_g5v0d10v5 l=2 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrm1 ref_mirror ref_mirror agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrm2 ref_first ref_mirror agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrcs ref_cmp ref_first agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=2 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrop ref_cmp pbias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrc ref_cmp agnd sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xrlk ref_cmp leak agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=4 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xroff ref_cmp en_b agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrip ref_b ref_cmp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrin ref_b ref_cmp agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrbp ref_ok ref_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrbn ref_ok ref_b agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* en_int
xap1 en_int_b en_ok vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xap2 en_int_b uvlo vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xap3 en_int_b ref_ok vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xan1 en_int_b en_ok and1 agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ three in series
xan2 and1 uvlo and2 agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xan3 and2 ref_ok agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xop en_int en_int_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drives about 100 fF of gates and wire
xon en_int en_int_b agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends supervisor
