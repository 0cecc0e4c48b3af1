// Line sequencer and start-up trim search of the CDS column readout.
module column_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       line,
    input  logic       cmp,
    input  logic [1:0] gain,
    output logic       rst_b,
    output logic       sel,
    output logic       shr,
    output logic       shs,
    output logic       az,
    output logic       xfer,
    output logic       cal,
    output logic       eq,
    output logic [7:0] p,
    output logic [3:1] cfu,
    output logic       valid,
    output logic       ready
);

  // SEQUENCE TIMING
  localparam logic [3:0] SampleLast = 4'd2;  // 3 cycles a sample
  localparam logic [3:0] ValidLast = 4'd1;
  localparam logic [3:0] ResetLast = 4'd1;
  localparam logic [3:0] BitLast = 4'd4;  // 5 cycles a bit, the first equalized
  localparam logic [7:0] MidScale = 8'h80;

  // shs edge to valid in each mode
  localparam logic [3:0] SettleLastGain1 = 4'd2;  // 3 cycles
  localparam logic [3:0] SettleLastGain2 = 4'd4;  // 5 cycles
  localparam logic [3:0] SettleLastGain4 = 4'd9;  // 10 cycles

  typedef enum logic [3:0] {
    CalStart,
    CalShr,
    CalShs,
    CalBit,
    CalExit,
    CalRelease,
    Shr,
    Idle,
    LineShs,
    LineSettle,
    LineValid,
    LineReset,
    LineRelease,
    ShrGap
  } state_t;

  state_t state, state_next;
  logic [3:0] count, count_next;
  logic [2:0] bit_index, bit_index_next;
  logic [7:0] trial, trial_next;
  logic [7:0] code, code_next;
  logic ready_next;

  // RESET RELEASE
  // rst_n asserts every flop at once but is released through two flops, so that the release
  // reaches the state flops on a clock edge and is timed as recovery and removal.
  logic [1:0] reset_sync;
  logic reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // LINE EDGE
  // Reset to ones so that a line held high through reset is not taken as an edge.
  logic [2:0] line_sync;
  logic line_start;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) line_sync <= 3'b111;
    else line_sync <= {line_sync[1:0], line};

  assign line_start = line_sync[1] & ~line_sync[2];

  // GAIN
  // gain is static and is read on every edge while the synchronised reset is asserted, so a
  // new gain takes effect at the next reset, which also recalibrates. The flops have no reset
  // of their own, because a reset would clear them while they load.
  logic [1:0] gain_held;
  logic [3:1] active;  // units 1 to 3 in the loop
  logic [3:0] settle_last;

  always_ff @(posedge clk) if (!reset_n) gain_held <= gain;

  always_comb
    case (gain_held)
      2'b00: begin
        active      = 3'b111;
        settle_last = SettleLastGain1;
      end
      2'b01: begin
        active      = 3'b001;
        settle_last = SettleLastGain2;
      end
      default: begin
        active      = 3'b000;
        settle_last = SettleLastGain4;
      end
    endcase

  // COMPARATOR SAMPLE
  // cmp may still be moving at a close decision, so it enters this flop alone and every
  // decision reads the flop. A split between trial, plates and code is then impossible.
  // The falling edge leaves half a cycle to resolve and keeps the bit at five cycles.
  logic cmp_held;

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) cmp_held <= 1'b1;
    else cmp_held <= cmp;

  // NEXT STATE
  always_comb begin
    state_next     = state;
    count_next     = count + 4'd1;
    bit_index_next = bit_index;
    trial_next     = trial;
    code_next      = code;
    ready_next     = ready;

    case (state)
      CalStart: begin
        state_next = CalShr;
        count_next = '0;
      end
      CalShr:
        if (count == SampleLast) begin
          state_next = CalShs;
          count_next = '0;
        end
      CalShs:
        if (count == SampleLast) begin
          state_next     = CalBit;
          count_next     = '0;
          bit_index_next = 3'd7;
          trial_next     = MidScale;
        end
      CalBit:
        if (count == BitLast) begin
          count_next = '0;
          // cmp high means the open-loop output is below the zero, so the bit stays
          if (!cmp_held) trial_next[bit_index] = 1'b0;
          if (bit_index == 3'd0) begin
            code_next  = trial_next;
            state_next = CalExit;
          end else begin
            bit_index_next = bit_index - 3'd1;
            trial_next[bit_index-3'd1] = 1'b1;
          end
        end
      CalExit: begin
        state_next = CalRelease;
        count_next = '0;
      end
      CalRelease: begin
        state_next = Shr;
        count_next = '0;
      end
      LineRelease: begin
        state_next = ShrGap;
        count_next = '0;
      end
      ShrGap: begin
        state_next = Shr;
        count_next = '0;
      end
      Shr:
        if (count == SampleLast) begin
          state_next = Idle;
          count_next = '0;
          ready_next = 1'b1;
        end
      Idle: begin
        count_next = '0;
        if (line_start) state_next = LineShs;
      end
      LineShs:
        if (count == SampleLast) begin
          state_next = LineSettle;
          count_next = '0;
        end
      LineSettle:
        if (count == settle_last) begin
          state_next = LineValid;
          count_next = '0;
        end
      LineValid:
        if (count == ValidLast) begin
          state_next = LineReset;
          count_next = '0;
        end
      LineReset:
        if (count == ResetLast) begin
          state_next = LineRelease;
          count_next = '0;
        end
      default: begin
        state_next = CalStart;
        count_next = '0;
      end
    endcase
  end

  // STATE REGISTERS
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state     <= CalStart;
      count     <= '0;
      bit_index <= 3'd7;
      trial     <= MidScale;
      code      <= MidScale;
      ready     <= 1'b0;
    end else begin
      state     <= state_next;
      count     <= count_next;
      bit_index <= bit_index_next;
      trial     <= trial_next;
      code      <= code_next;
      ready     <= ready_next;
    end

  // SAMPLING CONTROLS
  // Registered from the next state so that no switch sees a decode glitch. az stays open
  // for the cycle after a transfer so that it never closes while xfer is still high.
  logic transfer_next, az_next, transfer_early, compare_early;
  logic [7:0] plates_early;
  logic [3:1] units_early, units_late;

  assign transfer_next = (state_next == CalBit || state_next == LineSettle || state_next == LineValid || state_next == LineReset || state_next == LineRelease);
  assign az_next = !(transfer_next || state_next == CalExit || state_next == ShrGap);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      rst_b          <= 1'b0;
      sel            <= 1'b1;
      shr            <= 1'b0;
      shs            <= 1'b0;
      az             <= 1'b1;
      units_early    <= 3'b111;
      eq             <= 1'b0;
      valid          <= 1'b0;
      transfer_early <= 1'b0;
      compare_early  <= 1'b0;
      plates_early   <= MidScale;
    end else begin
      // A line holds the reset until shr closes, so the sense node falls for the three shr cycles alone before its reset sample.
      rst_b          <= !((state_next == CalStart || state_next == CalShr || state_next == CalShs || state_next == CalBit || state_next == CalExit || state_next == LineReset || state_next == LineRelease || state_next == ShrGap));
      sel            <= 1'b1;
      shr            <= (state_next == CalShr || state_next == Shr);
      shs            <= (state_next == CalShs || state_next == LineShs);
      az             <= az_next;
      units_early    <= {3{az_next}} | (state_next == CalBit ? 3'b000 : active);
      eq             <= state_next == CalBit && count_next == '0;
      valid          <= state_next == LineValid;
      transfer_early <= transfer_next;
      compare_early  <= state_next == CalBit;
      plates_early   <= state_next == CalBit ? trial_next : transfer_next ? code : MidScale;
    end

  // TRANSFER CONTROLS
  // Retimed on the falling edge: xfer, cal and the trim plates move half a cycle after
  // shs and az open, and open half a cycle before shr closes.
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      xfer       <= 1'b0;
      cal        <= 1'b0;
      p          <= MidScale;
      units_late <= 3'b111;
    end else begin
      xfer       <= transfer_early;
      cal        <= compare_early;
      p          <= plates_early;
      units_late <= units_early;
    end

  // CF UNITS
  // Every unit's plate is on out while az is high, so that the whole CF bridges the az switch
  // at every gain. A unit leaves out on the falling edge with cal and xfer, once az has opened:
  // leaving on the az edge itself let its switch charge reach x through the closing az switch.
  assign cfu = {3{az}} | units_late;
endmodule
