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

  // The bit captured at edge n reaches integrator3 two edges later, and the code taken at the
  // edge after that holds it, so the newest bit in a code is three edges older than the code.
  localparam int LATENCY = 3;

  // A code is whole once its oldest tap falls on an edge that sampled reset low, so the first
  // PARTIAL_CODES strobe times after a reset carry no valid code.
  localparam int PARTIAL_CODES = (LATENCY + TAPS - 1) / RATIO;

  // SCHEDULE
  // Edges are counted from the first rising edge. Each reset is sampled high on its own edges.
  // The first reset outlasts the taps that its earliest strobe reaches back over, so every
  // reference sum has real decisions behind it, and the second one starts mid-frame.
  localparam int FIRST_RESET_CYCLES = 200;
  localparam int SECOND_RESET_CYCLES = 8;
  localparam int FIRST_FRAMES = 240;      // strobe times between the two resets
  localparam int SINE_CODES = 480;
  localparam int TOP_CODES = 60;
  localparam int BOTTOM_CODES = 60;
  localparam int CODES = SINE_CODES + TOP_CODES + BOTTOM_CODES;
  localparam int SECOND_RESET = FIRST_RESET_CYCLES + FIRST_FRAMES * RATIO + RATIO / 2;
  localparam int SECOND_RELEASE = SECOND_RESET + SECOND_RESET_CYCLES;
  localparam int SINE_END = SECOND_RELEASE + (SINE_CODES + 2 * PARTIAL_CODES - FIRST_FRAMES) * RATIO;
  localparam int TOP_END = SINE_END + TOP_CODES * RATIO;
  localparam int EDGES = TOP_END + BOTTOM_CODES * RATIO;
  localparam int SHOWN = 10;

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
  // Edge e rises at (e + 1) periods.
  initial
    for (int k = 1; ; k++) begin
      #(k * PERIOD - $realtime) clk = 1'b1;
      #(k * PERIOD + HIGH_TIME - $realtime) clk = 1'b0;
    end

  // RESET
  // Reset changes on the falling edge ahead of the edge that samples it, away from any race.
  function automatic bit reset_at(int index);
    return index < FIRST_RESET_CYCLES || (index >= SECOND_RESET && index < SECOND_RELEASE);
  endfunction

  int edge_count = 0;                   // rising edges so far

  always @(negedge clk) reset = reset_at(edge_count);

  // INPUT
  // The sine runs through both resets, so the modulator never stops. VIN moves eight times a
  // period, half-way between the eighths, so never at a clock edge. The DC segments at VDD and
  // 0 V give codes of full scale and zero, where a register one bit short would show.
  function automatic real input_voltage(real time_ns);
    int index = int'($floor(time_ns / PERIOD)) - 1;
    if (index < SINE_END)
      return MIDDLE + AMPLITUDE * $sin(2.0 * 3.14159265358979 * FREQUENCY * time_ns * 1e-9);
    if (index < TOP_END)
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

  // Every decision the decimator sees, whether or not it is in reset
  logic bits [EDGES];

  function automatic longint expected_code(int newest);
    longint sum = 0;
    for (int k = 0; k < TAPS; k++)
      if (bits[newest - k] === 1'b1)
        sum += taps[k];
    return sum;
  endfunction

  // CAPTURE
  int edge_index = -1;
  int since_reset = -1;                 // edges sampling reset low since the last one sampling it high
  int failures = 0;
  int codes = 0;
  int early_strobes = 0;
  int full_scale_codes = 0;
  int zero_codes = 0;
  int shown = 0;

  always @(posedge clk)
    if (edge_count < EDGES) begin
      edge_index = edge_count;
      edge_count++;
      bits[edge_index] = dout;
      since_reset = reset ? -1 : since_reset + 1;
      if (dout !== 1'b0 && dout !== 1'b1) begin
        failures++;
        if (shown++ < SHOWN) $display("edge %0d: the decimator captures dout = %b", edge_index, dout);
      end
    end

  // CHECK
  // Outputs are read half a period after the edge that sets them. A strobe is due after every
  // 64th edge from reset release once the code is whole. One anywhere else, in reset or on a
  // partial code, is a failure.
  always @(negedge clk)
    if (edge_index >= 0) begin
      if (since_reset >= 0 && since_reset % RATIO == RATIO - 1) begin
        longint expected;
        expected = expected_code(edge_index - LATENCY);
        if (since_reset < LATENCY + TAPS - 1) begin
          if (valid !== 1'b0) begin
            failures++;
            early_strobes++;
            if (shown++ < SHOWN)
              $display("edge %0d, %0d after reset: valid = %b on a partial code %0d, whole sum %0d",
                       edge_index, since_reset, valid, code, expected);
          end
        end else if (valid !== 1'b1) begin
          failures++;
          if (shown++ < SHOWN) $display("edge %0d: no strobe, valid = %b", edge_index, valid);
        end else begin
          codes++;
          if (expected == FULL_SCALE) full_scale_codes++;
          if (expected == 0) zero_codes++;
          if ($isunknown(code) || longint'(code) != expected) begin
            failures++;
            if (shown++ < SHOWN) $display("edge %0d: code %0d, expected %0d", edge_index, code, expected);
          end
        end
      end else if (valid !== 1'b0) begin
        failures++;
        if (shown++ < SHOWN) $display("edge %0d: extra strobe, valid = %b", edge_index, valid);
      end
    end

  // RUN
  initial begin
    if (FIRST_RESET_CYCLES + RATIO - 1 < LATENCY + TAPS - 1)
      $fatal(1, "the first reset is shorter than the taps of its first strobe");
    wait (edge_count == EDGES);
    @(negedge clk);
    #1;
    if (codes != CODES) begin
      failures++;
      $display("%0d whole codes came out, %0d were due", codes, CODES);
    end
    $display("codes = %0d", codes);
    $display("early_strobes = %0d", early_strobes);
    $display("full_scale_codes = %0d", full_scale_codes);
    $display("zero_codes = %0d", zero_codes);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
