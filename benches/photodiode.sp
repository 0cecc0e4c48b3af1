* Bench photodiode: the kit's dantenna junction (3.8 x 3.8 um) with its reverse current made smooth.
* The kit's models carry the reverse current as a soft breakdown (bv, ibv, nbv = 48.9), and
* ngspice adds that current only below -3 n Vt (78 mV at 27 C, 94 mV at 85 C). The current then
* steps by 37 pA at 27 C (170 pA at 85 C) at that voltage, and a sense node charged by less than
* the step can't settle there: the transient stalled at steps under 2 ps (note
* doc/notes/column-photodiode-step.md). Here the junction is the kit's area, perimeter and corner
* diodes without their breakdown terms, and bleak is the kit's breakdown current,
* ibv exp(-(bv - tcv (T - 27) - v)/(nbv k T/q)), times 1 - exp(-v/Vt), which is the kit's current
* within 0.2% above 0.2 V at -20, 27 and 85 C and falls smoothly to zero at 0 V. bleak is a
* behavioural source and adds no shot noise, so the dark current's own noise, a property of the
* sensor, is not in the readout noise.
.subckt photodiode pd vss iph=0
D1 vss pd pd_area area=14.44
D2 vss pd pd_perim area=15.2
D3 vss pd pd_corner area=4
bleak pd vss i=3.458e-7*exp((v(pd,vss)-11.64+0.001*(temper-27))/(48.9*8.617333e-5*(temper+273.15)))
+ *(1-exp(-v(pd,vss)/(8.617333e-5*(temper+273.15))))
IPHOTO pd vss dc {iph}
* The kit's darea, dperim and dcorner (models/diodes.lib, the same at every corner) without
* bv, ibv and nbv, and without rs, whose internal node stopped inl at slow_cold with 'timestep
* too small'. rs drops under 20 uV at the junction's reverse currents.
* Areas as the kit's dantenna computes them: w l in um2, (w + l)/0.5 um, 4 corners.
.model pd_area D (tnom=27 is=2.315E-019 n=1.009 ik=1.434E-007 cj0=9.371E-016 m=0.3036
+ vj=0.696 fc=0.5 tcv=0.001 isr=7.413E-019 xti=5.039 trs=0 trs2=0 tt=7.009E-007)
.model pd_perim D (tnom=27 is=3.851E-021 n=1.022 ik=7.838E-008 isr=1.011E-017 xti=3
+ cj=1.821E-017 m=0.01923 vj=0.598 tt=7.009E-007)
.model pd_corner D (tnom=27 is=6.502E-021 n=1 ik=1E-006 isr=0 xti=3 cj=0 m=0.5 vj=0.7)
.ends photodiode
