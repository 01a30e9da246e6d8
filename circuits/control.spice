* control
.subckt control vdda agnd clk pwm zc light_load en_int ss_done hs ls_en light_mode zc_on dcm

* enable, every latch held reset while en_int is low
xenbp en_b en_int vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum
xenbn en_b en_int agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* armed latch, set by clk, cleared by hs
xarmp0 arm_0 en_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xarmp1 arm hs arm_1 vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ minimum logic throughout
xarmp2 arm_1 armb arm_0 vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xarmn1 arm hs agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xarmn2 arm armb agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xarmn3 arm en_b agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xarmbp1 armb clk armb_1 vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ minimum
xarmbp2 armb_1 arm vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xarmbn1 armb clk agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xarmbn2 armb arm agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pwm latch, reset while pwm is low
xpwmnp pwm_n pwm vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum
xpwmnn pwm_n pwm agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhsp0 hs_0 en_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=12 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ wide, so hs rises as fast as with two in series
xhsp1 hs pwm_n hs_1 vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ drives the driver inputs
xhsp2 hs_1 hsb hs_0 vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xhsn1 hs pwm_n agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhsn2 hs hsb agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhsn3 hs en_b agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhsbp1 hsb_p pwm vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ nmos doubled for the series pair
xhsbp2 hsb_p arm vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhsbp3 hsb hs hsb_p vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhsbn1 hsb pwm hsb_1 agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhsbn2 hsb_1 arm agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhsbn3 hsb hs agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* blanking after hs falls
xblankp blank_r hs vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum, the resistor sets the charge
xblankn blank hs agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clears the capacitor within 2 ns
xrblank blank_r blank agnd sky130_fd_pr__res_high_po w=0.69 l=250  $ about 118 kohm, 34 ns at tt and 25 ns fast and cold with the passives low
xcblank blank agnd sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ 0.4 pf
xblank1p blank_n blank vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum, sees the slow rc edge
xblank1n blank_n blank agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xblank2p blank_done blank_n vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum
xblank2n blank_done blank_n agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* zero-cross latch, held set in pwm mode once soft-start is done
xlsennp1 lsen_n hs lsenn_1 vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ pmos widened for three in series
xlsennp2 lsenn_1 zc_off lsenn_2 vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlsennp3 lsenn_2 ls_en vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlsennn1 lsen_n hs agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlsennn2 lsen_n zc_off agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlsennn3 lsen_n ls_en agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlsenp0 lsen_v en_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ wide, ls_en rises as before
xlsenp1 lsen_p zc lsen_v vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ nmos widened for three in series
xlsenp2 lsen_p blank_done lsen_v vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlsenp3 lsen_p zc_on lsen_v vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlsenp4 ls_en lsen_n lsen_p vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlsenn1 ls_en zc lsen_1 agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlsenn2 lsen_1 blank_done lsen_2 agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlsenn3 lsen_2 zc_on agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlsenn4 ls_en lsen_n agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlsenn5 ls_en en_b agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mode latch, transparent while en_int is low, held from en_int until ss_done, then while clk is high
xopenp1 open_n clk vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum
xopenp2 open_n ss_done vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xopenn1 open_n clk open_1 agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xopenn2 open_1 ss_done agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgatep1 open en_int vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum
xgatep2 open open_n vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgaten1 open en_int gate_1 agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgaten2 gate_1 open_n agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadnp load_n light_load vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum
xloadnn load_n light_load agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmodesp1 mode_s open vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum
xmodesp2 mode_s light_load vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmodesn1 mode_s open modes_1 agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmodesn2 modes_1 light_load agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmoderp1 mode_r open vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum
xmoderp2 mode_r load_n vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmodern1 mode_r open moder_1 agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmodern2 moder_1 load_n agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmodep1 light_mode mode_s vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drives five blocks
xmodep2 light_mode mode_n vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmoden1 light_mode mode_s mode_1 agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmoden2 mode_1 mode_n agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmodenp1 mode_n mode_r vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum
xmodenp2 mode_n light_mode vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmodenn1 mode_n mode_r moden_1 agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmodenn2 moden_1 light_mode agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* conduction detector, cleared while hs is high after clk falls
* any: the zero-cross latch was reset in this cycle. idle: it has stayed reset for about 200 ns.
* both can only rise while clk is high, so the dcm latch cannot race the next hs
xclkbp clk_b clk vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum
xclkbn clk_b clk agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstnp1 rst_n hs vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum
xrstnp2 rst_n clk_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrstnn1 rst_n hs rstn_1 agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrstnn2 rstn_1 clk_b agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrstp rst rst_n vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drives the wide idle discharge
xrstn rst rst_n agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xanyp1 any ls_en vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum nand latch, set by ls_en low
xanyp2 any any_n vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xanyn1 any ls_en any_1 agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xanyn2 any_1 any_n agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xanynp1 any_n rst_n vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xanynp2 any_n any vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xanynn1 any_n rst_n anyn_1 agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xanynn2 anyn_1 any agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xidlep idle_r ls_en vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ the resistor sets the charge
xridlea idle_r idle_m agnd sky130_fd_pr__res_high_po w=0.69 l=170  $ 80 kohm strips, rc of 290 ns gives 200 ns at the trip
xridleb idle_m idle agnd sky130_fd_pr__res_high_po w=0.69 l=170
xcidle idle agnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pf
xidlen idle rst agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ clears 1.8 pf within the shortest on-time
xearly1p early_n idle vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=2 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long, limits the current on the slow rc edge
xearly1n early_n idle agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xearly2p early early_n vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum
xearly2n early early_n agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dcm latch, transparent while clk is high: set after an idle, cleared by a cycle without a zero cross, held between
* held reset until ss_done
xdcmsp1 dcm_s clk vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum
xdcmsp2 dcm_s early vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcmsn1 dcm_s clk dcms_1 agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcmsn2 dcms_1 early agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcmrp1 dcm_r clk vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum
xdcmrp2 dcm_r any_n vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcmrn1 dcm_r clk dcmr_1 agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcmrn2 dcmr_1 any_n agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcmp1 dcm_q dcm_s vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum
xdcmp2 dcm_q dcm_n vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcmn1 dcm_q dcm_s dcm_1 agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcmn2 dcm_1 dcm_n agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcmnp1 dcm_n dcm_r vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcmnp2 dcm_n dcm_q vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcmnp3 dcm_n ss_done vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcmnn1 dcm_n dcm_r dcmn_1 agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcmnn2 dcmn_1 dcm_q dcmn_2 agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcmnn3 dcmn_2 ss_done agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dcm only in light-load mode, so it falls with light_mode at the clk that ends the mode
xdcmop1 dcmo_1 dcm_n vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ nor, pmos doubled for the series pair
xdcmop2 dcm mode_n dcmo_1 vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdcmon1 dcm dcm_n agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdcmon2 dcm mode_n agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* zero-cross path, in light-load mode and until ss_done
xzconp1 zc_on mode_n vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drives bias, zcd and the latch
xzconp2 zc_on ss_done vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xzconn1 zc_on mode_n zcon_1 agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xzconn2 zcon_1 ss_done agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xzcoffp zc_off zc_on vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum
xzcoffn zc_off zc_on agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends control
