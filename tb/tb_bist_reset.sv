// Reset bench of the March C- controller (rtl/tomxp_bist.sv) on the macro model (model/tomxp.sv),
// at one model corner (+define CORNER, default tt).
//
//   1. power-up: RST_N undefined, then low for three cycles, released between edges; the outputs
//      must be reset (CE, DONE, FAIL low) and stay idle until START; then a whole march must pass.
//   2. a march with a stuck-at fault (word 21 bit 3 at 1) is reset once FAIL has risen: FAIL, DONE and
//      CE must fall at once (asynchronous reset, checked 1 ns after it), and stay low after release.
//   3. resets in the middle of a good march, with CLK low, with CLK high and a 30 ns pulse; after
//      each, START again: the march must complete and pass, with all 1280 macro cycles.
// Any X or Z on any controller output from the first reset on is a failure (checked on each change
// of an output and on both CLK edges), as is each wrong result.
// Prints reset_failures = N.
`timescale 1ns/1ps
`ifndef CORNER
`define CORNER "tt"
`endif

module tb_bist_reset;
  localparam real T_CLK = 200.0;
  localparam int  N_OPS = 1280;
  localparam int  MAX_CYCLES = 1400;

  `include "tb_bist_harness.svh"

  // X or Z in any bit ($isunknown of a concatenation is wrong in Icarus 13)
  function automatic bit has_xz(input logic [31:0] v);
    return (^v) === 1'bx;
  endfunction

  int xz_err = 0, wrong = 0;
  bit armed = 0;
  wire [20:0] outs = {A, D, CE, WE, DONE, FAIL, FAIL_ADDR};
  always @(outs or CLK) if (armed && has_xz(outs)) xz_err++;

  // a stuck-at fault, forced 80 ns after each rising edge (after the model's write)
  bit sa_on = 0;
  always @(posedge CLK) begin
    #80;
    if (sa_on) u_mem.mem[21][3] = 1'b1;
  end

  int n_ops;
  always @(posedge CLK) if (CE === 1'b1) n_ops++;

  task automatic expect_true(input bit cond, input string what);
    if (!cond) begin
      wrong++;
      $display("# wrong at %0t ns: %s", $realtime / 1000.0, what);
    end
  endtask

  task automatic pulse_start();
    @(negedge CLK); #30 START = 1'b1;
    repeat (3) @(posedge CLK);
    #30 START = 1'b0;
  endtask

  // a whole march from START: it must end with DONE, no FAIL and every macro cycle
  task automatic full_march(input string what);
    int c = 0;
    for (int w = 0; w < 64; w++) u_mem.mem[w] = 4'b1001;
    n_ops = 0;
    pulse_start();
    while (DONE !== 1'b0 && c < 8) begin @(posedge CLK); c++; end
    while (DONE !== 1'b1 && c < MAX_CYCLES) begin @(posedge CLK); c++; end
    expect_true(DONE === 1'b1, {what, ": DONE"});
    expect_true(FAIL === 1'b0, {what, ": FAIL on a good array"});
    expect_true(n_ops == N_OPS, {what, ": macro cycles"});
    repeat (3) @(posedge CLK);
  endtask

  // reset after `cycles` rising edges of a march, `phase` ns after a falling edge, `width` ns long
  task automatic reset_in_march(input int cycles, input real phase, input real width,
                                input string what);
    repeat (cycles) @(posedge CLK);
    @(negedge CLK); #(phase);
    RST_N = 1'b0;
    #1;
    expect_true(CE === 1'b0 && WE === 1'b0 && DONE === 1'b0 && FAIL === 1'b0 && FAIL_ADDR === 6'd0,
                {what, ": outputs 1 ns after reset"});
    #(width - 1.0) RST_N = 1'b1;
    repeat (6) begin                              // idle after release until START
      @(posedge CLK);
      expect_true(CE === 1'b0 && DONE === 1'b0 && FAIL === 1'b0, {what, ": idle after reset"});
    end
  endtask

  initial begin
    // 1. power-up reset
    #3 RST_N = 1'b0;
    #1 armed = 1;
    expect_true(CE === 1'b0 && DONE === 1'b0 && FAIL === 1'b0, "outputs under power-up reset");
    repeat (3) @(posedge CLK);
    #37 RST_N = 1'b1;
    repeat (6) begin
      @(posedge CLK);
      expect_true(CE === 1'b0 && DONE === 1'b0 && FAIL === 1'b0, "idle after power-up reset");
    end
    full_march("march after power-up");

    // 2. reset clears FAIL
    sa_on = 1;
    pulse_start();
    begin
      int c;
      c = 0;
      while (FAIL !== 1'b1 && c < MAX_CYCLES) begin @(posedge CLK); c++; end
    end
    expect_true(FAIL === 1'b1 && FAIL_ADDR == 6'd21, "stuck-at fault before reset");
    reset_in_march(10, 60.0, 300.0, "reset after FAIL");
    sa_on = 0;
    full_march("march after reset with FAIL");

    // 3. resets in the middle of good marches
    pulse_start();
    reset_in_march(500, 40.0, 450.0, "reset with CLK low");
    full_march("march after reset with CLK low");
    pulse_start();
    reset_in_march(777, 130.0, 250.0, "reset with CLK high");
    full_march("march after reset with CLK high");
    pulse_start();
    reset_in_march(1111, 75.0, 30.0, "30 ns reset pulse");
    full_march("march after a 30 ns reset pulse");

    $display("reset_xz = %0d", xz_err);
    $display("reset_wrong_results = %0d", wrong);
    $display("reset_failures = %0d", xz_err + wrong);
    $finish;
  end
endmodule
