// tomxp: timed real-number model of the 256-bit (64 x 4) near-threshold SRAM macro, for a chip's
// simulations (Icarus, any IEEE 1800 simulator). Pins as the macro's, supplies left out:
//   CE = 1, WE = 0 reads; CE = 1, WE = 1 writes; CE = 0 does nothing. A, D, CE and WE are sampled on
//   the rising CLK edge; Q changes once per read, at the strobe, and holds through writes and idle
//   cycles.
// Parameters per corner come from model/tomxp_corners.svh, which `make model` writes from the block
// benches that CI runs at the same corner (CORNER: tt, ss_cold, ff_hot, sf_cold, fs_hot).
//
// Equations (every time from the rising CLK edge at the pin; the README's budget names the parts):
//   t_strobe = t_clk_eval + r_replica * t_cell          (control; the replica column is r times
//                                                        slower than a nominal cell's SBL and sense)
//   t_access = t_strobe + t_rdone_sae + t_sae_q         (Q at its new value)
//   t_write  = t_strobe + t_rdone_wlf                   (WL falls: the word holds D)
//   t_cycle  = t_strobe + t_rdone_end                   (the control idle, the decoders' and column
//                                                        lines settled: the earliest next edge)
//   i_leak   = i_leak_periph + 16 * i_leak_row + i_leak_sense          (uA; the array is 16 rows)
//   e_read   = e_rd_ctrl + e_rd_rowdec + e_rd_coldec + e_rd_wdrv + e_rd_pins + e_rd_sense
//              + 16 * i_leak_row * VDD * 200 ns                        (the array: its leakage)
//   e_write  = e_wr_ctrl + e_wr_rowdec + e_wr_coldec + e_wr_wdrv + e_wr_pins
//              + e_wr_rep + i_leak_sense * VDD * 200 ns                (the sense: its replica)
//              + e_wr_row + 15 * i_leak_row * VDD * 200 ns             (the written row, the rest)
//   e_idle   = e_idle_periph + (16 * i_leak_row + i_leak_sense) * VDD * 200 ns
//   each over one 200 ns cycle at 5 MHz (leakage included); a longer gap between edges adds
//   i_leak * VDD for the time beyond 200 ns.
// Checks (Q goes to X, a written word to X):
//   setup and hold: a change of CE, of WE and A when CE = 1, of D in a write, inside
//     [edge - t_setup, edge + t_hold] (signed; an empty window checks nothing);
//   busy: a cycle (CE = 1) whose edge comes before the previous cycle's t_cycle has passed.
// energy_fj is a real that a chip's bench can read: the energy used up to the last CLK edge;
// n_reads, n_writes, n_idle and n_violations count the cycles and the setup, hold and busy violations.
`timescale 1ns/1ps

module tomxp #(parameter string CORNER = "tt") (
    input  logic       CLK,
    input  logic       CE,
    input  logic       WE,
    input  logic [5:0] A,
    input  logic [3:0] D,
    output logic [3:0] Q
);
  // the array: word address = A (row A[5:2], column position A[1:0]); a bench may read and
  // overwrite words
  logic [3:0] mem [0:63];

  // per-corner parameters (ns, fJ, uA, V)
  real vdd_v, temp_c;
  real t_clk_eval, t_cell, r_replica, t_rdone_sae, t_sae_q, t_rdone_wlf, t_rdone_end;
  real t_setup, t_hold;
  real e_rd_ctrl, e_rd_rowdec, e_rd_coldec, e_rd_wdrv, e_rd_pins, e_rd_sense;
  real e_wr_ctrl, e_wr_rowdec, e_wr_coldec, e_wr_wdrv, e_wr_pins, e_wr_rep, e_wr_row;
  real e_idle_periph, i_leak_periph_ua, i_leak_row_ua, i_leak_sense_ua;

  // derived figures
  real t_strobe, t_access, t_write, t_cycle, e_read, e_write, e_idle, i_leak_ua;

  real energy_fj = 0.0;
  int  n_reads = 0, n_writes = 0, n_idle = 0, n_violations = 0;

  localparam real T_CYCLE_E = 200.0;   // ns: the cycle over which the energies were measured
  localparam real ROWS = 16.0;

  initial begin
    case (CORNER)
`include "tomxp_corners.svh"
      default: $fatal(1, "tomxp model: no parameters for corner '%s'", CORNER);
    endcase
    t_strobe = t_clk_eval + r_replica * t_cell;
    t_access = t_strobe + t_rdone_sae + t_sae_q;
    t_write  = t_strobe + t_rdone_wlf;
    t_cycle  = t_strobe + t_rdone_end;
    i_leak_ua = i_leak_periph_ua + ROWS * i_leak_row_ua + i_leak_sense_ua;
    e_read   = e_rd_ctrl + e_rd_rowdec + e_rd_coldec + e_rd_wdrv + e_rd_pins + e_rd_sense
             + ROWS * i_leak_row_ua * vdd_v * T_CYCLE_E;
    e_write  = e_wr_ctrl + e_wr_rowdec + e_wr_coldec + e_wr_wdrv + e_wr_pins
             + e_wr_rep + i_leak_sense_ua * vdd_v * T_CYCLE_E
             + e_wr_row + (ROWS - 1.0) * i_leak_row_ua * vdd_v * T_CYCLE_E;
    e_idle   = e_idle_periph + (ROWS * i_leak_row_ua + i_leak_sense_ua) * vdd_v * T_CYCLE_E;
    Q = 4'bxxxx;                         // the output latch powers up unknown
  end

  // last change of each sampled input
  realtime t_ce = -1.0e9, t_we = -1.0e9, t_a = -1.0e9, t_d = -1.0e9;
  always @(CE) t_ce = $realtime;
  always @(WE) t_we = $realtime;
  logic [5:0] a_prev, a_now;             // the address before its last change
  always @(A)  begin t_a = $realtime; a_prev = a_now; a_now = A; end
  always @(D)  t_d  = $realtime;

  // the cycle sampled at the last edge, for the hold check after it
  realtime t_edge = -1.0e9, t_busy = -1.0e9;
  logic    s_ce = 1'b0, s_we = 1'b0;
  logic [5:0] s_a;
  logic [3:0] s_d;
  int cycle_id = 0;

  // a cycle is bad (its Q, or its written word, unknown) when its inputs broke setup or hold or it
  // started while the previous cycle was running; its read and write act when they are due
  bit bad [0:15];

  function automatic bit in_setup(realtime t_last, realtime t_now);
    return (t_setup + t_hold > 0.0) && (t_last > t_now - t_setup) && (t_last <= t_now + t_hold);
  endfunction

  always @(posedge CLK) begin : edge_sample
    realtime now;
    int id;
    bit viol;
    now = $realtime;
    if (t_edge > 0.0 && now - t_edge > T_CYCLE_E)
      energy_fj += i_leak_ua * vdd_v * (now - t_edge - T_CYCLE_E);   // uA x V x ns = fJ
    t_edge = now;
    cycle_id++;
    id = cycle_id;
    s_ce = CE; s_we = WE; s_a = A; s_d = D;
    viol = in_setup(t_ce, now)
        || (CE !== 1'b0 && (in_setup(t_we, now) || in_setup(t_a, now)))
        || (CE !== 1'b0 && WE !== 1'b0 && in_setup(t_d, now))
        || $isunknown(CE) || (CE !== 1'b0 && ($isunknown(WE) || $isunknown(A)))
        || (CE !== 1'b0 && WE !== 1'b0 && $isunknown(D))
        || (CE !== 1'b0 && now < t_busy);
    bad[id % 16] = viol;
    if (viol) n_violations++;
    if (CE === 1'b0 && !viol) begin
      n_idle++;
      energy_fj += e_idle;
    end else begin
      if (WE === 1'b1) n_writes++; else n_reads++;
      energy_fj += (WE === 1'b1) ? e_write : e_read;
      t_busy = now + t_cycle;
      fork
        cycle(id, WE, A, a_prev, D);
      join_none
    end
  end

  // one read or write: it acts at its time, and acts on X where the cycle is bad
  task automatic cycle(input int id, input logic we, input logic [5:0] a, input logic [5:0] a_before,
                       input logic [3:0] d);
    logic [3:0] q;
    q = mem[a];
    if (we !== 1'b0) begin
      #(t_write);
      if (bad[id % 16] || we !== 1'b1) begin
        // a broken address may have written the word before or after its change
        if (!$isunknown(a)) mem[a] = 4'bxxxx;
        if (!$isunknown(a_before)) mem[a_before] = 4'bxxxx;
        if (!$isunknown(A)) mem[A] = 4'bxxxx;
      end else begin
        mem[a] = d;
      end
    end else begin
      #(t_access);
      Q = bad[id % 16] ? 4'bxxxx : q;
    end
  endtask

  // hold: a sampled input that changes within t_hold after the edge makes the cycle bad
  always @(CE or WE or A or D) begin
    realtime now;
    now = $realtime;
    if (t_setup + t_hold > 0.0 && now >= t_edge && now - t_edge < t_hold) begin
      if ((s_ce !== CE) || (s_ce !== 1'b0 && (s_we !== WE || s_a !== A))
          || (s_ce !== 1'b0 && s_we !== 1'b0 && s_d !== D)) begin
        if (!bad[cycle_id % 16]) n_violations++;
        bad[cycle_id % 16] = 1'b1;
        if (s_ce === 1'b0) begin
          // CE rose too soon after an idle edge: the macro may have started a cycle
          Q = 4'bxxxx;
          if (WE !== 1'b0) mem[A] = 4'bxxxx;
        end
      end
    end
  end
endmodule
