* Stand-in for ldd_lfd: a plain 2 pF capacitor and 1 kOhm on out, and nothing else
.subckt ldd_lfd d db mod_0 mod_1 mod_2 bias_0 bias_1 bias_2 iref out vddl vddh vss
riref iref vss 10k
cout out vss 2p
rout out vss 1k
.ends ldd_lfd
