// Plays the modulator's decisions from a transistor run into the decimator, one clock edge a line.
`timescale 1ns/1ps

module resume_tb;

  localparam real PERIOD = 976.5625;
  localparam int MAX_EDGES = 8192;

  logic clk = 1'b0;
  logic reset = 1'b1;
  logic dout = 1'b0;
  logic [18:0] code;
  logic valid;

  psdm_sinc3 dut (.clk, .reset, .dout, .code, .valid);

  // EDGES
  // Each line holds the reset level and DOUT seen at one rising edge, as two binary digits.
  logic [1:0] edges [MAX_EDGES];
  string edge_file;
  int edge_count;

  initial begin
    if (!$value$plusargs("edges=%s", edge_file)) $fatal(1, "no +edges=FILE");
    if (!$value$plusargs("count=%d", edge_count)) $fatal(1, "no +count=N");
    if (edge_count < 1 || edge_count > MAX_EDGES) $fatal(1, "count %0d is out of range", edge_count);
    $readmemb(edge_file, edges, 0, edge_count - 1);

    for (int k = 0; k < edge_count; k++) begin
      if ($isunknown(edges[k])) $fatal(1, "edge %0d of %s is unknown", k + 1, edge_file);
      {reset, dout} = edges[k];
      #(PERIOD / 2) clk = 1'b1;
      #1;
      if ($isunknown(valid) || (valid && $isunknown(code))) $fatal(1, "unknown output after edge %0d", k + 1);
      if (valid) $display("code %0d %0d", k + 1, code);
      #(PERIOD / 2 - 1) clk = 1'b0;
    end
    $display("edges %0d", edge_count);
    $finish;
  end

endmodule
