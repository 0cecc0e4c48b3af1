.subckt bias nbias pbias vdd vss

* CORE
XMPA nbias pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=4
XMNA nbias nbias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMPB pbias pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=4
XMNB pbias nbias degen vss sg13_lv_nmos w=16u l=2u ng=16
XRDEGEN degen vss vss rppd w=0.5u l=43u

* START-UP
XMPULL detect vss vdd vdd sg13_lv_pmos w=0.15u l=10u
XMSENSE detect nbias vss vss sg13_lv_nmos w=2u l=2u ng=2
XMKICK pbias detect nbias vss sg13_lv_nmos w=0.5u l=1u

.ends bias
