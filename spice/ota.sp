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
xtail tail pbias vdd vdd sg13_lv_pmos w=48u l=1u ng=12    ; 6x the bias branch, 28 uA at tt
xin1 n1 inp tail tail sg13_lv_pmos w=40u l=1u ng=8        ; gm/ID 19 at L=1u slow_cold: 0.33 uA/um
xin2 nd inn tail tail sg13_lv_pmos w=40u l=1u ng=8

* CASCODED MIRROR LOAD
* The bare NMOS mirror held the first stage to 33 dB. Short L raises the threshold, so nd
* leaves room for the cascode above the bottom device at fast_hot.
xload1 n1b nd vss vss sg13_lv_nmos w=6u l=0.5u ng=2       ; 2.5 uA/um at tt
xload2 ndb nd vss vss sg13_lv_nmos w=6u l=0.5u ng=2
xlcasc1 n1 ncas n1b vss sg13_lv_nmos w=9u l=0.5u          ; cascode density
xlcasc2 nd ncas ndb vss sg13_lv_nmos w=9u l=0.5u

* SECOND STAGE
* The driver has the load's length and current density, so n1 sits on nd at balance and eq
* leaves out near its az level. A 0.35u driver put n1 21 mV above nd at fast_hot, and out
* then started every bit from the upper rail.
xdrive n2 n1 vss vss sg13_lv_nmos w=26u l=0.5u ng=8       ; 104/48 of the tail, at the load's density
xcasc out ncas n2 vss sg13_lv_nmos w=40u l=0.5u ng=8      ; 1.6 uA/um at tt, out down to 0.3 V
xsource out pbias vdd vdd sg13_lv_pmos w=104u l=1u ng=26  ; gm/ID 14 at L=1u tt: 0.57 uA/um, 60 uA

* MILLER BRANCH
* The switch sits on n1 (about 0.45 V), and rzero with the switch puts the zero past the output pole.
xcomp_n n1 comp nz vss sg13_lv_nmos w=16u l=1u ng=4
xcomp_p n1 comp_b nz vdd sg13_lv_pmos w=16u l=0.5u ng=4
xzero nz nc vss rppd w=1u l=20u                            ; 16u and 22u both lower in az at fast_hot
xmiller nc out cap_cmim w=25u l=25u                        ; 0.94 pF: 1.5 pF settled in 270 ns at slow_cold

* EQUALIZER
* Kept small because its channel charge lands on n1 when eq falls and shifts the decision.
xeq n1 eq nd vss sg13_lv_nmos w=0.3u l=0.13u

* COMP INVERTER
xinv_n comp_b comp vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv_p comp_b comp vdd vdd sg13_lv_pmos w=1u l=0.13u

.ends ota
