.subckt reader out az cal ready cmp vdd vss

* CONTROLS
* The first stage is zeroed only while az is high before ready, and is off after ready.
xzero_gate zero ready az vdd vss sg13g2_nor2b_1            ; zero = az and not ready
xenable enable ready vdd vss sg13g2_inv_1

* AUTO-ZEROED FIRST STAGE
* Shorted across itself during az, the stage stores out's az level on ccouple and later
* switches where out returns to it, which is the zero of the closed loop. A bare gate
* switched 0.15 to 0.25 V above that level.
xcouple out in cap_cmim w=10u l=10u                        ; 150 fF against about 10 fF on in
xshort_n in zero first vss sg13_lv_nmos w=0.3u l=0.13u     ; both halves, so their channel charges cancel
xshort_p in zero_b first vdd sg13_lv_pmos w=0.3u l=0.13u
xzero_inv zero_b zero vdd vss sg13g2_inv_1
xfirst_p first in vdd vdd sg13_lv_pmos w=1u l=0.5u         ; long devices: a few uA while shorted
xfirst_n first in foot vss sg13_lv_nmos w=0.5u l=0.5u
xfirst_e foot enable vss vss sg13_lv_nmos w=1u l=0.13u
xfirst_h first enable vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; holds first high after ready

* GAIN AND OUTPUT
xsecond_p second first vdd vdd sg13_lv_pmos w=1u l=0.5u
xsecond_n second first vss vss sg13_lv_nmos w=0.5u l=0.5u
xgate cmp second cal vdd vss sg13g2_nand2_1                ; cmp high while out is below its az level

.ends reader
