.subckt pixel sn col rst_b sel vdd vss

* RESET
* A thick-oxide switch is used because a thin-oxide one leaks hundreds of pA into sn at ff and 85 C.
XMRESET sn rst_b vdd vdd sg13_hv_pmos w=0.3u l=1u  $ 1.6 pA off at 0.3 V below vdd, ff 85 C

* SENSE NODE
XCSN sn vss cap_cmim w=2.8u l=2.8u  $ tops sn up to 25 fF with the photodiode

* FOLLOWER AND ROW SELECT
XMFOLLOW vdd sn follow vss sg13_lv_nmos w=2u l=0.5u  $ gm/ID 15 at L=0.5u tt: 3 uA/um
XMSELECT follow sel col vss sg13_lv_nmos w=32u l=1u ng=16  $ triode, vth 0.17 V at L=1u tt, under 10 mV across

.ends pixel
