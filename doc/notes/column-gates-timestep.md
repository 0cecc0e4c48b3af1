# Calibration with the routed controller in transistors stopped on a time step

`cal_gates` with the routed controller as kit-cell transistors (`signoff sim benches/records.toml cal_gates --corner tt --samples 0` on 484e81a) stopped at 24.8 us of its 29.2 us with 'timestep too small' on the output node `_015_` of one dfrbpq_1 flip-flop, after 46.7 CPU minutes. Up to there the sequence matched the event-driven `cal`: shr closed at 20.3 us, shs at 20.6 us, bit 7 was kept and bit 6 cleared. ready had not risen, so the record has no figure.

The same failure ended the run of the controller alone in transistors that the toolchain notes describe (38 CPU minutes, 9.7 us). The netlist of ORFS's own synthesis met this record (0.011 mV in 58.6 CPU minutes). The cause was not found and no fix was tried. The record stands in `signoff/pending` as `cal_gates`. The CI rows run the same routed netlist event-driven and are not affected.
