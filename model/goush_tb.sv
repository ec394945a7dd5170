// Testbench of the GOUSH model: one stimulus line in and one record line out for each clock period.
`timescale 1ns / 1ps

module goush_tb;

  logic clk = 1'b1;
  real vin, slope, held, sample, noise;

  goush dut (.clk(clk), .vin(vin), .slope(slope), .held(held), .sample(sample), .noise(noise));

  initial begin
    string stimulus_path, record_path;
    integer stimulus, record, count, periods;

    if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "goush_tb: no +stimulus=FILE");
    if (!$value$plusargs("record=%s", record_path)) $fatal(1, "goush_tb: no +record=FILE");
    stimulus = $fopen(stimulus_path, "r");
    if (stimulus == 0) $fatal(1, "goush_tb: cannot open %s", stimulus_path);
    record = $fopen(record_path, "w");
    if (record == 0) $fatal(1, "goush_tb: cannot write %s", record_path);

    // 100 MS/s: track while clk is high, hold from its falling edge
    periods = 0;
    #1;
    while (!$feof(stimulus)) begin
      count = $fscanf(stimulus, "%f %f\n", vin, slope);
      if (count != 2) $fatal(1, "goush_tb: %s: line %0d is not 'vin slope'", stimulus_path, periods + 1);
      #4 clk = 1'b0;
      #5 clk = 1'b1;
      $fwrite(record, "%.9e %.9e %.9e\n", held, sample, noise);
      periods++;
    end
    $fclose(record);
    if (periods == 0) $fatal(1, "goush_tb: %s holds no period", stimulus_path);
    $display("goush_tb: %0d periods", periods);
    $finish;
  end

endmodule
