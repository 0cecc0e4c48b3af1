// Gate-level controller with scalar ports, for ngspice's d_cosim.
`timescale 1ns / 1ps
module column_ctrl_cosim (
    input  wire clk,
    input  wire rst_n,
    input  wire line,
    input  wire cmp,
    input  wire gain0,
    input  wire gain1,
    output wire rst_b,
    output wire sel,
    output wire shr,
    output wire shs,
    output wire az,
    output wire xfer,
    output wire cal,
    output wire eq,
    output wire p0,
    output wire p1,
    output wire p2,
    output wire p3,
    output wire p4,
    output wire p5,
    output wire p6,
    output wire p7,
    output wire cfu1,
    output wire cfu2,
    output wire cfu3,
    output wire valid,
    output wire ready
);

  column_ctrl controller (
      .clk(clk),
      .rst_n(rst_n),
      .line(line),
      .cmp(cmp),
      .gain({gain1, gain0}),
      .rst_b(rst_b),
      .sel(sel),
      .shr(shr),
      .shs(shs),
      .az(az),
      .xfer(xfer),
      .cal(cal),
      .eq(eq),
      .p({p7, p6, p5, p4, p3, p2, p1, p0}),
      .cfu({cfu3, cfu2, cfu1}),
      .valid(valid),
      .ready(ready)
  );

`ifdef ACTIVITY
  // SWITCHING ACTIVITY
  // Written from the first rise of ready, so that the file spans the same window as the
  // supply bench's mean current. Its path is relative to the bench's run folder.
  initial begin
    @(posedge ready);
    $dumpfile("controller.vcd");
    $dumpvars(0, controller);
  end
`endif
endmodule
