# Controller flow

The controller `rtl/column_ctrl.sv` is placed and routed by the stock OpenROAD-flow-scripts flow (ORFS, `$FLOW_HOME`) on its ihp-sg13g2 platform. `flow/run.sh` runs the flow from the RTL to the final routed database, then times the design in one OpenROAD session of our own (`flow/report.tcl`) and reads the figures from its reports (`flow/figures.py`). The flow writes only into its work folder: `$SIGNOFF_DIR/orfs` when signoff runs it as the bench `flow`, and `build/flow/orfs` for `make flow`. HOME is moved into the same folder, so the run also works with an empty HOME.

ORFS synthesises the RTL with Yosys (slang frontend), places it at 40% utilisation in a die of 151 x 151 um, builds the clock tree, routes on Metal2 to Metal5, adds filler cells and extracts the parasitics with the platform's OpenRCX rules. The report session then reads `6_final.odb` and `6_final.spef` with the slow and fast Liberty of the kit's standard cells and our SDC, and writes the worst setup and hold paths of each corner, a DRC check of the final database by the detailed router's checker and an antenna check. The bench fails, with no figure, when the flow stops, when a report is missing or cannot be read, or when OpenSTA warns while the session reads the SDC (a port name that matches nothing, for example).

## Settings

`flow/config.mk` keeps the platform's defaults except for these:

| Variable | Value | Reason |
|---|---|---|
| CORNERS | slow fast | repair and reports at both Liberty corners (1.08 V, 125 C and 1.32 V, -40 C), which enclose the specification's range |
| HOLD_SLACK_MARGIN | 0.1 ns | the flow repairs hold on estimated parasitics, so it leaves some slack for the extraction |
| CTS_CLUSTER_SIZE | 8 | Liberty's fanout limit of 8 holds on clock nets too |
| CTS_BUF_DISTANCE | 50 um | at 100 um the root buffer drove 16 leaf buffers (engineering note "Clock root over its fanout limit") |
| MAKE_TRACKS | `flow/tracks.tcl` | Metal1 to Metal5 on the cells' grid of 0.48 um in x and 0.42 um in y |
| FASTROUTE_TCL | `flow/fastroute.tcl` | layer adjustment of 0.3 |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells, because fill is placed after detailed routing |
| NUM_CORES | 2 | set by `flow/run.sh` |

The flow's `make lvs` fails as installed and is not used.

## Constraints

`flow/column_ctrl.sdc` is read by the flow and again by the report session.

| Port | Constraint | Reason |
|---|---|---|
| clk | 100 ns clock, driven by sg13g2_buf_2 | 10 MHz from the bench, through the column's input buffer |
| line, cmp | false path | asynchronous; line enters a two-flop synchroniser and cmp a single falling-edge flop whose output alone feeds every decision |
| rst_n | false path | released without a synchroniser, see below |
| rst_b, sel, shr, shs, az, eq, valid, ready | output delay 60 ns (min 0) after the rising edge, 10 fF | launched on the rising edge |
| xfer, cal, p[7:0] | output delay 60 ns (min 0) after the falling edge, 10 fF | launched on the falling edge |
| all | derate 0.95 early, 1.05 late | on cells and nets at both corners |

The outputs of the two clock edges are half a cycle (50 ns) apart in every sampling sequence, for example shs opens on a rising edge and xfer closes on the next falling edge. We give each output 40 ns from the edge that launches it, which leaves the column's switch drivers (sg13g2_buf_1 and sg13g2_buf_2, 2.6 fF of input capacitance at most) 10 ns before the other edge moves. The 10 fF load is that input plus its wire.

The reset is released without a synchroniser. In the RTL the first edge after release moves only one state bit (CalStart to CalShr) and loads a count equal to its reset value, so flops that leave reset one cycle apart still agree. Note that Yosys recodes the state register one-hot, so in the netlist this edge moves two bits. `make reset-release` checks the routed netlist in Icarus: each of the 67 flops in turn leaves reset one clock edge later, and then one edge earlier, than all the others. After the first sample window every one of the 134 cases runs the reference sequence, either in step (17) or one cycle behind it (117), and none breaks.

## Results

The figures come from the extracted layout (the routed block with OpenRCX parasitics) and were made by `signoff sim signoff/column.toml flow --corner tt --samples 0 -j 1 --out build/scratch/flow` (signoff 1.6c, OpenROAD 26Q2, Yosys 0.69). `make flow` gave the same figures.

| Row | Limit | Figure | Status |
|---|---|---|---|
| Routing DRC and antenna violations after the final step (`flow_violations`) | 0 | 0 | met |
| Worst setup slack, slow and fast, 5% derate (`setup_slack`) | at least 0 | 39.009 ns | met |
| Worst hold slack, slow and fast, 5% derate (`hold_slack`) | at least 0 | 0.122 ns | met |

| Corner | Setup slack | Worst setup path | Hold slack | Worst hold path |
|---|---|---|---|---|
| slow | 39.009 ns | `p[7]` flop to the port `p[7]` | 0.288 ns | `line_sync[0]` to `line_sync[1]` |
| fast | 39.589 ns | `p[7]` flop to the port `p[7]` | 0.122 ns | `line_sync[0]` to `line_sync[1]` |

Every setup figure is set by the 60 ns output delays. The worst path between registers (`cmp_held` on the falling edge into `plates_early`) has 48.3 ns of slack at the slow corner.

Other results of the same run:

- 350 standard cells (67 flip-flops, 22 clock buffers, 41 buffers from timing repair) and 1,997 filler cells. The clock tree has three levels, with a skew of 0.04 ns.
- 7,393 um of wire and 2,103 vias. The detailed router ended with no violation.
- No max slew, max capacitance or max fanout violation in the flow's final report (`6_finish.rpt`).
- The kit's minimal KLayout deck, run on `6_final.gds` through the flow's `drc` target, reports only the 15 density rules of active, poly and metal, each once over the whole block. They apply to a chip after its fill, and the block has none.

The flow with its report took 89 to 106 s on two cores in five runs, and the whole bench under 2 minutes.

## Limitations

- One nominal extraction is timed at both corners. The flow's OpenRCX rules have one corner.
- The flow's LVS is not run. The netlist that is routed is ORFS's own synthesis, not `build/logic/column_ctrl.gates.v`, which the column benches simulate.
- The false paths remove every check from line, cmp and rst_n, including the recovery and removal checks of the reset.
