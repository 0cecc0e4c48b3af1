* The cells of bench settle
* sampler, extracted by Magic
.subckt sampler col shr shs hr br hs vref vdd vss
.ends sampler
* bias
.subckt bias nbias pbias vdd vss
.ends bias
