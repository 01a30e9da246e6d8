* softstart
.subckt softstart vdda agnd en_int ib_ss vref valley comp sum vref_ss ss_done

* bias from one 2.5 uA unit of ib_ss
xbias ib_ss ib_ss vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=4 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 2.5 uA, the floor's tail is a copy
xbiasoff ib_ss run vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum, only holds the copies off
xtail tail ib_ss vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=6 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.4 uA, a quarter of it charges ramp at 5 mV/us

* follower pair
* the wells sit on vdda, because on tail their gate capacitance would carry the tail's fall at the handover into vref
xref1 mirror pair_ref src_ref vdda sky130_fd_pr__pfet_g5v0d10v5 l=20 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 400 um2 units for the handover's offset, weak inversion for the taper
xref2 mirror pair_ref src_ref vdda sky130_fd_pr__pfet_g5v0d10v5 l=20 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xref3 mirror pair_ref src_ref vdda sky130_fd_pr__pfet_g5v0d10v5 l=20 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xref4 mirror pair_ref src_ref vdda sky130_fd_pr__pfet_g5v0d10v5 l=20 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfol ramp ramp src_ramp vdda sky130_fd_pr__pfet_g5v0d10v5 l=20 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ one unit charges ramp
xsen1 sense_drain ramp src_ramp vdda sky130_fd_pr__pfet_g5v0d10v5 l=20 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ three feed the detector
xsen2 sense_drain ramp src_ramp vdda sky130_fd_pr__pfet_g5v0d10v5 l=20 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsen3 sense_drain ramp src_ramp vdda sky130_fd_pr__pfet_g5v0d10v5 l=20 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* degeneration, so the taper spans about 270 mV with a time constant near 55 us
* with 22 us over 110 mV the output overshot 46 mV at no load in light-load mode, because comp could not fall to
* its discontinuous level before the handover
xdegr tail src_ref agnd sky130_fd_pr__res_high_po w=0.35 l=300  $ 0.3 Mohm a side
xdegm tail src_ramp agnd sky130_fd_pr__res_high_po w=0.35 l=300

* mirror of the reference side
xmd1 mirror mirror agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=20 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ weak inversion, so the area sets the match
xmd2 mirror mirror agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=20 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmd3 mirror mirror agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=20 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmd4 mirror mirror agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=20 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmo ramp mirror agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=20 w=9 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ 0.9 of xfol's share, so ramp would settle about 5 mV above vref, past the detector's point
xmc1 sense mirror agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=20 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ three against the detector's three
xmc2 sense mirror agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=20 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmc3 sense mirror agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=20 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmr detect_ref mirror agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=20 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ a quarter, and zero until ramp nears vref, so detect cannot rise at the start

* detector
* sense takes what the three units carry beyond xmc1 to xmc3, and detect rises once twenty times that falls below
* xmr's current, within about a millivolt of balance
xsc sense agnd sense_drain sense_drain sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ cascode, keeps the pair's drains off sense and works from ramp at 0 V
xsd sense sense agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small, so sense follows within a microsecond
xsx detect sense agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=2 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ twenty times xsd, centres the handover with the degeneration
xrd detect_ref detect_ref vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long, for gain at detect
xrx detect detect_ref vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdbp detect_b detect vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long, detect rises slowly
xdbn detect_b detect agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdfb detect detect_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ snaps detect up once detect_b starts to fall
xsetp set detect_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum
xsetn set detect_b agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ramp capacitor, 20 pF
xc1 ramp agnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2 ramp agnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc3 ramp agnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc4 ramp agnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc5 ramp agnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc6 ramp agnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc7 ramp agnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc8 ramp agnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc9 ramp agnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc10 ramp agnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc11 ramp agnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* reset and handover
* done_n falls before ss_done rises, so the pair is cut from vref and vref_ss before they are joined
xhold ramp hold agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum, 20 pF in 0.2 us
xpass vref_ss done_n ramp agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ carries no dc current
xpair pair_ref done_n vref agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xjoinn vref ss_done vref_ss agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ about 1 kohm beside the reference's 10 kohm
xjoinp vref done_n vref_ss vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* comp floor, valley less about 20 mV
* below it current is drawn from sum, so the amplifier lifts comp itself against xdrive, which can sink milliamps
xftail floor_tail ib_ss vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=4 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 2.5 uA
xfc1 floor_diff comp floor_tail vdda sky130_fd_pr__pfet_g5v0d10v5 l=2 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ three units against four give the offset
xfc2 floor_diff comp floor_tail vdda sky130_fd_pr__pfet_g5v0d10v5 l=2 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfc3 floor_diff comp floor_tail vdda sky130_fd_pr__pfet_g5v0d10v5 l=2 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfv1 floor_ref valley floor_tail vdda sky130_fd_pr__pfet_g5v0d10v5 l=2 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfv2 floor_ref valley floor_tail vdda sky130_fd_pr__pfet_g5v0d10v5 l=2 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfv3 floor_ref valley floor_tail vdda sky130_fd_pr__pfet_g5v0d10v5 l=2 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfv4 floor_ref valley floor_tail vdda sky130_fd_pr__pfet_g5v0d10v5 l=2 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfrd floor_ref floor_ref agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=5 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfrc floor_diff floor_ref agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=5 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ takes the valley side's current, so only the excess reaches xfdd
xfdd floor_diff floor_diff agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=2 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfout sum floor_diff agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=2 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ twice, up to 5 uA against 4 uA through r1

* off outside soft-start
xmoff mirror run_b agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsoff sense run_b agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdoff detect run_b agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfroff floor_ref run_b agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfdoff floor_diff run_b agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ss_done latch, set by detect, cleared while en_int is low
xlp1 done_n en_int vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum logic
xlp2 latch_p set vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlp3 done_n ss_done latch_p vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln1 done_n en_int latch_n agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln2 latch_n set agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln3 latch_n ss_done agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdonep ss_done done_n vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drives bias and control
xdonen ss_done done_n agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* run: en_int high and ss_done low
xrbp1 run_b en_int vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum logic
xrbp2 run_b done_n vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrbn1 run_b en_int run_1 agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrbn2 run_1 done_n agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrunp run run_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrunn run run_b agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start, en_int delayed about 3 us on its rise only
* the amplifier's input pair kicked vref_ss up by about 90 mV through its gates as its tail rose with the bias, so
* vref_ss is held at agnd until the amplifier has settled
xsbp start_b en_int vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum logic
xsbn start_b en_int agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrp start_r start_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr start_r start_rc agnd sky130_fd_pr__res_high_po w=0.35 l=500  $ 0.5 Mohm
xsc1 start_rc agnd sky130_fd_pr__cap_mim_m3_1 w=63 l=63  $ 8 pF, 4 us
xsdn start_rc start_b agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ clears at once when en_int falls
xs1p start_n start_rc vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long, sees the slow rc edge
xs1n start_n start_rc agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2p start start_n vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2n start start_n agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comp held at agnd until start
* the amplifier's output ran to vdda while its bias came up, and the first pulses then drew 1 A
xcomphold comp hold agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ holds comp under 50 mV against the second stage's load

* hold: start and ss_done both low
xhp1 hold_p start vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ doubled for the series pair
xhp2 hold ss_done hold_p vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhn1 hold start agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhn2 hold ss_done agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends softstart
