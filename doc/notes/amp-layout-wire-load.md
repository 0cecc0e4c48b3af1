# Plate and output wiring of the first amplifier layout

The first cds_amp layout joined the tracks of every net through a field of Metal3 risers at the left edge of the block, on Metal2 tracks 0.29 um wide at a 0.55 um pitch. DRC and LVS were clean, but the extraction (`signoff extract signoff/cds_amp.toml cds_amp`) gave 1,731 fF of wiring in all. out had 218 fF, the plate of unit 0 (cf0) 123 fF, and cf0 and cf1 were coupled by 49.6 fF. The column's netlist counts 20 fF of wire on out.

## Cause

Each track ran from the riser field to the far end of its net's devices, across rows up to 100 um wide, beside two other tracks 0.26 um away. The plate nets of the four units shared each channel side by side.

## Fix

- Each riser stands near the middle of its net's uses, clear of the other risers and of the Metal3 already drawn. Only vdd and vss keep their risers at the left edge, where the OTA's rails end.
- Tracks are 0.2 um wide, and as wide as the pads only between two pads closer than 0.6 um.

The wiring fell to 922 fF in all, out to 150 fF, cf0 to 46 fF and the coupling from cf0 to cf1 to 2.2 fF. The block shrank from 22,076 to 20,092 um2, with the OTA moved over the array.
