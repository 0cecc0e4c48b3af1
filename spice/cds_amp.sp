.subckt cds_amp hr br hs x out vref az xfer cal eq nbias vdd vss

* AMPLIFIER
xota vref x out cal_b eq nbias vdd vss ota

* FEEDBACK CAPACITOR
xcf x cf cap_cmim w=31.5u l=31.5u

* CF PLATE SWITCHES
xcfo_n cf cal_b out vss sg13_lv_nmos w=16u l=1u ng=4      ; both halves long for the 0.35 to 0.75 V window at slow_cold
xcfo_p cf cal out vdd sg13_lv_pmos w=16u l=0.5u ng=4
xcfr_n cf cal vref vss sg13_lv_nmos w=16u l=1u ng=4
xcfr_p cf cal_b vref vdd sg13_lv_pmos w=16u l=0.5u ng=4

* AZ T SWITCH
* The middle node is held at vref while az is low, so the half on x sees almost no drain voltage.
xazx_n x az mid vss sg13_lv_nmos w=8u l=1u ng=2
xazx_p x az_b mid vdd sg13_lv_pmos w=8u l=0.5u ng=2
xazo_n mid az out vss sg13_lv_nmos w=16u l=1u ng=4
xazo_p mid az_b out vdd sg13_lv_pmos w=16u l=0.5u ng=4
xazr mid az_b vref vss sg13_lv_nmos w=1u l=1u

* TRANSFER SWITCHES
* Each has one side at x or vref, so a single NMOS is enough.
xhs hs xfer x vss sg13_lv_nmos w=10u l=0.5u ng=2          ; gm/ID 10 at L=0.5u slow_cold gives Vov near 0.4 V
xbrx br xfer x vss sg13_lv_nmos w=10u l=0.5u ng=2
xhr hr xfer vref vss sg13_lv_nmos w=10u l=0.5u ng=2
xbrr br xfer_b vref vss sg13_lv_nmos w=10u l=0.5u ng=2

* CONTROL INVERTERS
xaz_n az_b az vss vss sg13_lv_nmos w=0.5u l=0.13u
xaz_p az_b az vdd vdd sg13_lv_pmos w=1u l=0.13u
xxfer_n xfer_b xfer vss vss sg13_lv_nmos w=0.5u l=0.13u
xxfer_p xfer_b xfer vdd vdd sg13_lv_pmos w=1u l=0.13u
xcal_n cal_b cal vss vss sg13_lv_nmos w=0.5u l=0.13u
xcal_p cal_b cal vdd vdd sg13_lv_pmos w=1u l=0.13u

.ends cds_amp
