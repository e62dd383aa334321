# Two guarded 5 V PMOS from the kit's generator, one with its ring strapped on met1, each inside a P-ring
proc p_ring {} {
    foreach side {{-1.6 -1.6 5.0 -1.19} {-1.6 5.69 5.0 6.1} {-1.6 -1.6 -1.19 6.1} {4.59 -1.6 5.0 6.1}} {
        lassign $side x0 y0 x1 y1
        box values ${x0}um ${y0}um ${x1}um ${y1}um
        paint psd
        paint li
        paint m1
        box values [expr {$x0 + 0.12}]um [expr {$y0 + 0.12}]um [expr {$x1 - 0.12}]um [expr {$y1 - 0.12}]um
        paint psc
        paint mcon
    }
    box values -1.445um 2.0um -1.345um 2.1um
    label vss FreeSans 0.4um 0 0 0 c m1
}

set parameters [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set parameters w 2.0
dict set parameters nf 2

load pfet_li_ring
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 device {*}$parameters
select top cell
p_ring
box values -0.05um 2.0um 0.05um 2.1um
label vddh FreeSans 0.4um 0 0 0 c li
save pfet_li_ring
gds write pfet_li_ring.gds

foreach side {viagb viagt viagl viagr} {
    dict set parameters $side 100
}
load pfet_met1_ring
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 device {*}$parameters
select top cell
p_ring
box values -0.05um 2.0um 0.05um 2.1um
label vddh FreeSans 0.4um 0 0 0 c m1
save pfet_met1_ring
gds write pfet_met1_ring.gds
quit -noprompt
