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

The sampler is drawn (`layout/sampler.py`) and every whole-column bench simulates its extraction (Magic, capacitance only). Every other block is schematic (transistor level, kit devices, estimated wire loads), and the controller's routed gate-level netlist runs event-driven in Icarus through d_cosim. The supply figure adds the controller's current from the kit's Liberty power of that netlist, with its routed parasitics and the switching activity of the same run. The model (`model/column_model.sv`) takes its parameters from block decks at the same corner. The table puts the three side by side.

- **Sampler extracted** figures come from a CI run of `.ci/run` on a clean clone of 4924a9b with an empty HOME (`signoff run` of each configuration, signoff 1.6c, three corners and 10 mismatch samples a corner for the offset, report in `build/signoff/column/spec/table.md`). Its rows of `signoff/column.toml` took 2166 s on 8 cores. Two rows failed there: the setup slack of the controller (-11.1 ns, mended in fb67f03, note "Negative setup slack on the CF unit outputs") and `model_agreement_gain4` at fast_hot, which stands in `signoff/pending`. The CI run on a clean clone of 3b022ae with an empty HOME then passed (exit 0) in 36 minutes on 8 cores (2155 s), with SIGNOFF OPEN for `signoff/column.toml` (1807 s: rows 1545 s, faults 261 s, every fault caught, only the pending row failing) and SIGNOFF PASS for the crossings and the sampler. Its row figures equal those of the run on 4924a9b except the flow's slack (38.852 and 0.108 ns), the supply current (196.1 uA, with the controller routed under the new constraints) and the rows that moved to other benches: the gain-4 gain and offset rows are read from the transistor ramps of the `model` bench, and the modes' INL from a 9-level deck (`inl_modes`). CI took 50 minutes on d9d639e. One model extraction for both gains, the mode rows on shorter runs and the compare bench at a 1 ns step brought it to 36 minutes, still above the 30 that it aims at (note "CI at 50 minutes with the gain modes"). The model figures in the table are also its own. The flow figures come from `make logic` on fb67f03.
- **Schematic** figures are those of blocks that every bench simulates as schematic, from the same CI run, and the noise figures at the crossings from `signoff sim signoff/crossings.toml noise --schematic` on 4924a9b. The sampler's own schematic figures (gain 0.847, offset after trim 0.87 mV and INL 0.047% at tt) come from `signoff sim signoff/column.toml line cal inl --corner tt --schematic` on 6c2c5eb, before the reset synchroniser and the gain mode, and were not repeated. The schematic's gain was 3% below the extraction's, because the extraction puts 44 fF from hs to fixed nodes onto x at transfer, which adds to C_S.
- **Model** figures come from the `model` and `model_trim` benches of the same CI run and from the records on the model (`make records-linearity`, `make records-offset`, see `doc/records.md`), which were made on earlier commits, before the gain mode.

Every bench carries 100 fF of wire on the summing node, from a floorplan of the CF and trim arrays (`sizing/summing_node_wire.py`, note "Summing-node wire load from a floorplan of the CF and trim arrays"), where the figures before this change carried 15 fF.

| Row | Limit | Schematic | Sampler extracted | Model | Status |
|---|---|---|---|---|---|
| Readout noise at the pixel node, 85 C (`noise`, estimate from `.noise`) | at most 450 uV | 282 / 276 / 289 uV at tt / slow_cold / fast_hot | | | met |
| Readout noise, stretch row | at most 300 uV | 289 uV (fast_hot); 298 uV at the worst crossing | | | met (stretch); the aim of 270 uV at the worst crossing is missed, note "Readout noise to the stretch target" |
| Offset after trim (`cal`; model: `model_trim`) | at most 2 mV | | 0.03 / 0.14 / 0.49 mV | 0.22 / 0.05 / 0.49 mV | met |
| Offset after trim under mismatch | at most 2 mV | | 0.89 mV worst of 10 samples a corner; residual -0.83 to +1.37 steps | 1.14 mV worst of 1,000 draws at tt (records, before the gain mode) | met |
| Offset before trim, sigma | reported | | 9.48 mV at the pixel node, 10 samples at tt | | reported |
| Calibration cycles | at most 64 | | 54 | 54 | met |
| Settling to 0.5 mV, slow_cold (`settle`) | at most 250 ns | | 199 ns | | met |
| Integral nonlinearity (`inl`, 17 levels; model: 257 levels) | at most 0.5% | | 0.056 / 0.036 / 0.134% | 0.052 to 0.190%, worst at fast_hot (records, before the gain mode) | met |
| Supply current at tt with the controller (`supply`) | at most 200 uA | | 196.1 uA: 152.8 uA in the transistors, 43.3 uA in the routed controller (Liberty power with the run's activity) | | met |
| Pixel-to-output gain (`line`; model: `model`) | 0.7 to 1.0 | | 0.872 at tt, 0.869 to 0.877 at the corners | | met |
| Model against transistors on a full-scale ramp (`model`) | at most 2 mV | | | 0.54 / 0.21 / 1.02 mV against the column with the sampler extracted | met |
| Phase margin, az and transfer at every gain (`loop`) | at least 50 deg | 68.6 deg at fast_hot (az) | | | met |
| Bias start-up (`startup`) | at most 20 us | 8.1 us at slow_cold | | | met |
| Logic bench failures and unknown outputs (`logic`, around the model) | 0 and 0 | | | 0 and 0, RTL and gates in Icarus, three gains | met |
| Controller routing DRC and antenna violations (`flow`) | 0 | 0, routed layout | | | met |
| Controller setup and hold slack, slow and fast with a 5% derate (`flow`) | at least 0 | 38.852 ns and 0.108 ns, recovery and removal included, routed layout with OpenRCX extraction | | | met |
| Gain at gain 4 against four times gain 1 (`model` transistor ramps, own row) | within 2% | | -0.45 / -0.05 / -0.92% | | met |
| Gain at gain 2 against twice gain 1, tt (`gain`, own row) | within 2% | | -0.14% | | met |
| Offset after trim at gain 4 (`model` transistor ramps) / at gain 2, tt (`gain`), own rows | at most 2 mV | | 0.01 / 0.14 / 0.36 mV; 0.04 mV | | met |
| Output change while valid is high at gains 2 and 4, slow_cold (`settle`, own row) | within 0.5 mV | | 0.28 / 0.10 mV | | met |
| INL at gains 2 and 4 over the mode's full scale, fast_hot (`inl_modes`, 9 levels, own row) | at most 0.5% | | 0.120 / 0.067% | | met |
| Readout noise at gains 2 and 4, 85 C (`noise`, own rows) | at most 300 uV, below gain 1 | 241 / 237 / 248 uV and 215 / 212 / 221 uV, 0.85 and 0.77 of gain 1 | | | met |
| Model against transistors at gain 4 (`model`, own row) | at most 2 mV | | | 0.84 / 0.45 / 3.23 mV | missed at fast_hot, pending |
| Offset after a supply step, slow_cold (`supply_step`, own row) | at most 2 mV | | 1.20 mV | | met |
| Offset after trim with a bench offset of -100 and +100 trim steps, tt (`cal_range`, own row) | at most 2 mV | | 0.25 / 0.16 mV | | met |
| Droop of a held sample over 100 us (`sampler`, own row) | within 0.5 mV | | -0.081 mV worst (fast_hot) | | met |
| Model's own offset after trim (`model_trim`, own row) | at most 2 mV | | | 0.22 / 0.05 / 0.49 mV, 54 cycles | met |
| OTA open-loop gain (`ota`, own row) | at least 70 dB | 73.6 dB at fast_hot | | | met |
| Compare-mode decision point (`compare`, own row) | within 0.25 step | +0.125 / -0.125 / -0.125 step | | | met |
| Compare-mode decision time (`compare`, own row) | at most 350 ns | 82 ns at slow_cold | | | met |
| Summing-node drift in compare mode, fast_hot (`hold`, own row) | at most 0.2 mV | 0.185 mV | | | met |
| Pixel gain at both ends of the swing (`pixel`, own rows) | at least 0.75 | 0.839 (reset end, fast_hot) | | | met |
| Bootstrapped switch, mid-supply switches (own rows) | 2 kOhm, 1.65 V | 1010 Ohm, 1.38 V, 1423 Ohm | | | met |
| Readout noise at four crossings (`signoff/crossings.toml`) | at most 450 uV | 298 uV (ss at 1.08 V and 85 C with bcs passives) | | | met |
| Sampler step error (`signoff/sampler.toml`) | within 0.5 mV | | -0.297 mV worst (fast_hot); DRC clean, LVS matched | | met |

Rows that are not met stand in `signoff/pending` with their figures and reasons, and CI prints that list. The calibration with the controller in transistors, the calibration from a supply ramp, `cal` with mismatch at ss, 1.08 V, 85 C with slow passives, the longest integration at 85 C and the records on the model are make targets (`make records`), with their results in `doc/records.md`. Five planted faults, each a patch under `tests/faults/` applied to a copy, are rerun by signoff: a shorted zero resistor (caught by the phase margin), a lost via in the sampler's layout (LVS), a skipped reset sample in the controller (the logic bench), a C_S unit left unconnected in the sampler's layout (the model's own offset after trim) and a CF unit whose control pin is wired to vdd, so that it stays in the loop at gains 2 and 4 (the gain row at gain 2, a single run at tt).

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
| `layout/` | the sampler's gdstk script, our own check of the kit rules LU.b and the wide-metal spacing, and the picture script |
| `rtl/column_ctrl.sv` | line sequencer and trim search |
| `model/` | the column model (`column_model.sv`), its parameters from block decks at the corner that signoff sets (`extract.py`, `decks/`), the comparison bench on a full-scale ramp (`bench.py`, `ramp_tb.sv`), the records on the model (`records.py`, `offset_tb.sv`) and the design-value parameters of the logic testbench (`nominal.params`) |
| `synth/` | Yosys script onto the kit's standard cells, and the writer of the routed controller's transistor netlist |
| `flow/` | the controller's OpenROAD flow (`run.sh`, ORFS configuration, SDC), its report session and figures |
| `benches/` | one ngspice deck a bench, the controller's d_cosim wrapper, the photodiode model, the waveform measurements (`measure.py`, `supply.py` with the controller's power session, and `integration.py` for the longest integration) and the controller's testbench |
| `sizing/` | gm/ID tables of the kit's low-voltage devices at the three corners (`gmid.py`, written to `build/gmid/`) and the summing node's wire load from a floorplan of the CF and trim arrays (`summing_node_wire.py`) |
| `signoff/` | `column.toml` with the locked `column.limits.toml`, `sampler.toml` (the drawn sampler, kind analog), `crossings.toml` (noise at the crossings) and the pending list |
| `tests/` | tests of the measurements, the loop-gain formula and the generators; `tests/cases/` holds their inputs |
| `doc/` | datasheet with its curves and the script that draws them, design review table, records and design notes |

## Documents

- `doc/datasheet.md`: pins, timing, calibration and performance.
- `doc/flow.md`: the controller's flow, its constraints and results.
- `doc/design_review.rst`: the review findings and the test or run that covers each.
- `doc/notes/`: one note for each design failure met, with its cause and fix.
