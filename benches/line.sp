column readout: dark, half and full-scale lines at 10 MHz
.include benches/lib/three_lines.sp
.end
