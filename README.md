# goucdscolumn

goucdscolumn is a self-calibrating correlated double sampling (CDS) column readout for a photodiode line-scan sensor in IHP SG13G2. It runs from one 1.2 V supply (1.08 to 1.32 V) over -20 to 85 C. A three-transistor pixel drives the column line, two bootstrapped switches store the reset and signal levels of one integration on two cap_cmim hold capacitors, and a switched-capacitor subtractor around a two-stage Miller OTA gives the reset-minus-signal difference above a bench reference. At start-up a successive-approximation search in the controller sets an 8-bit capacitor trim on the summing node from the sign of the OTA switched open-loop.

```
            vdd                                   vref                      vref
             |                                     |                          |
  pd --+-- [pixel]--col--+--[bootswitch R]--hr--||C_R||--br--+          +--|+\
       |       |         |                                    +---x-----+  |  OTA >--+-- out
    (photo   sel,rst_b   |--[bootswitch S]--hs--||C_S||--vref |         +--|-/      |
     diode)              |                                    |  [trim]    |        |
                      [col_sink]<--nbias--[bias]              +---||CF||---+--------+
                                                                   az, xfer, cal switches
  clk, rst_n, line --> [column_ctrl] --> rst_b sel shr shs az xfer cal eq p[7:0] valid ready
                               ^--------- cmp ---[NAND reader]--- out
```

## Results

Every figure below comes from the schematic (transistor level, kit devices, estimated wire loads) with the controller's synthesised gate-level netlist running event-driven in Icarus through d_cosim, unless the row says otherwise. No block is drawn yet, so no figure comes from an extracted layout. The figures were made by one run of `.ci/run` on a clean clone (`signoff run signoff/column.toml`, signoff 1.6c, three corners and 10 mismatch samples a corner for the offset), whose report is `build/signoff/column/report.json` and `build/signoff/column/spec/table.md`.

| Row | Limit | Figure (worst corner) | Status |
|---|---|---|---|
| Readout noise at the pixel node, 85 C (`noise`, estimate from `.noise`) | at most 450 uV | 437 uV (slow_cold at 85 C); 312 uV at fast_hot | met |
| Readout noise, stretch row | at most 300 uV | 437 uV | missed (stretch) |
| Offset after trim (`cal`) | at most 2 mV | 2.63 mV at fast_hot; 0.75 mV at tt, 0.23 mV at slow_cold | missed at fast_hot |
| Offset after trim, 10 mismatch samples a corner | at most 2 mV | tt at most 1.49 mV, slow_cold at most 0.38 mV, fast_hot 1.35 to 2.85 mV; 3 slow_cold samples did not finish | missed |
| Offset before trim, sigma (stretch) | reported | 3.63 mV at tt | reported |
| Calibration cycles | at most 64 | 52 | met |
| Settling to 0.5 mV after the sample edge, slow_cold (`settle`) | at most 250 ns | 240 ns | met |
| Integral nonlinearity over the 0.3 V swing (`inl`) | at most 0.5% | 0.49% at fast_hot; 0.46% at tt, 0.36% at slow_cold | met |
| Supply current at tt, 10 MHz (`line`) | at most 200 uA | 119 uA (75 uA at slow_cold, 184 uA at fast_hot) | met |
| Pixel-to-output gain, tt and every corner (`line`) | 0.7 to 1.0 | 0.854 to 0.860 | met |
| Phase margin, az and transfer (`loop`) | at least 50 deg | 57.8 deg at fast_hot (az) | met |
| Bias start-up (`startup`) | at most 20 us | 4.7 us at slow_cold | met |
| Model against transistors | at most 2 mV | model not built | open |
| Logic bench failures and unknown outputs after reset (`logic`, Icarus) | 0 and 0 | 0 and 0 | met |
| Flow violations and slack | 0, slack at least 0 | flow not built | open |
| Offset after a supply step from 1.08 to 1.32 V, slow_cold (`supply_step`, own row) | at most 2 mV | 1.59 mV | met |
| Offset after trim, controller in transistors, tt (`cal_gates`, own row) | at most 2 mV | did not finish in 30 minutes | open |
| Pixel gain at both ends of the swing (`pixel`, own rows) | at least 0.75 | 0.808 (reset end, fast_hot) | met |
| Bootstrapped switch on-resistance and oxide stress (`bootswitch`, own rows) | at most 2 kOhm, 1.65 V | 1011 Ohm (slow_cold), 1.38 V (fast_hot) | met |
| Mid-supply switch on-resistance, slow_cold (`switches`, own row) | at most 2 kOhm | 1423 Ohm | met |
| Compare-mode decision time, slow_cold (`compare`, own row) | at most 400 ns | no figure, the upward half step was not resolved | open |
| Summing-node drift in compare mode, fast_hot (`hold`, own row) | at most 0.2 mV | 0.197 mV | met |

Rows that are not met stand in `signoff/pending` with their figures and reasons, and CI prints that list.

## Set-up and use

Two commands do all the set-up on a machine with the tools below. The first builds the controller from source and runs the main job, the column calibrating and then reading a dark, a half-scale and a full-scale line at tt, and prints the three outputs (`out0_v` to `out2_v`) with the gain and the supply current. The second passes the tests.

```
make demo
make test
```

`make signoff` runs the whole sign-off, and `.ci/run` is what CI runs on every landing.

The project needs these tools, all of which are on the machine image: ngspice 45 with its d_cosim Icarus library, Icarus Verilog 13, Yosys with `read_slang`, Python 3 with NumPy and pytest (installed by `make test` and `.ci/run` from `requirements.txt`), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`. `signoff` is the project's sign-off command (`signoff help`). The project writes no checks of its own for what it judges. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

## Repository

| Path | Contents |
|---|---|
| `spice/` | one block a file: pixel, col_sink, bias, bootswitch, sampler, ota, cds_amp, trim_array (generated by `spice/trim_array.py`) and the top level column |
| `rtl/column_ctrl.sv` | line sequencer and trim search |
| `synth/` | Yosys script onto the kit's standard cells, and the writer of the transistor netlist of the synthesised controller |
| `benches/` | one ngspice deck a bench, the controller's d_cosim wrapper, the photodiode model, the waveform measurements (`measure.py`) and the controller's testbench |
| `sizing/gmid.py` | gm/ID tables of the kit's low-voltage devices at the three corners, written to `build/gmid/` |
| `signoff/` | `column.toml`, the locked `column.limits.toml` and the pending list |
| `tests/` | tests of the measurements, the loop-gain formula and the generators; `tests/cases/` holds their inputs |
| `doc/` | datasheet, design review table and design notes |

## Documents

- `doc/datasheet.md`: pins, timing, calibration and performance.
- `doc/design_review.rst`: the review findings and the test or run that covers each.
- `doc/notes/`: one note for each design failure met, with its cause and fix.
