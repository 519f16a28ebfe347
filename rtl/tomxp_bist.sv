// tomxp_bist: March C- self-test controller for the tomxp macro (64 words x 4 bits).
//
// March C-, 64 words, run twice, first with background B = 0000, then with B = 0101
// ("0" below is B, "1" is ~B, so the two passes write 0000/1111 and 0101/1010):
//   E0 up(w0); E1 up(r0,w1); E2 up(r1,w0); E3 down(r0,w1); E4 down(r1,w0); E5 up(r0)
//   operations per pass = 64 * (1 + 2 + 2 + 2 + 2 + 1) = 640, two passes = 1280 macro cycles.
//
// Timing (design review R10): A, D, CE, WE are launched by flip-flops on the FALLING edge of CLK,
// so the macro, which samples on the rising edge, sees half a cycle of setup and of hold. Q is
// sampled on the rising edge that follows the macro's cycle, and compared on the falling edge after:
//   fall k      launch operation k          (state machine, output flip-flops)
//   rise k+1/2  the macro samples A, D, CE, WE; Q valid after its access time (41 ns at most)
//   rise k+3/2  q_smp <= Q                  (Q holds until the next read's access time, 4 ns at least)
//   fall k+2    compare q_smp with the expectation of operation k, two stages down the pipe
// The march ends two falling edges after its last operation; then DONE rises.
//
// Pins: START (production tester) starts a march on its rising edge, through a two-stage
// synchroniser; RST_N, asynchronous active low (power-up), is released through a two-stage reset
// synchroniser. DONE and FAIL hold until the next start; FAIL_ADDR is the first failing address
// (the first in time). CE = 0 whenever no march runs.
// It sits in the macro's 0.6 V domain; its timing is closed in the kit's 1.08 V and 1.32 V
// standard-cell corners (flow/constraint.sdc says why).

module tomxp_bist (
  input  logic       CLK,        // the macro's clock (5 MHz)
  input  logic       RST_N,      // asynchronous reset, active low
  input  logic       START,      // from the tester: a rising edge starts a march
  input  logic [3:0] Q,          // macro data out
  output logic [5:0] A,          // macro address
  output logic [3:0] D,          // macro data in
  output logic       CE,         // macro chip enable
  output logic       WE,         // macro write enable
  output logic       DONE,       // march complete
  output logic       FAIL,       // some read differed from its expectation
  output logic [5:0] FAIL_ADDR   // address of the first failing read
);

  // ---- reset: asserted at once, released on a falling edge after two stages ----
  logic rst_s1, rst_n_i;
  always_ff @(negedge CLK or negedge RST_N)
    if (!RST_N) {rst_n_i, rst_s1} <= 2'b00;
    else        {rst_n_i, rst_s1} <= {rst_s1, 1'b1};

  // ---- START: two-stage synchroniser and rising-edge detect ----
  logic start_s1, start_s2, start_s3, go;
  always_ff @(negedge CLK or negedge rst_n_i)
    if (!rst_n_i) {start_s3, start_s2, start_s1} <= 3'b000;
    else          {start_s3, start_s2, start_s1} <= {start_s2, start_s1, START};
  assign go = start_s2 & ~start_s3;

  // ---- march position: pass, element, word index, operation within the element ----
  logic       run;        // operations are being launched
  logic [1:0] drain;      // falling edges left until the last compare
  logic       pass;       // 0: background 0000, 1: background 0101
  logic [2:0] elem;       // E0 .. E5
  logic [5:0] idx;        // word count within the element, 0 .. 63
  logic       op;         // 0: first operation of the element, 1: second

  // Decode of the operation the position names.
  logic       two_op, down, is_wr, inv, last_op, last_word, last_elem;
  logic [5:0] addr;
  logic [3:0] bg, data;
  assign two_op    = (elem != 3'd0) && (elem != 3'd5);          // E1..E4 read, then write
  assign down      = (elem == 3'd3) || (elem == 3'd4);          // E3, E4 descend
  assign is_wr     = (elem == 3'd0) || (two_op && op);          // E0 writes; E1..E4 write second
  // polarity: E1, E3 read 0 then write 1; E2, E4 read 1 then write 0; E0, E5 are all 0
  assign inv       = ((elem == 3'd1) || (elem == 3'd3)) ?  op :
                     ((elem == 3'd2) || (elem == 3'd4)) ? ~op : 1'b0;
  assign addr      = down ? ~idx : idx;                          // ~idx = 63 - idx
  assign bg        = pass ? 4'b0101 : 4'b0000;
  assign data      = bg ^ {4{inv}};
  assign last_op   = !two_op || op;
  assign last_word = (idx == 6'd63);
  assign last_elem = (elem == 3'd5);

  // ---- state machine and launch flip-flops (falling edge) ----
  always_ff @(negedge CLK or negedge rst_n_i)
    if (!rst_n_i) begin
      run <= 1'b0; drain <= 2'd0; DONE <= 1'b0;
      pass <= 1'b0; elem <= 3'd0; idx <= 6'd0; op <= 1'b0;
      A <= 6'd0; D <= 4'd0; CE <= 1'b0; WE <= 1'b0;
    end else if (go) begin                       // (re)start from the first operation
      run <= 1'b1; drain <= 2'd0; DONE <= 1'b0;
      pass <= 1'b0; elem <= 3'd0; idx <= 6'd0; op <= 1'b0;
      CE <= 1'b0; WE <= 1'b0;
    end else if (run) begin
      A <= addr; D <= data; CE <= 1'b1; WE <= is_wr;
      // advance: operation, then word, then element, then pass
      if (!last_op) op <= 1'b1;
      else begin
        op <= 1'b0;
        idx <= idx + 6'd1;                       // wraps to 0 after word 63
        if (last_word) begin
          elem <= last_elem ? 3'd0 : elem + 3'd1;
          if (last_elem) begin
            pass <= 1'b1;
            if (pass) begin run <= 1'b0; drain <= 2'd2; end
          end
        end
      end
    end else begin
      CE <= 1'b0; WE <= 1'b0;                    // idle: no macro cycle
      if (drain != 2'd0) begin
        drain <= drain - 2'd1;
        if (drain == 2'd1) DONE <= 1'b1;         // the last compare is made on this edge
      end
    end

  // ---- read data: sampled on the rising edge ----
  logic [3:0] q_smp;
  always_ff @(posedge CLK) q_smp <= Q;

  // ---- expectation pipeline (falling edge): stage 1 = operation launched one edge ago,
  //      stage 2 = two edges ago, whose Q is in q_smp now ----
  logic       rd1, rd2;
  logic [3:0] exp1, exp2;
  logic [5:0] ad1, ad2;
  logic       mismatch;
  // X on Q (a timing violation in the model) makes FAIL X, which the benches count.
  assign mismatch = rd2 & |(q_smp ^ exp2);

  always_ff @(negedge CLK or negedge rst_n_i)
    if (!rst_n_i) begin
      rd1 <= 1'b0; rd2 <= 1'b0; exp1 <= 4'd0; exp2 <= 4'd0; ad1 <= 6'd0; ad2 <= 6'd0;
      FAIL <= 1'b0; FAIL_ADDR <= 6'd0;
    end else begin
      rd1  <= run & ~go & ~is_wr;  exp1 <= data;  ad1 <= addr;
      rd2  <= rd1 & ~go;           exp2 <= exp1;  ad2 <= ad1;
      if (go) begin
        FAIL <= 1'b0; FAIL_ADDR <= 6'd0;
      end else begin
        FAIL <= FAIL | mismatch;
        if (!FAIL && mismatch) FAIL_ADDR <= ad2; // first failure only
      end
    end

endmodule
