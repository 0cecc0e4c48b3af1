# Unsynchronised cmp in the trim search

The controller read `cmp` combinationally at the last edge of each trim bit. In the synthesised netlist the port fed eight cells (nor4, nor3 and o21ai gates) in front of the `trial`, `plates_early` and `code` flip-flops. A `cmp` that has not resolved at that edge can be taken as 1 by one group and as 0 by another, so the plates of the next bit and the kept code disagree. The whole-column benches could not show it, because the bridge into the logic used one threshold (`in_low = in_high`) and turned any level into a clean bit.

## Fix

`cmp` now enters one flip-flop, `cmp_held`, on the falling clock edge in the last cycle of each bit, and every decision reads that flop on the next rising edge. A bit stays at five cycles and the calibration at 52 cycles from `rst_n` to `ready`. The decision time allowed after eq falls is 3.5 cycles (350 ns) instead of four, so the own row on the `compare` bench is now 350 ns.

A second flop on the rising edge was tried first. It moved the decision one cycle later, so a bit needed six cycles and the calibration took 60 cycles. `ready` then rose after the first line edge of the whole-column benches (7.55 us), the edge was dropped as busy, and the `settle` bench read two lines instead of three.

## Checks

- `logic` bench (Icarus, RTL and gates): a calibration in which `cmp` moves on every clock edge, in the same time step as the edge, checks that the plates of every bit carry the decisions of the bits before it and agree with the kept code. The comparator model now decides half a step low, as the circuit does, and two offsets near one step check the rounding. 0 failures and 0 unknown outputs on both netlists.
- In zero-delay Icarus every flop sees the same value, so this case passes on the old controller too. The structure is therefore checked as well: a test reads the synthesised netlist and requires that `cmp` reach exactly one flip-flop, looking through single inverters. It lists the eight gates on the old netlist and `sg13g2_dfrbpq_1` on the new one.
- The d_cosim bridge of `cmp` has a dead band from 0.3 to 0.7 of the supply, so a `cmp` between the rails at an edge reaches the logic as unknown. The first attempt put the dead band on every input. Clock and reset edges then passed through it as unknown, every flop went unknown, and the `cal` bench read no line. Clock, reset and line keep a single threshold.
