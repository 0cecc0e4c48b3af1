* The cells of bench noise
* bias
.subckt bias nbias pbias vdd vss
.ends bias
