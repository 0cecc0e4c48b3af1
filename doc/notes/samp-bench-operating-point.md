# Sampler bench started from the transient fallback

The CI run on 5a4d094, the first to run the `sampler` bench since it got its droop row, noted that its operating point at tt converged only by ngspice's transient fallback. Dynamic gmin, true gmin and source stepping all failed. The figures were those of the later runs, but a run started from the fallback is not a figure.

## Cause

Both bootstrapped switches are open at the operating point, because the sample clocks start low. The hold plates hr and hs then have no DC path. The bench also lowers gmin to 1e-15 S, so that gmin does not discharge a held sample over the 100 us hold, and so the floating plates are held by even less than in the column benches.

## Fix

`.ic v(hr)=0.3 v(hs)=0.3` in `benches/sampler.sp` holds both plates at the column's starting level while the operating point is solved and releases them at t = 0, so it adds no path to the hold. `signoff sim signoff/column.toml sampler --corner tt,slow_cold,fast_hot --samples 0` then converged at every corner without the fallback, with the same figures (droop -0.006, -0.002 and -0.081 mV).
