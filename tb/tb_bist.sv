// Self-checking bench of the March C- controller (rtl/tomxp_bist.sv) on the macro model
// (model/tomxp.sv) at one model corner (+define CORNER, default tt).
//
// Runs: two good arrays (preset to zeros, and to a fixed-seed pattern) that must pass; then, one at
// a time, faults forced into the model's array from the bench, each of which must be caught with the
// right first failing address. A fault acts 80 ns after each rising CLK edge: after the model's write
// (60 ns at most) and before the next read samples (the next rising edge).
//   sa0, sa1  word 37 bit 2 stuck at 0 / 1
//                 up(w0) then up(r0,w1) reads it (sa1), or up(r1,w0) (sa0): first failure at 37
//   tf        word 12 bit 0 cannot rise (0 -> 1 transition fault)
//                 E1 writes 1 and it stays 0; E2 reads it: first failure at 12
//   af        address fault: a write to word 9 also lands on word 44
//                 E1 writes ~B at 9, which lands on 44 before E1 reads 44: first failure at 44
//   cf        inversion coupling: a write that flips word 50 bit 3 inverts word 6 bit 1
//                 E1 writes 1 at 6, then flips 50's bit, inverting 6 back; E2 reads 6: first failure at 6
// Every macro cycle is checked against a reference March C- sequence written here as plain loops
// (address, write enable, write data), and reads and writes are counted.
// Prints name = number lines; failures = good runs that fail + faults that escape or report a
// wrong address + X/Z on DONE or FAIL + sequence, count and idle-CE errors + the model's count of
// setup, hold and busy violations at its pins (n_violations).
`timescale 1ns/1ps
`ifndef CORNER
`define CORNER "tt"
`endif

module tb_bist;
  localparam real T_CLK = 200.0;        // 5 MHz macro cycle
  localparam int  N_OPS = 1280;         // 2 backgrounds x 64 words x 10 operations
  localparam int  MAX_CYCLES = 1400;    // a march that takes longer has hung

  `include "tb_bist_harness.svh"

  // ---- reference March C- sequence ----
  logic [5:0] ref_a  [N_OPS];
  logic       ref_we [N_OPS];
  logic [3:0] ref_d  [N_OPS];
  int n_ref = 0;
  function automatic void put(input int w, input logic we, input logic [3:0] d);
    ref_a[n_ref] = w[5:0]; ref_we[n_ref] = we; ref_d[n_ref] = d; n_ref++;
  endfunction
  initial begin : build_ref
    for (int p = 0; p < 2; p++) begin
      logic [3:0] b0, b1;
      b0 = (p == 0) ? 4'b0000 : 4'b0101;
      b1 = ~b0;
      for (int w = 0; w < 64; w++) put(w, 1'b1, b0);           // up(w0)
      for (int w = 0; w < 64; w++) begin                                          // up(r0,w1)
        put(w, 1'b0, b0); put(w, 1'b1, b1); end
      for (int w = 0; w < 64; w++) begin                                          // up(r1,w0)
        put(w, 1'b0, b1); put(w, 1'b1, b0); end
      for (int w = 63; w >= 0; w--) begin                                         // down(r0,w1)
        put(w, 1'b0, b0); put(w, 1'b1, b1); end
      for (int w = 63; w >= 0; w--) begin                                         // down(r1,w0)
        put(w, 1'b0, b1); put(w, 1'b1, b0); end
      for (int w = 0; w < 64; w++) put(w, 1'b0, b0);           // up(r0)
    end
    if (n_ref != N_OPS) $fatal(1, "reference sequence has %0d operations", n_ref);
  end

  // X or Z in any bit ($isunknown of a concatenation is wrong in Icarus 13: it returns 1 for 00)
  function automatic bit has_xz(input logic [31:0] v);
    return (^v) === 1'bx;
  endfunction

  // ---- checks on every rising edge ----
  int n_ops, n_rd, n_wr, seq_err, xz_err, idle_err;
  bit armed = 0, idle = 0;
  always @(posedge CLK) begin
    if (armed && has_xz({DONE, FAIL})) xz_err++;
    if (idle && CE !== 1'b0) idle_err++;
    if (CE === 1'b1) begin
      if (WE === 1'b1) n_wr++; else n_rd++;
      if (n_ops >= N_OPS) seq_err++;
      else if (A !== ref_a[n_ops] || WE !== ref_we[n_ops] || (WE === 1'b1 && D !== ref_d[n_ops]))
        seq_err++;
      n_ops++;
    end else if (CE !== 1'b0) seq_err++;
  end

  // ---- fault injection ----
  typedef enum int { F_NONE, F_SA0, F_SA1, F_TF, F_AF, F_CF } fault_t;
  fault_t fault = F_NONE;
  localparam int SA_W = 37, SA_B = 2;
  localparam int TF_W = 12, TF_B = 0;
  localparam int AF_FROM = 9, AF_TO = 44;
  localparam int CF_AGG_W = 50, CF_AGG_B = 3, CF_VIC_W = 6, CF_VIC_B = 1;
  logic tf_prev, cf_old;
  always @(posedge CLK) begin : inject
    logic wr; logic [5:0] wa;
    wr = (CE === 1'b1 && WE === 1'b1); wa = A;
    cf_old = u_mem.mem[CF_AGG_W][CF_AGG_B];
    #80;
    case (fault)
      F_SA0: u_mem.mem[SA_W][SA_B] = 1'b0;
      F_SA1: u_mem.mem[SA_W][SA_B] = 1'b1;
      F_TF: begin
        if (tf_prev === 1'b0 && u_mem.mem[TF_W][TF_B] === 1'b1) u_mem.mem[TF_W][TF_B] = 1'b0;
        tf_prev = u_mem.mem[TF_W][TF_B];
      end
      F_AF: if (wr && wa == AF_FROM) u_mem.mem[AF_TO] = u_mem.mem[AF_FROM];
      F_CF: if (wr && wa == CF_AGG_W && u_mem.mem[CF_AGG_W][CF_AGG_B] !== cf_old)
              u_mem.mem[CF_VIC_W][CF_VIC_B] = ~u_mem.mem[CF_VIC_W][CF_VIC_B];
      default: ;
    endcase
  end

  // ---- one march: preset the array, pulse START, wait for DONE ----
  int march_cycles;
  task automatic run_march(input fault_t f, input bit random_preset, output bit done, output logic fail,
                           output logic [5:0] addr);
    int seed = 20260101;
    int c;
    realtime t0;
    for (int w = 0; w < 64; w++) u_mem.mem[w] = random_preset ? 4'($random(seed)) : 4'b0000;
    tf_prev = u_mem.mem[TF_W][TF_B];
    fault = f;
    n_ops = 0; n_rd = 0; n_wr = 0;
    @(negedge CLK); #30;                       // the tester drives START away from the edges
    idle = 0;
    START = 1'b1; t0 = $realtime;
    repeat (3) @(posedge CLK);
    #30 START = 1'b0;
    c = 0;
    while (DONE !== 1'b0 && c < 8) begin @(posedge CLK); c++; end   // the start clears DONE
    while (DONE !== 1'b1 && c < MAX_CYCLES) begin @(posedge CLK); c++; end
    march_cycles = int'(($realtime - t0) / T_CLK);
    done = (DONE === 1'b1); fail = FAIL; addr = FAIL_ADDR;
    idle = done;
    repeat (4) @(posedge CLK);                 // idle cycles: CE must stay 0
    if (n_ops != N_OPS || n_rd != N_OPS / 2 || n_wr != N_OPS / 2) seq_err++;
    fault = F_NONE;
  endtask

  int failures = 0;
  initial begin : main
    bit done;
    logic fail;
    logic [5:0] addr;
    int good_fail;
    string  f_name [5];
    fault_t f_kind [5];
    int     f_addr [5];   // the first failing address each fault must give
    f_name = '{"sa0", "sa1", "tf", "af", "cf"};
    f_kind = '{F_SA0, F_SA1, F_TF, F_AF, F_CF};
    f_addr = '{SA_W, SA_W, TF_W, AF_TO, CF_VIC_W};

    // power-up reset
    #3 RST_N = 1'b0;
    armed = 1;
    repeat (3) @(posedge CLK);
    #30 RST_N = 1'b1;
    repeat (3) @(posedge CLK);
    idle = 1;

    // good arrays
    good_fail = 0;
    run_march(F_NONE, 0, done, fail, addr);
    good_fail += (!done || fail !== 1'b0);
    $display("good_zeros_fail = %0d", !done || fail !== 1'b0);
    $display("march_cycles = %0d", march_cycles);
    $display("macro_cycles = %0d", n_ops);
    run_march(F_NONE, 1, done, fail, addr);
    good_fail += (!done || fail !== 1'b0);
    $display("good_pattern_fail = %0d", !done || fail !== 1'b0);
    failures += good_fail;

    // injected faults, one at a time
    for (int i = 0; i < 5; i++) begin
      bit ok;
      run_march(f_kind[i], 0, done, fail, addr);
      ok = done && fail === 1'b1 && addr === f_addr[i][5:0];
      $display("fault_%s_caught = %0d", f_name[i], ok);
      $display("fault_%s_fail_addr = %0d", f_name[i], (fail === 1'b1) ? int'(addr) : -1);
      failures += !ok;
    end

    $display("sequence_errors = %0d", seq_err);
    $display("idle_ce_errors = %0d", idle_err);
    $display("xz_on_done_fail = %0d", xz_err);
    // the model's own count of setup, hold and busy violations at its pins (review finding R10)
    $display("model_violations = %0d", u_mem.n_violations);
    failures += seq_err + idle_err + xz_err + u_mem.n_violations;
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
