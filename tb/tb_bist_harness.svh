// Shared harness of the March C- controller's benches (tb/tb_bist.sv, tb/tb_bist_reset.sv), included
// inside each bench's module after its T_CLK: the pins, the 5 MHz clock, the macro model at the
// corner `CORNER and the controller.
  logic CLK = 1'b0, RST_N = 1'bx, START = 1'b0;   // RST_N undefined at power-up
  logic [3:0] Q, D;
  logic [5:0] A, FAIL_ADDR;
  logic CE, WE, DONE, FAIL;

  always #(T_CLK / 2) CLK = ~CLK;

  tomxp #(.CORNER(`CORNER)) u_mem (.CLK, .CE, .WE, .A, .D, .Q);
  tomxp_bist u_bist (.CLK, .RST_N, .START, .Q, .A, .D, .CE, .WE, .DONE, .FAIL, .FAIL_ADDR);
