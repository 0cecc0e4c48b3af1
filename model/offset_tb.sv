// Calibrates the column model once for each drawn set of offset terms and prints the residual.
`timescale 1ns / 1ps
module offset_tb;

  logic clk = 1'b0, rst_n = 1'b0, line = 1'b0;
  real sn, out;
  logic valid, ready, shr, shs;
  logic [7:0] p;

  column_model model (.clk, .rst_n, .line, .gain(2'b00), .photo_current(0.0), .sn, .out, .valid, .ready, .shr, .shs, .p);

  always #50 clk = ~clk;

  // DRAWS
  // One line a draw: offset_v decision_v trim_step0 ... trim_step7, in volts at the output.
  initial begin
    string path;
    int file, fields, draw, cycles;
    real offset, decision, steps[8], residual;
    logic [7:0] code;
    if (!$value$plusargs("draws=%s", path)) $fatal(1, "offset_tb: no +draws= file");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "offset_tb: can't open %s", path);
    draw = 0;
    #1;
    while (!$feof(file)) begin
      fields = $fscanf(file, "%f %f %f %f %f %f %f %f %f %f\n", offset, decision, steps[0], steps[1], steps[2],
                       steps[3], steps[4], steps[5], steps[6], steps[7]);
      if (fields != 10) begin
        if (!$feof(file)) $fatal(1, "offset_tb: unparsed draw %0d in %s", draw + 1, path);
        break;
      end
      model.offset_v = offset;
      model.decision_v = decision;
      for (int k = 0; k < 8; k++) model.trim_step[k] = steps[k];

      rst_n = 1'b0;
      repeat (3) @(posedge clk);
      #7 rst_n = 1'b1;
      cycles = 0;
      while (ready !== 1'b1 && cycles < 200) begin
        @(posedge clk);
        cycles++;
      end
      if (ready !== 1'b1) $fatal(1, "offset_tb: draw %0d never finished its calibration", draw + 1);

      // equal samples leave only the offset and the trim
      code = model.controller.code;
      residual = offset + model.trim(code);
      $display("draw %0d code %0d residual_v %.9e cycles %0d", draw + 1, code, residual, cycles);
      draw++;
    end
    $fclose(file);
    if (draw == 0) $fatal(1, "offset_tb: %s holds no draw", path);
    $finish;
  end
endmodule
