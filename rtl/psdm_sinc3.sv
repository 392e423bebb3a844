// Third-order CIC decimator by 64 for the modulator's bitstream.
module psdm_sinc3 (
  input  logic        clk,    // modulator clock, 1.024 MHz
  input  logic        reset,  // synchronous, active high
  input  logic        dout,   // bitstream, captured on the rising edge
  output logic [18:0] code,   // unsigned, full scale 2^18
  output logic        valid   // one clock wide, once every 64 clocks from the fourth code
);

  // Modular arithmetic: every register wraps at 19 bits, which holds the output range
  // 0 to 2^18 of R^3 = 2^18 for a 1-bit input, so the combs recover the exact sum.
  localparam int WIDTH = 19;
  localparam int RATIO = 64;

  // The newest bit in a code is three edges old, so the 190 taps of each of the first three codes
  // after reset reach back to edges that sampled reset high, and valid stays low for them.
  localparam int PARTIAL_CODES = 3;

  logic [WIDTH-1:0] integrator1, integrator2, integrator3;
  logic [WIDTH-1:0] comb1_delay, comb2_delay, comb3_delay;
  logic [WIDTH-1:0] comb1, comb2, comb3;
  logic [$clog2(RATIO)-1:0] phase;
  logic [1:0] partial_left;

  // COMBS AT THE OUTPUT RATE
  assign comb1 = integrator3 - comb1_delay;
  assign comb2 = comb1 - comb2_delay;
  assign comb3 = comb2 - comb3_delay;

  always_ff @(posedge clk) begin
    if (reset) begin
      integrator1 <= '0;
      integrator2 <= '0;
      integrator3 <= '0;
      comb1_delay <= '0;
      comb2_delay <= '0;
      comb3_delay <= '0;
      phase <= '0;
      partial_left <= 2'(PARTIAL_CODES);
      code <= '0;
      valid <= 1'b0;
    end else begin
      integrator1 <= integrator1 + WIDTH'(dout);
      integrator2 <= integrator2 + integrator1;
      integrator3 <= integrator3 + integrator2;
      phase <= phase + 1'b1;
      valid <= 1'b0;
      if (phase == RATIO - 1) begin
        comb1_delay <= integrator3;
        comb2_delay <= comb1;
        comb3_delay <= comb2;
        code <= comb3;
        if (partial_left != '0) partial_left <= partial_left - 1'b1;
        else valid <= 1'b1;
      end
    end
  end

endmodule
