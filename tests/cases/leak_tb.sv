// Testbench that writes the model's input leakage at the x values of a file.
`timescale 1ns/1ps

module leak_tb;

  logic clk = 1'b0;
  real vin = 0.0;
  logic dout, doutb;
  string queries, answers, line;
  int query_file, answer_file;
  real x;

  psdm_model dut (
    .clk(clk),
    .vin(vin),
    .dout(dout),
    .doutb(doutb)
  );

  initial begin
    if (!$value$plusargs("queries=%s", queries)) $fatal(1, "leak_tb: no +queries");
    if (!$value$plusargs("answers=%s", answers)) $fatal(1, "leak_tb: no +answers");
    #1;
    query_file = $fopen(queries, "r");
    answer_file = $fopen(answers, "w");
    if (query_file == 0 || answer_file == 0) $fatal(1, "leak_tb: cannot open %s or %s", queries, answers);
    while ($fgets(line, query_file) != 0)
      if ($sscanf(line, "%f", x) == 1) $fwrite(answer_file, "%.9e %.9e\n", x, dut.leak_in(x));
    $fclose(query_file);
    $fclose(answer_file);
    $display("leak_tb: done");
    $finish;
  end

endmodule
