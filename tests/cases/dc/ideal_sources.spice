* Stand-in for ldd_sky130: ideal sources of 1 mA a bias unit and 1.4 mA a slice, the bits weighted by the parameters
.param bias_w0=1 bias_w1=2 bias_w2=4
.param mod_w0=1 mod_w1=2 mod_w2=4

.subckt ldd_sky130 din mod_0 mod_1 mod_2 bias_0 bias_1 bias_2 p1_0 p1_1 p1_2 p2_0 p2_1 p2_2 s_0 s_1 s_2 sdly_0 sdly_1
+ iref out vddl vddh vss
riref iref vss 10k
bd d vss v = v(din)
bdb db vss v = v(vddl) - v(din)
bbias vddh out i = 1m * ({bias_w0} * (v(bias_0) > v(vddl) / 2 ? 1 : 0) + {bias_w1} * (v(bias_1) > v(vddl) / 2 ? 1 : 0)
+ + {bias_w2} * (v(bias_2) > v(vddl) / 2 ? 1 : 0))
bmod vddh out i = 1.4m * (v(d) > v(vddl) / 2 ? 1 : 0) * ({mod_w0} * (v(mod_0) > v(vddl) / 2 ? 1 : 0)
+ + {mod_w1} * (v(mod_1) > v(vddl) / 2 ? 1 : 0) + {mod_w2} * (v(mod_2) > v(vddl) / 2 ? 1 : 0))
.ends ldd_sky130
