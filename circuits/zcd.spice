* zcd
.subckt zcd vdda agnd pgnd sw light_mode ib_zcd zc

* bias reference, 2.4 uA units
xpd1 ib_zcd ib_zcd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long units, 0.5 V overdrive keeps their mismatch under 0.5 mV at the input
xpd2 ib_zcd ib_zcd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd3 ib_zcd ib_zcd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd4 ib_zcd ib_zcd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpoff ib_zcd light_mode vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds every copy off in PWM mode

* reference branch, 4.8 uA
* the copies sit under cascodes biased from g, because above about 3 V of drain-source the ff_hot model puts tens of uA into their drains by impact ionization
xpb1 gc ib_zcd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb2 gc ib_zcd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbc gcas g gc vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, same as xp1c
xbc gcas gcas g agnd sky130_fd_pr__nfet_g5v0d10v5 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode bias one gate-source drop above g
xcg1 g pgnd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 3 pF, the input overlap kicks g by only 60 mV when sw falls from pvin
xcg2 g pgnd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcg3 g pgnd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xmb1 g g pgnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=5 w=14 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ two units, 140 um2 and 280 um2 give 1.2 mV sigma
xmb2 g g pgnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=5 w=14 ad=4.06 as=4.06 pd=28.58 ps=28.58

* charge return to g
* each time sw falls below the input threshold the input units draw about 0.23 pC of channel charge from g, and give it back when sw rises
* left alone, g sat 70 mV low after the low side turned on, and 20 mA of forward current read as reversed
* a small replica of the input turns just after them, and a cap from g to its inverse returns the same charge at each edge
xpr1 rc ib_zcd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one copy, flows only while sw is low
xpr2 r g rc vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode like xp1c
xnr r g sw agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four times the input's density less, so it flips after the input at 25 to 120 mV of sw; at w=1 it flipped first at ss_cold and its kick tripped zc at -16 mV
xqp1 swn_1 r vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=2 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, limits the current while r rises slowly
xqp2 swn light_b swn_1 vdda sky130_fd_pr__pfet_g5v0d10v5 l=2 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xqn1 swn r agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqn2 swn light_b agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcq g swn sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 $ 65 ff, 0.23 pc at a 3.6 V swing

* common-gate input, 10.8 uA
* d1 is held near 0.7 V while sw is below the threshold, because the input units are too large to come out of triode within the delay budget
* the input units run at 1.12 times the reference density, so the static threshold sits 6 mV below pgnd, which cancels the delay on the 0.16 mV/ns ramp
xp11 d1c ib_zcd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp12 d1c ib_zcd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp13 d1c ib_zcd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp14 d1c ib_zcd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp15 d1c ib_zcd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=14 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim, 1.2 uA sets the early-trip threshold
xp1c d1 g d1c vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, keeps the copies under 2.5 V drain-source
xm1c d1 gcas dm agnd sky130_fd_pr__nfet_g5v0d10v5 l=1 w=9 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ xbc density, hides the input drains from d1 and sets their drain at g
xm11 dm g sw agnd sky130_fd_pr__nfet_g5v0d10v5 l=5 w=14 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ four units of xmb1, 5 V device takes sw at pvin
xm12 dm g sw agnd sky130_fd_pr__nfet_g5v0d10v5 l=5 w=14 ad=4.06 as=4.06 pd=28.58 ps=28.58
xm13 dm g sw agnd sky130_fd_pr__nfet_g5v0d10v5 l=5 w=14 ad=4.06 as=4.06 pd=28.58 ps=28.58
xm14 dm g sw agnd sky130_fd_pr__nfet_g5v0d10v5 l=5 w=14 ad=4.06 as=4.06 pd=28.58 ps=28.58
xcl d1 d1 agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=2 w=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ weak diode, holds d1 near 1.8 V while sw is high so it falls in a few ns
xpcl1 e ib_zcd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clamp current, 4.8 uA
xpcl2 e ib_zcd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncl e gcas d1 agnd sky130_fd_pr__nfet_g5v0d10v5 l=4 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, holds d1 near 0.7 V, just under the xn3 threshold
xd1off d1 light_b agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, d1 defined in PWM mode

* gain stage, 4.8 uA
xp31 d2 ib_zcd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units, its impact-ionization current grows with it
xp32 d2 ib_zcd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3 d2 d1 agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate on d1
xd2off d2 light_mode vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* mode inverter
xinvp light_b light_mode vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn light_b light_mode agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* output gate, zc low in PWM mode
xnp1 zp d2 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnp2 zc light_b zp vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnn1 zc d2 agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnn2 zc light_b agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends zcd
