# Summing node drifts in compare mode at fast_hot

With the OTA in compare mode and out at either rail, x rose by 4.8 to 5.6 mV over 4 us at fast_hot (schematic, `hold` bench). This is about 23 mV at the pixel node, far above the trim step, and would corrupt the search.

## Cause

An operating point in the compare-mode state with x held at 0.402 V (fast_hot, schematic) put 6.3 nA into the island. We split it by device:

| device | current into the island |
|---|---|
| transfer switches xhs and xbrx (10u/0.5u), gate tunnelling | 6.1 nA |
| PMOS half of the az switch on x (xazx_p), n-well junction and gate | 0.13 nA |
| OTA input device on x, gate | 0.07 nA |
| NMOS az half, off transfer switch, junctions | under 0.01 nA |

Both transfer switches are on in compare mode with their gates at vdd and their channels at vref, so about 0.9 V stands across thin oxide. Each terminal of both switches lies on the island, so the whole gate current lands there.

## Fix

- xhs and xbrx are 2u/0.13u. They measure 3.3 kOhm at slow_cold and draw 0.07 nA of gate current each at fast_hot.
- The az half on x is a single NMOS. x never leaves vref by more than tens of millivolts, so the PMOS half was not needed.
- That NMOS is 1u/0.13u. At 16u/1u its channel charge moved x by about 15 mV when az opened. It measures 8.2 kOhm at slow_cold (`switches` bench), which is harmless because CF bridges it while az is high.

The island now takes about 0.2 nA. The drift is 0.16 mV (out low) and 0.19 mV (out high) over 4 us at fast_hot (schematic, `hold` bench), or 0.77 mV at the pixel node.

The same leakage showed in the `loop` bench at fast_hot as a phase lead of 48 degrees at 1 kHz in transfer, and a loop gain 4 dB low. Both are gone with the fix.
