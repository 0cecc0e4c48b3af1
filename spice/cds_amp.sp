.subckt cds_amp hr br hs x xa out vref az xfer cal eq nbias vdd vss

* AMPLIFIER
xota vref xa out cal_b eq nbias vdd vss ota

* FEEDBACK CAPACITOR
xcf x cf cap_cmim w=31.5u l=31.5u

* CF PLATE SWITCHES
xcfo_n cf cal_b out vss sg13_lv_nmos w=16u l=1u ng=4      ; both halves long for the 0.35 to 0.75 V window at slow_cold
xcfo_p cf cal out vdd sg13_lv_pmos w=16u l=0.5u ng=4
xcfr_n cf cal vref vss sg13_lv_nmos w=16u l=1u ng=4
xcfr_p cf cal_b vref vdd sg13_lv_pmos w=16u l=0.5u ng=4

* AZ T SWITCH
* The middle node is held at vref while az is low, so the half on x sees almost no drain voltage.
* Without xazr the middle node follows out, and with out at the low rail in compare mode the
* half on x pulls x down by about 0.25 mV over 4 us at fast_hot.
* The half on x is NMOS only, because a PMOS there puts its n-well junction and gate leakage
* from vdd onto the floating island (0.13 nA at fast_hot), and x never leaves vref by much.
xazx_n x az mid vss sg13_lv_nmos w=1u l=0.13u
xazo_n mid az out vss sg13_lv_nmos w=16u l=1u ng=4
xazo_p mid az_b out vdd sg13_lv_pmos w=16u l=0.5u ng=4
xazr mid az_b vref vss sg13_lv_nmos w=1u l=1u

* TRANSFER SWITCHES
* Each has one side at x or vref, so a single NMOS is enough.
* The two on the island are kept small: with 0.9 V across the oxide at fast_hot, gate
* tunnelling of the former 10u/0.5u pair put 6 nA onto x in compare mode.
xhs hs xfer x vss sg13_lv_nmos w=2u l=0.13u               ; 3.3 kOhm at slow_cold, 0.07 nA gate current at fast_hot
xbrx br xfer x vss sg13_lv_nmos w=2u l=0.13u
xhr hr xfer vref vss sg13_lv_nmos w=10u l=0.5u ng=2
* br joins the island at transfer, so the channel charge of its vref switch lands on x and
* grows with the supply; it is kept as small as the island switches.
xbrr br xfer_b vref vss sg13_lv_nmos w=2u l=0.13u

* HALF-STEP OFFSET
* One trim unit from x to a middle node, three from there to a plate that cal moves from vss
* to vref, and two from it to vss: 1*3/(1+3+2) puts half a step on x in compare mode only.
* The search then changes its decision half a code above the zero of a line, so the kept code
* leaves a residual of at most half a step either way instead of up to one step on one side.
* The reset below puts its channel charge on the middle node when it opens. With two units in
* series it cut the half step to 0.37 steps at fast_hot; the six units of this node take a
* third of that error.
xhalf_x x half_mid cap_cmim w=1.14u l=1.14u
xhalf_p1 half_mid half_plate cap_cmim w=1.14u l=1.14u
xhalf_p2 half_mid half_plate cap_cmim w=1.14u l=1.14u
xhalf_p3 half_mid half_plate cap_cmim w=1.14u l=1.14u
xhalf_g1 half_mid vss cap_cmim w=1.14u l=1.14u
xhalf_g2 half_mid vss cap_cmim w=1.14u l=1.14u
* The middle node is held at vss outside compare mode, which also gives it the DC path that
* the whole-column operating point needed at tt. It floats through the search, so the reset is
* thick oxide: a thin-oxide one let 0.2 nA off at fast_hot and the half step drained within 4 us.
xhalf_reset half_mid cal_b vss vss sg13_hv_nmos w=0.3u l=0.45u
xhalf_low half_plate cal_b vss vss sg13_lv_nmos w=0.5u l=0.13u
* The plate moves on cal delayed by two inverters, after the reset has opened.
xhalf_ref half_plate cal_late vref vss sg13_lv_nmos w=0.15u l=2u

* CONTROL INVERTERS
xaz_n az_b az vss vss sg13_lv_nmos w=0.5u l=0.13u
xaz_p az_b az vdd vdd sg13_lv_pmos w=1u l=0.13u
xxfer_n xfer_b xfer vss vss sg13_lv_nmos w=0.5u l=0.13u
xxfer_p xfer_b xfer vdd vdd sg13_lv_pmos w=1u l=0.13u
xcal_n cal_b cal vss vss sg13_lv_nmos w=0.5u l=0.13u
xcal_p cal_b cal vdd vdd sg13_lv_pmos w=1u l=0.13u
xlate_n cal_late cal_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xlate_p cal_late cal_b vdd vdd sg13_lv_pmos w=1u l=0.13u

.ends cds_amp
