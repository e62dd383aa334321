* ldd_sky130 cut down to a few devices of each subckt, hierarchical as in the schematic
.subckt ldd_inbuf din d db vddl vss
xi1n n1 din vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
xi1p n1 din vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
xi2n d n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
xj2n m2 n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
xj3p db m2 vddl vddl sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1
.ends ldd_inbuf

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

.subckt ldd_lfd d db mod_0 iref out vddl vddh vss g1
xs1mr g1 g1 vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1
xs1mo out g1 vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1
xs1ms g1 d cs1 vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5
xs1kp kb1 d vddl vddl sky130_fd_pr__pfet_01v8 w=30 l=0.15
xs1cm g1 kb1 sky130_fd_pr__cap_mim_m3_1 l=17 w=17
xs1mt cs1 iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
xbn iref iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
C0 g1 vddh 0.31f
.ends ldd_lfd

.subckt ldd_sky130 din mod_0 p1_0 iref out vddl vddh vss
xbuf din d db vddl vss ldd_inbuf
xhfd d db p1_0 out vddl vss ldd_hfd
xlfd d db mod_0 iref out vddl vddh vss g1 ldd_lfd
.ends ldd_sky130
