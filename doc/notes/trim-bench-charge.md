# Charge of the trim bits misread by the first bench

The first `benches/trim_binary.sp` took each bit's charge with `meas tran ... integ i(vground)` over 80 ns around its edge, with 1 ns edges. On the extracted array at tt it read 0.506 steps at code 128 and -0.360 at code 16, where bit 4 read 15.70 steps. The extracted capacitances put every step within 0.14 steps.

## Cause

- The current through the source that holds x is a spike of about 1 ns. `meas` integrates the saved points by the trapezoidal rule, while the simulator steps the charge of the array by gear, so the two disagree on a spike that takes only a few time steps. Bit 4's charge came out 3.7% low.
- In the second version each plate went back to vref 50 ns after its edge. At slow_cold the return of bit 6 lifted plate7 by 57 mV, and 38 ns later plate7 was still 1.8 mV above vref, where its window began. Bit 7 read 0.59 fF too much. xref passes 0.4 V with 0.68 V of gate drive at 1.08 V, and a plate above vref leaves it with vref as its source, so that it recovers with a time constant of about 9 ns.

## Fix

The source's current now charges an ideal 1 pF through a current-controlled source, and the charge is read from its voltage, so the simulator integrates both in the same way. The plates only fall, 200 ns apart, and each window ends 190 ns after its edge. Every edge then kicks the other plates downwards, from where xref recovers fastest. Tighter tolerances (reltol 1e-6) had moved bit 7 of the second version by only 0.001 steps at slow_cold, so its error was not numerical. On the schematic the bench now reads at most 0.0065 steps at any corner.
