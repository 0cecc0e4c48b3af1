.subckt ota inp inn out comp eq nbias vdd vss

* BIAS
xbias_n pbias nbias vss vss sg13_lv_nmos w=4u l=2u ng=4   ; four copies of the 1 uA diode
xbias_p pbias pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=2   ; gm/ID 16 at L=1u tt: 0.39 uA/um

* INPUT PAIR
xtail tail pbias vdd vdd sg13_lv_pmos w=48u l=1u ng=12    ; 6x the bias branch, 28 uA at tt
xin1 n1 inp tail tail sg13_lv_pmos w=40u l=1u ng=8        ; gm/ID 19 at L=1u slow_cold: 0.33 uA/um
xin2 nd inn tail tail sg13_lv_pmos w=40u l=1u ng=8

* MIRROR LOAD
xload1 n1 nd vss vss sg13_lv_nmos w=3u l=2u               ; gm/ID 8 at L=2u tt: 4.9 uA/um
xload2 nd nd vss vss sg13_lv_nmos w=3u l=2u

* SECOND STAGE
xdrive out n1 vss vss sg13_lv_nmos w=13u l=2u ng=2        ; mirror density at 26/6 of its current
xsource out pbias vdd vdd sg13_lv_pmos w=104u l=1u ng=26  ; gm/ID 14 at L=1u tt: 0.57 uA/um, 60 uA

* MILLER BRANCH
* The switch sits on n1 (about 0.45 V), and rzero with the switch puts the zero past the output pole.
xcomp_n n1 comp nz vss sg13_lv_nmos w=16u l=1u ng=4
xcomp_p n1 comp_b nz vdd sg13_lv_pmos w=16u l=0.5u ng=4
xzero nz nc vss rppd w=1u l=25u                            ; 15u left 47 deg in az at fast_hot
xmiller nc out cap_cmim w=31.5u l=31.5u

* EQUALIZER
* Kept small because its channel charge lands on n1 when eq falls and shifts the decision.
xeq n1 eq nd vss sg13_lv_nmos w=0.3u l=0.13u

* COMP INVERTER
xinv_n comp_b comp vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv_p comp_b comp vdd vdd sg13_lv_pmos w=1u l=0.13u

.ends ota
