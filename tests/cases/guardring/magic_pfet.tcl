# Two guarded 5 V PMOS from the kit's generator, one with its ring strapped on met1
set parameters [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set parameters w 2.0
dict set parameters nf 2

load pfet_li_ring
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 device {*}$parameters
save pfet_li_ring
gds write pfet_li_ring.gds

foreach side {viagb viagt viagl viagr} {
    dict set parameters $side 100
}
load pfet_met1_ring
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 device {*}$parameters
save pfet_met1_ring
gds write pfet_met1_ring.gds
quit -noprompt
