`timescale 1ns / 1ps

// Start-up offset search for the 16 column sense amplifiers, on the falling
// edge of clk. Reset holds cal_en high and every column at the first trial
// code. After a synchronised release we decide one trim bit a cycle in all
// columns at once, then drop cal_en, raise ready and stop our own clock with a
// latch-based gate, so the codes stay static until the next reset.
module sram_calibration (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] decision,
  output logic        cal_en,
  output logic [79:0] trim,
  output logic        ready
);

  localparam int COLUMNS = 16;
  localparam logic [4:0] FIRST_TRIAL = 5'b10000;
  localparam logic [4:0] LAST_TRIAL = 5'b00001;

  logic       clock_enable;
  logic       search_clock;
  logic [1:0] release_sync;
  logic [4:0] trial_bit;

  // Clock gate for falling-edge flops. The enable latch is open while clk is
  // high, so the OR gate can only hold search_clock high, never cut a pulse.
  always_latch begin
    if (clk)
      clock_enable = !ready;
  end

  assign search_clock = clk | !clock_enable;

  // reset release synchroniser
  always_ff @(negedge search_clock or negedge rst_n) begin
    if (!rst_n)
      release_sync <= 2'b00;
    else
      release_sync <= {release_sync[0], 1'b1};
  end

  // The decision sampled at a falling edge comes from the SAE after the edge
  // before it, so it judges the code that we set on that earlier edge.
  always_ff @(negedge search_clock or negedge rst_n) begin
    if (!rst_n) begin
      trim      <= {COLUMNS{FIRST_TRIAL}};
      trial_bit <= FIRST_TRIAL;
      ready     <= 1'b0;
    end else if (release_sync[1] && !ready) begin
      for (int column = 0; column < COLUMNS; column++)
        trim[5*column +: 5] <= (trim[5*column +: 5] & ~trial_bit)
                             | ({5{decision[column]}} & trial_bit)
                             | (trial_bit >> 1);
      trial_bit <= trial_bit >> 1;
      if (trial_bit == LAST_TRIAL)
        ready <= 1'b1;
    end
  end

  assign cal_en = !ready;

endmodule

`ifdef SRAM_CALIBRATION_COSIM
// Top for d_cosim in ngspice. ivlng hangs or drops bits on a port wider than
// 32 bits, so we split trim into words and keep its bit order, MSB first.
module sram_calibration_cosim (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] decision,
  output logic        cal_en,
  output logic [15:0] trim_high,
  output logic [31:0] trim_middle,
  output logic [31:0] trim_low,
  output logic        ready
);

  sram_calibration controller (
    .clk      (clk),
    .rst_n    (rst_n),
    .decision (decision),
    .cal_en   (cal_en),
    .trim     ({trim_high, trim_middle, trim_low}),
    .ready    (ready)
  );

endmodule
`endif
