`timescale 1ns/1ps

module decimator_reset_tb;

  localparam real PERIOD = 976.5625;    // ns, 1.024 MHz
  localparam real HIGH_TIME = 488.28125;
  localparam real DATA_DELAY = 40.0;    // ns after the rising edge, as the modulator drives DOUT
  localparam int RESET_CYCLES = 4;
  localparam int RUN_CYCLES = 4 * 64 + 8;     // past the first valid code
  localparam int SHOWN = 10;

  logic clk = 1'b0;
  logic reset = 1'b1;
  logic dout = 1'bx;
  logic [18:0] code;
  logic valid;

  psdm_sinc3 dut (.clk, .reset, .dout, .code, .valid);

  // CLOCK
  initial
    for (int k = 1; ; k++) begin
      #(k * PERIOD - $realtime) clk = 1'b1;
      #(k * PERIOD + HIGH_TIME - $realtime) clk = 1'b0;
    end

  // BITSTREAM
  logic [15:0] lfsr = 16'hace1;
  bit driving = 1'b0;

  always @(posedge clk) begin
    #DATA_DELAY;
    if (driving) begin
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      dout = lfsr[0];
    end
  end

  // CHECK
  // Outputs must be known from the first cycle after an edge that samples reset high. Each
  // output goes to $isunknown alone, because Icarus 13 kept the first result of $isunknown on
  // a concatenation of these nets after they had changed.
  bit armed = 1'b0;
  int checked_cycles = 0;
  int unknown_outputs = 0;
  int shown = 0;

  always @(posedge clk)
    if (reset === 1'b1) armed <= 1'b1;

  always @(negedge clk)
    if (armed) begin
      checked_cycles++;
      if ($isunknown(code) || $isunknown(valid)) begin
        unknown_outputs++;
        if (shown++ < SHOWN) $display("checked cycle %0d: code = %b, valid = %b", checked_cycles, code, valid);
      end
    end

  // RUN
  // Reset is held from time zero rather than starting unknown, because Icarus takes the else
  // branch of an unknown if and would clear valid without the reset. DOUT stays unknown
  // through all but the last reset edge.
  initial begin
    repeat (RESET_CYCLES - 1) @(posedge clk);
    #1 driving = 1'b1;
    @(posedge clk);
    #DATA_DELAY reset = 1'b0;
    repeat (RUN_CYCLES) @(posedge clk);
    @(negedge clk);
    #1;
    $display("checked_cycles = %0d", checked_cycles);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
