* AMPLIFIER STAGE FOR THE DECISION DECKS
* The extracted sampler with both switches open holds its levels from .ic, so that a copy
* starts its transfer with a chosen difference between the reset and signal samples.
.subckt stage az xfer cal eq lo hi nbias vdd vss
vref_src vref_src 0 0.4
rref vref_src vref 100
vcol col 0 0.7
xsamp col lo lo hr br hs vref vdd vss sampler
xamp hr br hs x x out vref az xfer cal eq nbias vdd vss cds_amp
xtrim x vref lo lo lo lo lo lo lo hi vdd vss trim_array
xread out az cal lo cmp vdd vss reader
cload out vss 1p
cw_x x vss 15f      ; estimated wire load
cw_out out vss 20f  ; estimated wire load
ccmp cmp vss 5f     ; estimated wire load
.ends stage
