* ramp
.subckt ramp vdda agnd clk ib_ramp ramp valley

* current reference
xpd ib_ramp ib_ramp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=2 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long, so the copy tracks at 2.4 V drop

* charging source, one copy of ib_ramp
xpc ramp ib_ramp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=2 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xpd

* ramp capacitor, 12.8 pF in eight units
xc1 ramp valley sky130_fd_pr__cap_mim_m3_1 w=27 l=29.4 $ 1.6 pF unit
xc2 ramp valley sky130_fd_pr__cap_mim_m3_1 w=27 l=29.4
xc3 ramp valley sky130_fd_pr__cap_mim_m3_1 w=27 l=29.4
xc4 ramp valley sky130_fd_pr__cap_mim_m3_1 w=27 l=29.4
xc5 ramp valley sky130_fd_pr__cap_mim_m3_1 w=27 l=29.4
xc6 ramp valley sky130_fd_pr__cap_mim_m3_1 w=27 l=29.4
xc7 ramp valley sky130_fd_pr__cap_mim_m3_1 w=27 l=29.4
xc8 ramp valley sky130_fd_pr__cap_mim_m3_1 w=27 l=29.4

* valley decoupling
* the reset switch injects its channel charge into both plates, which see almost no capacitance to agnd without these
xcd1 valley agnd sky130_fd_pr__cap_mim_m3_1 w=27 l=26.6 $ holds the valley within 20 mV at each clk edge
xcd2 valley agnd sky130_fd_pr__cap_mim_m3_1 w=27 l=26.6

* reset across the capacitor
xsw ramp clk valley agnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 11.5 pF settles in 40 ns at ss_cold

* valley level
* the charging current returns through this resistor, so the valley costs no current of its own
xr1 valley v1 agnd sky130_fd_pr__res_high_po w=0.69 l=18.8 $ 0.4 V at 10.3 uA, four strips
xr2 v1 v2 agnd sky130_fd_pr__res_high_po w=0.69 l=18.8
xr3 v2 v3 agnd sky130_fd_pr__res_high_po w=0.69 l=18.8
xr4 v3 agnd agnd sky130_fd_pr__res_high_po w=0.69 l=18.8
.ends ramp
