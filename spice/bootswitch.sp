.subckt bootswitch in out clk vdd vss

* CLOCK COMPLEMENT
XPINV clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XNINV clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u

* SWITCH
XSW in gate out vss sg13_lv_nmos w=1.5u l=0.13u

* BOOST CAPACITOR
XBOOST top bottom cap_cmim w=12u l=12u

* PRECHARGE
XCHARGE vdd gate top top sg13_lv_pmos w=1u l=0.13u
XBOTTOM bottom clkb vss vss sg13_lv_nmos w=1u l=0.13u

* GATE DISCHARGE
XPROTECT gate vdd mid vss sg13_lv_nmos w=1u l=0.13u
XDISCHARGE mid clkb vss vss sg13_lv_nmos w=1u l=0.13u

* BOOST PATH
XTRANSFER gate control top top sg13_lv_pmos w=2u l=0.13u
XRELEASE control gate top top sg13_lv_pmos w=0.5u l=0.13u
XSTART control clk bottom vss sg13_lv_nmos w=1u l=0.13u
XFOLLOW control gate bottom vss sg13_lv_nmos w=0.5u l=0.13u
XINPUT in gate bottom vss sg13_lv_nmos w=2u l=0.13u

.ends bootswitch
