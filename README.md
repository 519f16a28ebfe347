# tomxp

tomxp is a 256-bit (64 words x 4 bits) near-threshold SRAM macro on IHP SG13G2, for the always-on
sensor buffer of a wearable health monitor. It runs from 0.57 to 0.66 V and 0 to 70 C, and aims at a
read energy of 200 fJ or less per 4-bit word with worst-case data. Its 9T cell reads through three
series nMOS gated by the row read line RWL, the column select RBL and the stored node QB, so only the
cells of the selected row and columns discharge their single-ended SBL. Every circuit is a
hand-written SPICE subcircuit on sg13_lv devices; a replica column at the far end of the rows times
each self-timed cycle.

This is the first whole circuit: every block in first-cut transistors, working at the typical corner.
The array is not drawn yet, so every figure below comes from the schematic (with the estimated wire
load of `cells/tomxp_wireload.sp`); none comes from an extracted layout or from the model, which is
not built yet.

## Block diagram

```
            A[5:2]                          CLK CE WE A[5:0] D[3:0]
              |                                      |
     +--------v--------+  RWLEN WLEN     +-----------v-----------+
     | tomxp_rowdec    |<----------------| tomxp_ctrl            |
     | 2x(2->4) NAND   |  RA[3:0]        | CE-gated registers,   |
     | predecode, NAND3|                 | one-shot GO: RBLEN    |<-- RDONE
     | WL/RWL drivers  |                 | RREN EVAL WLEN WEN SAE|
     +--+-----------+--+                 +--+-------+-------+----+
      WL[15:0]   RWL[15:0]   CA[1:0] RBLEN RREN WEN | DIN   | EVAL SAE
        |           |          +---------v-----+    |       |
     +--v-----------v--+ RBL,  | tomxp_coldec  |  +-v-------+--+
     | tomxp_array     |<------| RBL[15:0] RRBL|->| tomxp_wdrv |
     | 16x16 9T cells  | RRBL  | WSEL[3:0]     |  | tri-state, |
     | + replica column|       +---------------+  | BL/BLB hold|
     | + dummy ring    |<------ BL[15:0] BLB[15:0] -+------------+
     +--------+--------+
              | SBL[15:0], RSBL                (RBL, RRBL also to sense)
     +--------v-----------------------------------------------------+
     | tomxp_sense: per column precharge released by RBL and EVAL,  |
     | keeper, skewed inverter; per bit a NOR4 merge and a latch    |
     | open while SAE is high; replica column sense -> RDONE        |
     +--------------------------------+-----------------------------+
                                      Q[3:0]
```

Pins: `CLK CE WE A5..A0 D3..D0 Q3..Q0 VDD VDDA VSS` (VDD the periphery, VDDA the array, one voltage).
CE = 1, WE = 0 reads; CE = 1, WE = 1 writes; CE = 0 does nothing but move the clock input buffer.
A, D, CE and WE are sampled on the rising CLK edge. Q changes once per read, at the strobe, and holds
through writes and idle cycles. A cycle, once started, is ended only by the replica (RDONE), whatever
the clock's duty cycle; the minimum cycle is access plus precharge.

## Results

Every figure is from the **schematic** (the array is not drawn; its lines carry the estimated wire
load), none from an extracted layout or the model. Runs:
- **S1**: the first whole sign-off, `signoff run signoff/tomxp.toml` (macro benches integrated with
  gear; the control at its final sizes).
- **T**: `signoff sim signoff/tomxp.toml read --corner tt,sf_cold` and `func --corner ss_cold --at
  clk_high=20n` with the benches integrated by the trapezoidal rule, after S1's func and read runs at tt
  and sf_cold stopped on 'timestep too small' (design notes).
- **CI**: the whole sign-off as `.ci/run` runs it (`make test`) on a fresh clone with the final benches:
  SIGNOFF OPEN, every failing item on `signoff/pending`, the R5 fault caught; 61 minutes on 8 cores
  (over the 45 minutes that the first-cut issue set: the seven func runs of about 15 to 20 minutes each
  and the four 3.8 us leak runs dominate). Its figures agree with S1, T and V within 2 ns and 0.2 fJ:
  read access 26.2 ns at tt, 147.8 at ss_cold, 62.0 at sf_cold, 7.5 at ff_hot, 12.4 at fs_hot; read energy
  233.1 fJ; standby 0.450 uA; func 0 bit errors at every corner and with both short clock phases.
- **V**: `signoff sim signoff/tomxp.toml BENCH --corner C` with the final benches (gear, 1 ns step
  limit): func at tt and sf_cold, func at ss_cold with `--at clk_high=180n`, read at sf_cold, and leak
  at ff_hot after its CE fix (design notes).
- **L**: `signoff sim signoff/tomxp.toml BENCH --corner C` one bench at one corner, named in the cell.
- **hA**, **hC**: the bitcell's and the sense block's own runs (`--out build/signoff/hA/...`, `hC/...`),
  reported in `docs/design-notes.md`.

Mismatch rows give mean - 3 sigma of 50 samples with fixed seeds. "tt" is the typical corner, where
the row itself is judged at other corners.

| row | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | run | met? |
|---|---|---|---|---|---|---|---|---|
| function (func.bit_errors) | max 0 bits, all corners, extracted | 0 (V) | 0 | 0 | 0 (V) | 0 | S1, V | met on the schematic; open until extracted |
| read_access (read.t_access_ns) | max 60 ns, all corners, extracted | 27.1 (T) | **149.6** | 7.5 | **62.0** (V) | 12.3 | S1, T, V | **no**: ss_cold and sf_cold |
| hold_snm (snm.hold_snm_mv) | min 60 mV, mean - 3 sigma, ss_cold 0 and 70 C | 250.1 nominal (L snm tt) | 218.0 (70 C), 231.5 (0 C) | | | | S1, hA | met |
| read1_margin (sbl.read1_margin_mv) | min 100 mV, ff_hot and fs_hot, extracted | 230.2 (L sbl tt) | | 294.6 | | 329.2 | S1 | met on the schematic |
| read_energy (energy.read_fj) | max 200 fJ, tt, extracted | **232.9** | | | | | S1 | **no** |
| sbl_unselected_droop (energy.sbl_droop_mv) | max 20 mV, tt, extracted | 2.57 | | | | | S1 | met on the schematic |
| average_power (power.avg_uw) | max 2 uW, tt | 1.36 | | | | | S1 | met |
| standby_leakage (leak.i_standby_ua) | max 2 uA, ff_hot | 0.0096 (L leak tt, control at its first sizes, bench before its CE fix) | | 0.450 | | | V | met |
| write_margin, stretch (wm.write_margin_mv) | min 40 mV, mean - 3 sigma, ss_cold 0 and 70 C | 176.6 nominal (L wm tt) | 50.5 (0 C), 94.4 (70 C) | | | | S1, hA | met |
| model_read_access | max 15 % | | | | | | | not built |
| bist_bench, bist_reset, bist_setup_slack, bist_hold_slack, bist_drc, bist_clock_period | as specified | | | | | | | not built |
| function_typical (project) | max 0 bits, tt | 0 (V) | | | | | V | met |
| function_short_clock (project) | max 0 bits, ss_cold, CLK high 20 ns and 180 ns | | 0 (20 ns, T), 0 (180 ns, V) | | | | T, V | met |
| read_errors (project) | max 0 bits, all corners | 0 (T) | 0 | 0 | 0 (V) | 0 | S1, T, V | met |
| read0_margin (project) | min 50 mV, all corners | 354.5 (T) | 438.5 | 342.7 | 391.0 (V) | 338.3 | S1, T, V | met |
| read1_margin_low_supply (project) | min 100 mV, ff_hot and fs_hot at 0.57 V | 204.5 (L sbl tt, 0.57 V) | | 242.3 | | 267.7 | S1 | met |
| halfsel_snm (project) | min 20 mV, mean - 3 sigma, ss_cold and fs_hot, 0.57 V, 0 and 70 C | 119.2 nominal (L wm tt) | 78.3 (70 C) | | | 50.2 (70 C) | S1 | met |
| write_margin_sf (project) | min 0 mV, mean - 3 sigma, sf_cold | | | | 46.1 | | S1 | met |
| readmc_read0 (project) | min 30 mV, mean - 3 sigma, ss_cold and sf_cold | | 462.3 | | 244.7 | | S1 | met |
| readmc_read1 (project) | min 30 mV, mean - 3 sigma, ff_hot and fs_hot | | | 204.7 | | 326.2 | S1 | met |

Other figures at tt (S1): strobe 26.1 ns after CLK (read); in the power bench, write pulse 14.3 ns,
write energy 359.6 fJ and read energy 185.8 fJ a cycle (the mean of four each), a CE = 0 cycle 4.0 fJ;
q_toggles = 4 (energy). Replica ratio r = 1.67 to 1.76 over the corners (hC, nominal, column slice).

### Read energy against the plan's budget

Energy bench at tt, S1, reading 0000 at address 63 after 1111 at address 0 (the larger of the two
reads), by the top's per-block VDD branches. The budget's lines group differently from the blocks: the
control block drives the EVAL line, the sense block holds the SBLs, their precharge and the replica sense.

| part (the plan's budget lines) | budget fJ | measured fJ |
|---|---|---|
| control: registers, one-shot, clock buffer; plus the EVAL line | 30 (+ EVAL line, in the 10 below) | 66.5 |
| input pins | (in the 30 above) | 0.2 |
| row decoder: predecode, NAND3, RWL driver and line | 25 | 20.9 |
| column decoder: four RBL drivers and lines, RRBL | 30 (+ RRBL, in the 20 below) | 50.4 |
| sense: precharge gates, four SBLs, sense inverters, merge, latches, Q; replica RSBL and its sense | 10 + 25 + 20 + 20 = 75 | 94.2 |
| write drivers (idle in a read) | - | 0.4 |
| array supply VDDA (cells' leakage; the SBL charge comes through the sense block's VDD) | (leakage 5) | 0.3 |
| total | 165 (35 reserve) | **232.9** |

## Commands

- `make typ`: the write/read pattern at 0.6 V and 27 C on the schematic (the func and read benches at
  tt), printing their figures.
- `make test`: the sign-off, `signoff run signoff/tomxp.toml`, then the list of what is not met or
  not built yet (`signoff/pending`). It is the test command that `.ci/run` calls.

Also: `make corners` (the macro benches over the five corners), `make mc` (the mismatch rows),
`make netlists` (regenerates the generated array, wire load, decks and .ic files) and
`make check-generated`. `make layout`, `pex`, `model`, `bist` and `datasheet` are not built yet: each
says so and exits non-zero.

## Tools

The project needs `signoff`, the project's sign-off tool (on PATH); ngspice 45 with the IHP SG13G2
kit under `$PDK_ROOT/ihp-sg13g2` (its compiled PSP models); Python 3; make; git. `signoff` supplies
the kit's models, the corners and the mismatch seeds to every bench; no deck loads the kit itself.

Only a last line `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every item
that failed is on `signoff/pending`; this first cut ends there.

## Files

- `cells/`: one block a file (`tomxp_bitcell`, `tomxp_array`, `tomxp_rowdec`, `tomxp_coldec`,
  `tomxp_wdrv`, `tomxp_sense`, `tomxp_ctrl`), the top `tomxp.sp` and `tomxp_wireload.sp`. The array and
  the wire load are generated by `tools/gen_netlists.py`.
- `benches/`: `devices.sp` (Id and FO4), the block benches `ctrl.sp`, `periph.sp`, `readmc.sp`,
  `snm.sp`, `wm.sp`, and the macro benches func, read, sbl, energy, power and leak, generated with
  their `.ic` files (`benches/ic/`) by `benches/gen_decks.py`.
- `signoff/`: `tomxp.toml`, the locked `tomxp.limits.toml` and `pending`.
- `docs/`: `design-notes.md` (each failure: cause, fix), `review.md` (the review table).
- `tests/faults/`: deliberate test bugs that the sign-off plants.
