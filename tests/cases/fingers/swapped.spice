* inverter load, extracted by Magic
.subckt load a out vdd vss
X0 out a vss vss sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X1 vss a out vss sg13_lv_nmos ad=0.5p pd=3u as=0.9p ps=5u w=4u l=1u pre_layout=0
Cw0 a out 7.54456e-15
X2 out vss cap_cmim l=15.76u w=15.76u
.ends load
