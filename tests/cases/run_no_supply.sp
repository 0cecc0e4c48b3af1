* run at ff, 1.32 V, 85 C
.temp 85
vdd vdd 0 1.32
.end
