.subckt photodiode pd vss iph=0
XJUNCTION vss pd dantenna w=3.8u l=3.8u
IPHOTO pd vss dc {iph}
.ends photodiode
