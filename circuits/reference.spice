* reference
.subckt reference vdda agnd en vbg ib10

* enable
xenp en_b en vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenn en_b en agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoff mirror en vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdoff drive en_b agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mirror, 2 uA a unit with 0.5 V across its source resistors
* a unit's mismatch reaches vbg almost one for one, so the resistors take half the gate drive and the units are large
xrsa1 a_source a_source1 agnd sky130_fd_pr__res_high_po w=2 l=768  $ 125 kohm at w=2, four times the area of a w=1 strip
xrsa2 a_source1 vdda agnd sky130_fd_pr__res_high_po w=2 l=768
xpa a mirror a_source a_source sky130_fd_pr__pfet_g5v0d10v5 l=20 w=60 ad=17.4 as=17.4 pd=120.58 ps=120.58
xrsb1 b_source b_source1 agnd sky130_fd_pr__res_high_po w=2 l=768
xrsb2 b_source1 vdda agnd sky130_fd_pr__res_high_po w=2 l=768
xpb b mirror b_source b_source sky130_fd_pr__pfet_g5v0d10v5 l=20 w=60 ad=17.4 as=17.4 pd=120.58 ps=120.58
xrsout1 out_source out_source1 agnd sky130_fd_pr__res_high_po w=2 l=768
xrsout2 out_source1 vdda agnd sky130_fd_pr__res_high_po w=2 l=768
xpout vbg mirror out_source out_source sky130_fd_pr__pfet_g5v0d10v5 l=20 w=60 ad=17.4 as=17.4 pd=120.58 ps=120.58
xrsm master_source vdda agnd sky130_fd_pr__res_high_po w=1 l=384
xpm mirror mirror master_source master_source sky130_fd_pr__pfet_g5v0d10v5 l=20 w=120 ad=34.8 as=34.8 pd=240.58 ps=240.58  $ two units, so the start-up pull-down and xdrv share 4 uA
xrsi ib10_source vdda agnd sky130_fd_pr__res_high_po w=1 l=153
xpi ib10 mirror ib10_source ib10_source sky130_fd_pr__pfet_g5v0d10v5 l=5 w=75 ad=21.75 as=21.75 pd=150.58 ps=150.58  $ five units' w/l at a quarter of their length, for less capacitance on mirror

* core: one pnp at a, 48 behind r0 at b, r1 from each to agnd
xqa agnd agnd a sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb1 agnd agnd ptat sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb2 agnd agnd ptat sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb3 agnd agnd ptat sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb4 agnd agnd ptat sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb5 agnd agnd ptat sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb6 agnd agnd ptat sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb7 agnd agnd ptat sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb8 agnd agnd ptat sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb9 agnd agnd ptat sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb10 agnd agnd ptat sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb11 agnd agnd ptat sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb12 agnd agnd ptat sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb13 agnd agnd ptat sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb14 agnd agnd ptat sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb15 agnd agnd ptat sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb16 agnd agnd ptat sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb17 agnd agnd ptat sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb18 agnd agnd ptat sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb19 agnd agnd ptat sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb20 agnd agnd ptat sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb21 agnd agnd ptat sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb22 agnd agnd ptat sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb23 agnd agnd ptat sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb24 agnd agnd ptat sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb25 agnd agnd ptat sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb26 agnd agnd ptat sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb27 agnd agnd ptat sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb28 agnd agnd ptat sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb29 agnd agnd ptat sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb30 agnd agnd ptat sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb31 agnd agnd ptat sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb32 agnd agnd ptat sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb33 agnd agnd ptat sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb34 agnd agnd ptat sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb35 agnd agnd ptat sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb36 agnd agnd ptat sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb37 agnd agnd ptat sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb38 agnd agnd ptat sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb39 agnd agnd ptat sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb40 agnd agnd ptat sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb41 agnd agnd ptat sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb42 agnd agnd ptat sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb43 agnd agnd ptat sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb44 agnd agnd ptat sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb45 agnd agnd ptat sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb46 agnd agnd ptat sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb47 agnd agnd ptat sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb48 agnd agnd ptat sky130_fd_pr__pnp_05v5_W3p40L3p40
xr0 b ptat agnd sky130_fd_pr__res_high_po w=2 l=690  $ 112 kohm, sets the slope against temperature
xr1a1 a r1a1 agnd sky130_fd_pr__res_high_po w=1 l=384  $ r1, 5 units of 125 kohm
xr1a2 r1a1 r1a2 agnd sky130_fd_pr__res_high_po w=1 l=384
xr1a3 r1a2 r1a3 agnd sky130_fd_pr__res_high_po w=1 l=384
xr1a4 r1a3 r1a4 agnd sky130_fd_pr__res_high_po w=1 l=384
xr1a5 r1a4 agnd agnd sky130_fd_pr__res_high_po w=1 l=384
xr1b1 b r1b1 agnd sky130_fd_pr__res_high_po w=1 l=384
xr1b2 r1b1 r1b2 agnd sky130_fd_pr__res_high_po w=1 l=384
xr1b3 r1b2 r1b3 agnd sky130_fd_pr__res_high_po w=1 l=384
xr1b4 r1b3 r1b4 agnd sky130_fd_pr__res_high_po w=1 l=384
xr1b5 r1b4 agnd agnd sky130_fd_pr__res_high_po w=1 l=384
xca a agnd sky130_fd_pr__cap_mim_m3_1 w=70 l=70  $ 10 pF
* a settles through its pnp, b through r0 and the input pair's gates; without the capacitor on a the loop ran as a relaxation
* oscillator at ss_cold after a supply ramp, and a larger one lets a lag b on a slow ramp, which holds the core low

* output: vbg is r3 times a unit's current, 4/5 of r1
xr3_1 vbg r3_1 agnd sky130_fd_pr__res_high_po w=1 l=384
xr3_2 r3_1 r3_2 agnd sky130_fd_pr__res_high_po w=1 l=384
xr3_3 r3_2 r3_3 agnd sky130_fd_pr__res_high_po w=1 l=384
xr3_4 r3_3 agnd agnd sky130_fd_pr__res_high_po w=1 l=394.5  $ sets the level
xcvbg vbg agnd sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* amplifier
xtail tail mirror vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=16 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ about 2 uA, no resistor: the tail sits 0.5 V under vdda at 2.4 V, ss, -20 C
xin1 first a tail tail sky130_fd_pr__pfet_g5v0d10v5 l=20 w=400 ad=116 as=116 pd=800.58 ps=800.58  $ 8000 um2: the offset reaches vbg about six times
xin2 drive b tail tail sky130_fd_pr__pfet_g5v0d10v5 l=20 w=400 ad=116 as=116 pd=800.58 ps=800.58
xstart drive vbg tail tail sky130_fd_pr__pfet_g5v0d10v5 l=20 w=40 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ steers the tail to drive only while vbg is below b, that is while the core is off
xlfirst1 first first load_first1 agnd sky130_fd_pr__nfet_g5v0d10v5 l=18 w=12 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ four in series, 0.35 V over threshold
xlfirst2 load_first1 first load_first2 agnd sky130_fd_pr__nfet_g5v0d10v5 l=18 w=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlfirst3 load_first2 first load_first3 agnd sky130_fd_pr__nfet_g5v0d10v5 l=18 w=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlfirst4 load_first3 first agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=18 w=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlout1 drive first load_out1 agnd sky130_fd_pr__nfet_g5v0d10v5 l=18 w=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlout2 load_out1 first load_out2 agnd sky130_fd_pr__nfet_g5v0d10v5 l=18 w=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlout3 load_out2 first load_out3 agnd sky130_fd_pr__nfet_g5v0d10v5 l=18 w=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlout4 load_out3 first agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=18 w=12 ad=3.48 as=3.48 pd=24.58 ps=24.58

* second stage, compensated at drive
xdrv mirror drive agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=18 w=11 ad=3.19 as=3.19 pd=22.58 ps=22.58  $ gate at first's level at the master's current
xrd drive drive_lead agnd sky130_fd_pr__res_high_po w=1 l=100  $ 33 kohm, zero near 240 kHz
xcd drive_lead agnd sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pF

* start-up
* win is held at vdda while en is low and follows vdda on a supply ramp; while it is high drive is tied to mirror, so
* the master and xdrv conduct as a pair of diodes, and xclear, driven from the load, ends it once the amplifier has its bias
xcwin vdda win sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xset win en vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclear win first agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=18 w=12 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ one load device alone, four times the load's current
xtie drive win tied agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtieen tied en mirror agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ open while en is low, when win is high and the off devices hold drive and mirror apart
* a pull-down of mirror under 3 uA, which the master supplies once running; it alone restarts a core that stops with en high
xpull1 mirror en pull1 agnd sky130_fd_pr__nfet_g5v0d10v5 l=20 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull2 pull1 en pull2 agnd sky130_fd_pr__nfet_g5v0d10v5 l=20 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull3 pull2 en pull3 agnd sky130_fd_pr__nfet_g5v0d10v5 l=20 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull4 pull3 en pull4 agnd sky130_fd_pr__nfet_g5v0d10v5 l=20 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull5 pull4 en pull5 agnd sky130_fd_pr__nfet_g5v0d10v5 l=20 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull6 pull5 en pull6 agnd sky130_fd_pr__nfet_g5v0d10v5 l=20 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull7 pull6 en pull7 agnd sky130_fd_pr__nfet_g5v0d10v5 l=20 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull8 pull7 en pull8 agnd sky130_fd_pr__nfet_g5v0d10v5 l=20 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull9 pull8 en pull9 agnd sky130_fd_pr__nfet_g5v0d10v5 l=20 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull10 pull9 en agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=20 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends reference
