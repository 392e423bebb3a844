// Testbench that runs psdm_model on a sine or a DC input and writes its decisions.
`timescale 1ns/1ps

module model_tb;

  // Plusargs: periods, period_ns, vdd, offset, amplitude, frequency (Hz), phase (degrees), window_start,
  // window_end (rising edges at which V1 and V2 are written) and the output file bits.
  localparam real START_NS = 200.0;      // first rising edge, as in the transistor benches

  logic clk = 1'b0;
  real vin = 0.0;
  logic dout, doutb;

  int periods = 0;
  real period_ns = 0.0;
  int window_start = -1;
  int window_end = -1;
  real supply = 0.0;
  real offset = -1.0;
  real amplitude = 0.0;
  real frequency = 0.0;
  real phase = 0.0;
  real high_ns;
  string path = "bits.txt";
  int file;

  psdm_model dut (
    .clk(clk),
    .vin(vin),
    .dout(dout),
    .doutb(doutb)
  );

  // INPUT
  // The input is taken at the end of each P1, where the input units leave VIN.
  always @(negedge clk)
    vin = offset + amplitude * $sin(2.0 * 3.14159265358979 * (frequency * $realtime * 1.0e-9 + phase / 360.0));

  initial begin
    if (!$value$plusargs("periods=%d", periods) || periods < 1) $fatal(1, "model_tb: no +periods");
    if (!$value$plusargs("period_ns=%f", period_ns) || !(period_ns > 0.0)) $fatal(1, "model_tb: no +period_ns");
    high_ns = period_ns / 2;
    if (!$value$plusargs("vdd=%f", supply) || supply <= 0.0) $fatal(1, "model_tb: no +vdd");
    if (supply != dut.vdd) $fatal(1, "model_tb: +vdd=%g differs from the model's vdd %g", supply, dut.vdd);
    void'($value$plusargs("offset=%f", offset));
    if (offset < 0.0) offset = supply / 2;
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("frequency=%f", frequency));
    void'($value$plusargs("phase=%f", phase));
    void'($value$plusargs("window_start=%d", window_start));
    void'($value$plusargs("window_end=%d", window_end));
    void'($value$plusargs("bits=%s", path));
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "model_tb: cannot write %s", path);
    vin = offset;

    // CLOCK
    // Each rising edge but the first reads the decision of the period before it.
    #(START_NS);
    for (int edge_index = 0; edge_index <= periods; edge_index++) begin
      if (edge_index == window_start || edge_index == window_end)
        $display("window %0d v1 = %.9f v2 = %.9f", edge_index, dut.v1, dut.v2);
      clk = 1'b1;
      if (edge_index > 0) $fwrite(file, "%0d\n", dout);
      #(high_ns);
      clk = 1'b0;
      #(period_ns - high_ns);
    end
    $fclose(file);
    $display("model_tb: %0d decisions written", periods);
    $finish;
  end

endmodule
