driver transient cut down to its probed instance
vload out load 0
xload load 0 vcsel
xdrv din vddl vddl iref out vddl vddh 0 ldd_sky130
.end
