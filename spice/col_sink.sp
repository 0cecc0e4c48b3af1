.subckt col_sink col nbias vss
XMSINK col nbias vss vss sg13_lv_nmos w=5u l=2u ng=5  $ gm/ID 14 at L=2u tt: 1.16 uA/um; five copies of the diode give 6 uA at the column's drain voltage

* COLUMN CAPACITOR
* The follower and sink noise sampled on a hold capacitor goes as kT over the column capacitance.
* This capacitor doubles it while a hold capacitor samples, so that noise power halves.
XCCOL col vss cap_cmim w=31.5u l=31.5u  $ 1.5 pF, as one hold capacitor
.ends col_sink
