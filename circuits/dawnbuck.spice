* dawnbuck
.include bias.spice
.include erramp.spice
.include ramp.spice
.include pwmcomp.spice
.include zcd.spice
.include control.spice
.include driver.spice
.include powerstage.spice
.include supervisor.spice
.include softstart.spice

.subckt dawnbuck pvin vdda pgnd agnd sw fb vref ibias clk light_load en

* package and strap resistance, 30 mohm each
rpvin pvin pvin_i sky130_fd_pr__res_generic_m5 w=100 l=109
rpgnd pgnd pgnd_i sky130_fd_pr__res_generic_m5 w=100 l=109
rsw sw_i sw sky130_fd_pr__res_generic_m5 w=100 l=109

xsup vdda agnd en vref ibias en_int supervisor
xss vdda agnd en_int ib_ss vref valley comp sum vref_ss ss_done softstart
xbias vdda agnd ibias en_int ss_done light_mode zc_on dcm ib_ea ib_cmp ib_ramp ib_zcd ib_ss bias
xea vdda agnd vref_ss sum sum fb comp ib_ea dcm erramp
xramp vdda agnd clk ib_ramp ramp valley ramp
xcmp vdda agnd comp ramp ib_cmp pwm pwmcomp
xzcd vdda agnd pgnd_i sw_i zc_on ib_zcd zc zcd
xctl vdda agnd clk pwm zc light_load en_int ss_done hs ls_en light_mode zc_on dcm control
xdrv vdda pvin_i pgnd_i hs ls_en light_mode gpa gpb gna gnb driver
xps pvin_i pgnd_i sw_i gpa gpb gna gnb powerstage

* estimated wire loads, 0.2 fF/um of routing
cw_fb fb agnd 60f
cw_comp comp agnd 40f
cw_ramp ramp agnd 40f
cw_pwm pwm agnd 30f
cw_zc zc agnd 40f
cw_hs hs agnd 40f
cw_lsen ls_en agnd 40f
cw_mode light_mode agnd 60f
cw_dcm dcm agnd 40f
cw_en en agnd 40f
cw_enint en_int agnd 60f
cw_ss ss_done agnd 60f
cw_vrefss vref_ss agnd 40f
cw_valley valley agnd 40f
cw_zcon zc_on agnd 60f
cw_sum sum agnd 20f
cw_gpa gpa pgnd_i 0.4p
cw_gpb gpb pgnd_i 1p
cw_gna gna pgnd_i 0.4p
cw_gnb gnb pgnd_i 1p
cw_sw sw_i pgnd_i 2p
.ends dawnbuck
