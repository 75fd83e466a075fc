`timescale 1ns / 1ps

// Search against a behavioural comparator per column. Column c trips at an
// offset of OFFSET[c] tenths of a step from zero trim, and a code k moves the
// threshold to (k - 15.5) steps, less half a step while cal_en holds SRCH.
// Each column must end on the code nearest its offset, twice, since a second
// reset repeats the search.
module calibration_tb;

  localparam int COLUMNS = 16;
  int OFFSET [COLUMNS] = '{-160, -148, -101, -95, -62, -49, -14, -6,
                          4, 16, 51, 58, 99, 121, 146, 170};

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [15:0] decision = '0;
  logic        cal_en;
  logic        ready;
  logic [79:0] trim;
  int          failures = 0;
  int          falling_edges = 0;

  sram_calibration dut (.*);

  always #5 clk = !clk;

  // SAE after each rising edge judges the code set at the falling edge before
  always @(posedge clk) begin
    #1.4;
    for (int c = 0; c < COLUMNS; c++) begin
      int threshold;
      threshold = 10 * trim[5*c +: 5] - 155 - (cal_en ? 5 : 0);
      decision[c] <= threshold < -OFFSET[c];
    end
  end

  always @(negedge clk) falling_edges++;

  function automatic int magnitude(int value);
    return value < 0 ? -value : value;
  endfunction

  // code whose threshold lies nearest the offset, without SRCH
  function automatic int nearest(int offset);
    int best;
    best = 0;
    for (int k = 1; k < 32; k++)
      if (magnitude(offset + 10 * k - 155) < magnitude(offset + 10 * best - 155))
        best = k;
    return best;
  endfunction

  task automatic search(input int round);
    int start;
    logic [79:0] held;
    #2.3 rst_n = 1'b0;
    #3 if (cal_en !== 1'b1 || ready !== 1'b0) begin
      $display("FAIL round %0d: cal_en %b ready %b in reset", round, cal_en, ready);
      failures++;
    end
    #20 rst_n = 1'b1;
    start = falling_edges;
    wait (ready === 1'b1);
    if (falling_edges - start > 10) begin
      $display("FAIL round %0d: ready after %0d falling edges", round, falling_edges - start);
      failures++;
    end
    if (cal_en !== 1'b0) begin
      $display("FAIL round %0d: cal_en still high with ready", round);
      failures++;
    end
    for (int c = 0; c < COLUMNS; c++)
      if (trim[5*c +: 5] != nearest(OFFSET[c])) begin
        $display("FAIL round %0d: column %0d code %0d, nearest %0d", round, c, trim[5*c +: 5], nearest(OFFSET[c]));
        failures++;
      end
    // the gated clock keeps the codes static whatever the decisions do
    held = trim;
    decision = ~decision;
    repeat (4) @(negedge clk);
    #1 if (trim !== held || ready !== 1'b1) begin
      $display("FAIL round %0d: codes or ready moved after the search", round);
      failures++;
    end
  endtask

  initial begin
    search(1);
    #13 search(2);
    if (failures == 0) $display("CALIBRATION PASS");
    else $display("CALIBRATION FAIL %0d", failures);
    $finish;
  end

  initial begin
    #5000 $display("CALIBRATION FAIL watchdog");
    $finish;
  end

endmodule
