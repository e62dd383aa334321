* ldd_lfd_slice cut down to six devices, written like Magic's flattened extraction
.subckt ldd_lfd_slice d db en nb out vddl vddh vss
X0 g g vddh vddh sky130_fd_pr__pfet_g5v0d10v5 ad=2.4 pd=9.6 as=2.4 ps=9.6
+ w=80 l=1
X1 out g vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1
X2 g d cs vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5
X3 vddh db cs vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5
X4 kb d vddl vddl sky130_fd_pr__pfet_01v8 w=30 l=0.15
X5 g kb sky130_fd_pr__cap_mim_m3_1 l=17 w=17
C0 g vddh 0.31f
C1 out VSUBS 1.2f
.ends
