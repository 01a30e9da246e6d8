* driver
.subckt driver vdda pvin pgnd hs ls_en light_mode gpa gpb gna gnb

* mode and enable
xmodep light_n light_mode vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum, static input
xmoden light_n light_mode pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlsenp lsen_a ls_en vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum
xlsenn lsen_a ls_en pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlsenbp1 lsen_b ls_en vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum, off the timing path
xlsenbp2 lsen_b light_n vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlsenbn1 lsen_b ls_en lsenb_1 pgnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlsenbn2 lsenb_1 light_n pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate sensing after the buffers
xnlowp1 nlow gna nlow_1 vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ wide nmos puts the trip near 1 v
xnlowp2 nlow_1 gnb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnlown1 nlow gna pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnlown2 nlow gnb pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xphighp1 phigh_n gpa vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ wide pmos puts the trip near pvin - 1 v
xphighp2 phigh_n gpb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xphighn1 phigh_n gpa phigh_1 pgnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphighn2 phigh_1 gpb pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dead-time delays
xnlowd1p nlowd_1 nlow vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum, drives only the rc
xnlowd1n nlowd_1 nlow pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrnlowd nlowd_1 nlowd_2 pgnd sky130_fd_pr__res_high_po w=0.69 l=77  $ about 38 kohm, with 0.1 pf most of the dead time
xcnlowd nlowd_2 pgnd sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 0.1 pf
xnlowd2p nlow_d nlowd_2 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum
xnlowd2n nlow_d nlowd_2 pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xphighd1p phighd_1 phigh_n vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum, drives only the rc
xphighd1n phighd_1 phigh_n pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrphighd phighd_1 phighd_2 pgnd sky130_fd_pr__res_high_po w=0.69 l=110  $ about 54 kohm, longer because the p gates trip earlier in their swing
xcphighd phighd_2 pgnd sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 0.1 pf
xphighd2p phigh_d phighd_2 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum
xphighd2n phigh_d phighd_2 pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* turn-on gating
xponap1 pon_a nlow_d vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum
xponap2 pon_a hs vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xponan1 pon_a nlow_d pona_1 pgnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xponan2 pona_1 hs pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xponbp1 pon_b nlow_d vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ nmos widened for three in series
xponbp2 pon_b hs vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xponbp3 pon_b light_n vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xponbn1 pon_b nlow_d ponb_1 pgnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xponbn2 ponb_1 hs ponb_2 pgnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xponbn3 ponb_2 light_n pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnonap1 non_a phigh_d nona_1 vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ pmos widened for three in series
xnonap2 nona_1 hs nona_2 vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnonap3 nona_2 lsen_a vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnonan1 non_a phigh_d pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnonan2 non_a hs pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnonan3 non_a lsen_a pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnonbp1 non_b phigh_d nonb_1 vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ pmos widened for three in series
xnonbp2 nonb_1 hs nonb_2 vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnonbp3 nonb_2 lsen_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnonbn1 non_b phigh_d pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnonbn2 non_b hs pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnonbn3 non_b lsen_b pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vdda lag
* vdda comes through the board's filter, so on a fast cell ramp it sits volts below pvin and its logic highs read as
* lows on pvin, which would pull the pmos gates down. lag holds all four gates off until vdda is within about 1.2 v of pvin.
xlagsp lag_sense vdda pvin pvin sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ strong pmos, long nmos: trips 1.2 to 1.3 v below pvin
xlagsn lag_sense vdda pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 l=4 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlagip lag_n lag_sense pvin pvin sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum, static in operation
xlagin lag_n lag_sense pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlagp lag lag_n pvin pvin sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlagn lag lag_n pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gpa buffer
xgpa1l gpa1_l lag pvin pvin sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ with 3.3 below it, the drive of 2.5 alone
xgpa1p gpa1 pon_a gpa1_l pvin sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=3.3 ad=0.957 as=0.957 pd=7.18 ps=7.18  $ light load on the vdda logic
xgpa1n gpa1 pon_a pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgpa1o gpa1 lag pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgpa2p gpa2 gpa1 pvin pvin sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ taper of about four
xgpa2n gpa2 gpa1 pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xgpa3p gpa3 gpa2 pvin pvin sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xgpa3n gpa3 gpa2 pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgpa4p gpa gpa3 pvin pvin sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=45 nf=3 ad=8.7 as=8.7 pd=61.16 ps=61.16  $ edges of a few ns into gpa 5.4 pf
xgpa4n gpa gpa3 pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=18 ad=5.22 as=5.22 pd=36.58 ps=36.58

* gpb buffer
xgpb1l gpb1_l lag pvin pvin sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ with 6.7 below it, the drive of 5 alone
xgpb1p gpb1 pon_b gpb1_l pvin sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=6.7 ad=1.943 as=1.943 pd=13.98 ps=13.98  $ light load on the vdda logic
xgpb1n gpb1 pon_b pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgpb1o gpb1 lag pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgpb2p gpb2 gpb1 pvin pvin sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ taper of about four
xgpb2n gpb2 gpb1 pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgpb3p gpb3 gpb2 pvin pvin sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=75 nf=4 ad=10.875 as=16.3125 pd=76.16 ps=114.24
xgpb3n gpb3 gpb2 pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=30 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
xgpb4p gpb gpb3 pvin pvin sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=300 nf=15 ad=46.4 as=46.4 pd=324.64 ps=324.64  $ edges of a few ns into gpb 38 pf
xgpb4n gpb gpb3 pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=120 nf=6 ad=17.4 as=23.2 pd=121.74 ps=162.32

* gna buffer
xgna1p gna1 non_a pvin pvin sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ light load on the vdda logic
xgna1n gna1 non_a pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgna2l gna2_l lag pvin pvin sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ with 6.7 below it, the drive of 5 alone
xgna2p gna2 gna1 gna2_l pvin sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=6.7 ad=1.943 as=1.943 pd=13.98 ps=13.98  $ taper of about four
xgna2n gna2 gna1 pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgna2o gna2 lag pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgna3p gna3 gna2 pvin pvin sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgna3n gna3 gna2 pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgna4p gna gna3 pvin pvin sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=22 nf=2 ad=3.19 as=6.38 pd=22.58 ps=45.16  $ edges of a few ns into gna 2.7 pf, wide nmos holds it off while sw rises
xgna4n gna gna3 pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* gnb buffer
xgnb1p gnb1 non_b pvin pvin sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ light load on the vdda logic
xgnb1n gnb1 non_b pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgnb2l gnb2_l lag pvin pvin sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=40 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ with 13.3 below it, the drive of 10 alone
xgnb2p gnb2 gnb1 gnb2_l pvin sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=13.3 ad=3.857 as=3.857 pd=27.18 ps=27.18  $ taper of about four
xgnb2n gnb2 gnb1 pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgnb2o gnb2 lag pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgnb3p gnb3 gnb2 pvin pvin sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=38 nf=2 ad=5.51 as=11.02 pd=38.58 ps=77.16
xgnb3n gnb3 gnb2 pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=25 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16
xgnb4p gnb gnb3 pvin pvin sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=150 nf=8 ad=21.75 as=27.1875 pd=152.32 ps=190.4  $ edges of a few ns into gnb 19 pf, wide nmos holds it off while sw rises
xgnb4n gnb gnb3 pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=120 nf=6 ad=17.4 as=23.2 pd=121.74 ps=162.32
.ends driver
