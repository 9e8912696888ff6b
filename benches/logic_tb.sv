// Self-checking testbench of levcal4_cal against a behavioural converter.

`timescale 1ns / 1ps

module logic_tb;

  // converter model
  localparam int COMPARATORS = 15;
  localparam real STEP_MV = 2.5;
  localparam real MID_CODE = 15.5;
  localparam int NOISE_UV = 250;
  localparam real THERM_DELAY_NS = 0.15;
  localparam real CLKDIV_DELAY_NS = 0.2;

  // A final threshold may sit half a step from zero, plus four sigma of noise
  // for a vote taken right at the null.
  localparam real BOUND_MV = 0.5 * STEP_MV + 4.0 * NOISE_UV / 1000.0;

  // product sequence, in logic cycles
  localparam int CLOCK_CHECK_CYCLES = 8;
  localparam int BIAS_WAIT_CYCLES = 256;
  localparam int CAL_SETTLE_CYCLES = 8;
  localparam int BIT_SETTLE_CYCLES = 4;
  localparam int VOTES = 7;
  localparam int DONE_SETTLE_CYCLES = 8;
  localparam int MID_SCALE = 16;

  localparam int TIMEOUT_CYCLES = 3000;
  localparam int HOLD_CYCLES = 200;
  localparam int RESET_CYCLE = 700;

  localparam int ASYNC_100 = 0;
  localparam int STEP_100 = 1;
  localparam int STEP_31 = 2;
  localparam int STEP_15 = 3;

  localparam int THERM_MODEL = 0;
  localparam int THERM_LOW = 1;
  localparam int THERM_HIGH = 2;

  localparam int CLKDIV_RUNS = 0;
  localparam int CLKDIV_LOW = 1;
  localparam int CLKDIV_HIGH = 2;

  // clocks
  // Every in-step clock is a count of one 1 GHz master, so the sample clock,
  // CLKDIV and the logic clock keep a fixed phase, as from one PLL.
  logic master = 1'b0;
  logic sample_clk = 1'b0;
  logic clkdiv_source = 1'b0;
  logic clkdiv_out = 1'b0;
  logic [2:0] step_clk = 3'b000;
  logic async_clk = 1'b0;
  int phase = 0;

  always #0.5 master = ~master;

  always @(posedge master) begin
    phase = (phase + 1) % 320;
    sample_clk = (phase % 2) == 0;
    clkdiv_source = (phase % 32) < 16;
    step_clk[0] = (phase % 10) < 5;
    step_clk[1] = (phase % 32) < 16;
    step_clk[2] = (phase % 64) < 32;
  end

  always @(clkdiv_source) clkdiv_out <= #(CLKDIV_DELAY_NS) clkdiv_source;

  // free-running logic clock of about 99.6 MHz, not locked to the sample clock
  initial begin
    #0.37;
    forever #5.019 async_clk = ~async_clk;
  end

  int clock_mode = ASYNC_100;
  int therm_mode = THERM_MODEL;
  int clkdiv_mode = CLKDIV_RUNS;

  logic clk;
  logic clkdiv;

  assign clk = (clock_mode == ASYNC_100) ? async_clk : step_clk[clock_mode - 1];
  assign clkdiv = (clkdiv_mode == CLKDIV_LOW) ? 1'b0 : (clkdiv_mode == CLKDIV_HIGH) ? 1'b1 : clkdiv_out;

  // device under test
  logic rst_n = 1'b0;
  logic [14:0] therm;
  logic cal;
  logic [74:0] trim;
  logic done;
  logic cal_error;

  levcal4_cal dut (
      .clk(clk), .rst_n(rst_n), .therm(therm), .clkdiv(clkdiv),
      .cal(cal), .trim(trim), .done(done), .cal_error(cal_error));

  // comparators
  // The decisions are taken on the sample clock and reach THERM after the
  // first rank's clock-to-output delay, asynchronously to the logic clock.
  real offset_mv[COMPARATORS];
  integer noise_seed = 1;
  logic [14:0] decisions = '0;

  function automatic real threshold_mv(int k, logic [4:0] code, logic cal_high);
    threshold_mv = offset_mv[k] + (real'(code) - MID_CODE) * STEP_MV - (cal_high ? 0.5 * STEP_MV : 0.0);
  endfunction

  always @(posedge sample_clk) begin
    logic [14:0] next;
    for (int k = 0; k < COMPARATORS; k++) begin
      real noise_mv;
      noise_mv = $dist_normal(noise_seed, 0, NOISE_UV) / 1000.0;
      next[k] = (noise_mv > threshold_mv(k, trim[5*k +: 5], cal));
    end
    decisions <= #(THERM_DELAY_NS) next;
  end

  assign therm = (therm_mode == THERM_LOW) ? 15'h0000 : (therm_mode == THERM_HIGH) ? 15'h7fff : decisions;

  // monitor
  // Outputs are sampled on the falling edge of the logic clock, half a cycle
  // after the flops change, and cycles are counted from the release of rst_n.
  logic recording = 1'b0;
  int cycle;
  int cal_rises, cal_falls, done_rises, done_falls, error_rises, error_falls;
  int cal_rise_cycle, cal_fall_cycle, done_rise_cycle, first_move_cycle;
  int trim_moves, moves_cal_low, moves_after_done, changes_after_done, unknown_samples;
  logic last_cal, last_done, last_error;
  logic [74:0] last_trim;

  task automatic clear_record();
    cycle = 0;
    cal_rises = 0;
    cal_falls = 0;
    done_rises = 0;
    done_falls = 0;
    error_rises = 0;
    error_falls = 0;
    cal_rise_cycle = -1;
    cal_fall_cycle = -1;
    done_rise_cycle = -1;
    first_move_cycle = -1;
    trim_moves = 0;
    moves_cal_low = 0;
    moves_after_done = 0;
    changes_after_done = 0;
    unknown_samples = 0;
    last_cal = cal;
    last_done = done;
    last_error = cal_error;
    last_trim = trim;
  endtask

  always @(negedge clk) if (recording) begin
    cycle++;
    if (^{cal, trim, done, cal_error} === 1'bx) unknown_samples++;
    if (cal && !last_cal) begin
      cal_rises++;
      if (cal_rise_cycle < 0) cal_rise_cycle = cycle;
    end
    if (!cal && last_cal) begin
      cal_falls++;
      cal_fall_cycle = cycle;
    end
    if (done && !last_done) begin
      done_rises++;
      if (done_rise_cycle < 0) done_rise_cycle = cycle;
    end
    if (!done && last_done) done_falls++;
    if (cal_error && !last_error) error_rises++;
    if (!cal_error && last_error) error_falls++;
    if (trim !== last_trim) begin
      trim_moves++;
      if (first_move_cycle < 0) first_move_cycle = cycle;
      if (!cal) moves_cal_low++;
      if (last_done) moves_after_done++;
    end
    if (last_done && (cal !== last_cal || cal_error !== last_error)) changes_after_done++;
    last_cal = cal;
    last_done = done;
    last_error = cal_error;
    last_trim = trim;
  end

  // checks
  string case_name;
  int failures = 0;
  int checks = 0;

  task automatic check(input logic pass, input string message);
    checks++;
    if (pass !== 1'b1) begin
      failures++;
      $display("fail %s: %s", case_name, message);
    end
  endtask

  function automatic int ideal_code(int k);
    // largest code whose threshold with CAL high lies below zero
    ideal_code = 0;
    for (int code = 0; code < 32; code++)
      if (threshold_mv(k, 5'(code), 1'b1) < 0.0) ideal_code = code;
  endfunction

  // runs
  task automatic begin_case(input string name, input int clock, input int therm_source, input int divider,
                            input integer seed);
    case_name = name;
    $display("case %s begin", name);
    recording = 1'b0;
    #3.3 rst_n = 1'b0;
    clock_mode = clock;
    therm_mode = therm_source;
    clkdiv_mode = divider;
    noise_seed = seed;
    #200;
    check(^{cal, trim, done, cal_error} !== 1'bx && cal === 1'b0 && done === 1'b0 && cal_error === 1'b0
          && trim === {COMPARATORS{5'(MID_SCALE)}}, "outputs are not at their reset values during reset");
    release_reset();
  endtask

  task automatic release_reset();
    // released between clock edges, away from the logic clock's own edges
    @(posedge clk);
    #1.7;
    clear_record();
    rst_n = 1'b1;
    recording = 1'b1;
  endtask

  task automatic finish_run();
    wait (done === 1'b1 || cycle >= TIMEOUT_CYCLES);
    check(done === 1'b1, $sformatf("done did not rise within %0d logic cycles", TIMEOUT_CYCLES));
    repeat (HOLD_CYCLES) @(negedge clk);
    #0.1;
    recording = 1'b0;
  endtask

  task automatic end_case();
    $display("case %s end", case_name);
  endtask

  task automatic check_common(input logic error_expected);
    check(unknown_samples == 0, $sformatf("an output was x or z at %0d falling edges", unknown_samples));
    check(done_rises == 1, $sformatf("done rose %0d times", done_rises));
    check(done_falls == 0, $sformatf("done fell %0d times", done_falls));
    check(cal === 1'b0, "cal is high at the end");
    check(changes_after_done == 0, $sformatf("cal or cal_error changed %0d times after done", changes_after_done));
    check(moves_after_done == 0, $sformatf("trim moved %0d times after done", moves_after_done));
    if (error_expected) begin
      check(cal_error === 1'b1, "cal_error is low at the end");
      check(error_falls == 0, $sformatf("cal_error fell %0d times", error_falls));
    end else begin
      check(cal_error === 1'b0 && error_rises == 0, "cal_error rose on a good run");
    end
  endtask

  task automatic check_sequence();
    int earliest;
    earliest = CLOCK_CHECK_CYCLES + BIAS_WAIT_CYCLES;
    check(cal_rises == 1, $sformatf("cal rose %0d times", cal_rises));
    check(cal_falls == 1, $sformatf("cal fell %0d times", cal_falls));
    if (cal_rise_cycle < 0) begin
      check(1'b0, "cannot check the clock check and bias wait, cal never rose");
      check(1'b0, "cannot check the cal settling wait, cal never rose");
    end else begin
      check(cal_rise_cycle >= earliest,
            $sformatf("cal rose %0d cycles after reset, before the clock check and bias wait (%0d)",
                      cal_rise_cycle, earliest));
      check(first_move_cycle < 0 || first_move_cycle >= cal_rise_cycle + CAL_SETTLE_CYCLES + BIT_SETTLE_CYCLES + VOTES,
            $sformatf("trim moved %0d cycles after cal rose, before the settling wait and the first votes",
                      first_move_cycle - cal_rise_cycle));
    end
    check(moves_cal_low == 0, $sformatf("trim moved %0d times while cal was low", moves_cal_low));
    if (cal_fall_cycle < 0 || done_rise_cycle < 0)
      check(1'b0, "cannot check that cal falls before done, one of them never moved");
    else
      check(done_rise_cycle - cal_fall_cycle >= DONE_SETTLE_CYCLES,
            $sformatf("done rose %0d cycles after cal fell, less than the settling wait", done_rise_cycle - cal_fall_cycle));
  endtask

  task automatic check_codes(input int skip);
    for (int k = 0; k < COMPARATORS; k++) begin
      if (k != skip) begin
        int code;
        real residual_mv;
        code = trim[5*k +: 5];
        residual_mv = threshold_mv(k, trim[5*k +: 5], 1'b0);
        check(^trim[5*k +: 5] !== 1'bx && residual_mv <= BOUND_MV && residual_mv >= -BOUND_MV && code > 0 && code < 31,
              $sformatf("comparator %0d (offset %.1f mV) ended at code %0d, ideal %0d, threshold %+.2f mV against +-%.2f mV",
                        k + 1, offset_mv[k], code, ideal_code(k), residual_mv, BOUND_MV));
      end
    end
  endtask

  task automatic check_pegged(input int k, input int code);
    check(trim[5*k +: 5] === 5'(code),
          $sformatf("comparator %0d ended at code %0d, not pegged at %0d", k + 1, trim[5*k +: 5], code));
  endtask

  // Offsets span codes 3 to 29. Comparators 5, 7 and 11 sit 0.05 mV from a
  // trial code's null, so their votes there split on the noise.
  task automatic nominal_offsets();
    offset_mv[0] = -33.0;
    offset_mv[1] = -24.4;
    offset_mv[2] = -17.9;
    offset_mv[3] = -12.2;
    offset_mv[4] = -7.45;
    offset_mv[5] = -5.1;
    offset_mv[6] = -2.55;
    offset_mv[7] = -0.6;
    offset_mv[8] = 1.4;
    offset_mv[9] = 3.8;
    offset_mv[10] = 5.05;
    offset_mv[11] = 10.3;
    offset_mv[12] = 15.2;
    offset_mv[13] = 21.7;
    offset_mv[14] = 31.8;
  endtask

  task automatic run_good(input string name, input int clock, input integer seed);
    nominal_offsets();
    begin_case(name, clock, THERM_MODEL, CLKDIV_RUNS, seed);
    finish_run();
    $display("sequence %s: cal rose at %0d, done rose at %0d", name, cal_rise_cycle, done_rise_cycle);
    check_common(1'b0);
    check_sequence();
    check_codes(-1);
    end_case();
  endtask

  task automatic run_clkdiv_held(input string name, input int level);
    nominal_offsets();
    begin_case(name, ASYNC_100, THERM_MODEL, level, 21);
    finish_run();
    check_common(1'b1);
    check(cal_rises == 0, $sformatf("cal rose %0d times with CLKDIV held", cal_rises));
    check(trim_moves == 0, $sformatf("trim moved %0d times with CLKDIV held", trim_moves));
    end_case();
  endtask

  task automatic run_stuck(input string name, input int source, input int code);
    nominal_offsets();
    begin_case(name, ASYNC_100, source, CLKDIV_RUNS, 31);
    finish_run();
    check_common(1'b1);
    check_sequence();
    for (int k = 0; k < COMPARATORS; k++) check_pegged(k, code);
    end_case();
  endtask

  task automatic run_offset(input string name, input int k, input real offset, input int code);
    nominal_offsets();
    offset_mv[k] = offset;
    begin_case(name, ASYNC_100, THERM_MODEL, CLKDIV_RUNS, 41);
    finish_run();
    check_common(1'b1);
    check_sequence();
    check_pegged(k, code);
    check_codes(k);
    end_case();
  endtask

  task automatic run_reset_mid_search();
    logic searching;
    nominal_offsets();
    begin_case("reset_mid_search", ASYNC_100, THERM_MODEL, CLKDIV_RUNS, 51);
    wait (cycle >= RESET_CYCLE);
    searching = cal === 1'b1 && trim !== {COMPARATORS{5'(MID_SCALE)}} && done === 1'b0;
    check(searching, $sformatf("cannot reset in a search, cal %b and done %b at cycle %0d", cal, done, cycle));

    // asserted between logic clock edges
    #3.3 rst_n = 1'b0;
    recording = 1'b0;
    #1;
    check(cal === 1'b0 && done === 1'b0 && cal_error === 1'b0 && trim === {COMPARATORS{5'(MID_SCALE)}},
          "outputs did not return to their reset values at once");
    #47;
    release_reset();
    finish_run();
    check_common(1'b0);
    check_sequence();
    check_codes(-1);
    end_case();
  endtask

  initial begin
    run_good("good", ASYNC_100, 11);
    run_clkdiv_held("clkdiv_low", CLKDIV_LOW);
    run_clkdiv_held("clkdiv_high", CLKDIV_HIGH);
    run_stuck("therm_stuck_0", THERM_LOW, 0);
    run_stuck("therm_stuck_1", THERM_HIGH, 31);
    run_offset("offset_45mv", 7, 45.0, 0);
    run_reset_mid_search();
    run_good("logic_100mhz", STEP_100, 61);
    run_good("logic_31mhz", STEP_31, 71);
    run_good("logic_15mhz", STEP_15, 81);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
