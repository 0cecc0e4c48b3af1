column readout: supply current at 10 MHz with the controller's switching activity
.include benches/lib/three_lines.sp
.param controller_activity=1
.end
