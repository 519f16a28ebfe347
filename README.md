# tomxp

tomxp is a 256-bit (64 words x 4 bits) near-threshold SRAM macro on IHP SG13G2, for the always-on
sensor buffer of a wearable health monitor. It runs from 0.57 to 0.66 V and 0 to 70 C, and aims at a
read energy of 200 fJ or less per 4-bit word with worst-case data. Its 9T cell reads through three
series nMOS gated by the row read line RWL, the column select RBL and the stored node QB, so only the
cells of the selected row and columns discharge their single-ended SBL. Every circuit is a
hand-written SPICE subcircuit on sg13_lv devices; a replica column at the far end of the rows times
each self-timed cycle.

State: every block is closed at the five corners, and the array is drawn (`layout/tomxp_array.py`),
checked (DRC, LVS) and extracted; every macro bench simulates the whole macro with the extracted
array. Every locked row of the specification is met (run CI9), the read energy among them (187.07 fJ
at tt; the design notes give each attempt and the energy map). The timed SystemVerilog model
(`model/tomxp.sv`) takes its energies and leakage from block benches and agrees with the
transistors' read access within 5.9 % at every corner (CI9); its cycle end is the control's
idle plus the lines' settling (168.9 ns at ss_cold), checked against the transistors at ss_cold. The
March C- self-test controller (`rtl/tomxp_bist.sv`) passes its Icarus benches and closes the stock
OpenROAD flow at the kit's 1.08 and 1.32 V corners, and an own check simulates its worst paths at
0.6 V; the datasheet is `doc/datasheet.md`. Only a last line `SIGNOFF PASS` from `signoff run` is
signed off: the macro's and the array's sign-off end `SIGNOFF PASS` in CI9; `signoff/pending` still
lists two items (below the table).

CI (`.ci/run`, run CI9 on a fresh clone beside the project, 8 idle cores): 33.6 minutes, 217.9
bench-minutes, 2.22 times the function row's own five runs (98.0 bench-minutes). The bar
of 2.0 is NOT met (3.2 before this release); the section CI time below says where the minutes go.

## Block diagram

```
            A[5:2]                          CLK CE WE A[5:0] D[3:0]
              |                                      |
     +--------v--------+  RWLEN WLEN     +-----------v-----------+
     | tomxp_rowdec    |<----------------| tomxp_ctrl            |
     | 2x(2->4) NAND   |  RA[3:0]        | input latches open in |
     | predecode, SEL, |                 | the CLK low phase;    |<-- RDONE
     | NAND2 + drivers |                 | one-shot GO: RBLEN    |
     +--+-----------+--+                 | RREN EVAL WLEN WEN SAE|
        |           |                    +--+-------+-------+----+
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
CE = 1, WE = 0 reads; CE = 1, WE = 1 writes; CE = 0 does nothing but move the clock input buffer and
the gates that CLK drives. A, D, CE and WE are sampled on the rising CLK edge: they pass latches that
are open while CLK is low and the previous cycle has ended, so the row and column decoders and the
column lines settle before the edge. Q changes once per read, at the strobe, and holds through writes
and idle cycles. A cycle, once started, is ended only by the replica (RDONE), whatever the clock's
duty cycle; where a CLK low phase is too short to raise the column lines before the edge (20 ns at
ss_cold after a CE = 0 cycle or a read), EVAL waits for them, but RWL and the replica do not, and
that read is no slower (43.66 ns at ss_cold against 43.74 ns, read bench, CI9).

## Results at a glance

The specification's rows and their worst figures (run CI9 below unless named; "extracted" is the
extracted array in the whole macro with the periphery's schematic transistors):

| row | limit | worst figure | where | source, run | met? |
|---|---|---|---|---|---|
| function | 0 bit errors, every corner | 0 at every corner | all five | extracted, CI9 | met |
| read access | max 60 ns | 43.74 ns | ss_cold | extracted, CI9 | met |
| hold SNM, mean - 3 sigma | min 60 mV | 218.0 mV | ss_cold, 70 C | bitcell schematic, mismatch, CI9 | met |
| SBL read-1 margin, 15 cells leaking | min 100 mV | 271.2 mV | ff_hot | extracted, CI9 | met |
| read energy | max 200 fJ | 187.07 fJ | tt | extracted, CI9 | met |
| unselected SBL droop | max 20 mV | 1.09 mV | tt | extracted, CI9 | met |
| average power at 5 MHz | max 2 uW | 1.11 uW | tt | extracted, CI9 | met |
| standby leakage | max 2 uA | 0.555 uA | ff_hot | extracted, CI9 | met |
| write margin (stretch), mean - 3 sigma | min 40 mV | 50.5 mV | ss_cold, 0 C | bitcell schematic, mismatch, CI9 | met |
| model read access against the transistors | max 15 % | 5.85 % | ff_hot | model against extracted, CI9 | met |
| self-test bench, reset test | 0 failures | 0, 0 | one run | model, Icarus, CI9 | met |
| self-test flow: setup, hold slack; DRC; clock period | min 0 ns; 0; max 200 ns | 38.09 ns, 0.086 ns; 0; 200 ns | 1.08 V slow, 1.32 V fast | OpenROAD, CI9 | met |

Not met or not built (`signoff/pending`, which CI prints): the controller's timing at 0.6 V cannot
be timed by the flow (a `tool:` row: the kit's standard cells have no Liberty below 1.08 V; the own
check bistpath stands in and is met), and the specification's own rule script is not written (the
kit's DRC deck holds those rules). The runs and every project row follow under Results.

## The drawn array

`make layout` runs `layout/tomxp_array.py` (klayout.db): the 9T cell drawn once (7.17 x 2.92 um) and
tiled 16 x 16 (the array 138.7 x 53.3 um with its ring, 7,397 um2), rows mirrored, the replica
column at the far end of the rows from the decoder, a ring of dummy cells, substrate and well ties
in every cell, under the kit's ordinary logic rules. The read stack is ordered SBL-[RWL]-X-[RBL]-Y-[QB]-VSS,
so that only the selected row's device sits on SBL (review D1). Metal2 carries the columns BL, BLB and
SBL, Metal3 the rows WL and RWL, and Metal5 the column select RBL (and the replica's RRBL) over each
cell's read stack, on a Via1-Via4 stack (review D4): off Metal2, RBL no longer lies 0.32 um from the
next column's BL, and on Metal5 it lies farther from the Metal3 rows than on Metal4. The read stack's
RWL and RBL devices are 0.20/0.25, its QB device 0.30/0.25 (review D5: the lines' gate load). No SBL lies beside another SBL; each SBL lies 0.62 um from its own BLB (3.54 fF),
and each cell's RWL strap lies 0.57 um from it. The replica column's RSBL and RRBL are drawn as a data
column's SBL and RBL.

Line capacitances of Magic's extraction (wiring only, devices apart; fF; a middle column and row, 7),
before (CI1, RBL on Metal2), with RBL on Metal4 (CI6) and now (`make pex`, RBL on Metal5, the cell
7.17 um wide):

| line | CI1 | its main couplings in CI1 | CI6 | now | its main couplings now |
|---|---|---|---|---|---|
| RBL | 17.29 | next BL 6.63, VSS 3.83, RWLs 2.84, SBL 1.91 | 12.63 | 12.08 | RWLs 3.41, VSS 2.32, next BL 1.30, WLs 1.10, RBL neighbours 0.89, VDDA 0.57, SBL 0.21 |
| RBL15 (last) | 14.09 | VSS 6.76, SBL 1.91 | 12.54 | 12.04 | VSS 3.68, RWLs 3.42, WLs 0.99, VDDA 0.60, RRBL 0.44, SBL 0.20 |
| RRBL | 13.50 | VSS 7.02, RWLs 2.93, RSBL 1.91, VDDA 1.39 | 11.65 | 11.20 | VSS 4.70, RWLs 3.35, VDDA 2.03, RBL15 0.44, RSBL 0.20 |
| SBL | 9.38 | BLB 3.54, RBL 1.91, RWLs 1.44, VSS 1.04 | 9.36 | 9.42 | BLB 3.56, RWLs 2.49, VSS 1.09, next BL 0.56, VDDA 0.49, RBL 0.21 |
| RSBL | 7.38 | VSS 2.70, RRBL 1.91, RWLs 1.52, VDDA 0.89 | 7.24 | 7.29 | VSS 3.04, RWLs 2.58, VDDA 1.09, RRBL 0.20 |
| BL | 13.81 | previous RBL 6.63, VSS 1.73, BLB 0.41 | 10.22 | 10.15 | WLs 2.00, VSS 1.85, previous RBL 1.30, RWLs 1.29, VDDA 0.96, previous SBL 0.56, BLB 0.41 |
| BLB | 9.28 | SBL 3.54, VSS 1.18, BL 0.41 | 9.37 | 9.39 | SBL 3.56, WLs 1.76, VSS 1.17, VDDA 0.53, RWLs 0.45, BL 0.41 |
| RWL | 18.57 | WL 4.61, RBLs 2.84, RWL pair 2.43, VSS 2.21, SBLs 1.44 | 24.33 | 23.64 | VSS 5.05, WL 4.86, RBLs 3.42, RWL pair 2.74, SBLs 2.49, VDDA 1.25, BLs 1.24 |
| WL | 27.52 | WL pair 8.44, VSS 7.90, RWL 4.60 | 28.27 | 28.37 | WL pair 8.64, VSS 7.96, RWL 4.86, BLs 2.00, BLBs 1.76 |
| all wiring | 1851.8 | | 1859.2 | 1853.4 | |

A read of 0000 swings four RBLs, RRBL, one RWL, four SBLs and RSBL: 146.1 fF of wire before, 131.2 fF
now; the top now holds the array's RRBL at VDDA (review D2: the replica's column device always on, its
RSBL precharge released by the local RPRE), so RRBL no longer swings and a read swings 119.6 fF
(CI6); with RBL on Metal5 and the 7.17 um cell, 116.9 fF (the read of address 63: RBL3, 7, 11, 15
48.3, SBL3, 7, 11, 15 37.6, RSBL 7.3, RWL15 23.8). RWL gained 5.8 fF with the stack's reorder: its
Metal2 strap runs from the stack's lower gate pad (the RWL device is the one next to SBL) up to its
Metal3 line, 1.55 um a cell instead of 0.81.
The GDS is built, never committed; `make layout-png` redraws `doc/array_cell.png` and
`doc/array_corner.png`.

![cell](doc/array_cell.png)

`signoff/array.toml` (kind analog) signs the drawn array off alone: zero DRC markers in the kit's
KLayout deck, an LVS match with `cells/tomxp_array.sp` (3,078 devices, 100 ports), and Magic's
extraction (capacitance, 1853.4 fF of wiring). Its locked row is the read-1 margin with 15 leaking
cells at ff_hot and fs_hot, on the extracted array. A deliberate layout bug
(`tests/faults/replica_qb_from_latch.patch`: the replica's QB gate wired as in a data cell) must fail
its LVS.

`make pex` extracts the array (`signoff extract`) and writes the netlist that the macro benches
simulate, `build/extracted/tomxp_array_reduced.spice` (`tools/reduce_extraction.py`): Magic's
extraction with its 8,050 coupling capacitors under 0.1 fF (10.0 % of the capacitance) split to
ground at both ends. Every net keeps its capacitance and every coupling of 0.1 fF or more, the
lines' named couplings among them, stays a coupling. It halves the time of each macro deck (the
design notes give the figures that the full and the reduced netlist give side by side); signoff takes
it through the array cell's `extracted` key and matches it against the schematic. After each macro
bench, `benches/array_check.py` voids the run unless `tomxp_array` is defined exactly once and
carries capacitance (second review of the plan, case 3).

## Results

Every macro row is judged on the extracted array (the reduced netlist above) with the periphery as
schematic transistors; the block rows (bitcell, column slices, control) on schematic blocks, the
slices with the extraction's line loads. Only the rows marked model come from the model. signoff's own table says
"on the schematic" for every row, because every block but the array is still a schematic. Runs:
- **CI1**: the whole sign-off as `.ci/run` runs it on a fresh clone beside the project (commit
  829554f, 2026-12-24): SIGNOFF OPEN, the only failing rows the read energy and the model step's rows,
  all on `signoff/pending`; the R5 fault caught; `signoff/array.toml` SIGNOFF PASS with its layout
  fault caught. 48.6 minutes on 8 cores.
- **CI2**: the same on commit 526f077, after the read-1 Monte Carlo was halved and the array's
  sign-off moved beside the macro's: 42.4 minutes, the same verdicts and figures.
- **X**: `make crossings` (below). **L**: `signoff sim signoff/tomxp.toml BENCH --corner C`, named in
  the text.
- **M**: `make model` (2026-12-24): the model bench and the setup and hold search at the five
  corners; it wrote `model/tomxp_corners.svh`. **B**: `make bist`'s two parts (the Icarus benches on
  the model at its five corners, and the OpenROAD flow), run by the controller's author before the
  final table; the CI run below reruns both.
- **M2**: `make model` on a fresh clone of commit cffd4f7 beside the project (2026-12-24, 38
  minutes): the model bench, now without its own control run, the control bench and the current
  setup and hold search at the five corners. Every figure of the table came out equal to run M's to
  the last digit (the table's header line names the new command); model_read_access 4.44 to
  10.34 %, model_table and ctrl_table 0 at every corner. `make datasheet` and `make bist` on the same
  clone: exit 0, the datasheet and its PNGs byte-identical.
- **CI3**: the whole sign-off on a fresh clone of commit 5d1ee25 (this step) beside the project:
  `.ci/run` exit 0 in 48.1 minutes (over the 45-minute bar), SIGNOFF OPEN (the read energy only,
  on the pending list), the three faults caught, the array's SIGNOFF PASS. The model rows gave the figures of run M again (access error 4.44 to 10.34 %,
  table_errors 0 at every corner); ctrl_table 0 at every corner; bist failures 0 and reset failures
  0; the flow's slacks 38.09 and 0.086 ns, 0 DRC violations, 200 ns.
- **CI4**: the same on a fresh clone of commit 164792a beside the project (the model bench without
  its own control run): `.ci/run` exit 0 in 54.0 minutes, over the 45-minute bar. SIGNOFF OPEN (the
  read energy only, 238.5 fJ, on the pending list), the three faults caught (370 s), the array's
  SIGNOFF PASS. The worst, least and greatest figure of every row in the sign-off's table equal to
  CI3's (model access error 4.44 to 10.34 %, model_table
  and ctrl_table 0 at every corner, read-0 and read-1 slice margins 305.25 and 210.03 mV). Its
  benches took 377 bench-minutes against CI3's 344 with 8.9 fewer to run: every run took about an
  eighth longer on the same machine that day (func at tt 26.7 against 22.7 minutes); the design notes
  give the floor that the rows set.

- **M3**: `make model` on commit def7361 in the project's checkout (2026-12-25, 58 minutes beside two
  other runs): the model bench, the control bench and the setup and hold search at the five corners
  on the circuits of this release; it wrote `model/tomxp_corners.svh`. Its own model_read_access
  figures (6.80 to 10.75 %) ran the model with the control's times of the table before it; CI5's
  model bench, with M3's table, gives 2.27 to 5.37 % at the four corners it had finished.
- **CI5**: the whole sign-off as `.ci/run` runs it on a fresh clone of commit b98d532 beside the
  project (2026-12-25), on the redrawn cell, the held replica and the lighter control. That run was
  stopped unfinished at the step's end (67 minutes in, its read Monte Carlo half done); every figure
  that it had given was met, and CI6 gives the same ones but where a bench changed between them
  (power 1.137 and 1.138 uW, standby 0.5636 and 0.5635 uA). The project's CI on that release (commit
  763d398) passed in 84.5 minutes.
- **CI6**: the same on a fresh clone of commit 8164eaf (2026-12-25; the circuits of CI5, the cheaper
  func, leak, power and column-slice benches): `.ci/run` exit 0 in 84.7 minutes, over the 45-minute
  bar; SIGNOFF PASS (the spec check's 34 rows met at every corner, 4478 s; the three faults caught,
  589 s), the array's SIGNOFF PASS (its layout fault caught), then the pending list. The tables here give
  its figures where it ran the row.
- **M4**: `make model` on branch h-energy (2026-12-25, 63.0 minutes; the circuits of this release:
  the cell with 0.20 um RWL and RBL read devices and RBL on Metal5, the control in which GO sets ARM):
  the model bench, the control bench and the setup and hold search at the five corners; it wrote
  `model/tomxp_corners.svh`.
- **CI7**: the whole sign-off as `.ci/run` runs it on a fresh clone of commit 5327c4a beside the
  project (2026-12-25, empty HOME): exit 0 in 71.3 minutes, over the 45-minute bar; SIGNOFF PASS
  (the spec check's 34 rows met at every corner, 3722 s; the three faults caught, 543 s), the
  array's SIGNOFF PASS (DRC 0, LVS match, its layout fault caught), then the pending list. The table
  below gives its figures.
- **EMF**: `make energy-map` on commit def7361 (the design notes give its top 15 against EM0's);
  **EM7**: the same on commit 5327c4a (this release).
- Runs of this release (2026-12-25 and 26), each named where its figures stand:
  - **L**: `signoff sim signoff/tomxp.toml BENCH --corner C` runs while designing (the design notes
    give each with its commit), among them **V** (the control with SEND: ctrl at tt, ss_cold and
    ff_hot, read and energy at tt, commit ac3f283) and **E4a, E4c, E4m** (the read deck of a read run
    at tt rerun by hand at reltol 1e-3, with chgtol 1e-16, and with the mended control).
  - **S5**: `make setuphold`'s search at the five corners on the mended control (commit ac3f283,
    52 minutes one corner at a time). **M5**: `make model`'s simulations (model and ctrl at the five
    corners, 13 minutes at four at once, on commit 19f1c23), collected with S5 into
    `model/tomxp_corners.svh`.
  - **C2**: `make curves` (24 sweep points and the ss_cold waveform, 45.3 minutes at three at once).
  - **X8, X8b**: `make crossings` and the control bench at the crossings again (Crossings, below).
  - **CI8**: `.ci/run` on a fresh clone of commit 9d395c0 beside the project, empty HOME, idle 8
    cores: exit 2 in 33.7 minutes. The function run at sf_cold stopped on 'timestep too small' at
    6.01 us (node xdut.xctrl.clkl) and gave no figure, so rows function and function_strobes were
    not measured there; every other row was met at every corner, the faults caught (3 of 3, 344 s),
    the array's SIGNOFF PASS. The design notes give the cause and the fix.
  - **CI9**: the same on commit d40dc7c after that fix: exit 0 in 33.6 minutes
    (2014 s), empty HOME, idle 8 cores; SIGNOFF PASS (38 of 38 rows met at every corner, 1680 s; the
    three faults caught, 326 s), the array's SIGNOFF PASS (its layout fault caught), then the
    pending list and the bench-minutes: 217.9 over 27.9 minutes of runs, ratio 2.22. Every figure
    but the function runs' equals CI8's; the function row at tt moved its slowest flip by 0.002 ns
    with the 10 ns step limit (5.606 against 5.608 ns) and equals CI8's at the other three corners
    that CI8 ran.

Mismatch rows give mean - 3 sigma of 50 fixed-seed samples; the write Monte Carlo row needs every
sample to hold.

| row | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | source | met? |
|---|---|---|---|---|---|---|---|---|
| function (func.bit_errors) | max 0 bits | 0 | 0 | 0 | 0 | 0 | extracted, CI9 | met |
| read_access (read.t_access_ns) | max 60 ns | 10.925 | 43.744 | 3.907 | 19.540 | 6.205 | extracted, CI9 | met |
| hold_snm (snm.hold_snm_mv) | min 60 mV, ss_cold 0 and 70 C |  | 231.5 (0 C), 218.0 (70 C) |  |  |  | schematic, CI9 | met |
| read1_margin (sbl.read1_margin_mv) | min 100 mV, ff_hot and fs_hot |  |  | 271.2 |  | 309.8 | extracted, CI9 | met |
| read_energy (energy.read_fj) | max 200 fJ, tt | 187.07 |  |  |  |  | extracted, CI9 | met |
| sbl_unselected_droop (energy.sbl_droop_mv) | max 20 mV, tt | 1.087 |  |  |  |  | extracted, CI9 | met |
| average_power (power.avg_uw) | max 2 uW, tt | 1.106 |  |  |  |  | extracted, CI9 | met |
| standby_leakage (leak.i_standby_ua) | max 2 uA, ff_hot |  |  | 0.5549 |  |  | extracted, CI9 | met |
| write_margin, stretch (wm.write_margin_mv) | min 40 mV, ss_cold 0 and 70 C |  | 50.5 (0 C), 94.4 (70 C) |  |  |  | schematic, CI9 | met |
| model_read_access (model.access_error_pct) | max 15 % | 4.803 | 2.378 | 5.852 | 2.992 | 5.619 | model against extracted, CI9 | met |
| (model's read access, ns) |  | 11.44 | 44.77 | 4.14 | 20.10 | 6.55 | model, CI9 (table of M5, S5) |  |
| bist_bench (bist.failures) | max 0 | 0 |  |  |  |  | model, Icarus, CI9 | met |
| bist_reset (bist.reset_failures) | max 0 | 0 |  |  |  |  | model, Icarus, CI9 | met |
| bist_setup_slack (flow.setup_slack_ns) | min 0 ns | 38.09 |  |  |  |  | OpenROAD, 1.08 V slow, CI9 | met |
| bist_hold_slack (flow.hold_slack_ns) | min 0 ns | 0.0855 |  |  |  |  | OpenROAD, 1.32 V fast, CI9 | met |
| bist_drc (flow.drc_violations) | max 0 | 0 |  |  |  |  | OpenROAD routed, CI9 | met |
| bist_clock_period (flow.clock_period_ns) | max 200 ns | 200 |  |  |  |  | OpenROAD, CI9 | met |
| bist_paths (project) | max 0 lines | 0 |  |  |  |  | OpenROAD against the committed paths, CI9 | met |
| bist_setup_0v6 (project) | min 20 %, ss_cold |  | 38.9 |  |  |  | kit transistor netlists, CI9 | met |
| bist_hold_0v6 (project) | min 20 %, ff_hot |  |  | 103.0 |  |  | kit transistor netlists, CI9 | met |
| model_table (project) | max 0 figures outside 2 % (times 0.05 ns) | 0 | 0 | 0 | 0 | 0 | model bench against the committed table (M5), CI9 | met |
| ctrl_table (project) | max 0 figures outside 2 % (times 0.05 ns) | 0 | 0 | 0 | 0 | 0 | schematic control against the committed table (M5), CI9 | met |
| ctrl_table_typical (project) | max 0, tt (the fault's row) | 0 |  |  |  |  | schematic control against the committed table (M5), CI9 | met |
| cycle_end (project) | max 0 edges, ss_cold |  | 0 |  |  |  | schematic control against the model, CI9 | met |
| function_typical (project) | max 0 bits, tt | 0 |  |  |  |  | extracted, CI9 | met |
| function_strobes (project) | max 0 reads missed | 0 | 0 | 0 | 0 | 0 | extracted, CI9 | met |
| function_short_clock (project) | max 0 bits, ss_cold (read bench, short phases) |  | 0 |  |  |  | extracted, CI9 | met |
| sbl_overshoot (project) | max 30 mV | 9.73 | 8.34 | 10.57 | 8.97 | 10.74 | extracted, CI9 | met |
| sbl_overshoot_short_low (project) | max 30 mV, 20 ns low phase | 9.73 | 6.66 | 10.57 | 8.91 | 10.74 | extracted, CI9 | met |
| sbl_undershoot (project) | max 50 mV below VSS | 17.35 | 18.64 | 15.11 | 16.25 | 19.38 | extracted, CI9 | met |
| read_access_short_low (project) | max 60 ns, after CE = 0 with a 20 ns low phase | 10.915 | 43.657 | 3.906 | 19.493 | 6.202 | extracted, CI9 | met |
| read_errors (project) | max 0 bits | 0 | 0 | 0 | 0 | 0 | extracted, CI9 | met |
| read0_margin (project) | min 50 mV | 358.4 | 425.0 | 378.2 | 398.3 | 343.6 | extracted, CI9 | met |
| read1_margin_low_supply (project) | min 100 mV at 0.57 V |  |  | 226.6 |  | 257.5 | extracted, CI9 | met |
| halfsel_snm (project) | min 20 mV at 0.57 V, 0 and 70 C |  | 88.4 (0 C), 78.3 (70 C) |  |  | 64.8 (0 C), 50.2 (70 C) | schematic, CI9 | met |
| write_margin_sf (project) | min 0 mV |  |  |  | 46.1 |  | schematic, CI9 | met |
| readmc_read0 (project) | min 30 mV |  | 303.8 |  | 339.9 |  | schematic slice, CI9 | met |
| readmc_read1 (project) | min 30 mV |  |  | 239.3 |  | 282.7 | schematic slice, CI9 | met |
| control_crossing_sf_hot (project) | max 0 errors, sf 0.57 V 70 C |  |  |  | 0 |  | schematic, CI9 | met |
| writemc_errors (project) | max 0, every sample |  | 0 of 50 |  | 0 of 50 |  | schematic slice, CI9 | met |

The drawn array alone (`signoff/array.toml`, CI9): DRC 0 markers, LVS match, extraction 1853.4 fF,
its locked read-1 row met (269.6 mV at ff_hot, 308.2 mV at fs_hot, on Magic's full extraction),
the layout fault caught; area 7,397 um2.

The model rows' figures are CI9's, with the table of runs M5 and S5; the bist rows are judged once
(one Icarus run covers every model corner, and the flow times the kit's own standard-cell corners).

Other figures (CI9, tt unless named): write energy 292.4 fJ and read energy 150.2 fJ a cycle in the
power bench (the mean of two each), WL pulse 8.81 ns; func's slowest cell flip 2.1 ns (ff_hot) to 22.3 ns (ss_cold) before WL
falls; the write Monte Carlo's slowest flip 23.0 ns (ss_cold) and 11.8 ns (sf_cold) before WL falls
over its 50 samples each. Replica ratio r = 1.65 at ss_cold (readmc nominal, M5). Control at ss_cold
(ctrl bench, CI9): CLK to RWL 10.39 ns, CLK to EVAL 10.30 ns, RDONE to SAE 2.88 ns. The read bench's
RSBL lowest -7.9 (sf_cold) to -10.9 mV (fs_hot), SAE 1.11 ns (ff_hot) to 16.4 ns (ss_cold) wide.

### Read energy against the plan's budget

Energy bench at tt, extracted array, reading 0000 at address 63 after 1111 at address 0 (every
address bit changes), by the top's per-block VDD branches: CI1 (the first drawn array), CI5 (the
first redraw, the held replica, the first control trims), CI7 (the release before) and CI9 (this release). The control block drives the EVAL line; the sense block holds the
SBLs, their precharge and the replica sense.

| part (the plan's budget lines) | budget fJ | CI1 fJ | CI5 fJ | CI7 fJ | CI9 fJ |
|---|---|---|---|---|---|
| control: input latches, one-shot, clock input; the EVAL, SAE, RWLEN lines | 30 (+ EVAL line, in the 10 below) | 70.7 | 62.3 | 57.3 | 59.1 |
| input pins | (in the 30 above) | 8.3 | 8.4 | 8.2 | 8.2 |
| row decoder: predecode, SEL, RWL gate, driver and line | 25 | 23.8 | 24.5 | 23.2 | 23.2 |
| column decoder: four RBL drivers and lines, RRBL (now RPRE) | 30 (+ RRBL, in the 20 below) | 66.5 | 45.9 | 40.9 | 41.2 |
| sense: precharge, four SBLs, sense inverters, merge, latches, Q; replica RSBL and its sense | 10 + 25 + 20 + 20 = 75 | 67.4 | 55.7 | 53.4 | 53.6 |
| write drivers (idle in a read) | - | 0.7 | 0.5 | 0.6 | 0.5 |
| array supply VDDA (leakage; the SBL charge comes through the sense block's VDD) | (leakage 5) | 1.1 | 1.2 | 1.4 | 1.3 |
| total | 165 (35 reserve) | 238.5 | 198.6 | 185.0 | **187.1** |

The row is met (limit 200 fJ) after eight recorded attempts (the design notes, with the energy map
before and after, `make energy-map`): the read stack reordered and RBL moved to Metal4 (review D1,
D4), the replica's RRBL held at VDDA with its precharge on a local signal (D2), and a lighter
control (D3). Attempts 9 to 17 took it under the 190 fJ that the read-energy issue asks for: the
cell redrawn at 7.17 um with 0.20/0.25 RWL and RBL read devices and RBL on Metal5 (D4, D5; the
replica's load chosen again from the 50-sample readmc), lighter WEN, EVALB and RWL driver, and a
control in which GO sets ARM, so that the column enables and RDL's reset take ARM alone (D3). The
control is still about twice its budget line; the RBL lines (D6 keeps their drivers) and the read
row's RWL are the largest single branches. The aim of 170 fJ is not reached. This release's control
ends the strobe from itself (SEND, review finding E4), at 1.7 fJ a read in the control (CI9).

### CI time

CI's cost is judged as a ratio, CI's bench-minutes (`tools/bench_minutes.py --ratio` on the run's
folders, which `make test` prints at its end) over the function row's own five runs: machines of
this kind differ by 2x in minutes, and a later one may have two cores, on which CI takes about half
its bench-minutes plus the faults. The bar is 2.0; it was 3.2 before this release (255 bench-minutes
and 38 minutes on an idle machine, 487 and 71.3 minutes in CI7 on a busy one).

| bench | runs | CI9 bench-minutes | before (idle machine) | what it simulates |
|---|---|---|---|---|
| func | 5 | 98.0 (longest 21.1) | 80.5 | the function row: 33 cycles of the whole macro a corner (27 before) |
| read | 5 | 32.2 | 35.3 (8 runs) | the whole macro, 11 cycles with the short CLK phases folded in |
| writemc | 100 | 20.6 | 32.6 | the write slice under mismatch |
| readmc | 200 | 20.4 | 40.9 | the read slice under mismatch |
| ctrl | 6 | 15.1 | 10.6 | the control bench, now also the model's energies and standby |
| model | 5 | 9.4 | 32.8 | the column slice, one short macro read, Icarus |
| the rest | | 22.3 | 22.7 | sbl, leak, power, energy, wm, snm, bistpath, flow, cycleend, bist |
| total | | 217.9 in 27.9 min of runs | 255.4 in 32.8 | ratio 2.22 (3.17) |

CI9 took 33.6 minutes in all (the sign-off's checks 1680 s, the faults 326 s), over the 30-minute
aim and within the 45-minute bar on 8 cores. On two cores it would take about half its
bench-minutes plus the faults, about 115 minutes by that rule (an estimate: no two-core run was
made), against CI's 120.

What this release cut, each measured where it was made (design notes): the model bench's whole-macro
pattern (5.8 us of transient a corner) gave way to one short macro read (2.2 us) with its energies
and leakage from the control bench and the column slice (model 32.8 to about 9.4); the read bench's
three short-phase runs are folded into its one pattern at every corner (eight runs to five, 11
cycles a run against 8: 35.3 to 32.5); the slices' 15 unread rows of a column are one stack (or one
held cell) with its own RWL devices where the column's leakage is judged (readmc 40.9 to about 19,
writemc 32.6 to about 23); the faults are aimed at one-run rows (the swap fault at one read run at
ss_cold, the SAE driver fault at the control's table check at tt alone). What grew: the function
pattern of the specification (27 cycles to 33, the denominator) and the control bench, which now
gives the model's energies, write and standby as well (2600 to 3800 ns a run, six runs: 10.6 to
17.0).

The bar is NOT met: 2.22 against 2.0. Besides the function runs, the read bench (five runs, its
locked row at every corner), the two slices (300 samples that their rows fix), the control bench
and the model bench are most of what is left; the levers measured or named and not built are in the
design notes (the write slice's sense block, 40 % of its devices with about 50 that move; the control
bench's standby tail at its 0.5 ns step; the read slice's read-0 rows running their read alone).

## Crossings

`make crossings` (outside CI) runs each block's shortest bench, nominal, at six crossings of process,
supply and temperature that the five corners do not take; the read bench runs on the extracted
array. Run **X8** (2026-12-26, `tools/crossings.py -j 4` on commit 0a85ca5, this release's circuits
and benches: the mended control, the leaner slices, the folded read pattern) and **X8b** (the control
bench at the six crossings again, `signoff sim ... ctrl --samples 0 --at vdd=V --at temp=T` on commit
0f2900f, after the bench's window was mended); run X7 (2026-12-25, the release before) in brackets
where it differs by more than its last digit:

| block (bench) | ss 0.57 V 70 C | ss 0.66 V 70 C | ff 0.57 V 0 C | ff 0.66 V 0 C | sf 0.57 V 70 C | fs 0.66 V 0 C |
|---|---|---|---|---|---|---|
| bitcell: hold SNM, mV (snm) | 234.6 | 275.9 | 240.0 | 274.7 | 237.0 | 260.7 |
| bitcell: write margin / half-select SNM, mV (wm) | 147.6 / 112.1 | 198.6 / 133.0 | 173.6 / 117.1 | 230.6 / 133.3 | 142.6 / 125.8 | 234.6 / 121.6 |
| sense and replica: read-0 / read-1 margin, mV; Q errors (readmc) | 345.4 / 225.8; 0 | 388.8 / 273.4; 0 | 324.7 / 246.6; 0 | 368.7 / 292.8; 0 | 382.3 / 186.8; 0 | 331.9 / 331.7; 0 |
| write path: errors; slowest flip before WL falls, ns (writemc) | 0; 18.0 | 0; 8.1 | 0; 5.3 | 0; 3.0 | 0; 8.9 | 0; 5.1 |
| control with decoders and write drivers: errors (ctrl; X8b) | 0 | 0 | 0 (X8: **1**, the bench's window; see below) | 0 | 0 | 0 |
| decoders and write drivers: errors (periph) | 0 | 0 | 0 | 0 | 0 | 0 |
| macro, extracted array: access ns; bit errors; read-0 margin, overshoot mV (read) | 25.0; 0; 371.8, 9.4 (378.8, 9.2) | 11.9; 0; 403.6, 11.0 (408.1) | 7.8; 0; 328.7, 9.1 (330.5) | 4.5; 0; 370.2, 11.1 | 12.7; 0; 387.7, 9.3 (389.9) | 7.6; 0; 342.5, 10.8 (346.0) |

Every block's figure meets its check at every crossing (X8, and X8b for the control). In X8 the
script still reported the control at all six crossings: at five of them only because the new row
ctrl_table_typical, like ctrl_table, has no figure off the table's corners (the script now counts
both rows as off-table rows there), and at ff, 0.57 V, 0 C because the control bench counted one
RBLEN pulse in a write's low phase, the pulse on the previous cycle's WE that its header allows,
0.06 ns after the time from which it counted; the bench now leaves out a rise while WE's latch still
holds the previous WE (design notes), and X8b reads 0 errors at all six. The read bench's read-0
margins are a few mV lower than X7's: the sense trip is read from a ramp over the longer, folded
pattern. The snm, wm, readmc and writemc figures here are nominal; their mismatch rows run at the
corners.

## Commands

- `make test`: the README's test command, which `.ci/run` calls: the unit tests (`make unit`), the
  generated files checked against their generators, the array drawn and extracted (`make pex`),
  `signoff run signoff/tomxp.toml` (the macro and its blocks), `signoff run signoff/array.toml` (the
  drawn array alone), then the list of what is not met or not built yet (`signoff/pending`) and the
  sign-off's bench-minutes with their ratio to the function row's own runs
  (`tools/bench_minutes.py --ratio`).
- `make unit`: the tests of the measurement code (`tests/unit/`, Python's unittest, under a second,
  no simulator): the model bench's table row and access error, the setup and hold bisection, the
  energy map's sums, the figure reader, the model table's writer and reader, the bench-minute count
  and its ratio; each with a known answer, a worst picked in both orders and a missing or garbled
  input that must fail.
- `make typ`: func and read at tt on the extracted array, printing their figures.
- `make corners`: the macro benches over the five corners; `make mc`: the mismatch rows.
- `make layout`, `make layout-png`, `make pex`: the drawn array, its pictures, its extraction.
- `make crossings`: the blocks' shortest benches at six crossings of process, supply and temperature
  (outside CI; results below).
- `make netlists` and `make check-generated`: the generated array schematic, slice line loads, macro
  decks, write Monte Carlo deck and .ic files, and the check that the committed ones are current.
- `make setuphold`: the setup and hold search (`benches/setuphold.py`) at the five corners, into
  `build/signoff/make/setuphold`; make reruns it only when the control, the decoders, the write
  drivers or the search change (run S5 took 52 minutes one corner at a time, beside other work).
- `make model`: the model bench (`benches/model.py`) and the control bench at the five corners, then
  `model/tomxp_corners.svh` written from them and the setup and hold search's results (about 20
  minutes at four runs at once, run M5).
- `make bist`: the controller's Icarus benches on the model at its five corners
  (`tb/run_bist.py`), the stock OpenROAD flow (`flow/run_flow.py`, in `build/flow`; it fails when the
  routed design's worst timing paths differ from the committed `flow/bistpath_paths.txt`), then those
  paths simulated from the kit's standard-cell transistor netlists at ss_cold (setup) and ff_hot
  (hold) (`benches/bistpath.py`, review finding D11). `make bistpaths` rewrites the committed paths
  after a change to the controller or its flow.
- `make energy-map`: the energy bench at tt with every top-level periphery gate on its own supply
  branch (`tools/energy_map.py`, a copy under `build/energy_map/`, about 5 minutes, outside CI),
  printed sorted, its sum checked against the block parts within 1 % (review finding D10).
- `python3 tools/bench_minutes.py [--ratio] [build/signoff/tomxp/spec]`: after a sign-off, each
  bench's runs, their summed minutes and the longest, from the run folders' start and end times,
  and with `--ratio` the total over the function row's own runs (the CI time figures here).
- `make curves`: the datasheet's sweeps (read access and energy against VDD at 0, 27 and 70 C; one
  read's waveforms at ss_cold), outside CI; `make datasheet` redraws the PNGs from the committed
  CSVs and writes `doc/datasheet.md` from `doc/datasheet.in.md` and the model table.

## Tools

The project needs `signoff`, the project's sign-off tool (on PATH); ngspice 45 with the IHP SG13G2
kit under `$PDK_ROOT/ihp-sg13g2` (its compiled PSP models); KLayout's Python module (`klayout.db`,
for the layout script); Magic and Netgen (which signoff runs for LVS and extraction); Python 3; make;
git. `signoff` supplies the kit's models, the corners and the mismatch seeds to every bench; no deck
loads the kit itself.

Icarus Verilog (`iverilog`, `vvp`) runs the model and the controller's benches; OpenROAD with
OpenROAD-flow-scripts in `$FLOW_HOME` (platform ihp-sg13g2, `sg13g2_stdcell`) runs the controller's
flow; `make datasheet` needs matplotlib (it installs it with pip when missing).

Only a last line `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every item
that failed is on `signoff/pending`. The macro's sign-off ends there while the controller's timing at
0.6 V stands on that list as a `tool:` row (the kit's standard cells have no Liberty below 1.08 V;
an own check, the bistpath bench, stands in).

## Files

- `cells/`: one block a file (`tomxp_bitcell`, `tomxp_array`, `tomxp_rowdec`, `tomxp_coldec`,
  `tomxp_wdrv`, `tomxp_sense`, `tomxp_ctrl`), the top `tomxp.sp` and `tomxp_wireload.sp` (the line
  loads of the column-slice benches, from the extraction). The array schematic and the wire load are
  generated by `tools/gen_netlists.py`.
- `layout/tomxp_array.py`: the drawn array (klayout.db).
- `benches/`: `devices.sp` (Id and FO4), the block benches `ctrl.sp`, `periph.sp`, `readmc.sp`,
  `snm.sp`, `wm.sp`, the write Monte Carlo `writemc.sp` (generated by `gen_writemc.py`), and the macro
  benches func, read, sbl, energy, power and leak, generated with their `.ic` files (`benches/ic/`)
  by `benches/gen_decks.py`; `array_check.py`, the macro benches' check of the array they simulate.
- `tools/`: `gen_netlists.py`, `reduce_extraction.py` (the netlist the macro benches simulate),
  `crossings.py` (`make crossings`), `curves.py` and `plot_curves.py` (the datasheet's curves),
  `datasheet.py` (`doc/datasheet.md`), `energy_map.py` (`make energy-map`).
- `model/`: `tomxp.sv` (the timed real-number model), `tomxp_corners.svh` (its per-corner table,
  generated by `make model`), `table.py` (the table's fields, where each comes from, and the model's
  equations), `tomxp_read_tb.sv` (the short macro read's pattern on the model), `tomxp_cycle_tb.sv`
  (the cycle-end check's edges on the model).
- `benches/model.py` (the model bench), `benches/model.sp` (its short macro read, generated),
  `benches/setuphold.py` and `setuphold.sp` (setup and hold), `benches/ctrl_table.py` (the control
  bench's check against the model table), `benches/cycle_end.py` (the cycle-end check: the control
  bench's circuit and the model on the same edges around the model's cycle end, ss_cold).
- `rtl/tomxp_bist.sv` (the March C- controller), `tb/` (its self-checking and reset benches and
  `run_bist.py`), `flow/` (the OpenROAD flow's configuration, constraints, `run_flow.py`, `paths.tcl`
  and the committed worst paths `bistpath_paths.txt`, generated by `run_flow.py`), and
  `benches/bistpath.py` (those paths simulated from the kit's transistor netlists at 0.6 V).
- `signoff/`: `tomxp.toml` (the macro), `array.toml` (the drawn array), the locked
  `tomxp.limits.toml` and `array.limits.toml`, and `pending`.
- `doc/`: `design-notes.md` (each failure: what failed, its cause, its fix; the attempts at missed
  rows), `design_review.rst` (the review table), `plan-changes.md` (the plan's changes after the
  first cut and their review), and the array's pictures.
- `tests/faults/`: deliberate test bugs that the sign-off plants: `swap_q_bits.patch` (review finding
  R5: Q1 and Q0 swapped in the top; the read bench must catch it), `replica_qb_from_latch.patch`
  (the replica's QB gate wired as in a data cell; the array's LVS must catch it),
  `sae_driver_narrow.patch` (the SAE driver's pMOS at 0.15 um for 1.50 um; the control bench's
  check against the model table at tt must catch it) and `bist_write_before_read.patch` (the
  controller's march elements write before they read; the self-checking bench must catch it).
- `tests/unit/`: the unit tests (`make unit`); `tests/cases/`: their inputs, written by the project
  (figure logs, a model table's runs, energy-map outputs).
- `doc/datasheet.md` (generated) and `doc/datasheet.in.md` (its text), `doc/curves/` (the curves'
  data) and the curves' PNGs.

