* Corner lines for the stand-ins, which use no models
.temp 27
.param vdd=1.65 vdd2=3.3
