// Reset test of levcal4_cal: its outputs checked for x and z around rst_n.

`timescale 1ns / 1ps

module logic_reset_tb;

  localparam int RELEASED_CYCLES = 1400;
  localparam int HELD_CYCLES = 10;
  localparam int SECOND_RESET_CYCLE = 700;

  // clocks
  logic sample_clk = 1'b0;
  logic clk = 1'b0;
  logic clkdiv = 1'b0;
  int sample_count = 0;

  always #1 sample_clk = ~sample_clk;

  initial begin
    #0.37;
    forever #5 clk = ~clk;
  end

  always @(posedge sample_clk) begin
    sample_count = (sample_count + 1) % 16;
    if (sample_count % 8 == 0) clkdiv <= #0.2 ~clkdiv;
  end

  // THERM
  // Undriven until shortly before the first release, as from first-rank flops
  // that have no reset, then seeded random decisions on the sample clock.
  logic rst_n = 1'b1;
  logic [14:0] therm = 'x;
  logic therm_runs = 1'b0;
  integer seed = 5;

  always @(posedge sample_clk) if (therm_runs) therm <= #0.15 15'($random(seed));

  // device under test
  logic cal;
  logic [74:0] trim;
  logic done;
  logic cal_error;

  levcal4_cal dut (
      .clk(clk), .rst_n(rst_n), .therm(therm), .clkdiv(clkdiv),
      .cal(cal), .trim(trim), .done(done), .cal_error(cal_error));

  // checks
  int checks = 0;
  int unknowns = 0;

  task automatic check_outputs(input string when);
    checks++;
    if (^{cal, trim, done, cal_error} === 1'bx) begin
      unknowns++;
      $display("unknown %s at %0t ps: cal %b done %b cal_error %b trim %h", when, $time, cal, done, cal_error, trim);
    end
  endtask

  // A sequence that has not ended leaves its later cycles unchecked, so it
  // counts as an unknown too.
  task automatic check_finished(input string when);
    checks++;
    if (done !== 1'b1) begin
      unknowns++;
      $display("unknown sequence: done is %b %0d cycles after %s", done, RELEASED_CYCLES, when);
    end
  endtask

  task automatic hold_reset();
    // asserted between logic clock edges, checked at once and on every edge
    @(posedge clk);
    #2.1 rst_n = 1'b0;
    #0.1 check_outputs("as rst_n is asserted");
    repeat (HELD_CYCLES) begin
      @(negedge clk);
      check_outputs("while rst_n is low");
    end
  endtask

  task automatic release_reset(input int cycles);
    @(posedge clk);
    #3.9 rst_n = 1'b1;
    #0.1 check_outputs("as rst_n is released");
    repeat (cycles) begin
      @(negedge clk);
      check_outputs("after rst_n is released");
    end
  endtask

  initial begin
    #40;
    hold_reset();
    therm_runs = 1'b1;
    release_reset(RELEASED_CYCLES);
    check_finished("the first release");

    // again after done, and in the middle of the search
    hold_reset();
    release_reset(SECOND_RESET_CYCLE);
    hold_reset();
    release_reset(RELEASED_CYCLES);
    check_finished("the last release");

    $display("reset_checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule
