* two-finger mirror output, one finger flipped, a lone reference and a MIM
.subckt cellx d g out vddh vss
X0 out g vddh vddh sky130_fd_pr__pfet_g5v0d10v5 ad=1.3 pd=9.28 as=2.6 ps=18.56 w=9 l=1
X1 vddh g out vddh sky130_fd_pr__pfet_g5v0d10v5 ad=2.6 pd=18.56 as=1.3 ps=9.28 w=9 l=1
X2 g g vddh vddh sky130_fd_pr__pfet_g5v0d10v5 ad=1.3 pd=9.28 as=1.3 ps=9.28 w=9 l=1
X3 out g vddh vddh sky130_fd_pr__pfet_g5v0d10v5 ad=1.3 pd=9.28 as=1.3 ps=9.28 w=9
+ l=2
X4 g d vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.4 pd=3 as=0.4 ps=3 w=2.8 l=0.5
X5 g vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
C0 g vddh 7.8e-14
.ends
