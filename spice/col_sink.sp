.subckt col_sink col nbias vss
XMSINK col nbias vss vss sg13_lv_nmos w=5u l=2u ng=5  $ gm/ID 14 at L=2u tt: 1.16 uA/um; five copies of the diode give 6 uA at the column's drain voltage
.ends col_sink
