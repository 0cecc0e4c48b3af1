# Column gain bending near the reset level

A 33-level ramp, run upwards and downwards, read 0.47 to 0.58 % integral nonlinearity at tt and 0.62 % at fast_hot, against 0.5 % allowed. The bend sat in the first eighth of full scale, where the dark output lay 1.0 to 1.4 mV above the fitted line. The 9-level `inl` bench had a single interval there and read 0.46 to 0.49 %. The `pixel` bench gave d(col)/d(sn) of 0.81 near the reset level and 0.85 at the signal end (schematic, three corners).

## Cause

The NMOS row select (W=32u L=1u) sat between the follower's source and the column. With sel at vdd and the column near its reset level (0.75 V at tt), the select had only 0.45 V of gate-source voltage and ran near weak inversion. Its resistance fell from 930 Ohm at the reset level to 470 Ohm 0.1 V lower (operating point at tt), so the 6 uA of the sink dropped 1.8 mV more across it in the first 50 mV of the swing. That is the 4 % of gain lost at the top. The follower itself predicts 0.855 at both ends from its gm, gmb and gds and those of the sink.

## Fix

- The select is now an NMOS (W=200u L=1u) between vdd and the follower's drain, with its gate on sel as before. It runs in weak inversion at the sink current and drops 0.19 to 0.31 V (fast_hot to slow_cold), which leaves the follower in saturation at the reset level. The column now follows the follower's source directly, and the select's resistance only moves the follower's drain. A PMOS select with an inverter in the pixel was tried first and gave 0.854 to 0.858 at both ends, but the pixel is specified with an NMOS row select, so it was not kept.
- d(col)/d(sn) is now 0.839 to 0.843 near the reset level and 0.847 to 0.850 at the signal end (`pixel`, schematic, three corners). What is left of the bend is the follower's output conductance, because its drain-source voltage is smallest at the reset level.
- The `inl` bench now has 17 levels, in steps of 1/32 of full scale in the first and last eighths. It reads 0.016 %, 0.045 % and 0.049 % at tt, slow_cold and fast_hot (schematic), with the column capacitor and bias filter of the note on the passives crossing in place.
