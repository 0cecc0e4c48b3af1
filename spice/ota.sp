.subckt ota inp inn out comp eq nbias vdd vss

* BIAS
xbias_n pbias nbias vss vss sg13_lv_nmos w=4u l=2u ng=4   ; four copies of the 1 uA diode
xbias_p pbias pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=2   ; gm/ID 16 at L=1u tt: 0.39 uA/um

* CASCODE BIAS
* Replica of a cascode over its bottom device, so the bottom devices sit just above their
* saturation voltage at every corner; a plain diode left them in triode at fast_hot.
xcasc_p ncas pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=2    ; same 4 uA as the bias branch
xcasc_d ncas ncas nrep vss sg13_lv_nmos w=3u l=0.5u        ; cascode density, 1.7 uA/um at tt
xcasc_b nrep ncas vss vss sg13_lv_nmos w=0.75u l=0.5u      ; a quarter of the replica, in triode

* INPUT PAIR
xtail tail pbias vdd vdd sg13_lv_pmos w=96u l=1u ng=24    ; 12x the bias branch, 56 uA at tt
xin1 n1 inp tail tail sg13_lv_pmos w=40u l=0.5u ng=8      ; 20 um2 of gate on x: its tunnelling current sets the drift of x in compare mode
xin2 nd inn tail tail sg13_lv_pmos w=40u l=0.5u ng=8

* CASCODED MIRROR LOAD
* The bare NMOS mirror held the first stage to 33 dB. Short L raises the threshold, so nd
* leaves room for the cascode above the bottom device at fast_hot.
xload1 n1b nd vss vss sg13_lv_nmos w=12u l=0.5u ng=4      ; 2.5 uA/um at tt
xload2 ndb nd vss vss sg13_lv_nmos w=12u l=0.5u ng=4
xlcasc1 n1 ncas n1b vss sg13_lv_nmos w=18u l=0.5u ng=2         ; cascode density
xlcasc2 nd ncas ndb vss sg13_lv_nmos w=18u l=0.5u ng=2

* SECOND STAGE
* The driver has the load's length and current density, so n1 sits on nd at balance and eq
* leaves out near its az level. A 0.35u driver put n1 21 mV above nd at fast_hot, and out
* then started every bit from the upper rail.
xdrive n2 n1 vss vss sg13_lv_nmos w=26u l=0.5u ng=8       ; 60 uA at the load's density, 2.3 uA/um
xcasc out ncas n2 vss sg13_lv_nmos w=40u l=0.5u ng=8      ; 1.6 uA/um at tt, out down to 0.3 V
xsource out pbias vdd vdd sg13_lv_pmos w=104u l=1u ng=26  ; gm/ID 14 at L=1u tt: 0.57 uA/um, 60 uA

* MILLER BRANCH
* The switch sits on n1 (about 0.45 V), and rzero with the switch puts the zero past the output pole.
* Its NMOS half is on in az with its gate at vdd, and its gate current flows into n1. At 16u/1u
* that was 16 nA at fast_hot, which moved the az balance about 30 uV from the compare-mode
* threshold, where the device is off. The 8u/0.5u device has a quarter of the gate area and
* nearly the same on-resistance.
xcomp_n n1 comp nz vss sg13_lv_nmos w=8u l=0.5u ng=2
xcomp_p n1 comp_b nz vdd sg13_lv_pmos w=16u l=0.5u ng=4
xzero nz nc vss rppd w=2u l=20u                            ; half the resistance of 1u, for its noise; 4u left 53 deg in az at fast_hot
xmiller nc out cap_cmim w=45u l=45u                        ; 3.0 pF: the readout noise falls with the closed-loop band, and 3.3 pF left settling at 247 ns

* EQUALIZER
* Kept small because its channel charge lands on n1 when eq falls and shifts the decision.
xeq n1 eq nd vss sg13_lv_nmos w=0.3u l=0.13u

* COMP INVERTER
xinv_n comp_b comp vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv_p comp_b comp vdd vdd sg13_lv_pmos w=1u l=0.13u

.ends ota
