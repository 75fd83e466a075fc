`timescale 1ns / 1ps

// The start-up controller inside the real-number model of the macro. Every
// search starts from fresh random offsets, and its final codes are checked
// against the model's nearest codes once READY rises. Resets land in the middle
// of searches and at random phases of CLK, and writes and reads are issued
// before READY, where the macro must ignore them.
module logic_bench;

  localparam int COLUMNS = 16;
  localparam int WORDS = 16;
  localparam int SEED = 5081;
  localparam real PERIOD = 10.0;
  localparam int READY_CYCLES = 40;
  localparam int SEARCHES = 32;

  // Offsets within the specification's trim span of 40 mV, and one column in
  // eight out to 150 mV, far beyond it, where the code must rail
  localparam real OFFSET_MV = 40.0;
  localparam real FAR_OFFSET_MV = 150.0;

  logic        CLK = 1'b0;
  logic        RST_N;
  logic        CE = 1'b0;
  logic        WE = 1'b0;
  logic [3:0]  A = '0;
  logic [15:0] D = '0;
  logic [15:0] Q;
  logic        READY;
  // typical supply, VREF 0.15 V below it
  real         VDD = 1.2;
  real         VREF = 1.05;

  int seed = SEED;
  int failures = 0;
  int checked_codes = 0;
  int band_codes = 0;
  int searches = 0;
  int worst_cycles = 0;
  int q_moves_before_ready = 0;
  bit watch_q = 1'b0;
  logic [15:0] stored [WORDS];
  realtime released;

  sram16x16_model model (
    .CLK   (CLK),
    .RST_N (RST_N),
    .CE    (CE),
    .WE    (WE),
    .A     (A),
    .D     (D),
    .Q     (Q),
    .READY (READY),
    .VDD   (VDD),
    .VREF  (VREF)
  );

  always #(PERIOD / 2) CLK = !CLK;

  task automatic fail(input string message);
    failures++;
    $display("failure at %0t ps: %s", $time, message);
  endtask

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * $dist_uniform(seed, 0, 999999) / 1000000.0;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Before READY, Q moves only with the calibration decisions, since each column
  // drives Q and DEC from one latch. A read or write there must leave no other
  // trace on Q. We look just after each move, once both have settled.
  always @(Q)
    if (watch_q && READY !== 1'b1) begin
      q_moves_before_ready++;
      #0.001;
      if (Q !== ~model.controller.decision)
        fail($sformatf("Q moved to %h before READY, apart from the decisions %h", Q, model.controller.decision));
    end

  // codes hold after READY

  logic        ready_before = 1'b0;
  logic [79:0] trim_before;

  always @(posedge CLK) begin
    if (ready_before === 1'b1 && model.controller.ready === 1'b1 && model.controller.trim !== trim_before)
      fail("a trim code moved after READY");
    ready_before = model.controller.ready;
    trim_before = model.controller.trim;
  end

  // reset and release

  task automatic new_offsets();
    for (int column = 0; column < COLUMNS; column++)
      model.offset_mv[column] = ($dist_uniform(seed, 0, 7) == 0)
                              ? uniform(-FAR_OFFSET_MV, FAR_OFFSET_MV)
                              : uniform(-OFFSET_MV, OFFSET_MV);
  endtask

  task automatic release_at(input real phase);
    @(posedge CLK);
    #(phase);
    RST_N = 1'b1;
    released = $realtime;
  endtask

  // Every other pulse is asserted and released within one high phase after SAE,
  // so the decision taken at the next falling edge judged the code from before
  // the reset. The others run up to one and a half periods across a rising edge.
  task automatic reset_pulse(input int index);
    real start;
    @(posedge CLK);
    if (index % 2 == 1) begin
      start = uniform(model.t_sae_ns(), PERIOD / 2 - 0.1);
      #(start);
      RST_N = 1'b0;
      new_offsets();
      #(uniform(0.02, PERIOD / 2 - start - 0.02));
      RST_N = 1'b1;
      released = $realtime;
    end else begin
      #(uniform(0.0, PERIOD));
      RST_N = 1'b0;
      new_offsets();
      #(uniform(0.05, 1.5 * PERIOD));
      release_at(uniform(0.0, PERIOD));
    end
  endtask

  // search checks

  task automatic wait_ready();
    int cycles;
    while (READY !== 1'b1 && $realtime - released < (READY_CYCLES + 20) * PERIOD)
      #0.05;
    if (READY !== 1'b1) begin
      fail($sformatf("READY did not rise within %0d cycles of release", READY_CYCLES + 20));
      return;
    end
    cycles = $rtoi(($realtime - released) / PERIOD);
    if (cycles * PERIOD < $realtime - released)
      cycles++;
    if (cycles > worst_cycles)
      worst_cycles = cycles;
    if (cycles > READY_CYCLES)
      fail($sformatf("READY rose %0d cycles after release, beyond %0d", cycles, READY_CYCLES));
  endtask

  // The model's SRCH may shift the threshold by other than half a step, and an
  // offset within that difference of the midpoint between two codes may then end
  // on either. We allow the far one of the two only there, which in residuals is
  // twice the shift's error times the local step.
  task automatic check_codes();
    for (int column = 0; column < COLUMNS; column++) begin
      int code = model.controller.trim[5 * column +: 5];
      int nearest = model.nearest_code(column);
      real step_mv, band_mv, excess_mv;
      checked_codes++;
      if (code == nearest)
        continue;
      step_mv = magnitude(model.residual_mv(column, code) - model.residual_mv(column, nearest));
      band_mv = 2.0 * magnitude(model.search_shift_steps - 0.5) * step_mv;
      excess_mv = magnitude(model.residual_mv(column, code)) - magnitude(model.residual_mv(column, nearest));
      if ((code == nearest + 1 || code == nearest - 1) && excess_mv <= band_mv) begin
        band_codes++;
        continue;
      end
      fail($sformatf("column %0d ended on code %0d, nearest %0d, offset %.3f mV, residuals %.3f and %.3f mV",
                     column, code, nearest, model.offset_mv[column],
                     model.residual_mv(column, code), model.residual_mv(column, nearest)));
    end
  endtask

  task automatic finish_search();
    wait_ready();
    if (READY === 1'b1)
      check_codes();
    searches++;
  endtask

  // accesses, issued on falling edges and taken on the next rising one

  task automatic access(input logic write, input int address, input logic [15:0] data);
    @(negedge CLK);
    CE = 1'b1;
    WE = write;
    A = address;
    D = data;
    @(negedge CLK);
    CE = 1'b0;
    WE = 1'b0;
  endtask

  task automatic write_all();
    for (int address = 0; address < WORDS; address++) begin
      stored[address] = $random(seed);
      access(1'b1, address, stored[address]);
    end
  endtask

  // Q is read just before the rising edge after the access
  task automatic read_all(input string when);
    for (int address = 0; address < WORDS; address++) begin
      access(1'b0, address, $random(seed));
      #(PERIOD / 2 - 0.1);
      if (Q !== stored[address])
        fail($sformatf("%s, word %0d read %h, written %h", when, address, Q, stored[address]));
    end
  endtask

  // Writes and reads while the search runs, all of which the macro must ignore.
  // READY rises on a falling edge, so each access is set up 1 ns after that edge
  // and only while the controller's READY is still low. An access on the rising
  // edge after READY would be a valid one.
  task automatic accesses_before_ready();
    while ($realtime - released < (READY_CYCLES + 20) * PERIOD) begin
      @(negedge CLK);
      #1.0;
      CE = 1'b0;
      WE = 1'b0;
      if (model.controller.ready === 1'b1)
        break;
      CE = 1'b1;
      WE = $unsigned($random(seed)) % 2 == 0;
      A = $unsigned($random(seed)) % WORDS;
      D = $random(seed);
    end
    CE = 1'b0;
    WE = 1'b0;
  endtask

  initial begin
    RST_N = 1'b0;
    new_offsets();
    #(3 * PERIOD);
    release_at(uniform(0.0, PERIOD));
    finish_search();
    write_all();
    read_all("after the first search");
    watch_q = 1'b1;

    for (int index = 0; index < SEARCHES; index++) begin
      // reset after READY
      reset_pulse(index);

      // every third search is cut once or twice before it ends
      if (index % 3 == 0)
        for (int cut = 0; cut <= index % 2; cut++) begin
          repeat ($unsigned($random(seed)) % 7) @(posedge CLK);
          reset_pulse(index + cut + 1);
        end

      if (index % 2 == 0)
        accesses_before_ready();
      finish_search();
      read_all($sformatf("after search %0d", searches));
      if (index % 4 == 3) begin
        write_all();
        read_all("after a new write");
      end
    end

    $display("searches = %0d", searches);
    $display("codes_checked = %0d", checked_codes);
    $display("codes_in_band = %0d", band_codes);
    $display("worst_ready_cycles = %0d", worst_cycles);
    $display("q_moves_before_ready = %0d", q_moves_before_ready);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
