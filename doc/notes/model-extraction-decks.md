# Block decks of the model's parameter extraction

`model/extract.py` runs seven ngspice decks from `model/decks/` at the corner that signoff sets, with the cells of `$SIGNOFF_NETLIST` (the sampler extracted, capacitance only). Three of them failed on the way, all for reasons of the bench rather than of the circuit.

## Three sampler copies in one operating point

The hold deck first held three copies of the sampler with its amplifier, one for each column level (0.3, 0.6 and 0.9 V). At tt the joint operating point failed and ngspice fell back to a transient operating point, while each copy alone converged. Neither a `.nodeset` on the held and summing nodes nor `itl1=1000` helped.

Fix: one copy, run at each level in turn (`alter` of the column source inside the control loop). This costs about the same CPU time.

## Hold deck at slow_cold, then at tt

With one copy the operating point still fell back to a transient one at slow_cold for the 0.3 V level. We added `rshunt=1e12`, as the whole-column benches have, and that converged. The same option then stopped the 0.6 V run at tt with 'Timestep too small' at the shs edge (on `xbias.degen`). Capping the time step at 2 ns fixed it at every corner, with the held levels unchanged to 1 uV.

Every deck now has the 1 TOhm shunt, so the parameters come from the same simulator conditions as the runs that the model is compared with. Note that the shunt is not free. It moved the closed-loop offset at tt from -1.03 to -0.92 mV, and the shunts of the 260 MIM nodes on the held summing node draw a steady 0.1 nA, which added 0.5% to the trim charges until the trim deck subtracted a quiet window of the same length before each step.

## DC sweep after a transient

In the pixel deck a DC sweep run after the reset transient, in the same ngspice session, gave a wrong follower curve. The sense node sat up to 40 mV above its drive and the meter carried tens of uA, while the same sweep alone gave the expected 60 to 100 pA of leakage. The deck now runs the DC sweep and the AC points first and the transient last, which gives the reset level of a transient run alone to 10 uV.

## Results

Schematic blocks, extracted sampler, `signoff sim build/scratch/params.toml params --samples 0` with the bench of `model/extract.py`:

| Corner | CPU time of all decks |
|---|---|
| tt | 119 s |
| slow_cold | 100 s |
| fast_hot | 105 s (the extraction stops on decision_v) |

The eight-copy decision grid took 65 to 70% of it. It was later replaced by the `compare` bench's deck (see the note on the decision point), which takes about 310 CPU seconds at tt, so the whole extraction now takes about 340 CPU seconds a corner.
