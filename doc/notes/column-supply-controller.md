# Supply current with the controller counted

The supply row is the mean supply current of the whole column clocked at 10 MHz at tt, its controller included. The column benches run the controller event-driven, so their supply current (`line.idd_ua`, 152.7 uA at tt) carries none of the controller's own current.

## How the controller's share is found

The bench `supply` runs the deck of `line` (calibration, then a dark, a half-scale and a full-scale line) with a copy of the event-driven controller that writes its switching activity (`controller.vcd`) from the first rise of ready to the end of the run. Its post step (`benches/supply.py`) takes the mean transistor current over the same window and adds the controller's power from OpenSTA (`benches/lib/controller_power.tcl`): the routed netlist that the run simulated, its OpenRCX SPEF, the kit's typical Liberty (1.2 V, 25 C), our SDC and the run's activity. The power over the supply of the corner is the controller's current. The session fails on any OpenSTA warning, for example a clock period in the VCD more than 10% off the SDC's.

We chose this over the controller in kit-cell transistors because of CI's time. The controller alone in transistors ran 38 CPU minutes for 9.7 us of its sequence at tt and then stopped with 'timestep too small'. The supply bench takes 173 CPU seconds at tt, about as long as `line`, and the power session a few seconds.

Note that the Liberty figure is well above the one transistor run that we have. The controller of ORFS's synthesis (67 flops, no clock tree, each output loading one kit buffer) drew about 15 uA through calibration and lines in kit-cell transistors at tt, while Liberty gives 34 uA for the flops and gates alone of our first routed netlist (69 flops, see below). The datasheet uses the Liberty figure.

## First figure over the row

The first run (`signoff sim signoff/column.toml supply --corner tt` on the first routed netlist) read 207.3 uA against 200: 152.7 uA in the transistors and 54.7 uA in the controller. Of the controller's 65.6 uW, the clock tree took 24.6 uW and the flops 39.5 uW.

- ORFS built the clock tree of 20 sg13g2_buf_8 and one sg13g2_buf_4, far more drive than 59 to 69 flops need at 10 MHz.
- Yosys recoded the 14-state register one-hot, with 13 flops where four hold the RTL's binary code.

## Fix

- `CTS_BUF_LIST` limits the clock tree to sg13g2_buf_1 and sg13g2_buf_2 (it took 21 sg13g2_buf_2). Skew and slew stay within the flow's reports, and hold slack is 0.115 ns.
- The synthesis keeps the binary state code (`synth -nofsm`), so 59 flops instead of 69, with the two of the new reset synchroniser.

The supply bench on 8fc3f93 (`signoff sim signoff/column.toml supply --corner tt --samples 0`) then read 191.5 uA: 152.7 uA in the transistors and 38.8 uA (46.6 uW) in the controller, of which the flops take 34.1 uW, the clock tree 11.1 uW and the gates 1.4 uW. The controller is 20% of the supply.

The flops are clocked through every idle cycle between lines, so clock gating of all but the line synchroniser would cut their share further. It was not tried.
