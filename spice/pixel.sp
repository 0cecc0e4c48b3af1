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
* directly. Between the source and the column it ran near weak inversion at the reset level, and its
* resistance bent the gain near the top of the swing. Here its channel charge and resistance only
* move the follower's drain.
XMSELECT drain sel vdd vss sg13_lv_nmos w=200u l=1u ng=40  $ weak inversion at 6 uA, 0.19 to 0.31 V across, which leaves the follower in saturation at the reset level

.ends pixel
