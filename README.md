# goucdscolumn

goucdscolumn is a self-calibrating correlated double sampling (CDS) column readout for a photodiode line-scan sensor in IHP SG13G2. It runs from one 1.2 V supply (1.08 to 1.32 V) over -20 to 85 C. A three-transistor pixel drives the column line, two bootstrapped switches store the reset and signal levels of one integration on two cap_cmim hold capacitors, and a switched-capacitor subtractor around a two-stage Miller OTA gives the reset-minus-signal difference above a bench reference. At start-up a successive-approximation search in the controller sets an 8-bit capacitor trim on the summing node from the sign of the OTA switched open-loop. Two static pins select a column gain of 1, 2 or 4 (full-scale pixel swing 0.3, 0.15 or 0.075 V at the same output swing), by the number of the four CF units that stay in the feedback loop.

```
            vdd                                   vref                      vref
             |                                     |                          |
  pd --+-- [pixel]--col--+--[bootswitch R]--hr--||C_R||--br--+          +--|+\
       |       |         |                                    +---x-----+  |  OTA >--+-- out
    (photo   sel,rst_b   |--[bootswitch S]--hs--||C_S||--vref |         +--|-/      |
     diode)              |                                    |  [trim]    |        |
                      [col_sink]<--nbias--[bias]              +---||CF||---+--------+
                                                                   az, xfer, cal switches
  clk, rst_n, line, gain --> [column_ctrl] --> rst_b sel shr shs az xfer cal eq p[7:0] cfu[3:1] valid ready
                               ^--------- cmp ---[reader]--- out
```

## Results

The sampler, the cds_amp with its OTA and the trim array are drawn (`layout/sampler.py`, `layout/amplifier.py` with `layout/ota.py`, `layout/trim_array.py`, see the layout document), and every whole-column bench simulates their extractions (Magic, capacitance only; the cds_amp's fingers merged into copies by `layout/merge_fingers.py`). The bias, the pixel, the column sink, the reader and the kit's buffers are schematic (transistor level, kit devices), with estimated wire loads on the nets between blocks, and the controller's routed gate-level netlist runs event-driven in Icarus through d_cosim. The supply figure adds the controller's current from the kit's Liberty power of that netlist, with its routed parasitics and the switching activity of the same run. The model (`model/column_model.sv`) takes its parameters from block decks at the same corner.

- **Core extracted** figures come from the CI run of `.ci/run` on a clean clone of 7788247 with an empty HOME (`signoff run` of each configuration, signoff 1.6c, three corners and 10 mismatch samples a corner for the offset, report in `build/signoff/column/spec/table.md`). Every row of `signoff/column.toml` passed there, and the configurations of the three drawn blocks and the crossings passed. Two items failed: the pending row of the model at gain 4, which no longer failed and was taken out of `signoff/pending`, and the planted shorted zero resistor, whose patch changed the OTA's schematic alone, so that the drawn OTA no longer matched it and no run gave a figure. The patch now shortens the resistor in the OTA's layout as well and is rebuilt with `make layout`; with it applied, `loop` reads 33.9 / 42.8 / 30.4 degrees (`signoff sim signoff/column.toml loop` on a patched copy). With those two mended, the CI runs on clean clones of e962f52 and cc5b815 passed (exit 0) with SIGNOFF PASS for every configuration and every fault caught, with the same row figures. The run on cc5b815 took 2255 s (38 minutes; column rows 1682 s, faults 357 s) and the one on 7788247 2079 s, against the 30 minutes that CI aims at (note "CI at 50 minutes with the gain modes"). Those runs carried a `compare` bench whose copies had no eq driver (note "Compare decision point with the drawn amplifier"). The CI run on 690117f, with eq driven, met all 41 rows of the column in 1584 s with the same figures except the compare decision time (122 against 191 ns at slow_cold), but counted the zero-resistor fault as no catch, because two fault builds raced on a temporary file of the kit's PyCell loader (note "Fault build failed on the kit's PyCell loader"). With that mended on 07f1c30, `make all` and `signoff run signoff/column.toml --only faults` were started on a clean clone: both fault builds with `make layout` ran side by side and built, but the run had not finished when this was written, and the whole of CI was not run again on it.
- **Core schematic** figures come from the CI run on a clean clone of 3b022ae, with the sampler extracted and the cds_amp and trim array schematic, the summing node carrying the floorplan's 100 fF of estimated wire (`sizing/summing_node_wire.py`). That run passed (exit 0) in 36 minutes.
- **Model** figures come from the `model` and `model_trim` benches of the same runs and from the records on the model (`make records-linearity`, `make records-offset`, see `doc/records.md`), which were made on earlier commits, before the gain mode.
- The flow figures come from `make logic` on fb67f03. The blocks' own rows come from `signoff/sampler.toml`, `signoff/cds_amp.toml` and `signoff/trim_array.toml` in the same CI run.

With the core drawn, the summing node carries 24.8 fF of wiring inside the cds_amp and 107.9 fF inside the trim array, and the join between the two blocks keeps an estimate of 12 fF (111 um of shielded route at 106 aF/um in the floorplan), 145 fF in all against the 100 fF estimated before. Everything on x to fixed nodes when az opens, the island term of the noise, reads 697 fF against 654 fF at fast_hot (`noise`). The drawn trim step is 12% larger than the schematic's (0.64 against 0.57 mV at the output at tt), because the wiring from x to each plate adds 0.245 fF to every unit.

| Row | Limit | Core schematic | Core extracted | Model | Status |
|---|---|---|---|---|---|
| Readout noise at the pixel node, 85 C (`noise`, estimate from `.noise`) | at most 450 uV | 282 / 276 / 289 uV at tt / slow_cold / fast_hot | 279 / 272 / 288 uV | | met |
| Readout noise, stretch row | at most 300 uV | 289 uV (fast_hot); 298 uV at the worst crossing | 288 uV (fast_hot); 294 uV at the worst crossing | | met (stretch); the aim of 270 uV at the worst crossing is missed, note "Readout noise to the stretch target" |
| Offset after trim (`cal`; model: `model_trim`) | at most 2 mV | 0.03 / 0.14 / 0.49 mV | 0.03 / 0.34 / 0.58 mV | 0.14 / 0.23 / 0.00 mV | met |
| Offset after trim under mismatch | at most 2 mV | 0.89 mV worst of 10 samples a corner; residual -0.83 to +1.37 steps of 0.57 mV | 1.48 mV worst (fast_hot, sample 5; four of its 10 samples above 1.2 mV), 0.73 and 0.53 mV at tt and slow_cold; residual -0.72 to +2.02 steps of 0.64 mV | 1.14 mV worst of 1,000 draws at tt (records, before the gain mode) | met |
| Offset before trim, sigma | reported | 9.48 mV at the pixel node, 10 samples at tt | 6.24 mV | | reported |
| Calibration cycles | at most 64 | 54 | 54 | 54 | met |
| Settling to 0.5 mV at gain 1, slow_cold (`settle`) | at most 250 ns | 198.5 ns | 199.0 ns | | met |
| Integral nonlinearity (`inl`, 17 levels; model: 257 levels) | at most 0.5% | 0.056 / 0.036 / 0.134% | 0.056 / 0.036 / 0.133% | 0.052 to 0.190%, worst at fast_hot (records, before the gain mode) | met |
| Supply current at tt with the controller (`supply`) | at most 200 uA | 196.1 uA | 196.0 uA: 152.8 uA in the transistors, 43.3 uA in the routed controller (Liberty power with the run's activity) | | met |
| Pixel-to-output gain (`line`) | 0.7 to 1.0 | 0.872 at tt, 0.869 to 0.877 | 0.869 at tt, 0.867 to 0.874 | | met |
| Model against transistors on a full-scale ramp (`model`) | at most 2 mV | | | 0.54 / 0.21 / 1.02 mV (core schematic); 0.60 / 0.35 / 0.62 mV (core extracted) | met |
| Phase margin, az and transfer at every gain (`loop`) | at least 50 deg | 68.6 deg at fast_hot (az) | 66.6 deg at fast_hot (az); 83.6, 93.4 and 94.2 deg in transfer at gains 1, 2 and 4 | | met |
| Bias start-up (`startup`) | at most 20 us | 8.1 us at slow_cold | 8.1 us (bias schematic) | | met |
| Logic bench failures and unknown outputs (`logic`, around the model) | 0 and 0 | | 0 and 0, RTL and gates in Icarus, three gains | | met |
| Controller routing DRC and antenna violations (`flow`) | 0 | | 0, routed layout | | met |
| Controller setup and hold slack, slow and fast with a 5% derate (`flow`) | at least 0 | | 38.852 ns and 0.108 ns, recovery and removal included, routed layout with OpenRCX extraction | | met |
| Gain at gain 4 against four times gain 1 (`model` transistor ramps, own row) | within 2% | -0.45 / -0.05 / -0.92% | -0.48 / -0.07 / -0.95% | | met |
| Gain at gain 2 against twice gain 1, tt (`gain`, own row) | within 2% | -0.14% | -0.15% | | met |
| Offset after trim at gain 4 (`model` transistor ramps) / at gain 2, tt (`gain`), own rows | at most 2 mV | 0.01 / 0.14 / 0.36 mV; 0.04 mV | 0.05 / 0.34 / 0.41 mV; 0.05 mV | | met |
| Output change while valid is high at gains 2 and 4, slow_cold (`settle`, own row) | within 0.5 mV | 0.28 / 0.10 mV | 0.28 / 0.10 mV | | met |
| INL at gains 2 and 4 over the mode's full scale, fast_hot (`inl_modes`, 9 levels, own row) | at most 0.5% | 0.120 / 0.067% | 0.118 / 0.070% | | met |
| Readout noise at gains 2 and 4, 85 C (`noise`, own rows) | at most 300 uV, below gain 1 | 241 / 237 / 248 uV and 215 / 212 / 221 uV | 238 / 232 / 246 uV and 212 / 207 / 219 uV, 0.85 and 0.76 of gain 1 | | met |
| Model against transistors at gain 4 (`model`, own row) | at most 2 mV | | | 0.84 / 0.45 / 3.23 mV (core schematic, pending then); 0.65 / 0.48 / 1.50 mV (core extracted) | met |
| Offset after a supply step, slow_cold (`supply_step`, own row) | at most 2 mV | 1.20 mV | 1.22 mV | | met |
| Offset after trim with a bench offset of -100 and +100 trim steps, tt (`cal_range`, own row) | at most 2 mV | 0.25 / 0.16 mV | 0.40 / 0.15 mV | | met |
| Droop of a held sample over 100 us (`sampler`, own row) | within 0.5 mV | -0.081 mV worst (fast_hot) | -0.081 mV (sampler extracted, the bench holds no core) | | met |
| Model's own offset after trim (`model_trim`, own row) | at most 2 mV | | | 0.22 / 0.05 / 0.49 mV (core schematic); 0.14 / 0.23 / 0.00 mV (core extracted), 54 cycles | met |
| OTA open-loop gain (`ota`, own row) | at least 70 dB | 73.6 dB at fast_hot | 73.6 dB; the OTA drawn alone gives the same to 0.01 dB (layout document) | | met |
| Compare-mode decision point (`compare`, own row) | within 0.25 step | +0.125 / -0.125 / -0.125 step | +0.125 / -0.125 / +0.125 step (CI run on 690117f) | | met, after three attempts (note "Compare decision point with the drawn amplifier") |
| Compare-mode decision time (`compare`, own row) | at most 350 ns | 81 ns at slow_cold | 122 ns at slow_cold (CI run on 690117f) | | met |
| Summing-node drift in compare mode, fast_hot (`hold`, own row) | at most 0.2 mV | 0.185 mV | 0.171 mV | | met |
| Pixel gain at both ends of the swing (`pixel`, own rows) | at least 0.75 | 0.839 (reset end, fast_hot) | 0.839 (the bench holds no core) | | met |
| Bootstrapped switch, mid-supply switches (own rows) | 2 kOhm, 1.65 V | 1010 Ohm, 1.38 V, 1423 Ohm | the same (the benches hold no core) | | met |
| Readout noise at four crossings (`signoff/crossings.toml`) | at most 450 uV | 298 uV (ss at 1.08 V and 85 C with bcs passives) | 294 uV | | met |
| Sampler step error (`signoff/sampler.toml`) | within 0.5 mV | | -0.297 mV worst (fast_hot); DRC clean, LVS matched | | met |
| Half step at x, drawn cds_amp (`signoff/cds_amp.toml`) | 0.4 to 0.6 steps | 0.464 / 0.469 / 0.441 steps with the network's first six units (`--schematic`, note "Half step on the drawn network") | 0.556 / 0.562 / 0.545 steps of the schematic's trim unit, about 0.48 of the drawn array's (records at the crossings); DRC clean, LVS matched | | met |
| Largest step error of the drawn trim array (`signoff/trim_array.toml`) | within 0.5 step | +0.006 steps | -0.075 / -0.069 / -0.082 steps; DRC clean, LVS matched | | met |

Where the extracted core moves a row, the causes are these:

- The offsets after trim are set by where the search's decision lies against the closed loop's zero, in trim steps that are 12% larger. At slow_cold the nominal residual moved from -0.22 to -0.45 steps, and under mismatch at fast_hot to +2.02 steps in one sample (1.48 mV at the pixel node). We did not trace the single sample further; `compare` places the nominal decision point within 0.125 steps at every corner.
- The sigma before trim fell from 9.48 to 6.24 mV because the mismatch draws changed: the merged fingers are m copies of one device, and the drawn core's devices come in another order, which the note on the offset sigma before trim found to move the draws before.
- The phase margin in az lost 2.0 degrees to the 150 fF of wiring on out inside the cds_amp.
- The compare decision time rose from 81 to 122 ns at slow_cold, with the core extracted and each copy of the compare bench on its own drivers (third attempt of the note).
- The noise fell by 2 to 4 uV. The term across CF, frozen when az opens, fell from 115 / 106 / 101 to 106 / 99 / 96 uV at tt / slow_cold / fast_hot, and we did not trace which drawn load does it. The island term rose at fast_hot from 69 to 71 uV, with 697 against 654 fF on x.

Rows that are not met stand in `signoff/pending` with their figures and reasons, and CI prints that list. The calibration with the controller in transistors, the calibration from a supply ramp, `cal` with mismatch at ss, 1.08 V, 85 C with slow passives, the longest integration at 85 C, the drawn core at the crossings and the records on the model are make targets (`make records`), with their results in `doc/records.md`. Six planted faults, each a patch under `tests/faults/` applied to a copy, are rerun by signoff: a shorted zero resistor in the OTA's schematic and layout (caught by the phase margin), a lost via in the sampler's layout (LVS), a skipped reset sample in the controller (the logic bench), a C_S unit left unconnected in the sampler's layout (the model's own offset after trim), a CF unit whose control pin is wired to vdd, so that it stays in the loop at gains 2 and 4 (the gain row at gain 2, a single run at tt), and one unit of trim bit 7 left off its plate in the trim array's layout (the array's step-error row, -1.26 steps at fast_hot).

## Set-up and use

Two commands do all the set-up on a machine with the tools below. The first builds the controller from source and runs the main job, the column calibrating and then reading a dark, a half-scale and a full-scale line at tt, and prints the three outputs (`out0_v` to `out2_v`) with the gain and the supply current. The second passes the tests.

```
make demo
make test
```

`make signoff` runs the whole sign-off, and `.ci/run` is what CI runs on every landing. `make logic` synthesises the controller and routes it through the OpenROAD flow into `build/flow`, and the column benches simulate that routed netlist. `make flow` runs the flow again. `make curves` draws the datasheet's curves from the sign-off run's folder (`RUNS=` names another, for example a `signoff sim` of the same benches).

The project needs these tools, all of which are on the machine image: ngspice 45 with its d_cosim Icarus library, Icarus Verilog 13, Yosys with `read_slang`, Python 3 with NumPy, pytest, gdstk and matplotlib (installed from `requirements.txt` by every make target that needs them, and by `.ci/run`) and the klayout Python module, the IHP SG13G2 kit under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and KLayout, and `signoff`. `signoff` is the project's sign-off command (`signoff help`). The project writes no checks of its own for what it judges. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

## Repository

| Path | Contents |
|---|---|
| `spice/` | one block a file: pixel, col_sink, bias, bootswitch, sampler, ota, cds_amp, reader, trim_array (generated by `spice/trim_array.py`) and the top level column |
| `layout/` | the gdstk scripts of the sampler, the cds_amp (with the OTA's) and the trim array, the merging of the extracted cds_amp's fingers, our own check of the kit rules LU.b and the wide-metal spacing, and the picture script |
| `rtl/column_ctrl.sv` | line sequencer and trim search |
| `model/` | the column model (`column_model.sv`), its parameters from block decks at the corner that signoff sets (`extract.py`, `decks/`), the comparison bench on a full-scale ramp (`bench.py`, `ramp_tb.sv`), the records on the model (`records.py`, `offset_tb.sv`) and the design-value parameters of the logic testbench (`nominal.params`) |
| `synth/` | Yosys script onto the kit's standard cells, and the writer of the routed controller's transistor netlist |
| `flow/` | the controller's OpenROAD flow (`run.sh`, ORFS configuration, SDC), its report session and figures |
| `benches/` | one ngspice deck a bench, the controller's d_cosim wrapper, the photodiode model, the waveform measurements (`measure.py`, `supply.py` with the controller's power session, and `integration.py` for the longest integration) and the controller's testbench |
| `sizing/` | gm/ID tables of the kit's low-voltage devices at the three corners (`gmid.py`, written to `build/gmid/`) and the summing node's wire load from a floorplan of the CF and trim arrays (`summing_node_wire.py`) |
| `signoff/` | `column.toml` with the locked `column.limits.toml`, `sampler.toml`, `cds_amp.toml` and `trim_array.toml` (the drawn blocks, kind analog), `crossings.toml` (noise at the crossings) and the pending list |
| `tests/` | tests of the measurements, the loop-gain formula and the generators; `tests/cases/` holds their inputs |
| `doc/` | datasheet with its curves and the script that draws them, design review table, records and design notes |

## Documents

- `doc/datasheet.md`: pins, timing, calibration and performance.
- `doc/flow.md`: the controller's flow, its constraints and results.
- `doc/design_review.rst`: the review findings and the test or run that covers each.
- `doc/notes/`: one note for each design failure met, with its cause and fix.
