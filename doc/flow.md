# Controller flow

The controller `rtl/column_ctrl.sv` is synthesised once by our Yosys script (`synth/column_ctrl.tcl`) and that netlist is placed and routed by the stock OpenROAD-flow-scripts flow (ORFS, `$FLOW_HOME`) on its ihp-sg13g2 platform, which takes it through `SYNTH_NETLIST_FILES` in place of its own synthesis. `flow/run.sh` runs the flow to the final routed database, then times the design in one OpenROAD session of our own (`flow/report.tcl`) and reads the figures from its reports (`flow/figures.py`). The flow writes only into its work folder: `$SIGNOFF_DIR/orfs` when signoff runs it as the bench `flow`, and `build/flow/orfs` for `make logic` and `make flow`. HOME is moved into the same folder, so the run also works with an empty HOME.

## One netlist

`make logic` runs the flow once and copies its routed netlist and SPEF to `build/logic/column_ctrl.gates.v` and `column_ctrl.gates.spef`. Every column bench simulates that routed netlist (clock tree, hold buffers and port buffers included) event-driven in Icarus, the logic bench runs it around the model, the records turn it into kit-cell transistors, and the supply bench takes its Liberty power with the SPEF. The bench `flow` routes the same synthesised netlist again in its own folder and fails unless its `6_final.v` equals the simulated one byte for byte, so the slack figures and the simulated gates are one design. Two runs on 8fc3f93 (`make logic`, then `signoff sim signoff/column.toml flow --corner tt --samples 0 --out build/scratch/flow`) routed identical netlists.

ORFS places the netlist at 40% utilisation in a die of 151 x 151 um, builds the clock tree, routes on Metal2 to Metal5, adds filler cells and extracts the parasitics with the platform's OpenRCX rules. The report session then reads `6_final.odb` and `6_final.spef` with the slow and fast Liberty of the kit's standard cells and our SDC, and writes the worst setup, hold, recovery and removal paths of each corner, a DRC check of the final database by the detailed router's checker and an antenna check. The bench fails, with no figure, when the flow stops, when a report is missing or cannot be read, or when OpenSTA warns while the session reads the SDC (a port name that matches nothing, for example).

## Settings

`flow/config.mk` keeps the platform's defaults except for these:

| Variable | Value | Reason |
|---|---|---|
| CORNERS | slow fast | repair and reports at both Liberty corners (1.08 V, 125 C and 1.32 V, -40 C), which enclose the specification's range |
| HOLD_SLACK_MARGIN | 0.1 ns | the flow repairs hold on estimated parasitics, so it leaves some slack for the extraction |
| CTS_CLUSTER_SIZE | 8 | Liberty's fanout limit of 8 holds on clock nets too |
| CTS_BUF_DISTANCE | 50 um | at 100 um the root buffer drove 16 leaf buffers (engineering note "Clock root over its fanout limit") |
| CTS_BUF_LIST | sg13g2_buf_1, sg13g2_buf_2 | the default list built the tree of sg13g2_buf_8, whose internal power counts in the supply row (engineering note "Supply current with the controller counted") |
| SYNTH_NETLIST_FILES | `build/logic/column_ctrl.synth.v` | the project's own synthesis is routed |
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
| rst_n | false path | clears only the two flops of the reset synchroniser |
| gain[1:0] | false path | static, loaded only while the synchronised reset is asserted |
| rst_b, sel, shr, shs, az, eq, valid, ready | output delay 60 ns (min 0) after the rising edge, 10 fF | launched on the rising edge |
| xfer, cal, p[7:0] | output delay 60 ns (min 0) after the falling edge, 10 fF | launched on the falling edge |
| cfu[3:1] | output delay 10 ns (min 0) after the falling edge, 10 fF | az OR a falling-edge flop, so launched on both edges |
| all | derate 0.95 early, 1.05 late | on cells and nets at both corners |

The outputs of the two clock edges are half a cycle (50 ns) apart in every sampling sequence, for example shs opens on a rising edge and xfer closes on the next falling edge. We give each output 40 ns from the edge that launches it, which leaves the column's switch drivers (sg13g2_buf_1 and sg13g2_buf_2, 2.6 fF of input capacitance at most) 10 ns before the other edge moves. The 10 fF load is that input plus its wire.

rst_n clears every flop at once, but only the two flops of the reset synchroniser see its release. The synchroniser's output (`reset_n` in the RTL) releases the state flops one clock edge after it leaves reset, and OpenSTA times that net as recovery and removal at both corners like any other path. Calibration starts two cycles after rst_n rises, so it takes 54 cycles of the 64 allowed.

## Results

The figures come from the extracted layout (the routed block with OpenRCX parasitics) and were made on fb67f03 by `make logic` (OpenROAD 26Q2, Yosys 0.69), which prints the same figures as the `flow` bench.

| Row | Limit | Figure | Status |
|---|---|---|---|
| Routing DRC and antenna violations after the final step (`flow_violations`) | 0 | 0 | met |
| Worst setup or recovery slack, slow and fast, 5% derate (`setup_slack`) | at least 0 | 38.852 ns | met |
| Worst hold or removal slack, slow and fast, 5% derate (`hold_slack`) | at least 0 | 0.108 ns | met |

| Corner | Setup | Recovery | Hold | Removal |
|---|---|---|---|---|
| slow | 38.852 ns (to the port `cfu[2]`) | 48.748 ns | 0.253 ns | 0.720 ns |
| fast | 39.539 ns (to the port `cfu[2]`) | 49.520 ns | 0.108 ns | 0.274 ns |

Every setup figure is set by the output delays. The CF unit outputs (cfu) are the OR of az and a falling-edge flop, so they change on both clock edges and are timed against the falling edge with 10 ns of output delay: a change launched by the rising edge must settle within 40 ns, as the other outputs must, and one launched by the falling edge within 90 ns. The gain pins are static and read only while the synchronised reset is asserted, so they are a false path like line. The worst hold path at both corners runs from the first to the second flop of the reset synchroniser, and the worst recovery and removal paths run from the synchroniser's output to state flops on the falling and rising edge.

Other results of the same run:

- The routed netlist of `make logic` on fb67f03 has 366 cell instances with 66 flip-flops. The figures of the earlier netlist without the gain mode were: 319 standard cells (59 flip-flops, 21 clock buffers of sg13g2_buf_2 and two clock-tree load cells, 16 buffers from timing repair, 20 port buffers) and their filler cells. The synthesised netlist has 257 cells.
- The detailed router ended with no violation.
- The kit's minimal KLayout deck was not run on this layout. On the earlier layout of ORFS's own synthesis it reported only the 15 density rules of active, poly and metal, each once over the whole block. They apply to a chip after its fill, and the block has none.

The flow with its report took about 110 s on two cores in `make logic`.

## Limitations

- One nominal extraction is timed at both corners. The flow's OpenRCX rules have one corner.
- The flow's LVS is not run.
- line and cmp enter their synchronising flops through false paths.
