# Phase margin in az below 50 degrees at fast_hot

The `loop` bench opens the loop between x and the OTA inverting input xa of one cds_amp with its real loads: both hold capacitors as the sampler's cap_cmim units, the trim array, 1 pF and the wire load on out, the calibration reader, and kit buffers on every control pin. It breaks the loop by Middlebrook's double injection. In transfer a 1 GH choke from out to x sets the DC level and carries the island leakage. With the Miller zero resistor at 15 um the az configuration had 47.4 degrees at fast_hot (schematic).

## Cause

At ff and 85 C the second stage has its highest gm, and the bcs corner gives the lowest rppd value. Together they place the nulling zero too high to cancel the output pole in unity gain.

## Fix

The zero resistor xzero is 25 um long. The margins are now as follows (schematic, `loop` bench).

| corner | pm_az_deg | pm_xfer_deg | ugf_az_mhz | ugf_xfer_mhz | loop_gain_db |
|---|---|---|---|---|---|
| tt | 67.2 | 86.5 | 21.7 | 7.23 | 51.0 |
| slow_cold | 82.3 | 97.6 | 21.2 | 7.51 | 51.5 |
| fast_hot | 57.9 | 78.6 | 19.4 | 6.98 | 49.8 |

The transfer margin above 90 degrees at slow_cold shows the zero now lying below the unity-gain frequency. The `settle` bench must confirm that the doublet leaves no slow tail.

## Bias from the bias block

The block benches (`ota`, `loop`, `compare`, `hold`) fed the OTA from an ideal 1 uA source into a diode, so the OTA ran at its typical current at every corner, while the bias block gives about 0.6 times that at slow_cold and 1.5 times at fast_hot. They now include the bias block with its filter, each copy of the `loop` bench with its own. With the cascoded OTA (see the note on the OTA gain) and the bias block the margins are as follows (schematic, `loop` bench).

| corner | pm_az_deg | pm_xfer_deg | ugf_az_mhz | ugf_xfer_mhz | loop_gain_db |
|---|---|---|---|---|---|
| tt | 65.0 | 84.5 | 36.6 | 13.9 | 69.9 |
| slow_cold | 77.7 | 91.6 | 23.4 | 10.5 | 72.4 |
| fast_hot | 55.1 | 79.6 | 47.8 | 17.9 | 64.7 |

The az margin at fast_hot is the lowest, and the zero resistor sits near its best length there: 16 um and 22 um both gave 54.6 degrees against 56.0 at 20 um in a run with bias bypass capacitors, which were later removed. The planted fault, the resistor a tenth as long, gives 38.6, 49.0 and 33.4 degrees at tt, slow_cold and fast_hot.
