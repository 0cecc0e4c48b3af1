# Offset sigma before trim

The sigma of the untrimmed offset (`cal.offset_untrimmed_mv`, 10 mismatch samples at tt) was 4.45 mV in an earlier CI run and 7.61 mV after the hold matching capacitor (XCRESETPAR), the six-unit half-step network and the smaller Miller switch went in. No circuit change caused the rise. Both figures are 10-sample sigmas of the same spread, drawn from two different sets of mismatch values, and the OTA's input offset sets that spread.

## Same seeds, other draws

Both figures were repeated with `signoff sim signoff/column.toml cal --corner tt --samples 10`, seeds 1 to 10 as in CI, sampler extracted, other blocks schematic.

| Circuit | Sigma at the pixel node | Codes |
|---|---|---|
| 5ad695b, before the three changes | 4.45 mV | 137 to 156 |
| current | 7.61 mV | 116 to 148 |

So neither the sample count nor the seeds differed. ngspice draws every mismatch parameter of the kit's devices (MOS and MIM) in netlist order from one generator seeded for the sample. XCRESETPAR lies in the sampler, ahead of the OTA in the netlist, so each device after it gets other values under the same seed.

## Circuit changes one at a time

A faster bench gives the untrimmed offset. The model's offset deck, which is now also the record bench `offset_spread`, was run from scratch configurations. It runs the column without the controller through one calibration start with the trim at mid-scale and reads the closed-loop offset at the output (1.25 us, about 9 CPU seconds a run). Every copy below ran with seeds 1 to 40 at tt, sampler extracted. The values at the pixel node divide by the gain at tt (0.876).

| Copy | Sigma at the output | Sigma at the pixel node | Mean at the pixel node |
|---|---|---|---|
| current | 7.11 mV | 8.12 mV | -3.47 mV |
| without XCRESETPAR (layout of 4ad46ba) | 7.13 mV | 8.14 mV | -9.00 mV |
| two-unit half-step network (39 samples, sample 3 failed its operating point) | 6.88 mV | 7.86 mV | -3.09 mV |
| Miller switch NMOS back at 16u/1u | 7.12 mV | 8.12 mV | -3.47 mV |
| 5ad695b | 7.13 mV | 8.13 mV | -9.01 mV |
| current with one unused MIM ahead of every block | 5.20 mV | 5.93 mV | -1.60 mV |

- The half-step network comes after the OTA in the netlist, and the Miller switch changes size but not its number of devices. Their copies give the same value as the current circuit sample by sample, within 0.15 mV.
- Without XCRESETPAR the values of each sample are unrelated to those of the current circuit, and equal to those of 5ad695b within 0.2 mV, yet the sigma is the same. The capacitor shifts the mean by its intended amount (nominal offset -9.38 mV against -0.92 mV at the output) and leaves the spread alone.
- The copy with one MIM from vss to vss ahead of every block changes nothing in the circuit, and its 40-sample sigma still falls from 7.11 to 5.20 mV.

Split into groups of 10 samples, the current circuit gives 10-sample sigmas of 10.1, 9.6, 5.0 and 7.8 mV at the pixel node, and the copy with the unused MIM 5.9, 3.9, 5.7 and 7.6 mV. A figure of 10 samples moves by this much without any change to the circuit.

## Where the spread comes from

The same deck was run with the sampler schematic (seeds 1 to 40, tt) and the kit's mismatch switched off per device with `mm_ok=0` in scratch copies. MIM mismatch cannot be switched off this way and stays in all three.

| Mismatch in | Sigma at the output |
|---|---|
| every device | 6.94 mV |
| OTA devices only | 7.27 mV |
| every device except the OTA | 0.29 mV |

The OTA's input offset is the whole spread. The az phase holds br at vref rather than at x, so the offset is not stored on the hold capacitors, and it reaches the output with the noise gain of about 3.45. That is the offset the trim exists to cancel.

## Trim range against the spread

The trim range at each corner comes from the trim deck of the model's extraction (`signoff sim benches/records.toml model_params --samples 0` at each corner, charge per bit over CF) and the line gain of the nominal `cal` run at that corner. The sigma comes from `make records-offset-spread`, the same offset deck as the record bench `offset_spread` with seeds 1 to 100 at each corner, sampler extracted. At tt sample 67 failed its operating point, so that corner has 99 samples and the record's own row reads as not measured.

| Corner | Step at the output | Step at the pixel node | 128 steps at the pixel node | Range down / up | Sigma at the pixel node | 5 sigma | Range in sigmas |
|---|---|---|---|---|---|---|---|
| tt | 0.565 mV | 0.645 mV | 82.5 mV | 83.3 / 81.7 mV | 7.77 mV | 38.8 mV | 10.5 |
| slow_cold | 0.554 mV | 0.634 mV | 81.2 mV | 83.0 / 81.6 mV | 7.98 mV | 39.9 mV | 10.2 |
| fast_hot | 0.574 mV | 0.651 mV | 83.3 mV | 83.5 / 82.0 mV | 7.24 mV | 36.2 mV | 11.3 |

Range down is the 128 units of bit 7 below mid-scale, range up the 127 units of bits 0 to 6 above it. The last column uses the smaller of the two. With the sample mean (-0.93, -1.20 and -0.18 mV) taken off the range and the sigma at its 95% upper bound (8.88, 9.11 and 8.27 mV), the range still covers 9.1, 8.8 and 9.9 sigma. Every corner has about twice the 5 sigma asked for, so the circuit is unchanged.

A second set of 10 `cal` samples at tt (`--seed 2`) gave a sigma of 7.96 mV and codes 116 to 152, in line with the 100 samples of the deck.

## Open

- The offset deck leaves out the decision point of compare mode, which moves the kept code by a fraction of a step (the nominal `cal` reads -1.36 mV before trim at tt against -1.05 mV from the deck).
- `cal` with mismatch was run at tt alone. The sigma at slow_cold and fast_hot rests on the offset deck.
- The operating point of tt sample 67 of the offset deck fails, so `make records-offset-spread` ends in an error. It was not analysed.
