on-resistance of the mid-supply transmission gates at slow_cold

* DEVICES UNDER TEST
* Same devices and sizes as the cells, each gate driven at the rails. The az half on x
* is measured at vref alone and stays out of ron_max_ohm.
* cf plate switches (cds_amp xcfr; xcfo has an NMOS half four times wider, so its resistance is lower)
* and az output half (xazo)
xcf_n a_cf vdd b_cf vss sg13_lv_nmos w=16u l=1u ng=4
xcf_p a_cf vss b_cf vdd sg13_lv_pmos w=16u l=0.5u ng=4
* az half on x (cds_amp xazx), NMOS only because x stays within tens of mV of vref
xaz_n a_az vdd b_az vss sg13_lv_nmos w=1u l=0.13u
* miller switch (ota xcomp)
xmi_n a_mi vdd b_mi vss sg13_lv_nmos w=16u l=1u ng=4
xmi_p a_mi vss b_mi vdd sg13_lv_pmos w=16u l=0.5u ng=4

* BIAS
vdd vdd 0 {vdd}
vss vss 0 0
vnode node 0 0.35
vrefnode vref_node 0 0.4
vcf a_cf node 0
vaz a_az vref_node 0
vmi a_mi node 0
itest_cf node b_cf 1u
itest_az vref_node b_az 1u
itest_mi node b_mi 1u
rcf b_cf node 1g
raz b_az vref_node 1g
rmi b_mi node 1g

.control
set noaskquit
dc vnode 0.35 0.75 0.005
let ron_cf = (v(b_cf) - v(node))/1u
let ron_mi = (v(b_mi) - v(node))/1u
let ron_cf_ohm = maximum(ron_cf)
let ron_miller_ohm = maximum(ron_mi)
let ron_max_ohm = max(ron_cf_ohm, ron_miller_ohm)
let ron_az_x_ohm = (v(b_az)[0] - v(vref_node)[0])/1u
echo "ron_cf_ohm = $&ron_cf_ohm"
echo "ron_az_x_ohm = $&ron_az_x_ohm"
echo "ron_miller_ohm = $&ron_miller_ohm"
echo "ron_max_ohm = $&ron_max_ohm"
shell sh $ROOT/benches/lib/cpu_time.sh
.endc
.end
