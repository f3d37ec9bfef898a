* run at tt, 1.2 V, 27 C
.temp 27
.param vdd=1.2
.param ramp=1u
.include cells.spice
.param ramp=10u
vsup vsrc 0 pwl(0 0 {ramp} {vdd})
.param vdd=1.2
.param ramp=1u
.end
