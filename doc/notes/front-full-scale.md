# Full scale beyond the checked column range

The reset sample closed 0.5 us after the reset was released. On a 2.5 us line at full scale, sn fell about 0.12 V before the reset sample and ended about 0.40 V below its reset level (tt), which took the column about 0.08 V below the range over which the switches had been checked. The bench's full-scale photocurrent was one value (5.6 nA) at every corner, so the swing at the signal sample also moved with the corner's capacitances, down to 268 mV at ss and 85 C.

## Cause

- After the pixel reset the line sequence released rst_b at cycle 10 and closed shr at cycle 12, so the pixel integrated for five cycles before its reset sample.
- The sense-node capacitance (MIM, photodiode junction, follower gate) is 24.5 fF at fast_hot and 26.6 fF at slow_cold (`pixel` bench), and a fixed photocurrent does not follow it.

## Fix

- The line sequence holds rst_b low through cycles 8 to 11 and releases it on the edge that closes shr, so the reset sample closes 0.3 us after the release. At full scale sn now falls 69 mV before the reset sample (tt). The integration time, from the end of shr to the end of the next shs, is unchanged at the line period less 1.2 us.
- `benches/lib/full_scale.sp` sets the photocurrent of `line`, `inl` and `supply_step`. Two pixel copies on their own supply leave reset together, one takes 7.5 fC, and their difference, held at 330 ns, gives the mean sense-node capacitance over the swing. A third copy held at mid-swing gives the net dark current, which the photocurrent leaves out. Full scale then puts sn 300.6 mV (tt) and 301.8 mV (fast_hot) below its reset level at the signal sample (schematic, `inl`).
- The column now spans 0.285 V (slow_cold, full-scale signal sample) to 0.904 V (fast_hot, reset), from the `pixel` bench's sweep. The `bootswitch` bench now steps its input from 0.25 to 1.05 V and reads at most 1010 Ohm (slow_cold) and 1.38 V of oxide stress (fast_hot). The sink keeps 95 % of its current down to 0.088 V at slow_cold.

A first try measured the capacitance in a short transient before the main run and changed the photocurrent with `alterparam` and `reset`. The controller in Icarus did not restart after any earlier analysis (an `op` and `ac` ahead of the transient did the same), and ready never rose, so the measurement moved into the main transient.

The calibration benches keep a fixed 5.6 nA, because `cal_gates` starts with uic, and from zero volts the probe pixels held a 0.5 us test run at slow_cold for over a minute without finishing. The offset needs only two distinct levels.
