# Clock and first-stage coupling in the first OTA layout

The first drawn OTA (`layout/ota.py`) had the Miller switch, the equaliser and the comp inverter at the right end of the bottom NMOS row, with their gates on the lowest channel. The comp and eq risers ran side by side, 0.6 um apart, for 52 um from that channel to their stubs. Every channel listed its tracks in the order in which the row's devices met them. The first DRC run also found three kinds of error, and LVS matched from the first run.

## DRC errors

- pSD.b: PMOS PCells 0.5 um apart leave their own pSD 0.14 um apart, under the 0.31 um of the rule (13 places).
- LU.a: the middle of xsource and of xtail lay 21.87 um from the n-well ties at the ends of their rows, over the 20 um of the rule.
- M2.b: a riser's via pad and a drop's via pad on one 0.2 um track, less than 0.5 um apart, left a notch under 0.21 um.

The pSD of neighbouring PMOS is now joined over the gap, xsource and xtail are each drawn as two halves with an n-well tie between them, and the tracks are 0.29 um wide, as wide as the pads. DRC has been clean since.

## Coupling

The extraction of the DRC-clean first cut (`signoff extract build/scratch/ota.toml ota`, capacitance only) coupled comp to eq by 10.32 fF, inn to inp by 2.81 fF and n1 to nd by 5.63 fF. comp and eq are the two clocks of the OTA, and n1 and nd are the outputs of the first stage. Each step below was checked by extraction:

| Change | comp to eq | inn total | n1 total | n1 to nd |
|---|---|---|---|---|
| first cut | 10.32 fF | 9.37 fF | 36.75 fF | 5.63 fF |
| switch, equaliser and inverter moved to the cascode row, a vdd riser between the comp and eq risers, an empty track beside inn | 3.92 fF | 7.96 fF | 33.42 fF | 4.09 fF |
| fixed track order in every channel, with the clocks at opposite ends of a channel and out beside a rail | 1.26 fF | 7.96 fF | 36.19 fF | 7.08 fF |
| an empty track beside n1 in every channel | 1.09 fF | 7.96 fF | 25.34 fF | 1.00 fF |

inn to inp fell to 1.22 fF. The cell grew from 104.85 x 61.20 um to 107.55 x 61.85 um. The open-loop gain of the extracted OTA (`ota` bench) did not move between the first cut and the last, and reads 77.93, 80.54 and 73.60 dB at tt, slow_cold and fast_hot.
