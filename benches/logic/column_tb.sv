// Self-checking testbench of the column controller inside the column model.
`timescale 1ns / 1ps
module column_tb;

  // COLUMN MODEL
  // The model's compare mode decides half a step above the closed-loop zero. The offset of
  // each calibration is written into the model, which runs dark.
  real step_mv = 0.57;

  logic clk = 1'b0, rst_n = 1'b1, line = 1'b0;
  logic [1:0] gain = 2'b00;
  real light = 0.0, sn, out;
  logic shr, shs, valid, ready;
  logic [7:0] p;
  wire rst_b = model.rst_b, sel = model.sel, az = model.az, xfer = model.xfer;
  wire cal = model.cal, eq = model.eq;
  wire [3:1] cfu = model.cfu;

  column_model model (.clk, .rst_n, .line, .gain, .photo_current(light), .sn, .out, .valid, .ready, .shr, .shs, .p);

  always #50 clk = ~clk;

  // cmp_edge overrides the model's comparator while set. It moves on clock edges in the same
  // time step as the edge, so each flop that samples cmp races against it, and it skips one
  // edge in seven so that the bits see both values.
  bit racing = 1'b0;
  logic cmp_edge = 1'b0;
  int racing_edges = 0;
  always @(clk) if (racing) begin
    racing_edges++;
    if (racing_edges % 7 != 3) cmp_edge = ~cmp_edge;
  end

  // CHECKS
  int failures = 0;
  int unknown_outputs = 0;
  int lines_read = 0;
  bit fresh_shr = 1'b0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL %0t: %s", $time, what);
  endtask

  always @(posedge shr) if (xfer) fail("shr closed while xfer high");
  always @(posedge xfer) if (shs || shr || az) fail("xfer closed while a sample or az switch is closed");
  always @(posedge az) if (xfer) fail("az closed while xfer high");
  always @(negedge shr) if (rst_b) fresh_shr = 1'b1;
  always @(negedge rst_b) fresh_shr = 1'b0;
  always @(posedge valid) begin
    lines_read++;
    if (!fresh_shr) fail("valid without a fresh shr");
    if (!xfer || az) fail("valid outside a transfer");
  end
  always @(posedge eq) if (!cal && ready) fail("eq outside calibration");

  // every sample window is three clock cycles
  realtime shr_rise, shs_rise, shs_fall;
  always @(posedge shr) shr_rise = $realtime;
  always @(posedge shs) shs_rise = $realtime;
  always @(negedge shr) if (rst_n && $realtime - shr_rise != 300.0) fail($sformatf("shr high for %0.1f ns", $realtime - shr_rise));
  always @(negedge shs) if (rst_n && $realtime - shs_rise != 300.0) fail($sformatf("shs high for %0.1f ns", $realtime - shs_rise));
  always @(negedge shs) shs_fall = $realtime;

  // GAIN MODES
  // The gain present when rst_n rises is the mode until the next reset. These cycle counts
  // from the shs edge to valid are those of the RTL's settling parameters.
  logic [1:0] mode = 2'b00;
  int valid_checks[4], transfer_checks[4], compare_checks[4];

  always @(posedge rst_n) mode = gain;

  function automatic logic [3:1] active_units(input logic [1:0] code);
    return code == 2'b00 ? 3'b111 : code == 2'b01 ? 3'b001 : 3'b000;
  endfunction

  function automatic int settle_cycles(input logic [1:0] code);
    return code == 2'b00 ? 3 : code == 2'b01 ? 5 : 10;
  endfunction

  always @(posedge valid) begin
    valid_checks[mode]++;
    if ($realtime - shs_fall != 100.0 * settle_cycles(mode))
      fail($sformatf("gain code %b: valid %0.1f ns after the shs edge, expected %0d cycles", mode,
                     $realtime - shs_fall, settle_cycles(mode)));
  end

  // Units are checked a quarter cycle after each edge, when the outputs of both edges have
  // settled. Compare mode and transfer are checked after the falling edge, which moves cal
  // and xfer: cal falls half a cycle after the units return for the exit from compare mode.
  always @(clk) begin
    #25;
    if (az === 1'b1 && cfu !== 3'b111) fail($sformatf("cfu %b while az is high", cfu));
    if (clk === 1'b0 && cal === 1'b1) begin
      compare_checks[mode]++;
      if (cfu !== 3'b000) fail($sformatf("cfu %b in compare mode", cfu));
    end
    if (clk === 1'b0 && xfer === 1'b1 && cal === 1'b0) begin
      transfer_checks[mode]++;
      if (cfu !== active_units(mode)) fail($sformatf("gain code %b: cfu %b in transfer", mode, cfu));
    end
  end

  // a unit leaves out on a falling edge once az is open, never with az
  always @(negedge cfu[1] or negedge cfu[2] or negedge cfu[3])
    if (rst_n === 1'b1) begin
      if (az !== 1'b0) fail($sformatf("cfu %b fell while az is high", cfu));
      if (clk !== 1'b0) fail($sformatf("cfu %b fell away from a falling clock edge", cfu));
    end

  // RESET TEST
  task automatic check_known(input string when);
    logic [19:0] outputs;
    outputs = {rst_b, sel, shr, shs, az, xfer, cal, eq, p, cfu, valid};
    if ($isunknown(outputs) || $isunknown(ready)) begin
      unknown_outputs++;
      $display("UNKNOWN %0t (%s): %b %b", $time, when, outputs, ready);
    end
  endtask

  // CALIBRATION
  // The kept code is seen on the trim plates while a line is valid.
  task automatic read_code(output logic [7:0] code);
    int waited = 0;
    line = 1'b0;
    @(negedge clk) line = 1'b1;
    @(negedge clk) line = 1'b0;
    while (valid !== 1'b1 && waited < 40) begin
      @(negedge clk);
      waited++;
    end
    code = valid === 1'b1 ? p : 8'bx;
    repeat (20) @(negedge clk);
  endtask

  task automatic calibrate(input real offset, output int cycles);
    int expected;
    logic [7:0] code;
    model.offset_v = offset * 1e-3;
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    check_known("in reset");
    #7 rst_n = 1'b1;
    cycles = 0;
    while (!ready && cycles < 200) begin
      @(posedge clk);
      cycles++;
      check_known("calibrating");
    end
    if (!ready) fail("calibration never finished");
    if (cycles > 64) fail($sformatf("calibration took %0d cycles", cycles));

    // the kept code leaves the residual error within half a step
    expected = 128 - $rtoi($ceil(offset / step_mv - 0.5));
    if (expected > 255) expected = 255;
    if (expected < 0) expected = 0;
    read_code(code);
    if (code !== 8'(expected))
      fail($sformatf("offset %0.2f mV: code %0d, expected %0d", offset, code, expected));
    $display("offset %0.2f mV: code %0d after %0d cycles", offset, code, cycles);
  endtask

  // DECISIONS AT THE SAMPLING EDGE
  // The plates of each bit show the decisions taken so far. They are read in the middle of
  // the bit, and every later bit and the kept code must carry the same decisions.
  logic [7:0] plates[8];
  int bit_seen;

  always @(negedge eq) if (!ready && bit_seen < 8) begin
    @(negedge clk);
    plates[7-bit_seen] = p;
    bit_seen++;
  end

  task automatic calibrate_racing();
    logic [7:0] code;
    int cycles = 0;
    bit_seen = 0;
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #7 rst_n = 1'b1;
    racing = 1'b1;
    force model.cmp = cmp_edge;
    while (!ready && cycles < 200) begin
      @(posedge clk);
      cycles++;
    end
    racing = 1'b0;
    release model.cmp;
    if (!ready) fail("racing calibration never finished");
    if (bit_seen != 8) fail($sformatf("racing calibration: %0d bits seen", bit_seen));
    read_code(code);
    if ($isunknown(code)) fail("racing calibration: unknown code");
    for (int index = 7; index >= 0; index--) begin
      if (plates[index][index] !== 1'b1 || (index > 0 && plates[index] << (8 - index) !== 8'd0))
        fail($sformatf("racing calibration: bit %0d tried with plates %b", index, plates[index]));
      if (index < 7 && (plates[index] >> (index + 1)) !== (code >> (index + 1)))
        fail($sformatf("racing calibration: plates %b of bit %0d disagree with code %b", plates[index], index, code));
    end
    $display("racing calibration: code %b", code);
  endtask

  // LINES
  task automatic pulse_line(input int high_cycles);
    @(negedge clk) line = 1'b1;
    repeat (high_cycles) @(negedge clk);
    line = 1'b0;
  endtask

  task automatic expect_lines(input int count, input string what);
    if (lines_read != count) fail($sformatf("%s: %0d lines, expected %0d", what, lines_read, count));
  endtask

  // The first line takes its reset sample under the new light, and the second, started at the
  // same time after its reset sample in every mode, is read.
  task automatic read_light(input real current, output real reading);
    light = current;
    pulse_line(1);
    @(negedge shr);
    repeat (4) @(negedge clk);
    pulse_line(1);
    @(posedge valid);
    @(negedge clk);
    reading = out - model.vref;
    @(negedge shr);
  endtask

  task automatic reset_with_gain(input logic [1:0] code);
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #7 gain = code;
    repeat (2) @(posedge clk);
    #7 rst_n = 1'b1;
    wait (ready === 1'b1);
  endtask

  int cycles, gain1_cycles;
  logic [1:0] gain_codes[3] = '{2'b01, 2'b10, 2'b11};
  real dark[2], bright[2], ratio;
  initial begin
    #0.5 rst_n = 1'b0;
    #1 check_known("just after reset is asserted");

    calibrate(10.3, cycles);
    calibrate(-40.0, cycles);
    calibrate(0.2, cycles);
    calibrate(71.9, cycles);
    calibrate(-72.9, cycles);
    calibrate(200.0, cycles);
    calibrate(0.28, cycles);
    calibrate(-0.29, cycles);
    $display("cal_cycles = %0d", cycles);
    gain1_cycles = cycles;
    calibrate_racing();

    // a one-cycle line pulse reads one line
    lines_read = 0;
    pulse_line(1);
    repeat (30) @(posedge clk);
    expect_lines(1, "short pulse");

    // a long pulse reads one line, not one per sequence
    lines_read = 0;
    pulse_line(500);
    repeat (30) @(posedge clk);
    expect_lines(1, "long pulse");

    // an edge while busy is dropped, and a level that outlasts busy starts nothing
    lines_read = 0;
    pulse_line(1);
    repeat (4) @(posedge clk);
    pulse_line(40);
    repeat (30) @(posedge clk);
    expect_lines(1, "edge while busy");

    // line held high through reset is not an edge
    line = 1'b1;
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #7 rst_n = 1'b1;
    wait (ready === 1'b1);
    lines_read = 0;
    repeat (30) @(posedge clk);
    line = 1'b0;
    repeat (5) @(posedge clk);
    expect_lines(0, "line high through reset");

    // back-to-back lines
    lines_read = 0;
    repeat (5) begin
      pulse_line(2);
      repeat (18) @(posedge clk);
    end
    expect_lines(5, "back-to-back lines");

    // each mode trims to the code of gain 1 in the same number of cycles, and reads lines
    foreach (gain_codes[index]) begin
      gain = gain_codes[index];
      calibrate(10.3, cycles);
      if (cycles != gain1_cycles) fail($sformatf("gain code %b: calibration took %0d cycles", gain, cycles));
      calibrate(-40.0, cycles);
      lines_read = 0;
      repeat (3) begin
        pulse_line(1);
        repeat (40) @(posedge clk);
      end
      expect_lines(3, $sformatf("gain code %b", gain));
    end

    // gain changed outside reset waits for the next reset, and is read while rst_n is low
    gain = 2'b01;
    lines_read = 0;
    pulse_line(1);
    repeat (40) @(posedge clk);
    expect_lines(1, "gain changed outside reset");
    reset_with_gain(2'b00);
    lines_read = 0;
    pulse_line(1);
    repeat (40) @(posedge clk);
    expect_lines(1, "gain changed under reset");

    // a light level read at gain 4 and at gain 1
    foreach (dark[index]) begin
      gain = index == 0 ? 2'b00 : 2'b10;
      calibrate(10.3, cycles);
      read_light(0.0, dark[index]);
      read_light(0.5e-9, bright[index]);
    end
    ratio = (bright[1] - dark[1]) / (bright[0] - dark[0]);
    $display("gain 4 reading %0.2f mV over gain 1 reading %0.2f mV = %0.4f", (bright[1] - dark[1]) * 1e3,
             (bright[0] - dark[0]) * 1e3, ratio);
    if (!(ratio > 3.92 && ratio < 4.08)) fail($sformatf("gain 4 reads %0.4f times gain 1", ratio));

    for (int code = 0; code < 4; code++)
      if (valid_checks[code] == 0 || transfer_checks[code] == 0 || compare_checks[code] == 0)
        fail($sformatf("gain code %b: %0d valid, %0d transfer and %0d compare checks", code, valid_checks[code],
                       transfer_checks[code], compare_checks[code]));

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    #2_000_000;
    $display("FAIL time-out");
    $display("failures = %0d", failures + 1);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end
endmodule
