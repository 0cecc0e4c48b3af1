* a device without its source area
.subckt load a out vss
X0 out a vss vss sg13_lv_nmos ad=1.36p pd=8.68u ps=4.38u w=4u l=1u pre_layout=0
.ends load
