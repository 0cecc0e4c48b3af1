.subckt cds_amp hr br hs x xa out vref az xfer cal eq cfu1 cfu2 cfu3 nbias vdd vss

* AMPLIFIER
xota vref xa out cal_b eq nbias vdd vss ota

* FEEDBACK CAPACITOR
* Four units of the hold capacitors' unit. Every unit's plate on x is wired to x, because a
* switch on the island would add its gate current to the drift of x in compare mode. Only the
* other plate moves, between out and vref.
xcf0 x cf0 cap_cmim w=15.76u l=15.76u
xcf1 x cf1 cap_cmim w=15.76u l=15.76u
xcf2 x cf2 cap_cmim w=15.76u l=15.76u
xcf3 x cf3 cap_cmim w=15.76u l=15.76u

* UNIT PLATE SWITCHES
* Unit 0 is in the loop in every mode and leaves it in compare mode alone. Units 1 to 3 follow
* cfu1 to cfu3 from the controller, which keep every plate on out while az is high so that the
* whole CF bridges the az switch. Each unit has the full-size gate, because at gain 4 one unit
* carries the loop alone and must stay under 2 kOhm at slow_cold. The NMOS half of the output
* switch is four times wider than that needs: in az the plate sits near vref, where the PMOS is off,
* and this switch's noise across CF was the largest part of the charge frozen on x.
xcfo0_n cf0 cal_b out vss sg13_lv_nmos w=64u l=1u ng=16    ; both halves long for the 0.35 to 0.75 V window at slow_cold
xcfo0_p cf0 cal out vdd sg13_lv_pmos w=16u l=0.5u ng=4
xcfr0_n cf0 cal vref vss sg13_lv_nmos w=16u l=1u ng=4
xcfr0_p cf0 cal_b vref vdd sg13_lv_pmos w=16u l=0.5u ng=4

xcfo1_n cf1 cfu1_d out vss sg13_lv_nmos w=64u l=1u ng=16
xcfo1_p cf1 cfu1_b out vdd sg13_lv_pmos w=16u l=0.5u ng=4
xcfr1_n cf1 cfu1_b vref vss sg13_lv_nmos w=16u l=1u ng=4
xcfr1_p cf1 cfu1_d vref vdd sg13_lv_pmos w=16u l=0.5u ng=4

xcfo2_n cf2 cfu2_d out vss sg13_lv_nmos w=64u l=1u ng=16
xcfo2_p cf2 cfu2_b out vdd sg13_lv_pmos w=16u l=0.5u ng=4
xcfr2_n cf2 cfu2_b vref vss sg13_lv_nmos w=16u l=1u ng=4
xcfr2_p cf2 cfu2_d vref vdd sg13_lv_pmos w=16u l=0.5u ng=4

xcfo3_n cf3 cfu3_d out vss sg13_lv_nmos w=64u l=1u ng=16
xcfo3_p cf3 cfu3_b out vdd sg13_lv_pmos w=16u l=0.5u ng=4
xcfr3_n cf3 cfu3_b vref vss sg13_lv_nmos w=16u l=1u ng=4
xcfr3_p cf3 cfu3_d vref vdd sg13_lv_pmos w=16u l=0.5u ng=4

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
* One unit from x to a middle node, three from there to a plate that cal moves from vss
* to vref, and one to vss. The units are the trim array's, 1.145 um square, the smallest square
* that meets MIM.f. Drawn, half_mid carries 4.3 fF of wiring to vss, about two units, so the
* network puts about half a step on x in compare mode only, as 1*3/(1+3+2) did before it was
* drawn. With the second vss unit drawn as well, the extracted column read its compare decision
* point -0.27 steps off at fast_hot against +0.15 at tt, and the drawn trim step is 12% above the
* schematic's; without that unit the network puts about 0.06 steps more on x.
* The search then changes its decision half a code above the zero of a line, so the kept code
* leaves a residual of at most half a step either way instead of up to one step on one side.
* The reset below puts its channel charge on the middle node when it opens. With two units in
* series it cut the half step to 0.37 steps at fast_hot; the units of this node take a
* third of that error.
xhalf_x x half_mid cap_cmim w=1.145u l=1.145u
xhalf_p1 half_mid half_plate cap_cmim w=1.145u l=1.145u
xhalf_p2 half_mid half_plate cap_cmim w=1.145u l=1.145u
xhalf_p3 half_mid half_plate cap_cmim w=1.145u l=1.145u
xhalf_g1 half_mid vss cap_cmim w=1.145u l=1.145u
* The middle node is held at vss outside compare mode, which also gives it the DC path that
* the whole-column operating point needed at tt. It floats through the search, so the reset is
* thick oxide: a thin-oxide one let 0.2 nA off at fast_hot and the half step drained within 4 us.
xhalf_reset half_mid cal_b vss vss sg13_hv_nmos w=0.3u l=0.45u
xhalf_low half_plate cal_b vss vss sg13_lv_nmos w=0.5u l=0.13u
* The plate moves on cal delayed by two inverters, after the reset has opened.
xhalf_ref half_plate cal_late vref vss sg13_lv_nmos w=0.15u l=2u

* GATE FILTERS
* The drivers' own noise on the wide switches' gates reached out through their channels. A gate
* capacitor on each, in inversion while the switch is on, took 5 uV off the readout noise at fast_hot.
xgf0 vss cal_b vss vss sg13_lv_nmos w=10u l=10u
xgf1 vss cfu1_d vss vss sg13_lv_nmos w=10u l=10u
xgf2 vss cfu2_d vss vss sg13_lv_nmos w=10u l=10u
xgf3 vss cfu3_d vss vss sg13_lv_nmos w=10u l=10u

* CONTROL INVERTERS
xaz_n az_b az vss vss sg13_lv_nmos w=0.5u l=0.13u
xaz_p az_b az vdd vdd sg13_lv_pmos w=1u l=0.13u
* xfer_b must open xbrr before xfer closes xbrx, or br joins x to vref during the transfer. Drawn,
* xfer_b carries 18 fF of wiring, and with a 0.5u pull-down the overlap moved the line's zero in the
* compare bench by about 7 codes at fast_hot.
xxfer_n xfer_b xfer vss vss sg13_lv_nmos w=2u l=0.13u
xxfer_p xfer_b xfer vdd vdd sg13_lv_pmos w=4u l=0.13u
xcal_n cal_b cal vss vss sg13_lv_nmos w=2u l=0.13u     ; drives unit 0's wide output switch
xcal_p cal_b cal vdd vdd sg13_lv_pmos w=4u l=0.13u
xlate_n cal_late cal_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xlate_p cal_late cal_b vdd vdd sg13_lv_pmos w=1u l=0.13u
* Each unit's vref switch closes one inverter before its wide out switch opens, as cal and
* cal_b order them for unit 0, so the plate never floats with that switch's channel charge.
xcfu1_n cfu1_b cfu1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xcfu1_p cfu1_b cfu1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xcfd1_n cfu1_d cfu1_b vss vss sg13_lv_nmos w=2u l=0.13u
xcfd1_p cfu1_d cfu1_b vdd vdd sg13_lv_pmos w=4u l=0.13u
xcfu2_n cfu2_b cfu2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xcfu2_p cfu2_b cfu2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xcfd2_n cfu2_d cfu2_b vss vss sg13_lv_nmos w=2u l=0.13u
xcfd2_p cfu2_d cfu2_b vdd vdd sg13_lv_pmos w=4u l=0.13u
xcfu3_n cfu3_b cfu3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xcfu3_p cfu3_b cfu3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xcfd3_n cfu3_d cfu3_b vss vss sg13_lv_nmos w=2u l=0.13u
xcfd3_p cfu3_d cfu3_b vdd vdd sg13_lv_pmos w=4u l=0.13u

.ends cds_amp
