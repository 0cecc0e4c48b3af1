* a finger whose source area is left to the kit's wrapper
.subckt load a out vss
X0 out a vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X1 out a vss vss sg13_lv_nmos ad=1.36p pd=8.68u as=0 ps=0 w=4u l=1u pre_layout=0
.ends load
