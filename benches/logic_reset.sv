`timescale 1ns / 1ps

// sram_calibration alone, with RST_N low from time zero. Every output bit is
// sampled every quarter nanosecond and at each output change, through reset,
// release, the search and the idle time after READY, twice over, and each bit
// found unknown or high-impedance at a sample counts.
module logic_reset;

  localparam int SEED = 20261;
  localparam real PERIOD = 10.0;
  localparam real SAE_DELAY = 1.5;
  localparam int RUN_CYCLES = 60;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [15:0] decision = '0;
  logic        cal_en;
  logic [79:0] trim;
  logic        ready;

  int seed = SEED;
  int samples = 0;
  int unknown_outputs = 0;
  int changes = 0;
  bit sampling = 1'b0;

  sram_calibration controller (
    .clk      (clk),
    .rst_n    (rst_n),
    .decision (decision),
    .cal_en   (cal_en),
    .trim     (trim),
    .ready    (ready)
  );

  always #(PERIOD / 2) clk = !clk;

  // random known decisions after each SAE
  always @(posedge clk) begin
    #(SAE_DELAY);
    decision = $random(seed);
  end

  // random time within one period, in ns
  function automatic real phase();
    return ($unsigned($random(seed)) % 10000) / 1000.0;
  endfunction

  function automatic int unknown_bits();
    int count = 0;
    logic [81:0] outputs = {cal_en, ready, trim};
    for (int bit_index = 0; bit_index < 82; bit_index++)
      if ($isunknown(outputs[bit_index]))
        count++;
    return count;
  endfunction

  task automatic sample(input string when);
    int count = unknown_bits();
    samples++;
    if (count != 0) begin
      unknown_outputs += count;
      $display("unknown: %0d output bits at %0t ps (%s), cal_en %b ready %b trim %h",
               count, $time, when, cal_en, ready, trim);
    end
  endtask

  always #0.25 if (sampling) sample("periodic");

  always @(cal_en or ready or trim) begin
    changes++;
    if (sampling) sample("change");
  end

  // One search from power-up, then a reset after READY and a second search.
  // Both releases land at random phases of CLK.
  initial begin
    rst_n = 1'b0;
    sampling = 1'b1;
    #(3 * PERIOD + phase());
    rst_n = 1'b1;
    repeat (RUN_CYCLES) @(posedge clk);
    if (ready !== 1'b1)
      $fatal(1, "READY did not rise within %0d cycles of the first release", RUN_CYCLES);

    #(phase());
    rst_n = 1'b0;
    #(2 * PERIOD + phase());
    rst_n = 1'b1;
    repeat (RUN_CYCLES) @(posedge clk);
    if (ready !== 1'b1)
      $fatal(1, "READY did not rise within %0d cycles of the second release", RUN_CYCLES);

    sampling = 1'b0;
    $display("samples = %0d", samples);
    $display("output_changes = %0d", changes);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
