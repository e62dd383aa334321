front-end bench cut down to its probed instances
xhfd d db p1_0 out vddl 0 ldd_hfd
x1 d db vddl nb1 out vddl vddh 0 ldd_lfd_slice
xload out 0 vcsel
.end
