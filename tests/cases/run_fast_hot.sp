* run at ff, 1.32 V, 85 C
.temp 85
.param vdd=1.2
vdd vdd 0 {vdd}
.param vdd=1.32
.param tline=10u
.end
