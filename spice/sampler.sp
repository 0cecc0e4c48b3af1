.subckt sampler col shr shs hr br hs vref vdd vss

* RESET AND SIGNAL SWITCHES
XRESET col hr shr vdd vss bootswitch
XSIGNAL col hs shs vdd vss bootswitch

* RESET HOLD CAPACITOR
XCRESET1 hr br cap_cmim w=15.76u l=15.76u  $ 375 fF with its perimeter, 4 units make 1.5 pF
XCRESET2 hr br cap_cmim w=15.76u l=15.76u
XCRESET3 hr br cap_cmim w=15.76u l=15.76u
XCRESET4 hr br cap_cmim w=15.76u l=15.76u
XCRESETPAR hr br cap_cmim w=4.9u l=4.9u  $ 36.8 fF, with the hr-br wiring it matches the 43.6 fF that hs brings from fixed nodes onto x at transfer

* SIGNAL HOLD CAPACITOR
XCSIGNAL1 hs vref cap_cmim w=15.76u l=15.76u
XCSIGNAL2 hs vref cap_cmim w=15.76u l=15.76u
XCSIGNAL3 hs vref cap_cmim w=15.76u l=15.76u
XCSIGNAL4 hs vref cap_cmim w=15.76u l=15.76u

.ends sampler
