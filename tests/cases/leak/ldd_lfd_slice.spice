* ldd_lfd_slice as netlisted from designs/sky130.toml at 8dda0a8, with the gate of output unit xmo1 on vddl
* instead of g: a leak that every copy of the cell carries, the disabled slice of the bench too

.subckt ldd_lfd_slice d db en nb out vddl vddh vss
* mirror reference unit
xmr g g vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=44.95 l=1.0 nf=5
* mirror output units
xmo1 out vddl vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=44.95 l=1.0 nf=5
xmo2 out g vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=44.95 l=1.0 nf=5
xmo3 out g vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=44.95 l=1.0 nf=5
xmo4 out g vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=44.95 l=1.0 nf=5
xmo5 out g vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=44.95 l=1.0 nf=5
xmo6 out g vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=44.95 l=1.0 nf=5
xmo7 out g vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=44.95 l=1.0 nf=5
xmo8 out g vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=44.95 l=1.0 nf=5
* row-end dummies
xmd1 vddh vddh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=44.95 l=1.0 nf=5
xmd2 vddh vddh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=44.95 l=1.0 nf=5
* steering device, sinks I_r from G
xms1 g d cs vss sky130_fd_pr__nfet_g5v0d10v5 w=11.2 l=0.5 nf=4
* steering device, dumps I_r to VDDH
xms2 vddh db cs vss sky130_fd_pr__nfet_g5v0d10v5 w=11.2 l=0.5 nf=4
* tail
xmt cs nb ten vss sky130_fd_pr__nfet_g5v0d10v5 w=87.6 l=1.0 nf=12
* tail enable switch
xmen ten en vss vss sky130_fd_pr__nfet_01v8 w=13.0 l=0.15 nf=4
* replica steering device
xmsr nb vddl rx vss sky130_fd_pr__nfet_g5v0d10v5 w=2.8 l=0.5 nf=1
* tail reference
xmtr rx nb ren vss sky130_fd_pr__nfet_g5v0d10v5 w=21.9 l=1.0 nf=3
* replica enable switch
xmenr ren vddl vss vss sky130_fd_pr__nfet_01v8 w=3.25 l=0.15 nf=1
* kick NAND pull-up, data
xmpa kb d vddl vddl sky130_fd_pr__pfet_01v8 w=155.04 l=0.15 nf=16
* kick NAND pull-up, enable
xmpb kb en vddl vddl sky130_fd_pr__pfet_01v8 w=155.04 l=0.15 nf=16
* kick NAND pull-down, data
xmna kb d nx vss sky130_fd_pr__nfet_01v8 w=90.7 l=0.15 nf=10
* kick NAND pull-down, enable
xmnb nx en vss vss sky130_fd_pr__nfet_01v8 w=90.7 l=0.15 nf=10
* gate kick capacitor
xcm g kb sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
.ends ldd_lfd_slice
