* The cells of bench settle
* sampler, extracted by Magic
.subckt sampler col shr shs hr br hs vref vdd vss
.ends sampler
* bias
.subckt bias nbias pbias vdd vss
.ends bias
* cds_amp
.subckt ota inp inn out comp eq nbias vdd vss
.ends ota

.subckt cds_amp hr br hs x xa out vref az xfer cal eq cfu1 cfu2 cfu3 nbias vdd vss
xota vref xa out cal_b eq nbias vdd vss ota
.ends cds_amp

* trim_array
.subckt trim_array x vref p0 p1 p2 p3 p4 p5 p6 p7 vdd vss
.ends trim_array
