# OTA open-loop gain below 70 dB

The two-stage OTA reached 60 to 62 dB of open-loop gain instead of 70 dB (schematic, `ota` bench at tt, slow_cold and fast_hot, out at 0.55 V). Biased from the bias block instead of an ideal 1 uA, it gave 61.6, 62.9 and 57.9 dB.

## Cause

The NMOS devices of SG13G2 have a high output conductance even at L = 2 um. At the operating point the mirror load showed gm/gds of 29 to 35 and the second-stage driver 27 to 39, against 77 to 240 for the PMOS devices. Each stage was held by its NMOS device, so the first stage gave about 33 dB and the second about 29 dB. Longer channels and lower current density gained only 1 to 2 dB each, because the extra gate capacitance on n1 cost phase margin at the same time.

## Fix

Both NMOS devices are cascoded, so each stage is now held by its PMOS device.

- The mirror load is a cascoded mirror with the cascodes at the same current density as the second-stage cascode, from one bias line `ncas`.
- The second-stage driver has a cascode to out, which lifts the lowest output to about 0.3 V. The output in use runs from the az level (0.4 V) upwards.
- `ncas` comes from a replica of a cascode stacked on a quarter-size device of the same length, so the bottom devices sit just above their saturation voltage at every corner.
- The driver has the load's length (0.5 um) and current density, so n1 sits on nd at balance.
- The Miller capacitor is 0.94 pF instead of 1.5 pF and the zero resistor 20 um instead of 25 um.

We met these failures on the way.

- A plain long diode for `ncas` (1 um by 3 um) set the cascode sources right at tt but left the load cascodes at 0.03 to 0.05 V of drain-source voltage at fast_hot, where the first stage fell to 24 dB. The replica tracks the corners.
- With a 0.35 um driver and a 0.5 um load, n1 sat 21 mV above nd at balance at fast_hot. During eq (n1 shorted to nd) out went to the upper rail, and the cascoded first stage has so little output conductance that n1 took longer than a bit to walk back. With the matched driver, out sits at 0.75 V during eq at fast_hot and the trimmed offset there fell from 1.23 mV to 0.70 mV.
- MOS bypass capacitors on `pbias` and `ncas`, against the kick of out's swing through the wide devices on those lines, did not change the trimmed offset at fast_hot (1.23 mV with and without) and made the operating point of the whole column fail at tt, so they were removed.
- With the 1.5 pF Miller capacitor the `settle` bench at slow_cold gave 271 ns, because the higher gain had moved the nulling zero and the transfer loop closed at 7 MHz. A 0.94 pF capacitor gives 10.5 MHz in transfer at slow_cold.

## Results

Schematic, `ota` and `loop` benches, bias block with its filter, three corners.

| corner | gain_db | pm_az_deg | pm_xfer_deg | ugf_xfer_mhz | idd_ua |
|---|---|---|---|---|---|
| tt | 80.8 | 65.0 | 84.5 | 13.9 | 105 |
| slow_cold | 83.8 | 77.7 | 91.6 | 10.5 | 66 |
| fast_hot | 75.3 | 55.1 | 79.6 | 17.9 | 163 |

The own row `ota_open_loop_gain` holds the gain to at least 70 dB at every corner.
