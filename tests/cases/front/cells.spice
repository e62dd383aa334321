* ldd_hfd and ldd_lfd_slice cut down to a few devices, the HFD hierarchical as in the schematic
.subckt ldd_hfd_unit db en enb pg ng n out vddl vss
xmtpn pg en db vss sky130_fd_pr__nfet_01v8 w=6.15 l=0.15 nf=1
xmtpp pg enb db vddl sky130_fd_pr__pfet_01v8 w=20.94 l=0.15 nf=3
xmpo n pg vddl vddl sky130_fd_pr__pfet_01v8 w=119.52 l=0.15 nf=12
xmno n ng vss vss sky130_fd_pr__nfet_01v8 w=64.54 l=0.15 nf=7
xcu out n sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
.ends ldd_hfd_unit

.subckt ldd_hfd d db p1_0 out vddl vss
xp10enbn enb_p10 p1_0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
xp10enbp enb_p10 p1_0 vddl vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1
xp10u1 db p1_0 enb_p10 pg_p10 ng_p10 n_p10 out vddl vss ldd_hfd_unit
xp10u2 db p1_0 enb_p10 pg_p10 ng_p10 n_p10 out vddl vss ldd_hfd_unit
.ends ldd_hfd

.subckt ldd_lfd_slice d db en nb out vddl vddh vss
X0 g g vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1
X1 out g vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1
X2 g d cs vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5
X4 kb d vddl vddl sky130_fd_pr__pfet_01v8 w=30 l=0.15
X5 g kb sky130_fd_pr__cap_mim_m3_1 l=17 w=17
C0 g vddh 0.31f
.ends
