// tomxp_cycle_tb.sv: an edge just before and after the cycle's end
// benches/cycle_end.py compiles it with the edges (ns) and the corner as defines, and plays the same
// pattern on the transistors. CLK is high for 50 ns; each cycle's inputs change 55 ns after the
// previous edge.
`timescale 1ns/1ps
`ifndef TOMXP_CORNER
`define TOMXP_CORNER "ss_cold"
`endif
`ifndef E1
`define E1 400.0
`endif
`ifndef E2
`define E2 550.0
`endif
`ifndef E3
`define E3 850.0
`endif
`ifndef E4
`define E4 1030.0
`endif

module tomxp_cycle_tb;
  logic CLK = 0, CE = 0, WE = 0;
  logic [5:0] A = 0;
  logic [3:0] D = 0;
  wire  [3:0] Q;
  tomxp #(.CORNER(`TOMXP_CORNER)) dut (.CLK, .CE, .WE, .A, .D, .Q);

  // edge 0 is CE = 0; then write 63, read 0 (early), write 0, read 63 (late)
  real        t_e  [0:4] = '{200.0, `E1, `E2, `E3, `E4};
  logic       op_we [1:4] = '{1'b1, 1'b0, 1'b1, 1'b0};
  logic [5:0] op_a  [1:4] = '{6'd63, 6'd0, 6'd0, 6'd63};
  logic [3:0] op_d  [1:4] = '{4'b1010, 4'b0000, 4'b0101, 4'b0000};
  int nv_before;

  initial begin
    for (int i = 0; i < 64; i++) dut.mem[i] = 4'b1111;
    for (int k = 1; k <= 4; k++) begin
      // inputs for edge k, 55 ns after edge k - 1
      #(t_e[k - 1] + 55.0 - $realtime);
      CE = 1; WE = op_we[k]; A = op_a[k]; D = op_d[k];
    end
  end

  // the clock: high 50 ns from each edge
  initial begin
    for (int k = 0; k <= 4; k++) begin
      #(t_e[k] - $realtime);
      CLK = 1;
      #50.0;
      CLK = 0;
    end
  end

  // each edge's verdict, just before the next edge (the last one 300 ns after it): ok = no
  // violation flagged at the edge and the operation done (Q, or the written word, as expected)
  initial begin
    real t_next;
    bit ok;
    for (int k = 1; k <= 4; k++) begin
      #(t_e[k] - 1.0 - $realtime);
      nv_before = dut.n_violations;
      t_next = (k < 4) ? t_e[k + 1] : t_e[k] + 300.0;
      #(t_next - 1.0 - $realtime);
      ok = (dut.n_violations == nv_before);
      if (op_we[k]) ok = ok && (dut.mem[op_a[k]] === op_d[k]);
      else ok = ok && (Q === ((op_a[k] == 6'd63) ? 4'b1010 : 4'b1111));
      $display("model_ok_%0d = %0d", k, ok);
    end
    $display("model_violations = %0d", dut.n_violations);
    $finish;
  end
endmodule
