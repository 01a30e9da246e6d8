* bias: copies ibias to every block
.subckt bias vdda agnd ibias en_int ss_done light_mode zc_on dcm ib_ea ib_cmp ib_ramp ib_zcd ib_ss

* copy gates, grounded while en_int is low so every copy is off
* the diodes keep ibias, which the supervisor's own copies read
xenp en_b en_int vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenn en_b en_int agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgate ibias en_int ibg agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ carries no dc current
xgoff ibg en_b agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xssp ss_b ss_done vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xssn ss_b ss_done agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mode inverters
xinvp light_b light_mode vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvn light_b light_mode agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdcmp dcm_b dcm vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcmn dcm_b dcm agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference, four units like the outputs so the ratio holds at every corner
xref1 ibias ibias agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref2 ibias ibias agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref3 ibias ibias agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref4 ibias ibias agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ib_ea, 2.5 uA units: one always, three unless conduction is discontinuous
xea1 ib_ea ibg agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xea2 eaf ibg agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xea3 eaf ibg agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xea4 eaf ibg agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeas ib_ea dcm_b eaf agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ switch, under 20 mV at 7.5 uA

* ib_cmp, the same split
xcm1 ib_cmp ibg agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcm2 cmf ibg agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcm3 cmf ibg agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcm4 cmf ibg agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcms ib_cmp light_b cmf agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ib_ramp, never switched
xrp1 ib_ramp ibg agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp2 ib_ramp ibg agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp3 ib_ramp ibg agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp4 ib_ramp ibg agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ib_zcd, while the zero-cross path runs
xzc1 zcf ibg agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzc2 zcf ibg agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzc3 zcf ibg agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzc4 zcf ibg agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzcs ib_zcd zc_on zcf agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ib_ss, soft-start only
xss1 ssf ibg agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsss ib_ss ss_b ssf agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bias
