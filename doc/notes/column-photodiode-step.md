# Whole-column runs stalled on a current step in the bench photodiode

Two whole-column runs never finished: `cal_ramp` at tt (stopped after 13, 21, 60 and 90 CPU minutes), and mismatch samples 770003 and 770005 of `cal` at ss, 1.08 V, 85 C with wcs passives. The second case came from `signoff sim build/scratch/column_sshot.toml cal --corner slow_low_hot --samples 5 --seed 77 -j 3`, where the configuration is a copy of `signoff/column.toml` with that corner added. The record of that crossing is now `make records-crossing`. Samples 1, 2 and 4 finished in about 2 CPU minutes. Samples 3 and 5 failed dynamic gmin, true gmin and source stepping, started ngspice's transient operating point and had not finished when the bench's 8 minutes ran out.

## Where the runs stall

- `cal_ramp` with a shorter tstop (copy of the deck, tt, run by ngspice on signoff's deck): 1 us of the ramp took 5.8 CPU s. A run to 4 us had not finished after 10 CPU minutes. With ngspice's reference-value printing on, it stopped advancing at 1.0258 us, with the supply at 0.615 V. From there the step size cycles through 0.44, 0.88 and 1.76 ps and is cut by 8 each time, so Newton fails at the larger steps. It is not the truncation error that holds the step. A run stopped at 1.0262 us (`stop when time > 1.0262u`, all nodes written) shows 479 steps in the last 0.7 ns. Every node is smooth, and the sense node pd sits at 78.4 to 78.6 mV while the reset switch charges it from the low supply.
- `cal` at ss, 1.08 V, 85 C, samples 3 and 5: a transient from zero with the supply on (`uic`, the start that ngspice's transient operating point takes) had not reached 300 ns after 13 CPU minutes for sample 3, and after 11 CPU minutes for sample 1. Sample 3 with ngspice's transient operating point alone (`optran 0 0 0 100n 10u 0`) ran 20 CPU minutes without finishing. So every sample hangs once it falls back on the transient start. Samples 3 and 5 fell back because their operating point failed.

## Cause

78 mV is 3 n Vt of the kit's `dantenna` junction (n = 1.009, 27 C), which `benches/photodiode.sp` used as the photodiode. The kit models the junction's reverse current as a soft breakdown (bv = 11.64 V, ibv = 0.35 uA, nbv = 48.9). ngspice's diode adds the breakdown current only below -3 n Vt. A DC sweep of the 3.8 x 3.8 um junction alone reads 0.16 pA at 78 mV of reverse bias and 37.2 pA at 79 mV at 27 C. At 85 C the step is at about 94 mV, from 0.33 pA to 172 pA. Without bv, ibv and nbv the current is smooth. A node driven by less than the step can't settle on either side of it. During the ramp the thick-oxide reset switch at 0.6 V supply passes less than 37 pA, so sn stops at the step, and so does the simulator.

With the junction replaced by a plain 20 fF capacitor, the ramp ran to 1.1 us in 7.2 CPU s and to 4 us in 32.7 CPU s. Sample 3 from zero reached 300 ns in 9.8 CPU s, and sample 5's operating point converged by dynamic gmin. Sample 3's operating point still failed, for another reason: see "Summing node without a DC path at the operating point".

## Fix

`benches/photodiode.sp` keeps the kit's area, perimeter and corner diodes with the kit's parameters (the same at every corner), less the three breakdown terms. A behavioural source `bleak` adds the kit's breakdown current, ibv exp(-(bv - tcv (T - 27) - v)/(nbv k T/q)), times 1 - exp(-v/Vt), so that it falls to zero at 0 V without a step. Against the kit's junction (DC sweep, 0 to 1.4 V, -20, 27 and 85 C) it matches within 0.2% above 0.2 V and within 0.01% from 0.5 V up. The junction capacitance and charge are the kit's. The source adds no shot noise, and the noise bench holds sn with its own source.

After the fix:
- `signoff sim build/scratch/column_sshot.toml cal --corner slow_low_hot --samples 5 --seed 77 -j 3`: all five samples finished, in 99.9 to 120.3 CPU s, with 0.058 to 0.537 mV after trim and 52 cycles. Sample 3 still started from the transient fallback until the summing-node fix.
- `signoff sim benches/records.toml cal_ramp --corner tt --samples 0`: 0.048 mV after trim, code 130, 52 cycles, gain 0.876, in 248.8 CPU s (photodiode fix alone). The run after both fixes is in doc/records.md.

The transient from zero of sample 1 (11 CPU minutes without reaching 300 ns) was not traced further than the junction: with the junction replaced the same start ran at once.

## inl at slow_cold after the fix

The first CI run with this photodiode (on 5a4d094) stopped `inl` at slow_cold at 38.1 us with 'timestep too small', naming the internal node of the area diode d1, which sits behind the kit's series resistance rs. sn stays between 0.60 and 1.08 V in that run, so the junction is never forward biased. The same deck with rs left out of the three diodes (`signoff sim signoff/column.toml inl --corner slow_cold --samples 0` on a copy) finished with 0.036% of full scale in 464 CPU s, and the CI's deck failed again at the same time in a rerun. rs is now left out. At the junction's reverse currents (under 0.4 nA at 85 C) it drops under 20 uV, so its only effect was the extra node. A copy that kept rs and changed only the form of the breakdown source also finished, with the same figure, which we take to be a different sequence of time steps rather than a fix.
