// korvane_trim_reset_tb: reset test of rtl/korvane_trim.sv in Icarus (-g2012, four-state).
//
// Applies the asynchronous reset twice: first with every input unknown (the clock too, then a
// running clock with the other inputs still unknown), then with every input driven (all ones:
// start, chop_start and sample_valid high, the codes at 15, the sample at -1). After each reset
// it checks, with ===, that no bit of cf, busy, done, error and err_cause is x or z: while
// reset is held, and after reset is released with every input held 0, at once and after 8
// clocks. It also checks the reset values (cf 8, busy 0, done 0, error 0, err_cause 0) and
// prints them when they differ.
// Prints one line `x_outputs = N`, N the count of unknown output bits found over the six
// checks (9 bits each); exits 0 (the count is the figure).
`timescale 1ns/1ps
module korvane_trim_reset_tb;
  logic clk;
  logic rst_n;
  logic start;
  logic [3:0] start_code;
  logic [3:0] floor_code;
  logic chop_pol;
  logic chop_start;
  logic sample_valid;
  logic signed [15:0] sample;
  logic [3:0] cf;
  logic busy, done, error;
  logic [1:0] err_cause;

  korvane_trim dut (.*);

  int x_outputs = 0;
  bit run_clk = 0;

  always #50 if (run_clk) clk = ~clk;      // 10 MHz while run_clk

  task automatic count_unknown(input string where);
    logic [8:0] outs;
    int n;
    outs = {cf, busy, done, error, err_cause};
    n = 0;
    for (int i = 0; i < 9; i++)
      if (outs[i] === 1'bx || outs[i] === 1'bz) n++;
    if (n != 0)
      $display("unknown output bits %s: %0d (cf=%b busy=%b done=%b error=%b err_cause=%b)", where,
               n, cf, busy, done, error, err_cause);
    else if (!(cf === 4'd8 && busy === 1'b0 && done === 1'b0 && error === 1'b0 && err_cause === 2'd0))
      $display("known but not the reset values %s: cf=%b busy=%b done=%b error=%b err_cause=%b",
               where, cf, busy, done, error, err_cause);
    x_outputs += n;
  endtask

  task automatic inputs_x;
    start = 1'bx; start_code = 4'bx; floor_code = 4'bx; chop_pol = 1'bx;
    chop_start = 1'bx; sample_valid = 1'bx; sample = 16'bx;
  endtask

  task automatic inputs_ones;
    start = 1'b1; start_code = 4'hf; floor_code = 4'hf; chop_pol = 1'b1;
    chop_start = 1'b1; sample_valid = 1'b1; sample = 16'hffff;
  endtask

  task automatic inputs_zero;
    start = 1'b0; start_code = 4'h0; floor_code = 4'h0; chop_pol = 1'b0;
    chop_start = 1'b0; sample_valid = 1'b0; sample = 16'h0;
  endtask

  task automatic release_and_check(input string name);
    // released between clock edges, inputs held 0
    @(negedge clk);
    inputs_zero();
    rst_n = 1'b1;
    #10 count_unknown({name, ", just after release"});
    repeat (8) @(negedge clk);
    count_unknown({name, ", 8 clocks after release"});
  endtask

  initial begin
    // 1. every input unknown, the clock included; then reset with the clock still unknown
    clk = 1'bx;
    rst_n = 1'bx;
    inputs_x();
    #200 rst_n = 1'b0;
    #200 count_unknown("in reset, every input unknown, no clock");
    // the clock starts while reset is held and the other inputs stay unknown
    clk = 1'b0;
    run_clk = 1;
    repeat (4) @(posedge clk);
    release_and_check("inputs unknown in reset");

    // 2. every input driven (all ones) through a reset
    inputs_ones();
    repeat (4) @(posedge clk);
    #10 rst_n = 1'b0;
    repeat (4) @(posedge clk);
    #10 count_unknown("in reset, every input driven");
    release_and_check("inputs driven in reset");

    $display("x_outputs = %0d", x_outputs);
    $finish;
  end
endmodule
