.subckt col_sink col nbias vss
XMSINK col nbias vss vss sg13_lv_nmos w=6u l=2u ng=6
.ends col_sink
