// Real-number model of the CDS column readout around its controller.
`timescale 1ns / 1ps
module column_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       line,
    input  logic [1:0] gain,           // read by the controller in reset
    input  real        photo_current,  // A, discharging the sense node
    output real        sn,
    output real        out,
    output logic       valid,
    output logic       ready,
    output logic       shr,
    output logic       shs,
    output logic [7:0] p
);

  localparam real TimeStep = 1e-9;
  localparam logic [7:0] MidScale = 8'h80;
  localparam int ParameterCount = 33;

  // PARAMETERS
  // Read from the file named by +params=, one "name value" line for each, in SI units.
  real vdd, vref;
  real sn_reset_v, sn_cap0, sn_cap1, sn_cap2, sn_leak0, sn_leak1;
  real fol0, fol1, fol2, fol3;
  real hold_gain_r, hold_shift_r, hold_gain_s, hold_shift_s;
  real c_r, c_s, c_f, c_x;
  real trim_step[8];
  real ota_gain, ota_gbw_hz;
  real offset_v, offset_col_v, decision_v;

  // derived
  real c_total, held_r_cal, held_s_cal;
  bit loaded = 1'b0;

  task automatic load_parameters();
    // A variable and not a localparam, because Icarus has no unpacked array parameters.
    string names[ParameterCount] = '{
        "vdd", "vref", "sn_reset_v", "sn_cap0", "sn_cap1", "sn_cap2", "sn_leak0", "sn_leak1",
        "fol0", "fol1", "fol2", "fol3", "hold_gain_r", "hold_shift_r", "hold_gain_s", "hold_shift_s",
        "c_r", "c_s", "c_f", "c_x", "trim_step0", "trim_step1", "trim_step2", "trim_step3",
        "trim_step4", "trim_step5", "trim_step6", "trim_step7", "ota_gain", "ota_gbw_hz",
        "offset_v", "offset_col_v", "decision_v"};
    int seen[ParameterCount];  // lines per name
    string path, key, problems;
    logic [8*24-1:0] name;  // Icarus scans %s into a packed vector, not a string
    int file, fields, index;
    real value;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "column_model: no +params= file");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "column_model: can't open %s", path);

    // Read lines
    foreach (seen[k]) seen[k] = 0;
    while (!$feof(file)) begin
      fields = $fscanf(file, "%s %f\n", name, value);
      if (fields != 2) begin
        if (!$feof(file)) $fatal(1, "column_model: unparsed line in %s", path);
        break;
      end
      key = $sformatf("%0s", name);
      index = 0;
      while (index < ParameterCount && names[index] != key) index++;
      if (index == ParameterCount) $fatal(1, "column_model: unknown parameter %s in %s", key, path);
      seen[index]++;
      case (name)
        "vdd": vdd = value;
        "vref": vref = value;
        "sn_reset_v": sn_reset_v = value;
        "sn_cap0": sn_cap0 = value;
        "sn_cap1": sn_cap1 = value;
        "sn_cap2": sn_cap2 = value;
        "sn_leak0": sn_leak0 = value;
        "sn_leak1": sn_leak1 = value;
        "fol0": fol0 = value;
        "fol1": fol1 = value;
        "fol2": fol2 = value;
        "fol3": fol3 = value;
        "hold_gain_r": hold_gain_r = value;
        "hold_shift_r": hold_shift_r = value;
        "hold_gain_s": hold_gain_s = value;
        "hold_shift_s": hold_shift_s = value;
        "c_r": c_r = value;
        "c_s": c_s = value;
        "c_f": c_f = value;
        "c_x": c_x = value;
        "trim_step0": trim_step[0] = value;
        "trim_step1": trim_step[1] = value;
        "trim_step2": trim_step[2] = value;
        "trim_step3": trim_step[3] = value;
        "trim_step4": trim_step[4] = value;
        "trim_step5": trim_step[5] = value;
        "trim_step6": trim_step[6] = value;
        "trim_step7": trim_step[7] = value;
        "ota_gain": ota_gain = value;
        "ota_gbw_hz": ota_gbw_hz = value;
        "offset_v": offset_v = value;
        "offset_col_v": offset_col_v = value;
        "decision_v": decision_v = value;
      endcase
    end
    $fclose(file);

    // Missing and repeated names
    problems = "";
    foreach (names[k]) begin
      if (seen[k] == 1) continue;
      if (problems != "") problems = {problems, ", "};
      if (seen[k] == 0) problems = {problems, names[k], " missing"};
      else problems = {problems, $sformatf("%s given %0d times", names[k], seen[k])};
    end
    if (problems != "") $fatal(1, "column_model: %s: %s", path, problems);
    if (vdd <= 0.0 || c_f <= 0.0 || ota_gain <= 0.0 || ota_gbw_hz <= 0.0 || sn_cap0 <= 0.0)
      $fatal(1, "column_model: a parameter of %s is out of range", path);

    c_total    = c_f + c_r + c_s + c_x;
    held_r_cal = hold_shift_r + hold_gain_r * offset_col_v;
    held_s_cal = hold_shift_s + hold_gain_s * offset_col_v;
    loaded     = 1'b1;
  endtask

  // CONTROLLER
  logic rst_b, sel, az, xfer, cal, eq;
  logic [3:1] cfu;
  logic cmp = 1'b1;

  column_ctrl controller (.*);

  // SENSE NODE AND FOLLOWER
  function automatic real sense_capacitance(input real level);
    real u = level - vdd;
    return sn_cap0 + sn_cap1 * u + sn_cap2 * u * u;
  endfunction

  function automatic real leakage(input real level);
    return sn_leak0 + sn_leak1 * (level - vdd);
  endfunction

  function automatic real column_level(input real level);
    real u = level - vdd;
    return fol0 + u * (fol1 + u * (fol2 + u * fol3));
  endfunction

  real col, held_r, held_s, out_az;
  logic rst_b_last = 1'b0;

  // SUBTRACTOR
  // out = vref + offset + (c_r dV_r - c_s dV_s) / c_loop, less the loss of a finite gain, plus
  // the trim, with c_loop the CF units whose plates are on out. Held levels count from those of
  // the offset extraction, where both sampled offset_col_v. The trim steps and the offset are
  // extracted with the whole CF in the loop.
  function automatic real trim(input logic [7:0] code);
    real sum = 0.0;
    for (int k = 0; k < 8; k++) sum += trim_step[k] * (real'(code[k]) - real'(MidScale[k]));
    return sum;
  endfunction

  function automatic real loop_capacitance();
    int units = 1;
    for (int k = 1; k <= 3; k++) if (cfu[k] === 1'b1) units++;
    return c_f * units / 4.0;
  endfunction

  function automatic real gain_loss(input real c_loop);
    return 1.0 / (1.0 + c_total / (ota_gain * c_loop));
  endfunction

  function automatic real settle_tau(input real c_loop);
    return c_total / (2.0 * 3.141592653589793 * ota_gbw_hz * c_loop);
  endfunction

  // Idle units moved their plates from out to vref as az opened, which left their charge on x.
  function automatic real closed_loop_out(input real c_loop);
    real charge = c_r * (held_r - held_r_cal) - c_s * (held_s - held_s_cal);
    real idle = (c_f - c_loop) * (out_az - vref);
    return vref + offset_v + (gain_loss(c_loop) * charge + idle) / c_loop + trim(p) * c_f / c_loop;
  endfunction

  // TIME STEP
  // Compare mode decides on the charge on x, which every unit has left for vref. It is taken
  // in volts at out with the whole CF in the loop, the scale of decision_v, so the search finds
  // the same code at every gain.
  real residual, target, c_loop;

  initial begin
    load_parameters();
    sn = vdd;
    out = vref;
    out_az = vref;
    held_r = 0.0;
    held_s = 0.0;
    forever begin
      #1;

      if (rst_b !== 1'b1) sn = vdd;
      else if (rst_b_last !== 1'b1) sn = sn_reset_v;
      else sn = sn - (photo_current + leakage(sn)) / sense_capacitance(sn) * TimeStep;
      rst_b_last = rst_b;
      col = sel === 1'b1 ? column_level(sn) : 0.0;

      residual = closed_loop_out(c_f) - vref;
      if (az === 1'b1) out = vref + offset_v;
      else if (xfer === 1'b1 && cal === 1'b1) out = residual < decision_v ? 0.1 : vdd - 0.1;
      else if (xfer === 1'b1) begin
        c_loop = loop_capacitance();
        target = closed_loop_out(c_loop);
        out = target + (out - target) * $exp(-TimeStep / settle_tau(c_loop));
      end

      // cmp is high while the open-loop output is below its zero, which keeps the bit
      cmp = !(cal === 1'b1 && residual >= decision_v);
    end
  end

  // az leaves out at vref plus the offset
  always @(negedge az) if (loaded) out_az = out;

  // HOLD SAMPLES
  always @(negedge shr) if (loaded) held_r = hold_shift_r + hold_gain_r * col;
  always @(negedge shs) if (loaded) held_s = hold_shift_s + hold_gain_s * col;
endmodule
