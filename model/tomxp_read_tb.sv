// The model deck's pattern on the model (benches/model.py runs it at each corner): edges every
// 200 ns, inputs changing half a cycle before each edge, CLK high for 100 ns. The array starts as the
// model deck's .ic: every word 1111 but 0101 at 63 (the far word) and 1010 at 0. Cycles:
//   1 CE = 0 | 2 read 0 | 3 read 63
// Prints t_access_ns (CLK edge to Q at its new value in the far read, cycle 3), bit_errors (wrong Q
// bits at the end of each read cycle) and the energy of the pattern.
`timescale 1ns/1ps
`ifndef TOMXP_CORNER
`define TOMXP_CORNER "tt"
`endif

module tomxp_read_tb;
  logic CLK = 0, CE = 0, WE = 0;
  logic [5:0] A = 0;
  logic [3:0] D = 0;
  wire  [3:0] Q;
  tomxp #(.CORNER(`TOMXP_CORNER)) dut (.CLK, .CE, .WE, .A, .D, .Q);

  localparam real T = 200.0;
  realtime t_edge, t_q, t_access = 0.0;
  int errors = 0;

  // the operations, one per cycle: CE, WE, A, D and the Q expected at the cycle's end
  logic       op_ce [1:3] = '{1'b0, 1'b1, 1'b1};
  logic       op_we [1:3] = '{1'b0, 1'b0, 1'b0};
  logic [5:0] op_a  [1:3] = '{6'd0, 6'd0, 6'd63};
  logic [3:0] op_d  [1:3] = '{4'b0000, 4'b0000, 4'b0000};
  logic [3:0] op_q  [1:3] = '{4'bxxxx, 4'b1010, 4'b0101};

  always @(Q) t_q = $realtime;

  initial begin
    for (int i = 0; i < 64; i++) dut.mem[i] = 4'b1111;
    dut.mem[63] = 4'b0101;
    dut.mem[0]  = 4'b1010;
    for (int k = 1; k <= 3; k++) begin
      #(k * T - T / 2 - $realtime);
      CE = op_ce[k]; WE = op_we[k]; A = op_a[k]; D = op_d[k];
      #(T / 2);
      CLK = 1; t_edge = $realtime;
      #(T / 2);
      CLK = 0;
      #(T / 2 - 2.0);                               // just before the next edge
      if (op_ce[k] && !op_we[k]) begin
        for (int b = 0; b < 4; b++) if (Q[b] !== op_q[k][b]) errors++;
        if (k == 3) t_access = (t_q - t_edge > t_access) ? t_q - t_edge : t_access;
      end
    end
    $display("t_access_ns = %.4f", t_access);
    $display("bit_errors = %0d", errors);
    $display("energy_fj = %.3f", dut.energy_fj);
    $display("violations = %0d", dut.n_violations);
    $finish;
  end
endmodule
