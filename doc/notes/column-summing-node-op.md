# Summing node without a DC path at the operating point

After the photodiode fix (note "Whole-column runs stalled on a current step in the bench photodiode"), mismatch sample 770003 of `cal` at ss, 1.08 V, 85 C with wcs passives (seed 77) still failed dynamic gmin, true gmin and source stepping. ngspice's transient operating point then rescued it. The run finished, but it started from the fallback, with 2.6 pA through the vref source against 0.54 nA in the other samples. The toolchain notes treat such a start as a defect of the bench.

## Cause

At the operating point every controller output is low, so az is open and the summing node x floats. The 1 TOhm node shunt (`rshunt`) is its only intended DC path, and it is weaker than what actually sets x. Sample 1 solves with x at 68 mV, far from vref. Through a 1 GOhm resistor to vref, sample 3's x solved at 0.32 V, so about 0.25 nS pulls x towards ground. We take that to be gmin on the internal nodes of the cap_cmim units on x (the sampler note found the same gmin load on the hold nodes) plus junction leakage. Gmin stepping changes exactly that conductance, so x has no stable level to converge to. Tests on an operating-point copy of sample 3's deck (`op` in place of `tran`, ngspice on signoff's deck):

| Change to sample 3's deck | Operating point |
|---|---|
| none | every method fails (43 s), ending in NaN |
| x pinned by a source at 68.5 mV (0.5 pA through it) | dynamic gmin, 68.5 mV: sample 1's solution |
| bias core and pbias pinned | dynamic gmin |
| reader input, out, hold nodes or col pinned | every method fails |
| 1 TOhm noiseless from x to vref | every method fails |
| `.nodeset` of x at 0.4 V or at 68.5 mV | every method fails |
| 1 GOhm noiseless from x to vref | dynamic gmin, x at 0.32 V |
| `.ic v(xcol.x)=0.4` (transient, 50 ns) | dynamic gmin, 2.4 CPU s |

Pinning the bias also worked, because it sets the OTA input pair's bias, and with it the leakage on x. x is the node that has no level of its own.

## Fix

`benches/lib/column_bench.sp` holds x at vref with `.ic v(xcol.x)=0.4`. Without `uic`, ngspice forces the node to that value only while it solves the transient's operating point, and releases it at t = 0. So there is no added path during the run, and none in `.noise` or `.ac` (the noise bench does not include this file). A 1 GOhm path would also have converged, but it would have moved x by up to tens of uV over a search. The controller's reset closes az within the first cycles, which sets x as before.

After the fix, `make records-crossing` (`signoff sim benches/records_crossing.toml cal --corner slow_low_hot --samples 5 --seed 77 -j 3`) solved the operating point of the nominal run and of all five samples by the first method. For the figures see doc/records.md.

Checks after both fixes, each with its operating point converged by the first method (no transient fallback in any of the 17 runs):
- `signoff sim signoff/column.toml cal pixel --corner tt -j 2`: 0.052 mV after trim nominal and 0.019 to 0.626 mV over 10 mismatch samples, 52 cycles. Pixel gain 0.842 at the reset end and 0.848 at the signal end, sense node 25.6 fF.
- `signoff sim signoff/column.toml cal --corner slow_cold,fast_hot --samples 0`: 0.179 and 0.320 mV, code 130 at both corners.
- `signoff sim signoff/column.toml line --corner tt`: gain 0.876 and 153.6 uA, as before.
- `signoff sim signoff/column.toml supply_step --corner slow_cold` and the same with `settle`: 1.11 mV after the supply step and 170 ns settling, as before.
- `signoff sim signoff/column.toml inl --corner tt`: 0.053% of full scale, as the 0.052% of the records.
