* Stand-in for ldd_sky130: 1 mA a bias code and, with the data high, 1 mA a mod code into out, and 20 pF on out
.subckt ldd_sky130 din mod_0 mod_1 mod_2 bias_0 bias_1 bias_2 p1_0 p1_1 p1_2 p2_0 p2_1 p2_2 s_0 s_1 s_2 sdly_0 sdly_1
+ iref out vddl vddh vss
riref iref vss 10k
bbias vddh out i = 1m * ((v(bias_0) > v(vddl) / 2 ? 1 : 0) + 2 * (v(bias_1) > v(vddl) / 2 ? 1 : 0)
+ + 4 * (v(bias_2) > v(vddl) / 2 ? 1 : 0))
bmod vddh out i = 1m * (v(din) > v(vddl) / 2 ? 1 : 0) * ((v(mod_0) > v(vddl) / 2 ? 1 : 0)
+ + 2 * (v(mod_1) > v(vddl) / 2 ? 1 : 0) + 4 * (v(mod_2) > v(vddl) / 2 ? 1 : 0))
cout out vss 20p
.ends ldd_sky130
