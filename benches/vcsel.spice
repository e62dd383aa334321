* VCSEL equivalent circuit, for testbenches only. The light is the junction diode's current,
* read through vlight, so the charge of cj does not count. Is gives 1.45 V at 4 mA and 27 C.
.subckt vcsel out cathode
cpad out cathode 100f
lbond out anode 0.5n
rs anode j 50
cj j cathode 150f
vlight j jd 0
dj jd cathode dvcsel
.model dvcsel d(is=2.676e-15 n=2 eg=1.42 xti=3 tnom=27)
.ends vcsel
