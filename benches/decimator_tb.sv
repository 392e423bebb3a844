`timescale 1ns/1ps

module decimator_tb;

  localparam real PERIOD = 976.5625;    // ns, 1.024 MHz
  localparam real HIGH_TIME = 488.28125;
  localparam real VDD = 1.8;
  localparam real MIDDLE = 0.9;
  localparam real AMPLITUDE = 0.54;
  localparam real FREQUENCY = 400.0;    // Hz

  localparam int RATIO = 64;
  localparam int TAPS = 3 * (RATIO - 1) + 1;
  localparam int FULL_SCALE = RATIO * RATIO * RATIO;
  localparam int RESET_CYCLES = 4;
  localparam int SINE_CODES = 480;
  localparam int TOP_CODES = 60;
  localparam int BOTTOM_CODES = 60;
  localparam int CODES = SINE_CODES + TOP_CODES + BOTTOM_CODES;
  localparam int CYCLES = CODES * RATIO;
  localparam int SHOWN = 10;

  // The bit captured at edge n reaches integrator3 two edges later, and the code taken at the
  // edge after that holds it, so the newest bit in a code is three edges older than the code.
  localparam int LATENCY = 3;

  logic clk = 1'b0;
  logic reset = 1'b1;
  real vin = MIDDLE;
  logic dout, doutb;
  logic [18:0] code;
  logic valid;

  psdm_model #(.vdd(VDD)) modulator (.clk, .vin, .dout, .doutb);
  psdm_sinc3 dut (.clk, .reset, .dout, .code, .valid);

  // CLOCK
  // Edges are placed from absolute times, so the 1 ps rounding of each one does not accumulate.
  initial
    for (int k = 1; ; k++) begin
      #(k * PERIOD - $realtime) clk = 1'b1;
      #(k * PERIOD + HIGH_TIME - $realtime) clk = 1'b0;
    end

  // INPUT
  // VIN moves eight times a period, half-way between the eighths, so never at a clock edge. The
  // DC segments at VDD and 0 V give codes of full scale and zero, where a register one bit short
  // would show.
  function automatic real input_voltage(real time_ns);
    int period = int'($floor(time_ns / PERIOD));
    int sine_end = RESET_CYCLES + SINE_CODES * RATIO;
    int top_end = sine_end + TOP_CODES * RATIO;
    if (period < sine_end)
      return MIDDLE + AMPLITUDE * $sin(2.0 * 3.14159265358979 * FREQUENCY * time_ns * 1e-9);
    if (period < top_end)
      return VDD;
    return 0.0;
  endfunction

  initial
    for (int k = 0; ; k++) begin
      #((k + 0.5) * PERIOD / 8.0 - $realtime);
      vin = input_voltage($realtime);
    end

  // REFERENCE
  // Impulse response of three cascaded length-64 boxcars, 190 taps summing to 2^18.
  longint taps [TAPS];

  initial begin
    longint pair [2 * RATIO - 1];
    foreach (pair[i]) pair[i] = 0;
    foreach (taps[i]) taps[i] = 0;
    for (int i = 0; i < RATIO; i++)
      for (int j = 0; j < RATIO; j++)
        pair[i + j] += 1;
    foreach (pair[i])
      for (int j = 0; j < RATIO; j++)
        taps[i + j] += pair[i];
  end

  logic bits [CYCLES];

  function automatic longint expected_code(int newest);
    longint sum = 0;
    for (int k = 0; k < TAPS && newest - k >= 0; k++)
      if (bits[newest - k] === 1'b1)
        sum += taps[k];
    return sum;
  endfunction

  // CAPTURE
  int cycle = -1;
  int failures = 0;
  int codes = 0;
  int full_scale_codes = 0;
  int zero_codes = 0;
  int shown = 0;

  always @(posedge clk)
    if (reset == 1'b0 && cycle < CYCLES - 1) begin
      cycle++;
      bits[cycle] = dout;
      if (dout !== 1'b0 && dout !== 1'b1) begin
        failures++;
        if (shown++ < SHOWN) $display("cycle %0d: the decimator captures dout = %b", cycle, dout);
      end
    end

  // CHECK
  // Outputs are read half a period after the edge that sets them. A strobe is due after every
  // 64th edge from reset release, and one anywhere else is an extra strobe.
  always @(negedge clk)
    if (cycle >= 0) begin
      if (cycle % RATIO == RATIO - 1) begin
        longint expected;
        expected = expected_code(cycle - LATENCY);
        if (valid !== 1'b1) begin
          failures++;
          if (shown++ < SHOWN) $display("cycle %0d: no strobe, valid = %b", cycle, valid);
        end else begin
          codes++;
          if (expected == FULL_SCALE) full_scale_codes++;
          if (expected == 0) zero_codes++;
          if ($isunknown(code) || longint'(code) != expected) begin
            failures++;
            if (shown++ < SHOWN) $display("cycle %0d: code %0d, expected %0d", cycle, code, expected);
          end
        end
      end else if (valid !== 1'b0) begin
        failures++;
        if (shown++ < SHOWN) $display("cycle %0d: extra strobe, valid = %b", cycle, valid);
      end
    end

  // RUN
  initial begin
    repeat (RESET_CYCLES) @(posedge clk);
    reset <= 1'b0;
    repeat (CYCLES) @(posedge clk);
    @(negedge clk);
    #1;
    if (codes == 0) begin
      failures++;
      $display("no code came out");
    end
    $display("codes = %0d", codes);
    $display("full_scale_codes = %0d", full_scale_codes);
    $display("zero_codes = %0d", zero_codes);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
