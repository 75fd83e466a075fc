`timescale 1ns / 1ps

// Real-number model of sram16x16 for chip simulations. An access starts on the
// rising edge of CLK. In a read the selected cell discharges its RBL at the
// cell current over the bitline capacitance from the RWL edge on, the
// unselected cells leak, and SAE fires once the replica bitline, carrying
// replica_bitlines times RBL's load, has fallen to the detector's trip under
// replica_stacks read stacks. At SAE each StrongARM compares RBL with REF, both
// kicked down by the latch, against its trimmed threshold. It resolves after a
// time that grows with the log of the inverse input, and the SR latch and the
// output driver carry the decision to Q. The real start-up controller runs the
// offset search on the decisions of the calibration cycles.
//
// Signs follow the circuit. A column decides high (DEC high, Q low, a read 0)
// when V(RBL) - V(REF) lies above its threshold, offset_mv plus
// (code - 15.5) trim steps, less search_shift_steps steps while SRCH is high.
// offset_mv is therefore the input at which an untrimmed column trips, and a
// positive offset needs a lower code. A cell that stores 1 discharges RBL.
module sram16x16_model (
  input  logic        CLK, RST_N, CE, WE,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  output logic [15:0] Q,
  output logic        READY,
  input  real         VDD,
  input  real         VREF
);

  localparam int COLUMNS = 16;
  localparam int ROWS = 16;

  // Parameters. The defaults are typical's: model_compare's fit at typical, and
  // trim_step's step and SRCH shift there, without mismatch.
  real t_rwl_ns = 0.921792;
  real t_rwlr_ns = 0.937006;
  real replica_bitlines = 4.0;
  real replica_stacks = 20.0;
  real replica_trip_mv = 863.721;
  real replica_current_ratio = 0.698645;
  real detector_delay_ns = 0.237855;
  real cell_current_ua = 34.8396;
  real bitline_cap_ff = 30.1799;
  real leakage_na = 0.0432579;
  real precharge_kick_mv = 12.8392;
  real ref_sample_mv = 15.126;
  real ref_coupling = 0.0827598;
  real kick_ref_mv = 308.916;
  real kick_slope_mv_per_v = 147.739;
  real trim_step_mv = 5.4791;
  real search_shift_steps = 0.4899;
  real sa_delay_high_ns = 0.319482;
  real sa_delay_low_ns = 0.335094;
  real sa_tau_ns = 0.022684;
  real latch_rise_ns = 0.0999963;
  real latch_fall_ns = 0.168701;
  real drive_rise_kohm = 2.15539;
  real drive_fall_kohm = 2.07568;
  real q_load_ff = 20.0;
  real noise_uv = 0.0;
  real noise_seed = 1.0;

  // StrongARM inputs are referred to this level in the log law
  localparam real SA_INPUT_MV = 100.0;
  localparam real LEAST_INPUT_MV = 1.0e-6;

  real offset_mv [0:COLUMNS-1];
  real step_scale [0:COLUMNS-1];
  logic [15:0] memory [0:ROWS-1];
  logic [COLUMNS-1:0] railed;

  logic [COLUMNS-1:0] decision;
  logic [79:0] trim;
  logic cal_en;
  int noise_state;

  sram_calibration controller (
    .clk      (CLK),
    .rst_n    (RST_N),
    .decision (decision),
    .cal_en   (cal_en),
    .trim     (trim),
    .ready    (READY)
  );

  initial begin
    for (int column = 0; column < COLUMNS; column++) begin
      offset_mv[column] = 0.0;
      step_scale[column] = 1.0;
    end
    Q = '0;
    decision = '0;
    railed = '0;
  end

  // parameter file
  // Icarus compares a string against a case label wrongly, so we test in turn.
  task automatic set_parameter(input string name, input real value);
    if (name == "t_rwl_ns") t_rwl_ns = value;
    else if (name == "t_rwlr_ns") t_rwlr_ns = value;
    else if (name == "replica_bitlines") replica_bitlines = value;
    else if (name == "replica_stacks") replica_stacks = value;
    else if (name == "replica_trip_mv") replica_trip_mv = value;
    else if (name == "replica_current_ratio") replica_current_ratio = value;
    else if (name == "detector_delay_ns") detector_delay_ns = value;
    else if (name == "cell_current_ua") cell_current_ua = value;
    else if (name == "bitline_cap_ff") bitline_cap_ff = value;
    else if (name == "leakage_na") leakage_na = value;
    else if (name == "precharge_kick_mv") precharge_kick_mv = value;
    else if (name == "ref_sample_mv") ref_sample_mv = value;
    else if (name == "ref_coupling") ref_coupling = value;
    else if (name == "kick_ref_mv") kick_ref_mv = value;
    else if (name == "kick_slope_mv_per_v") kick_slope_mv_per_v = value;
    else if (name == "trim_step_mv") trim_step_mv = value;
    else if (name == "search_shift_steps") search_shift_steps = value;
    else if (name == "sa_delay_high_ns") sa_delay_high_ns = value;
    else if (name == "sa_delay_low_ns") sa_delay_low_ns = value;
    else if (name == "sa_tau_ns") sa_tau_ns = value;
    else if (name == "latch_rise_ns") latch_rise_ns = value;
    else if (name == "latch_fall_ns") latch_fall_ns = value;
    else if (name == "drive_rise_kohm") drive_rise_kohm = value;
    else if (name == "drive_fall_kohm") drive_fall_kohm = value;
    else if (name == "q_load_ff") q_load_ff = value;
    else if (name == "noise_uv") noise_uv = value;
    else if (name == "noise_seed") noise_seed = value;
    else $fatal(1, "sram16x16_model: unknown parameter %s", name);
  endtask

  initial begin : parameter_file
    string file_name, line, name, rest;
    real value;
    int handle, count;
    if ($value$plusargs("sram16x16_params=%s", file_name)) begin
      handle = $fopen(file_name, "r");
      if (handle == 0)
        $fatal(1, "sram16x16_model: cannot open %s", file_name);
      while ($fgets(line, handle) > 0) begin
        name = "";
        rest = "";
        count = $sscanf(line, "%s %f %s", name, value, rest);
        if (count <= 0 && name == "")
          continue;
        if (count != 2)
          $fatal(1, "sram16x16_model: unparsed line in %s: %s", file_name, line);
        set_parameter(name, value);
      end
      $fclose(handle);
    end
    if (!(bitline_cap_ff > 0.0 && sa_tau_ns > 0.0 && trim_step_mv > 0.0 && q_load_ff >= 0.0
          && cell_current_ua > 0.0 && leakage_na >= 0.0 && noise_uv >= 0.0
          && replica_bitlines > 0.0 && replica_stacks > 0.0 && replica_trip_mv > 0.0
          && replica_current_ratio > 0.0 && detector_delay_ns >= 0.0))
      $fatal(1, "sram16x16_model: a parameter lies outside its range");
    noise_state = $rtoi(noise_seed);
  end

  // trim
  function automatic int code(input int column);
    return int'(trim[5*column +: 5]);
  endfunction

  function automatic real step_mv(input int column);
    return trim_step_mv * step_scale[column];
  endfunction

  function automatic real threshold_mv(input int column, input int trim_code, input bit search);
    return offset_mv[column] + step_mv(column) * (real'(trim_code) - 15.5)
           - (search ? search_shift_steps * step_mv(column) : 0.0);
  endfunction

  function automatic real residual_mv(input int column, input int trim_code);
    return threshold_mv(column, trim_code, 1'b0);
  endfunction

  function automatic int nearest_code(input int column);
    int best = 0;
    for (int trial = 1; trial < 32; trial++)
      if ($abs(residual_mv(column, trial)) < $abs(residual_mv(column, best)))
        best = trial;
    return best;
  endfunction

  // SAE from the replica: RBLR falls by the trip at the current of its stacks
  // over its load, and the detector and the SAE buffer follow.
  function automatic real t_sae_ns();
    real replica_cap_ff, replica_current_ua;
    replica_cap_ff = replica_bitlines * bitline_cap_ff;
    replica_current_ua = replica_stacks * replica_current_ratio * cell_current_ua;
    return t_rwlr_ns + replica_cap_ff * 1.0e-3 * replica_trip_mv / replica_current_ua + detector_delay_ns;
  endfunction

  // read bitline and reference at SAE
  function automatic real rbl_at_sae(input bit cell_one, input int leaking_cells);
    real charge_fc, level;
    charge_fc = leaking_cells * leakage_na * 1.0e-3 * t_sae_ns();
    if (cell_one && t_sae_ns() > t_rwl_ns)
      charge_fc += cell_current_ua * (t_sae_ns() - t_rwl_ns);
    level = VDD + 1.0e-3 * precharge_kick_mv - charge_fc / bitline_cap_ff;
    return level > 0.0 ? level : 0.0;
  endfunction

  function automatic real ref_at_sae(input real rbl);
    return VREF + 1.0e-3 * ref_sample_mv - ref_coupling * (VDD + 1.0e-3 * precharge_kick_mv - rbl);
  endfunction

  // Channel charge of the input device, larger at a higher input
  function automatic real kick_mv(input real level);
    real kick;
    kick = kick_ref_mv + kick_slope_mv_per_v * (level - VREF);
    return kick > 0.0 ? kick : 0.0;
  endfunction

  function automatic real input_mv(input real rbl, input real ref_level);
    return 1.0e3 * (rbl - ref_level) - (kick_mv(rbl) - kick_mv(ref_level));
  endfunction

  // StrongARM, SR latch and output driver. The latch resolves in a time that
  // grows with the log of the inverse input. A decision low (a read 1) meets
  // RBL far below REF, so it has its own delay at the reference input.
  function automatic real resolve_ns(input real margin_mv, input bit high);
    real margin, time_ns;
    margin = margin_mv > LEAST_INPUT_MV ? margin_mv : LEAST_INPUT_MV;
    time_ns = (high ? sa_delay_high_ns : sa_delay_low_ns) + sa_tau_ns * $ln(SA_INPUT_MV / margin);
    return time_ns > 0.0 ? time_ns : 0.0;
  endfunction

  function automatic real output_ns(input bit q_rises);
    if (q_rises)
      return latch_rise_ns + 0.693e-3 * drive_rise_kohm * q_load_ff;
    return latch_fall_ns + 0.693e-3 * drive_fall_kohm * q_load_ff;
  endfunction

  function automatic real noise_mv();
    if (noise_uv == 0.0)
      return 0.0;
    return 1.0e-3 * noise_uv * $dist_normal(noise_state, 0, 1000000) / 1.0e6;
  endfunction

  // One column's decision at SAE, with the time from the clock edge at which
  // Q and DEC take it.
  task automatic sense(input int column, input real rbl, input real ref_level, input bit search);
    real margin_mv, delay_ns;
    bit high;
    margin_mv = input_mv(rbl, ref_level) + noise_mv() - threshold_mv(column, code(column), search);
    high = margin_mv > 0.0;
    delay_ns = t_sae_ns() + resolve_ns(high ? margin_mv : -margin_mv, high) + output_ns(!high);
    decision[column] <= #(delay_ns) high;
    Q[column] <= #(delay_ns) !high;
  endtask

  task automatic read_word(input logic [3:0] address);
    int leaking;
    real rbl;
    for (int column = 0; column < COLUMNS; column++) begin
      leaking = 0;
      for (int row = 0; row < ROWS; row++)
        if (row != address && memory[row][column] === 1'b1)
          leaking++;
      rbl = rbl_at_sae(memory[address][column] === 1'b1, leaking);
      sense(column, rbl, ref_at_sae(rbl), 1'b0);
    end
  endtask

  // CAL holds RBL and REF together at VREF, and SRCH is high.
  task automatic calibration_cycle();
    for (int column = 0; column < COLUMNS; column++)
      sense(column, VREF, VREF, 1'b1);
  endtask

  // CE counts only once READY is high, as sram_control gates it.
  always @(posedge CLK) begin
    if (cal_en)
      calibration_cycle();
    else if (CE && READY) begin
      if (WE)
        memory[A] <= D;
      else
        read_word(A);
    end
  end

  // railed codes
  always @(posedge READY) begin
    for (int column = 0; column < COLUMNS; column++)
      if (code(column) == 0 || code(column) == 31) begin
        railed[column] = 1'b1;
        $display("sram16x16_model: warning: column %0d railed at code %0d, its offset %.2f mV lies beyond the trim range",
                 column, code(column), offset_mv[column]);
      end
  end

  always @(negedge RST_N)
    railed = '0;

endmodule
