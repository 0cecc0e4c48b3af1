.subckt pixel sn col rst_b sel vdd vss

* RESET
* A thick-oxide switch is used because a thin-oxide one leaks hundreds of pA into sn at ff and 85 C.
XMRESET sn rst_b vdd vdd sg13_hv_pmos w=0.3u l=1u  $ 1.6 pA off at 0.3 V below vdd, ff 85 C

* SENSE NODE
XCSN sn vss cap_cmim w=2.8u l=2.8u  $ tops sn up to 25 fF with the photodiode

* FOLLOWER
XMFOLLOW drain sn col vss sg13_lv_nmos w=2u l=0.5u  $ gm/ID 15 at L=0.5u tt: 3 uA/um

* ROW SELECT
* The select sits between vdd and the follower's drain, so the column follows the follower's source
* directly. An NMOS select between source and column ran near weak inversion at the reset level, and
* its resistance bent the gain near the top of the swing.
XMSELECT drain sel_b vdd vdd sg13_lv_pmos w=2u l=0.13u  $ deep triode at vgs -vdd, about 20 mV at 10 uA
XSELP sel_b sel vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XSELN sel_b sel vss vss sg13_lv_nmos w=0.15u l=0.13u

.ends pixel
