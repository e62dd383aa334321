slice bench cut down to its probed slice
vdut_out out_dut out 0
vdut_vddh vddh vddh_dut 0
idut_nb vddh nb_dut 44.64u
xdut d db vddl nb_dut out_dut vddl vddh_dut 0 ldd_lfd_slice
x2 d db vddl nb2 out vddl vddh 0 ldd_lfd_slice
.end
