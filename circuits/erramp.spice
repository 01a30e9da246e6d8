* erramp: folded-cascode error amplifier with its type III network
.subckt erramp vdda agnd vref inn sum fb comp ib_ea dcm

* bias diode and mirrors, all at the same current density
xdiode ib_ea ib_ea vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=6 w=30 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ 9.6 uA, near 0.35 V overdrive
xtail tail ib_ea vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=6 w=60 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ twice ib_ea
xload comp ib_ea vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=6 w=150 ad=43.5 as=43.5 pd=300.58 ps=300.58  $ second stage, five times ib_ea

* cascode gate biases
xbn vcn ib_ea vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=6 w=7.5 ad=2.175 as=2.175 pd=15.58 ps=15.58  $ a quarter of ib_ea
xdn vcn vcn agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=10 w=1.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88  $ weak, folding nodes 0.1 V above the sinks' vdsat at ss
xbp vcp vcn agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=10 w=1.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88  $ copy of dn
xdp vcp vcp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=6 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weak, top sources keep about 0.6 V

* input pair, four units a side, wells on tail
xinn1 fold1 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 l=4 w=72 ad=20.88 as=20.88 pd=144.58 ps=144.58  $ area for 0.5 mV sigma, wide for weak inversion
xinn2 fold1 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 l=4 w=72 ad=20.88 as=20.88 pd=144.58 ps=144.58
xinn3 fold1 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 l=4 w=72 ad=20.88 as=20.88 pd=144.58 ps=144.58
xinn4 fold1 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 l=4 w=72 ad=20.88 as=20.88 pd=144.58 ps=144.58
xref1 fold2 vref tail tail sky130_fd_pr__pfet_g5v0d10v5 l=4 w=72 ad=20.88 as=20.88 pd=144.58 ps=144.58
xref2 fold2 vref tail tail sky130_fd_pr__pfet_g5v0d10v5 l=4 w=72 ad=20.88 as=20.88 pd=144.58 ps=144.58
xref3 fold2 vref tail tail sky130_fd_pr__pfet_g5v0d10v5 l=4 w=72 ad=20.88 as=20.88 pd=144.58 ps=144.58
xref4 fold2 vref tail tail sky130_fd_pr__pfet_g5v0d10v5 l=4 w=72 ad=20.88 as=20.88 pd=144.58 ps=144.58

* folding sinks, mirrored from the inn side
xsink1a fold1 mir agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=10 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ long and strong inversion, low gm for matching
xsink1b fold1 mir agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=10 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink2a fold2 mir agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=10 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink2b fold2 mir agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=10 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcasn1 mir vcn fold1 agnd sky130_fd_pr__nfet_g5v0d10v5 l=1 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ short and wide, low vdsat
xcasn2 out1 vcn fold2 agnd sky130_fd_pr__nfet_g5v0d10v5 l=1 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* top sources and cascodes
xtop1a top1 ib_ea vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=6 w=11.25 ad=3.2625 as=3.2625 pd=23.08 ps=23.08  $ 0.75 ib_ea a side, long for matching
xtop1b top1 ib_ea vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=6 w=11.25 ad=3.2625 as=3.2625 pd=23.08 ps=23.08
xtop2a top2 ib_ea vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=6 w=11.25 ad=3.2625 as=3.2625 pd=23.08 ps=23.08
xtop2b top2 ib_ea vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=6 w=11.25 ad=3.2625 as=3.2625 pd=23.08 ps=23.08
xcasp1 mir vcp top1 vdda sky130_fd_pr__pfet_g5v0d10v5 l=1 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ short and wide, low vdsat
xcasp2 out1 vcp top2 vdda sky130_fd_pr__pfet_g5v0d10v5 l=1 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* second stage and miller compensation
xdrive comp out1 agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=1 w=40 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ gm near 600 uS, and vgs high enough to keep casn2 saturated at ff
xrza out1 rzm agnd sky130_fd_pr__res_high_po w=0.69 l=20  $ 10 kohm, zero just above gbw at full bias
xrzb rzm cz agnd sky130_fd_pr__res_high_po w=0.69 l=15  $ 7.6 kohm more at low bias (discontinuous conduction), where 1/gm2 is four times larger
xshortz rzm dcm_b cz agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ about 500 ohm
xcc1 cz comp sky130_fd_pr__cap_mim_m3_1 w=27 l=30  $ 3.3 pF with cc2, gbw near 10 MHz
xcc2 cz comp sky130_fd_pr__cap_mim_m3_1 w=27 l=30

* dcm inverter, r2 and r3 switches
xdcmp dcm_b dcm vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcmn dcm_b dcm agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshort r2m dcm_b c1 agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ about 1 kohm against 665 kohm, open only in discontinuous conduction
xshort3 fb dcm_b r3x agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=40 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ about 100 ohm beside r3's 2.6 kohm

* r1, 125 kohm
xr1a fb r1a agnd sky130_fd_pr__res_high_po w=0.69 l=51.96  $ 25 kohm strips
xr1b r1a r1b agnd sky130_fd_pr__res_high_po w=0.69 l=51.96
xr1c r1b r1c agnd sky130_fd_pr__res_high_po w=0.69 l=51.96
xr1d r1c r1d agnd sky130_fd_pr__res_high_po w=0.69 l=51.96
xr1e r1d sum agnd sky130_fd_pr__res_high_po w=0.69 l=51.96

* r3 and c3, 2.6 kohm and 62 pF, and 1 Mohm more in series with r3 that dcm puts in
* r2 c3 sets the crossover, 82 kHz at tt and 4.2 V and 134 kHz at 85 C with high passives, which stretch every time
* constant 1.38 times, so both poles sit near 1 MHz and the boost still covers that crossover
xr3 r3x c3 agnd sky130_fd_pr__res_high_po w=0.69 l=4.5  $ with c3 a pole near 1 MHz
xr3b1 fb r3b1 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46  $ 36 strips, so c3's zero and pole nearly cancel and the network acts as type ii
xr3b2 r3b1 r3b2 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr3b3 r3b2 r3b3 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr3b4 r3b3 r3b4 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr3b5 r3b4 r3b5 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr3b6 r3b5 r3b6 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr3b7 r3b6 r3b7 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr3b8 r3b7 r3b8 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr3b9 r3b8 r3b9 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr3b10 r3b9 r3b10 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr3b11 r3b10 r3b11 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr3b12 r3b11 r3b12 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr3b13 r3b12 r3b13 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr3b14 r3b13 r3b14 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr3b15 r3b14 r3b15 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr3b16 r3b15 r3b16 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr3b17 r3b16 r3b17 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr3b18 r3b17 r3b18 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr3b19 r3b18 r3b19 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr3b20 r3b19 r3b20 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr3b21 r3b20 r3b21 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr3b22 r3b21 r3b22 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr3b23 r3b22 r3b23 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr3b24 r3b23 r3b24 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr3b25 r3b24 r3b25 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr3b26 r3b25 r3b26 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr3b27 r3b26 r3b27 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr3b28 r3b27 r3b28 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr3b29 r3b28 r3b29 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr3b30 r3b29 r3b30 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr3b31 r3b30 r3b31 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr3b32 r3b31 r3b32 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr3b33 r3b32 r3b33 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr3b34 r3b33 r3b34 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr3b35 r3b34 r3b35 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr3b36 r3b35 r3x agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xc3u1 sum c3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30.25  $ 1.83 pF units, top plate on sum so the bottom plate's parasitic sits behind r3
xc3u2 sum c3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30.25
xc3u3 sum c3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30.25
xc3u4 sum c3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30.25
xc3u5 sum c3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30.25
xc3u6 sum c3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30.25
xc3u7 sum c3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30.25
xc3u8 sum c3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30.25
xc3u9 sum c3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30.25
xc3u10 sum c3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30.25
xc3u11 sum c3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30.25
xc3u12 sum c3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30.25
xc3u13 sum c3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30.25
xc3u14 sum c3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30.25
xc3u15 sum c3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30.25
xc3u16 sum c3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30.25
xc3u17 sum c3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30.25
xc3u18 sum c3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30.25
xc3u19 sum c3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30.25
xc3u20 sum c3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30.25
xc3u21 sum c3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30.25
xc3u22 sum c3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30.25
xc3u23 sum c3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30.25
xc3u24 sum c3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30.25
xc3u25 sum c3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30.25
xc3u26 sum c3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30.25
xc3u27 sum c3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30.25
xc3u28 sum c3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30.25
xc3u29 sum c3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30.25
xc3u30 sum c3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30.25
xc3u31 sum c3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30.25
xc3u32 sum c3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30.25
xc3u33 sum c3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30.25
xc3u34 sum c3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30.25

* r2, 145 kohm, and 665 kohm more that dcm puts in series
xr2a sum r2a agnd sky130_fd_pr__res_high_po w=0.69 l=60.46  $ 29 kohm strips
xr2b r2a r2b agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr2c r2b r2c agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr2d r2c r2d agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr2e r2d r2m agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr2s1 r2m r2s1 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46  $ 23 strips, r2 5.6 times in discontinuous conduction
xr2s2 r2s1 r2s2 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr2s3 r2s2 r2s3 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr2s4 r2s3 r2s4 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr2s5 r2s4 r2s5 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr2s6 r2s5 r2s6 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr2s7 r2s6 r2s7 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr2s8 r2s7 r2s8 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr2s9 r2s8 r2s9 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr2s10 r2s9 r2s10 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr2s11 r2s10 r2s11 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr2s12 r2s11 r2s12 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr2s13 r2s12 r2s13 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr2s14 r2s13 r2s14 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr2s15 r2s14 r2s15 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr2s16 r2s15 r2s16 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr2s17 r2s16 r2s17 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr2s18 r2s17 r2s18 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr2s19 r2s18 r2s19 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr2s20 r2s19 r2s20 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr2s21 r2s20 r2s21 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr2s22 r2s21 r2s22 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46
xr2s23 r2s22 c1 agnd sky130_fd_pr__res_high_po w=0.69 l=60.46

* c1 and c2, 68 pF and 1.18 pF
xc1u1 c1 comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.82 pF units
xc1u2 c1 comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u3 c1 comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u4 c1 comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u5 c1 comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u6 c1 comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u7 c1 comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u8 c1 comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u9 c1 comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u10 c1 comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u11 c1 comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u12 c1 comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u13 c1 comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u14 c1 comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u15 c1 comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u16 c1 comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u17 c1 comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u18 c1 comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u19 c1 comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u20 c1 comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u21 c1 comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u22 c1 comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u23 c1 comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u24 c1 comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u25 c1 comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u26 c1 comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u27 c1 comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u28 c1 comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u29 c1 comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u30 c1 comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u31 c1 comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u32 c1 comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u33 c1 comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u34 c1 comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u35 c1 comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u36 c1 comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u37 c1 comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u38 c1 comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2a sum comp sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2  $ with r2 a pole near 950 kHz
xc2b sum comp sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
.ends erramp
