.subckt trim_array x vref p0 p1 p2 p3 p4 p5 p6 p7 vdd vss

* PLATE DRIVERS
* A high control puts the plate at vss, a low one at vref.
xinv0_n pb0 p0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv0_p pb0 p0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xlow0 plate0 p0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xref0 plate0 pb0 vref vss sg13_lv_nmos w=0.5u l=0.13u

xinv1_n pb1 p1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv1_p pb1 p1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xlow1 plate1 p1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xref1 plate1 pb1 vref vss sg13_lv_nmos w=0.5u l=0.13u

xinv2_n pb2 p2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv2_p pb2 p2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xlow2 plate2 p2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xref2 plate2 pb2 vref vss sg13_lv_nmos w=0.5u l=0.13u

xinv3_n pb3 p3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv3_p pb3 p3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xlow3 plate3 p3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xref3 plate3 pb3 vref vss sg13_lv_nmos w=0.5u l=0.13u

xinv4_n pb4 p4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv4_p pb4 p4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xlow4 plate4 p4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xref4 plate4 pb4 vref vss sg13_lv_nmos w=0.5u l=0.13u

xinv5_n pb5 p5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv5_p pb5 p5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xlow5 plate5 p5 vss vss sg13_lv_nmos w=1u l=0.13u
xref5 plate5 pb5 vref vss sg13_lv_nmos w=1u l=0.13u

xinv6_n pb6 p6 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv6_p pb6 p6 vdd vdd sg13_lv_pmos w=1u l=0.13u
xlow6 plate6 p6 vss vss sg13_lv_nmos w=1u l=0.13u
xref6 plate6 pb6 vref vss sg13_lv_nmos w=1u l=0.13u

xinv7_n pb7 p7 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv7_p pb7 p7 vdd vdd sg13_lv_pmos w=1u l=0.13u
xlow7 plate7 p7 vss vss sg13_lv_nmos w=1u l=0.13u
xref7 plate7 pb7 vref vss sg13_lv_nmos w=1u l=0.13u

* UNIT CAPACITORS
* Smallest MIM of the kit, about 2.1 fF with its perimeter, repeated 2^i times for bit i.

xc0_0 x plate0 cap_cmim w=1.14u l=1.14u

xc1_0 x plate1 cap_cmim w=1.14u l=1.14u
xc1_1 x plate1 cap_cmim w=1.14u l=1.14u

xc2_0 x plate2 cap_cmim w=1.14u l=1.14u
xc2_1 x plate2 cap_cmim w=1.14u l=1.14u
xc2_2 x plate2 cap_cmim w=1.14u l=1.14u
xc2_3 x plate2 cap_cmim w=1.14u l=1.14u

xc3_0 x plate3 cap_cmim w=1.14u l=1.14u
xc3_1 x plate3 cap_cmim w=1.14u l=1.14u
xc3_2 x plate3 cap_cmim w=1.14u l=1.14u
xc3_3 x plate3 cap_cmim w=1.14u l=1.14u
xc3_4 x plate3 cap_cmim w=1.14u l=1.14u
xc3_5 x plate3 cap_cmim w=1.14u l=1.14u
xc3_6 x plate3 cap_cmim w=1.14u l=1.14u
xc3_7 x plate3 cap_cmim w=1.14u l=1.14u

xc4_0 x plate4 cap_cmim w=1.14u l=1.14u
xc4_1 x plate4 cap_cmim w=1.14u l=1.14u
xc4_2 x plate4 cap_cmim w=1.14u l=1.14u
xc4_3 x plate4 cap_cmim w=1.14u l=1.14u
xc4_4 x plate4 cap_cmim w=1.14u l=1.14u
xc4_5 x plate4 cap_cmim w=1.14u l=1.14u
xc4_6 x plate4 cap_cmim w=1.14u l=1.14u
xc4_7 x plate4 cap_cmim w=1.14u l=1.14u
xc4_8 x plate4 cap_cmim w=1.14u l=1.14u
xc4_9 x plate4 cap_cmim w=1.14u l=1.14u
xc4_10 x plate4 cap_cmim w=1.14u l=1.14u
xc4_11 x plate4 cap_cmim w=1.14u l=1.14u
xc4_12 x plate4 cap_cmim w=1.14u l=1.14u
xc4_13 x plate4 cap_cmim w=1.14u l=1.14u
xc4_14 x plate4 cap_cmim w=1.14u l=1.14u
xc4_15 x plate4 cap_cmim w=1.14u l=1.14u

xc5_0 x plate5 cap_cmim w=1.14u l=1.14u
xc5_1 x plate5 cap_cmim w=1.14u l=1.14u
xc5_2 x plate5 cap_cmim w=1.14u l=1.14u
xc5_3 x plate5 cap_cmim w=1.14u l=1.14u
xc5_4 x plate5 cap_cmim w=1.14u l=1.14u
xc5_5 x plate5 cap_cmim w=1.14u l=1.14u
xc5_6 x plate5 cap_cmim w=1.14u l=1.14u
xc5_7 x plate5 cap_cmim w=1.14u l=1.14u
xc5_8 x plate5 cap_cmim w=1.14u l=1.14u
xc5_9 x plate5 cap_cmim w=1.14u l=1.14u
xc5_10 x plate5 cap_cmim w=1.14u l=1.14u
xc5_11 x plate5 cap_cmim w=1.14u l=1.14u
xc5_12 x plate5 cap_cmim w=1.14u l=1.14u
xc5_13 x plate5 cap_cmim w=1.14u l=1.14u
xc5_14 x plate5 cap_cmim w=1.14u l=1.14u
xc5_15 x plate5 cap_cmim w=1.14u l=1.14u
xc5_16 x plate5 cap_cmim w=1.14u l=1.14u
xc5_17 x plate5 cap_cmim w=1.14u l=1.14u
xc5_18 x plate5 cap_cmim w=1.14u l=1.14u
xc5_19 x plate5 cap_cmim w=1.14u l=1.14u
xc5_20 x plate5 cap_cmim w=1.14u l=1.14u
xc5_21 x plate5 cap_cmim w=1.14u l=1.14u
xc5_22 x plate5 cap_cmim w=1.14u l=1.14u
xc5_23 x plate5 cap_cmim w=1.14u l=1.14u
xc5_24 x plate5 cap_cmim w=1.14u l=1.14u
xc5_25 x plate5 cap_cmim w=1.14u l=1.14u
xc5_26 x plate5 cap_cmim w=1.14u l=1.14u
xc5_27 x plate5 cap_cmim w=1.14u l=1.14u
xc5_28 x plate5 cap_cmim w=1.14u l=1.14u
xc5_29 x plate5 cap_cmim w=1.14u l=1.14u
xc5_30 x plate5 cap_cmim w=1.14u l=1.14u
xc5_31 x plate5 cap_cmim w=1.14u l=1.14u

xc6_0 x plate6 cap_cmim w=1.14u l=1.14u
xc6_1 x plate6 cap_cmim w=1.14u l=1.14u
xc6_2 x plate6 cap_cmim w=1.14u l=1.14u
xc6_3 x plate6 cap_cmim w=1.14u l=1.14u
xc6_4 x plate6 cap_cmim w=1.14u l=1.14u
xc6_5 x plate6 cap_cmim w=1.14u l=1.14u
xc6_6 x plate6 cap_cmim w=1.14u l=1.14u
xc6_7 x plate6 cap_cmim w=1.14u l=1.14u
xc6_8 x plate6 cap_cmim w=1.14u l=1.14u
xc6_9 x plate6 cap_cmim w=1.14u l=1.14u
xc6_10 x plate6 cap_cmim w=1.14u l=1.14u
xc6_11 x plate6 cap_cmim w=1.14u l=1.14u
xc6_12 x plate6 cap_cmim w=1.14u l=1.14u
xc6_13 x plate6 cap_cmim w=1.14u l=1.14u
xc6_14 x plate6 cap_cmim w=1.14u l=1.14u
xc6_15 x plate6 cap_cmim w=1.14u l=1.14u
xc6_16 x plate6 cap_cmim w=1.14u l=1.14u
xc6_17 x plate6 cap_cmim w=1.14u l=1.14u
xc6_18 x plate6 cap_cmim w=1.14u l=1.14u
xc6_19 x plate6 cap_cmim w=1.14u l=1.14u
xc6_20 x plate6 cap_cmim w=1.14u l=1.14u
xc6_21 x plate6 cap_cmim w=1.14u l=1.14u
xc6_22 x plate6 cap_cmim w=1.14u l=1.14u
xc6_23 x plate6 cap_cmim w=1.14u l=1.14u
xc6_24 x plate6 cap_cmim w=1.14u l=1.14u
xc6_25 x plate6 cap_cmim w=1.14u l=1.14u
xc6_26 x plate6 cap_cmim w=1.14u l=1.14u
xc6_27 x plate6 cap_cmim w=1.14u l=1.14u
xc6_28 x plate6 cap_cmim w=1.14u l=1.14u
xc6_29 x plate6 cap_cmim w=1.14u l=1.14u
xc6_30 x plate6 cap_cmim w=1.14u l=1.14u
xc6_31 x plate6 cap_cmim w=1.14u l=1.14u
xc6_32 x plate6 cap_cmim w=1.14u l=1.14u
xc6_33 x plate6 cap_cmim w=1.14u l=1.14u
xc6_34 x plate6 cap_cmim w=1.14u l=1.14u
xc6_35 x plate6 cap_cmim w=1.14u l=1.14u
xc6_36 x plate6 cap_cmim w=1.14u l=1.14u
xc6_37 x plate6 cap_cmim w=1.14u l=1.14u
xc6_38 x plate6 cap_cmim w=1.14u l=1.14u
xc6_39 x plate6 cap_cmim w=1.14u l=1.14u
xc6_40 x plate6 cap_cmim w=1.14u l=1.14u
xc6_41 x plate6 cap_cmim w=1.14u l=1.14u
xc6_42 x plate6 cap_cmim w=1.14u l=1.14u
xc6_43 x plate6 cap_cmim w=1.14u l=1.14u
xc6_44 x plate6 cap_cmim w=1.14u l=1.14u
xc6_45 x plate6 cap_cmim w=1.14u l=1.14u
xc6_46 x plate6 cap_cmim w=1.14u l=1.14u
xc6_47 x plate6 cap_cmim w=1.14u l=1.14u
xc6_48 x plate6 cap_cmim w=1.14u l=1.14u
xc6_49 x plate6 cap_cmim w=1.14u l=1.14u
xc6_50 x plate6 cap_cmim w=1.14u l=1.14u
xc6_51 x plate6 cap_cmim w=1.14u l=1.14u
xc6_52 x plate6 cap_cmim w=1.14u l=1.14u
xc6_53 x plate6 cap_cmim w=1.14u l=1.14u
xc6_54 x plate6 cap_cmim w=1.14u l=1.14u
xc6_55 x plate6 cap_cmim w=1.14u l=1.14u
xc6_56 x plate6 cap_cmim w=1.14u l=1.14u
xc6_57 x plate6 cap_cmim w=1.14u l=1.14u
xc6_58 x plate6 cap_cmim w=1.14u l=1.14u
xc6_59 x plate6 cap_cmim w=1.14u l=1.14u
xc6_60 x plate6 cap_cmim w=1.14u l=1.14u
xc6_61 x plate6 cap_cmim w=1.14u l=1.14u
xc6_62 x plate6 cap_cmim w=1.14u l=1.14u
xc6_63 x plate6 cap_cmim w=1.14u l=1.14u

xc7_0 x plate7 cap_cmim w=1.14u l=1.14u
xc7_1 x plate7 cap_cmim w=1.14u l=1.14u
xc7_2 x plate7 cap_cmim w=1.14u l=1.14u
xc7_3 x plate7 cap_cmim w=1.14u l=1.14u
xc7_4 x plate7 cap_cmim w=1.14u l=1.14u
xc7_5 x plate7 cap_cmim w=1.14u l=1.14u
xc7_6 x plate7 cap_cmim w=1.14u l=1.14u
xc7_7 x plate7 cap_cmim w=1.14u l=1.14u
xc7_8 x plate7 cap_cmim w=1.14u l=1.14u
xc7_9 x plate7 cap_cmim w=1.14u l=1.14u
xc7_10 x plate7 cap_cmim w=1.14u l=1.14u
xc7_11 x plate7 cap_cmim w=1.14u l=1.14u
xc7_12 x plate7 cap_cmim w=1.14u l=1.14u
xc7_13 x plate7 cap_cmim w=1.14u l=1.14u
xc7_14 x plate7 cap_cmim w=1.14u l=1.14u
xc7_15 x plate7 cap_cmim w=1.14u l=1.14u
xc7_16 x plate7 cap_cmim w=1.14u l=1.14u
xc7_17 x plate7 cap_cmim w=1.14u l=1.14u
xc7_18 x plate7 cap_cmim w=1.14u l=1.14u
xc7_19 x plate7 cap_cmim w=1.14u l=1.14u
xc7_20 x plate7 cap_cmim w=1.14u l=1.14u
xc7_21 x plate7 cap_cmim w=1.14u l=1.14u
xc7_22 x plate7 cap_cmim w=1.14u l=1.14u
xc7_23 x plate7 cap_cmim w=1.14u l=1.14u
xc7_24 x plate7 cap_cmim w=1.14u l=1.14u
xc7_25 x plate7 cap_cmim w=1.14u l=1.14u
xc7_26 x plate7 cap_cmim w=1.14u l=1.14u
xc7_27 x plate7 cap_cmim w=1.14u l=1.14u
xc7_28 x plate7 cap_cmim w=1.14u l=1.14u
xc7_29 x plate7 cap_cmim w=1.14u l=1.14u
xc7_30 x plate7 cap_cmim w=1.14u l=1.14u
xc7_31 x plate7 cap_cmim w=1.14u l=1.14u
xc7_32 x plate7 cap_cmim w=1.14u l=1.14u
xc7_33 x plate7 cap_cmim w=1.14u l=1.14u
xc7_34 x plate7 cap_cmim w=1.14u l=1.14u
xc7_35 x plate7 cap_cmim w=1.14u l=1.14u
xc7_36 x plate7 cap_cmim w=1.14u l=1.14u
xc7_37 x plate7 cap_cmim w=1.14u l=1.14u
xc7_38 x plate7 cap_cmim w=1.14u l=1.14u
xc7_39 x plate7 cap_cmim w=1.14u l=1.14u
xc7_40 x plate7 cap_cmim w=1.14u l=1.14u
xc7_41 x plate7 cap_cmim w=1.14u l=1.14u
xc7_42 x plate7 cap_cmim w=1.14u l=1.14u
xc7_43 x plate7 cap_cmim w=1.14u l=1.14u
xc7_44 x plate7 cap_cmim w=1.14u l=1.14u
xc7_45 x plate7 cap_cmim w=1.14u l=1.14u
xc7_46 x plate7 cap_cmim w=1.14u l=1.14u
xc7_47 x plate7 cap_cmim w=1.14u l=1.14u
xc7_48 x plate7 cap_cmim w=1.14u l=1.14u
xc7_49 x plate7 cap_cmim w=1.14u l=1.14u
xc7_50 x plate7 cap_cmim w=1.14u l=1.14u
xc7_51 x plate7 cap_cmim w=1.14u l=1.14u
xc7_52 x plate7 cap_cmim w=1.14u l=1.14u
xc7_53 x plate7 cap_cmim w=1.14u l=1.14u
xc7_54 x plate7 cap_cmim w=1.14u l=1.14u
xc7_55 x plate7 cap_cmim w=1.14u l=1.14u
xc7_56 x plate7 cap_cmim w=1.14u l=1.14u
xc7_57 x plate7 cap_cmim w=1.14u l=1.14u
xc7_58 x plate7 cap_cmim w=1.14u l=1.14u
xc7_59 x plate7 cap_cmim w=1.14u l=1.14u
xc7_60 x plate7 cap_cmim w=1.14u l=1.14u
xc7_61 x plate7 cap_cmim w=1.14u l=1.14u
xc7_62 x plate7 cap_cmim w=1.14u l=1.14u
xc7_63 x plate7 cap_cmim w=1.14u l=1.14u
xc7_64 x plate7 cap_cmim w=1.14u l=1.14u
xc7_65 x plate7 cap_cmim w=1.14u l=1.14u
xc7_66 x plate7 cap_cmim w=1.14u l=1.14u
xc7_67 x plate7 cap_cmim w=1.14u l=1.14u
xc7_68 x plate7 cap_cmim w=1.14u l=1.14u
xc7_69 x plate7 cap_cmim w=1.14u l=1.14u
xc7_70 x plate7 cap_cmim w=1.14u l=1.14u
xc7_71 x plate7 cap_cmim w=1.14u l=1.14u
xc7_72 x plate7 cap_cmim w=1.14u l=1.14u
xc7_73 x plate7 cap_cmim w=1.14u l=1.14u
xc7_74 x plate7 cap_cmim w=1.14u l=1.14u
xc7_75 x plate7 cap_cmim w=1.14u l=1.14u
xc7_76 x plate7 cap_cmim w=1.14u l=1.14u
xc7_77 x plate7 cap_cmim w=1.14u l=1.14u
xc7_78 x plate7 cap_cmim w=1.14u l=1.14u
xc7_79 x plate7 cap_cmim w=1.14u l=1.14u
xc7_80 x plate7 cap_cmim w=1.14u l=1.14u
xc7_81 x plate7 cap_cmim w=1.14u l=1.14u
xc7_82 x plate7 cap_cmim w=1.14u l=1.14u
xc7_83 x plate7 cap_cmim w=1.14u l=1.14u
xc7_84 x plate7 cap_cmim w=1.14u l=1.14u
xc7_85 x plate7 cap_cmim w=1.14u l=1.14u
xc7_86 x plate7 cap_cmim w=1.14u l=1.14u
xc7_87 x plate7 cap_cmim w=1.14u l=1.14u
xc7_88 x plate7 cap_cmim w=1.14u l=1.14u
xc7_89 x plate7 cap_cmim w=1.14u l=1.14u
xc7_90 x plate7 cap_cmim w=1.14u l=1.14u
xc7_91 x plate7 cap_cmim w=1.14u l=1.14u
xc7_92 x plate7 cap_cmim w=1.14u l=1.14u
xc7_93 x plate7 cap_cmim w=1.14u l=1.14u
xc7_94 x plate7 cap_cmim w=1.14u l=1.14u
xc7_95 x plate7 cap_cmim w=1.14u l=1.14u
xc7_96 x plate7 cap_cmim w=1.14u l=1.14u
xc7_97 x plate7 cap_cmim w=1.14u l=1.14u
xc7_98 x plate7 cap_cmim w=1.14u l=1.14u
xc7_99 x plate7 cap_cmim w=1.14u l=1.14u
xc7_100 x plate7 cap_cmim w=1.14u l=1.14u
xc7_101 x plate7 cap_cmim w=1.14u l=1.14u
xc7_102 x plate7 cap_cmim w=1.14u l=1.14u
xc7_103 x plate7 cap_cmim w=1.14u l=1.14u
xc7_104 x plate7 cap_cmim w=1.14u l=1.14u
xc7_105 x plate7 cap_cmim w=1.14u l=1.14u
xc7_106 x plate7 cap_cmim w=1.14u l=1.14u
xc7_107 x plate7 cap_cmim w=1.14u l=1.14u
xc7_108 x plate7 cap_cmim w=1.14u l=1.14u
xc7_109 x plate7 cap_cmim w=1.14u l=1.14u
xc7_110 x plate7 cap_cmim w=1.14u l=1.14u
xc7_111 x plate7 cap_cmim w=1.14u l=1.14u
xc7_112 x plate7 cap_cmim w=1.14u l=1.14u
xc7_113 x plate7 cap_cmim w=1.14u l=1.14u
xc7_114 x plate7 cap_cmim w=1.14u l=1.14u
xc7_115 x plate7 cap_cmim w=1.14u l=1.14u
xc7_116 x plate7 cap_cmim w=1.14u l=1.14u
xc7_117 x plate7 cap_cmim w=1.14u l=1.14u
xc7_118 x plate7 cap_cmim w=1.14u l=1.14u
xc7_119 x plate7 cap_cmim w=1.14u l=1.14u
xc7_120 x plate7 cap_cmim w=1.14u l=1.14u
xc7_121 x plate7 cap_cmim w=1.14u l=1.14u
xc7_122 x plate7 cap_cmim w=1.14u l=1.14u
xc7_123 x plate7 cap_cmim w=1.14u l=1.14u
xc7_124 x plate7 cap_cmim w=1.14u l=1.14u
xc7_125 x plate7 cap_cmim w=1.14u l=1.14u
xc7_126 x plate7 cap_cmim w=1.14u l=1.14u
xc7_127 x plate7 cap_cmim w=1.14u l=1.14u

.ends trim_array
