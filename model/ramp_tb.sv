// Runs the column model on the bench timing of the whole-column decks and writes its waveforms.
`timescale 1ns / 1ps
module ramp_tb;

  // BENCH TIMING
  // Edges cross mid-supply half a nanosecond after the decks' 1 ns ramps start.
  real trst_ns, tline0_ns, tline_ns, stop_ns, wave_step_ns;
  string current_path, waves_path;

  logic clk = 1'b0, rst_n = 1'b0, line = 1'b0;
  logic [1:0] gain = 2'b00;
  int gain_setting;
  real photo_current = 0.0, sn, out;
  logic valid, ready, shr, shs;
  logic [7:0] p;

  column_model model (.*);

  initial begin
    if (!$value$plusargs("trst_ns=%f", trst_ns)) $fatal(1, "ramp_tb: no +trst_ns=");
    if (!$value$plusargs("tline0_ns=%f", tline0_ns)) $fatal(1, "ramp_tb: no +tline0_ns=");
    if (!$value$plusargs("tline_ns=%f", tline_ns)) $fatal(1, "ramp_tb: no +tline_ns=");
    if (!$value$plusargs("stop_ns=%f", stop_ns)) $fatal(1, "ramp_tb: no +stop_ns=");
    if (!$value$plusargs("current=%s", current_path)) $fatal(1, "ramp_tb: no +current= file");
    if (!$value$plusargs("waves=%s", waves_path)) $fatal(1, "ramp_tb: no +waves= file");
    if (!$value$plusargs("wave_step_ns=%f", wave_step_ns)) wave_step_ns = 5.0;
    if (!$value$plusargs("gain=%d", gain_setting)) gain_setting = 1;
    case (gain_setting)
      1: gain = 2'b00;
      2: gain = 2'b01;
      4: gain = 2'b10;
      default: $fatal(1, "ramp_tb: gain %0d is not 1, 2 or 4", gain_setting);
    endcase
  end

  initial begin
    #0.5;
    forever begin
      clk = 1'b1;
      #50 clk = 1'b0;
      #50;
    end
  end

  initial begin
    #0.1;
    #(trst_ns + 0.4) rst_n = 1'b1;
  end

  initial begin
    #0.1;
    #(tline0_ns + 0.4);
    forever begin
      line = 1'b1;
      #200 line = 1'b0;
      #(tline_ns - 200.0);
    end
  end

  // PHOTOCURRENT
  // A table of time (s) and current (A), taken between its points on a straight line.
  real table_time[$], table_current[$];

  initial begin
    int file, fields, index;
    real time_s, current;
    #0.05;
    file = $fopen(current_path, "r");
    if (file == 0) $fatal(1, "ramp_tb: can't open %s", current_path);
    while (!$feof(file)) begin
      fields = $fscanf(file, "%f %f\n", time_s, current);
      if (fields != 2) begin
        if (!$feof(file)) $fatal(1, "ramp_tb: unparsed line in %s", current_path);
        break;
      end
      table_time.push_back(time_s * 1e9);
      table_current.push_back(current);
    end
    $fclose(file);
    if (table_time.size() < 2) $fatal(1, "ramp_tb: %s holds under two points", current_path);

    index = 0;
    forever begin
      while (index < table_time.size() - 2 && table_time[index+1] <= $realtime) index++;
      if ($realtime <= table_time[0]) photo_current = table_current[0];
      else if ($realtime >= table_time[$]) photo_current = table_current[$];
      else
        photo_current = table_current[index] + (table_current[index+1] - table_current[index]) *
            ($realtime - table_time[index]) / (table_time[index+1] - table_time[index]);
      #1;
    end
  end

  // WAVEFORMS
  // Same vector names as the decks' waves.txt, logic at 0 or vdd.
  initial begin
    int file;
    real high;
    #0.2;
    file = $fopen(waves_path, "w");
    if (file == 0) $fatal(1, "ramp_tb: can't write %s", waves_path);
    $fwrite(file, "time v(pd) v(out) v(vref) v(valid) v(ready) v(rst_n) v(xcol.shs) v(xcol.shr)");
    for (int k = 0; k < 8; k++) $fwrite(file, " v(xcol.p%0d)", k);
    $fwrite(file, "\n");
    high = model.vdd;
    while ($realtime < stop_ns) begin
      $fwrite(file, "%.12e %.9e %.9e %.9e %0.3f %0.3f %0.3f %0.3f %0.3f", $realtime * 1e-9, sn, out, model.vref,
              valid ? high : 0.0, ready ? high : 0.0, rst_n ? high : 0.0, shs ? high : 0.0, shr ? high : 0.0);
      for (int k = 0; k < 8; k++) $fwrite(file, " %0.3f", p[k] ? high : 0.0);
      $fwrite(file, "\n");
      #(wave_step_ns);
    end
    $fclose(file);
    $finish;
  end
endmodule
