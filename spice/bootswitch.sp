.subckt bootswitch in out clk vdd vss

* CLOCK COMPLEMENT
XPINV clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XNINV clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u

* SWITCH
* Minimum length is kept for its threshold, the highest in the kit's range (vth 0.25 V at L=0.13u
* fast_hot against 0.05 V at L=2u), which sets the off leakage that the hold capacitor sees.
XSW in gate out vss sg13_lv_nmos w=1.5u l=0.13u  $ triode at vgs 1.0 V, vth 0.46 V at L=0.13u slow_cold, under 1 kOhm

* BOOST CAPACITOR
XBOOST top bottom cap_cmim w=12u l=12u  $ 220 fF, about 10 times the gate node
* The bottom plate floats for a moment at turn-on while the gate draws its first charge from the
* boost capacitor. Its own capacitance to vss keeps that dip near 0.1 V.
XBOTTOMCAP bottom vss cap_cmim w=6u l=6u  $ 55 fF

* PRECHARGE
XCHARGE vdd gate top top sg13_lv_pmos w=1u l=0.13u
XBOTTOM bottom clkb vss vss sg13_lv_nmos w=1u l=0.13u

* GATE DISCHARGE
XPROTECT gate vdd mid vss sg13_lv_nmos w=1u l=0.13u  $ keeps the boosted gate off the lower device
XDISCHARGE mid clkb vss vss sg13_lv_nmos w=1u l=0.13u

* BOOST PATH
XTRANSFER gate control top top sg13_lv_pmos w=2u l=0.13u
XRELEASE control gate top top sg13_lv_pmos w=0.5u l=0.13u
XSTART control clk bottom vss sg13_lv_nmos w=1u l=0.13u  $ wins over XRELEASE at turn-on
XFOLLOW control gate bottom vss sg13_lv_nmos w=0.5u l=0.13u
XINPUT in gate bottom vss sg13_lv_nmos w=1u l=0.13u

.ends bootswitch
