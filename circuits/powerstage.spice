* powerstage
.subckt powerstage pvin pgnd sw gpa gpb gna gnb

* high side, 21 um fingers
xpa sw gpa pvin pvin sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=3360 nf=160 m=1 ad=487.2 as=493.29 pd=3406.4 ps=3448.98  $ segment a, an eighth of 26.9 mm
xpb sw gpb pvin pvin sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=3360 nf=160 m=7 ad=487.2 as=493.29 pd=3406.4 ps=3448.98  $ segment b, 26.9 mm gives 0.28 ohm at 3.0 V drive

* low side, 21 um fingers
xna sw gna pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1575 nf=75 m=1 ad=231.42 as=231.42 pd=1618.04 ps=1618.04  $ segment a, an eighth of 12.6 mm
xnb sw gnb pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1575 nf=75 m=7 ad=231.42 as=231.42 pd=1618.04 ps=1618.04  $ segment b, 12.6 mm gives 0.18 ohm at 3.0 V drive
.ends powerstage
