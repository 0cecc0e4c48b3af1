* drawn pairs and one more finger
.subckt mirror g d vdd
X0 d g vdd vdd sg13_lv_pmos ad=1.52p pd=8.76u as=2.72p ps=17.36u w=8u l=1u ng=2 pre_layout=0
X1 vdd g d vdd sg13_lv_pmos ad=2.4p pd=14u as=1.2p ps=7u w=8u l=1u ng=2 m=2 pre_layout=0
X2 d g vdd vdd sg13_lv_pmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
.ends mirror
