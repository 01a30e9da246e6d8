* pwmcomp
.subckt pwmcomp vdda agnd inp inn ib_cmp out

* bias reference
xpd ib_cmp ib_cmp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* preamplifier
xpt tail ib_cmp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=1 w=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ three times ib_cmp, for the 40 ns low-bias delay
xm1 x inp tail vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion for gm
xm2 y inn tail vdda sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn1 x y agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=1 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ small, x carries little capacitance
xn2 y y agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=1 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58

* gain stage
xp3 out ib_cmp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 l=1 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice ib_cmp
xn3 out x agnd agnd sky130_fd_pr__nfet_g5v0d10v5 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ xn2 density at 19.2 uA, no systematic offset
.ends pwmcomp
