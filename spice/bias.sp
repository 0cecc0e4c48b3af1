.subckt bias nbias pbias vdd vss

* CORE
XMPA core pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=4  $ gm/ID 12 at L=2u tt: 0.43 uA/um
XMNA core core vss vss sg13_lv_nmos w=4u l=2u ng=4  $ gm/ID 14 at L=2u tt: 1.16 uA/um
XMPB pbias pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=4
XMNB pbias core degen vss sg13_lv_nmos w=16u l=2u ng=16  $ 4x the diode
XRDEGEN degen vss vss rppd w=0.5u l=36u  $ about 19 kOhm, 4 uA a branch at tt

* NBIAS FILTER
* The core's own noise was the largest term of the sampled follower noise. A triode device and
* a gate capacitor put its corner near 80 kHz, below the double-sampling corner of a 2.5 us line,
* so what passes is cancelled by the two samples. nbias carries no DC current.
XMRFILTER core vdd nbias vss sg13_lv_nmos w=0.15u l=20u  $ about 0.6 MOhm in triode
XMFILTER vss nbias vss vss sg13_lv_nmos w=20u l=10u ng=8  $ gate capacitor, about 6 pF in inversion

* START-UP
* The sense device copies the core current and holds detect low once the core runs. In the zero-current
* state detect rises and the kick device pulls current from pbias into the diode.
XMPULL detect vss vdd vdd sg13_lv_pmos w=0.15u l=10u
XMSENSE detect core vss vss sg13_lv_nmos w=2u l=2u ng=2
XMKICK pbias detect core vss sg13_lv_nmos w=0.5u l=1u

.ends bias
