# tomxp design notes

Each design failure met while building the macro: what failed, its cause, its fix. Figures name the
run that made them (`signoff sim signoff/tomxp.toml BENCH --corner C`) and come from the schematic
unless marked otherwise.

## Control (tomxp_ctrl)

- **EVAL fell together with RWLEN, not before it.** ctrl bench at tt: `t_eval_first_ns = -0.06`.
  Cause: EVAL was NOR2(GOB, GODB) plus two drivers, four stages from GO, the same depth as RWLEN from
  GO through the delay chain. Fix: EVAL = NAND2(GO, GOD) and one 2x driver, two stages from GO:
  `t_eval_first_ns = 0.63` at tt, and RWL falls two decoder gates later still.
- **The plan's one-shot, cleared while CLK is low, aborts a cycle whose CLK high time is short**
  (second review of the plan, case 1). Cause: a level clear cannot tell a power-up state from a
  running cycle. Fix: GO is a register with D tied high, clocked by the gated clock and reset only by
  END (RDONE caught and delayed); END clears its master latch too, so a reset released while CLK is
  high cannot restart the cycle, and a false cycle at power-up also ends by RDONE. ctrl bench at tt:
  with a 20 ns high phase the read strobe comes at 29.4 ns and the write pulse lasts 19.8 ns, the same
  as with a 100 ns high phase (`t_short_sae_ns`, `short_wl_pulse_ns` against `t_sae_ns`, `wl_pulse_ns`),
  with the control at its first sizes; at its final sizes 27.7 ns and 18.1 ns, again equal for both phases.
- **The SAE pulse was a runt at ff_hot** (sense block's column-slice bench, readmc at ff_hot:
  `q_errors = 1`; pulse 0.4 ns wide, peaking at 0.54 V). Cause: END was RDL through two inverters,
  three gates from the latch's set to SAE falling. Fix: END through four inverters, five gates.

### The corners step: control, decoders and write drivers rebuilt

The first cut's read access at ss_cold (147.8 ns; 14 gates from CLK to RWL) led to the changed plan
(the plan changes document, sections 2 to 4): inputs held in latches that are open in the CLK low
phase, predecode and RBL before the edge, two gates from CLK to RWLEN. Figures from
`signoff sim signoff/tomxp.toml ctrl --corner C` (control with the decoders and write drivers, lumped
line loads), schematic.
- **ARM raised WEN with the previous write's WE in a read's low phase** (ctrl at ss_cold, 3 errors).
  Cause: ARM was set straight by OPEN, before WE's latch (a transmission gate and two inverters) had
  passed the new WE. Fix: ARM is set by OPD, OPEN two gates later.
- **ARM and RBLEN rose once in the CE = 0 cycle that followed a read** (ctrl at tt). Cause: CEL
  follows CE only a latch delay after CLK falls, so a CE that falls with CLK left the latches open for
  that delay. Fix: the CE pin itself is an input of OPEN's NOR3 too.
- **SBL overshoot with a 20 ns low phase** (read at ss_cold, 180 ns CLK high phase:
  `sbl_overshoot_mv` 119.7 mV). Cause: with a short low phase the RBLs were still rising at the edge,
  and EVAL released their SBLs while RBL coupled onto them. Fix: EVAL also waits for RDY, RREN
  delayed through an inverter whose pull-up runs through an always-on 0.15/3.0 pMOS, about as long as
  the enables' way to the RBL lines.
- **EVAL fell 15 ns after SAE at ss_cold** with 0.30 pMOS in the EVAL gate (OAI211), which lengthened
  every cycle. Fix: its pMOS at 0.80.
- **A 3.0 um s1 pMOS on RWLEN cost 2.5 fJ a cycle** (ctrl at tt) for nothing on the timed path: it
  only holds RWLEN high. Fix: 0.30.
- **The enables pulse on stale inputs in the low phase** (ctrl at ff_hot: RBLEN after a read, WEN
  after a write, 4 bench errors). Cause: the input latches are open through the low phase once a
  cycle has ended, so where the inputs change after CLK falls (the bench's short-phase cycles, 5 ns
  after CLK falls) the previous WE passes until the new one arrives. No WL, RWL, EVAL or SAE moves in
  the low phase, so this is energy only, not a fault: the bench now counts enable pulses from the
  cycle's input change and judges the lines at RDONE (0 errors at tt, ss_cold and ff_hot).
- **A read with no RBL after a CE = 0 cycle with a 20 ns low phase** (read at ss_cold with a 180 ns
  CLK high phase, extracted array: `bit_errors` 2, EVAL never rose in that cycle's window). Cause:
  OPEN waited for CEL, the CE latch's output, which rose 8.5 ns after CLK fell; OPEN then rose 17 ns
  after CLK fell and the edge closed it 3 ns later, too soon to set ARM, and RBLEN followed ARM alone.
  Fix: OPEN takes the CE pin (not CEL), and RBLEN and WEN, like RREN, also rise with GO: a cycle whose
  low phase was too short still raises its lines, and EVAL waits for them (RDY). Read at ss_cold with
  a 180 ns and a 20 ns high phase: 0 bit errors, overshoot -1.3 and 3.3 mV (extracted array).
- **Crossings: the ctrl bench counted one error at sf, 0.57 V, 70 C** (`make crossings`: `rblen rose 1
  times in the cycle of the edge at 200 ns, expected 0`). Cause: the bench starts from .ic, and its
  first enable window began at 0 ns, so a pulse of RBLEN while the block settled from that start state
  (EVAL, RWL and WL low: no SBL or cell moves) was counted. Fix, in the bench: the first window starts
  at 100 ns; the one-shot's own pulses are still counted from the first edge. ctrl at sf_cold, 0.57 V,
  70 C: errors = 0. The case is kept as the project row control_crossing_sf_hot.
- The row decoder, column decoder and write drivers are written as gate subcircuits with their size
  reasons once and one instance a row or column (the first cut typed 312 devices one by one); the row
  select SEL = NOR2(PLB, PHB) settles in the low phase, and after the edge only the enable travels
  (one NAND2 and the driver).
- **The datasheet's power-up condition did not hold** (one run of the whole macro from 0 V at
  ss_cold, outside the project's benches: a write on the first rising edge was lost). Cause: the
  control has no reset, and a GO latch that comes up part-way starts a weak false cycle that ends
  only through the replica. Fix: none in the circuit; the datasheet (section 5) asks for CE low in
  the first two cycles after the supplies settle.

## Bitcell (tomxp_bitcell)

- No design failure: the first cut (pull-down 0.80, access 0.50) met every bitcell row; it was cut to
  pull-down 0.60 and access 0.40 to lower the write half-select current and the WL load, and still
  meets them (snm and wm benches, 50 samples; figures in the README).
- **Bench faults on the way, fixed in the benches:** a `dc` sweep end given as a vector did not
  substitute (fixed sweep end, the swept line clamped at 0 V); a measure lived only in its own
  analysis's plot and was lost after the second sweep (read back as `dc1.NAME`); with a +-0.7 V sweep
  the forced node left the rails in the tails and a broken test cell showed a false lobe of -312 mV
  (points outside 0..VDD masked out).

## Row decoder, column decoder, write drivers

Figures from `signoff sim signoff/tomxp.toml periph --corner C` (the unit bench, lumped loads).
- **ss_cold far too slow with minimum-L nMOS** (RWLEN to RWL 14.8 ns, RBLEN to RBL 13.2 ns). Cause: at
  ss_cold an nMOS at L = 0.13 carries less than half of one at L = 0.18 (reverse short-channel effect:
  1.33 against 3.1 uA at 0.40 um), and three-stacks of 0.30/0.13 starve. Fix: every decoder nMOS at
  L = 0.18 and wider pMOS drivers: 5.7 and 5.5 ns.
- **WL fell 15 ns after WLEN at ss_cold.** Cause: the minimum NAND3 pMOS (0.20/0.13) charged the
  driver's gate slowly. Fix: a larger enable pMOS only (WL 0.50, RWL 0.20); the predecode pMOS only
  hold and stay minimum.
- **Half-selected BL/BLB drooped to 0.43 V at tt and drew 465 fJ in a 20 ns write** (12 cells against
  a 0.40/0.13 hold pMOS). Fix: hold pMOS 0.15/0.30, 274 fJ; the line that droops is on the cell's 0 side,
  which steadies the cell. Cost: BL restores in 10 ns at tt and 31 ns at ss_cold after a write.
- **Missed budget lines, still open:** column decode read energy 47.6 fJ against 30 (four RBL lines
  of about 22 fF each cost 32 fJ alone), row decode 28.1 fJ against 25, RBL rise 5.5 ns against 5 at
  ss_cold. They count against the 35 fJ reserve of the read budget; the measured total is in the README.

## Sense block (tomxp_sense)

Figures from `signoff sim signoff/tomxp.toml readmc --corner C` (column slice, ideal control).
- **Read 0 took 115 ns at ss_cold and nearly stalled at sf_cold.** Cause: a 0.15/1.0 keeper carried
  177 nA against 275 nA of stack at ss_cold (518 against 525 at sf_cold). Fix: a minimum switch gated
  by SO in series with a 0.15/3.0 limiter: 40 nA keeper against 279 nA stack at ss_cold.
- **The sense output was slow.** Cause: the long keeper gate (about 4 fF) sat on SO, and near
  threshold SO moves only once SBL is near 0.15 V. Fix: the keeper's minimum switch keeps SO light;
  the sense pMOS is 1.0 um.
- **The latch missed the strobe** (`q_errors = 7`). Cause: a three-gate SAE pulse and a slow latch.
  Fix: a two-stage latch with its own output buffer, a 2x SAEB inverter, and the five-gate pulse above.
- **A low-trip replica did not track:** r was 1.1-1.4 at ss_cold but 2.7 at ff_hot, and one mismatch
  sample's RDONE came 30 ns late. Cause: the data sense already needs SBL near 0 V at ss_cold; a weak
  pMOS stage is slow and mismatch-sensitive. Fix: the replica sense is a copy of the data column on
  RSBL, loaded by eight off nMOS (16 um of drain): r = 1.67 to 1.76 over the corners.
- **SBL restored too slowly** with a 0.15 um EVAL precharge (0.17 V after 50 ns at ss_cold). Fix: 0.40 um.
- **Still open: read access at ss_cold.** A nominal cell takes 43 ns from EVAL to flip the sense output
  there and the replica 71 ns to RDONE, against the plan's 30 ns for the replica: the 60 ns row cannot be
  met at ss_cold with this cell and SBL load (about 22 fF). To be worked in the corners step.

### The corners step: sense block

Figures from `signoff sim signoff/tomxp.toml readmc --corner C` (column slice), schematic.
- **The EVAL precharge fought the cell's stack at the end of a read.** With the control's new order
  EVAL falls first, while RWL and RBL are still up; a 0.40 um EVAL precharge straight on SBL then drew
  about 2.5 uA a column at tt for two gate delays. Fix: the EVAL precharge is a minimum device in series
  with the keeper switch, which SO has turned off in a read 0.
- **A set/reset output latch on SAE alone was slower** (SAE to Q 7.0 ns at ss_cold, against 6.4 ns):
  its stacks fight the cross-coupled pMOS and leave NL 50 to 100 mV off the rail. Kept: a clocked
  inverter latch on SAE and SAEB.
- **The replica's load set its tail under mismatch.** 16 um of extra drain on RSBL gave r = 1.63 and
  EVAL to RDONE 24.2 ns at ss_cold; 12 um gives r = 1.50 there. A lighter load takes the latch inputs'
  settling before SAE (mean - 3 sigma over 50 samples at ss_cold) below zero, because the replica's
  own mismatch (2.0 ns sigma of 22.6) sets that sigma. r is therefore chosen from readmc (the latch
  inputs settle 2.9 ns before SAE rises in the worst of 50 samples at ss_cold) and writemc (the slowest
  mismatched flip still ends 31.7 ns before WL falls, nominal ss_cold).

## Drawn array (layout/tomxp_array.py)

Figures from `signoff run signoff/array.toml` (DRC, LVS) and `make pex` (Magic's extraction,
capacitance only), and from `signoff sim signoff/tomxp.toml BENCH` on the extracted array.
- **DRC: Act.c, V1.c1 and M1.b in the first drawing** (the kit's KLayout deck): the pull-down's
  diffusion widening, the dummy tie's via landing and a first-metal notch. Fixed in the script: zero
  markers.
- **SBL 16.42 fF in the first extraction, 11.07 fF of it to BLB**: the two Metal2 tracks were 0.22 um
  apart. Fix: the tracks moved and the cell widened from 6.72 to 7.12 um: SBL 9.19 fF in the cell's
  column (9.38 fF with the replica side), 3.54 fF to its own BLB (0.62 um apart) and 1.91 fF to its own
  RBL (1.18 um apart). No SBL lies beside another SBL.
- **RWL 21.7 fF, 9.3 fF of it to WL**: the RWL Metal3 track moved away from WL: 18.6 fF (4.60 fF to WL).
- **RBL moved nearer SBL was tried and reverted**: RBL 15.3 fF but SBL 10.0 fF, and the coupling that
  lifts SBL when RBL rises grew.
- **The read bench's .ic failed on the extracted array** ('.ic syntax error'): the extracted netlist is
  flat, so the cells' nodes are xr<R>_xc<C>_q rather than xr<R>.xc<C>.q. The .ic generator writes the
  flat names (benches/ic/gen_ic.py), so the macro benches now run only on the extracted array.
- **ngspice keeps the first of two definitions of a subcircuit** ('redefinition of .subckt, ignored'),
  so with a stray schematic array only one of the two copies is simulated, and which one depends on the order of the includes: benches/array_check.py, run
  after each macro bench, counts the definitions of tomxp_array in the run's netlists and sums its
  capacitors, and voids the run when there is not exactly one definition or no capacitance (second
  review of the plan, case 3; extracted sbl at tt: 1 definition, 1851.8 fF).

### The core cell redrawn for the read energy (review D1, D4)

What changed: the read stack is ordered SBL-[RWL]-X-[RBL]-Y-[QB]-VSS (was SBL-[RBL]-X-[RWL]-Y-[QB])
in the one drawn core, the replica (RSBL-[RWL]-X-[RRBL]-Y-[VDDA]), the dummy, the schematic
(cells/tomxp_bitcell.sp, tools/gen_netlists.py) and readmc's stack copy; the sizes stay 0.30/0.25
(D5). RBL and RRBL left their Metal2 track (0.32 um from the next column's BL) for a Metal4 line over
each cell's read stack, on a Via1-Via2-Via3 stack with 0.38 um Metal2 and Metal3 pads. The first gate
(now RWL) keeps its contact below the stack, so RWL reaches its Metal3 line by a Metal2 strap beside
SBL; the second gate (now RBL) is contacted above the stack, under its via stack. Why: with RBL on top,
the column's 16 RBL devices dumped their charge onto the discharged SBL as RBL fell (SBL to -198 mV,
RSBL to -146 mV at tt), and RBL's wire (17.3 fF, 6.63 of it to the next BL) cost more than its gates.
Figures: `signoff run signoff/array.toml` (DRC, LVS, extraction, read-1 row, layout fault) and
`signoff sim signoff/tomxp.toml BENCH` on the extracted array, runs in build/array/.
- **The RWL strap 0.21 um from SBL (the first drawing of this change)**: the strap ran at 0.21 um
  (M2.b) from the SBL track for 1.55 um a cell: SBL 13.00 fF (6.17 of it to the 16 RWLs, 0.39 a row),
  RSBL 10.91, RWL 26.54, against 9.38, 7.38 and 18.57 before; RBL 11.20. Fix: RWL's Via1 moved right
  along its gate pad (Metal1 pad widened to it) and RBL's via stack with it, 0.21 um from the strap:
  the strap 0.57 um from SBL. Extraction (make pex): SBL 9.36 fF, RSBL 7.24, RBL 12.63 (RBL15 12.54),
  RRBL 11.65, RWL 24.33, BL 10.22; 1859.2 fF of wiring. RWL stays 5.8 fF over its old figure: its strap
  now runs from the lower gate pad, 1.55 um a cell instead of 0.81. A read of 0000 swings 131.2 fF of
  these lines against 146.1 before.
- **The planted layout fault no longer applied** (array run 1: SIGNOFF FAIL on faults, 'patch exited
  with 1'): its context lines moved with the new replica wiring. Fix: the patch's context only; array
  run 2 (`signoff run signoff/array.toml -j 1`): SIGNOFF PASS, DRC 0 markers, LVS match, the fault
  caught by LVS, read-1 margin 271.4 mV at ff_hot and 310.0 mV at fs_hot (full extraction).
- **The energy deck stops on 'timestep too small' at 12.82 ns** (node xdut.xctrl.clkl, while the
  uic start settles; bit_errors 12, no read_fj) with the new array, in both drawings above and with a
  10 ns step limit as well as 20 ns; the read, sbl and readmc decks run. The same deck with
  `vntol=1e-5`, or with a 0.1 ns print step, runs through, and the two give the same figures to 0.01
  fJ. Fix: the energy deck takes the 0.1 ns first step (benches/gen_decks.py). With the control and
  replica changes of attempts 5 and 6 merged, the deck as it was also ran through (run E6:
  `signoff sim signoff/tomxp.toml energy --corner tt` on commit 3cfbcf6, 205.28 fJ); the first step
  stays, since the stop came from the uic start and not from the circuit.
- **Energy at tt** (energy deck with vntol 1e-5, build/array/evntol_1; 0.1 ns print step,
  build/array/etstep_1): read_fj 214.9 fJ against 238.5 (the read of 0000 at address 63): control
  70.7 (70.7), inputs 8.3 (8.3), row decoder 24.9 (23.8), column decoder 52.7 (66.5), sense 56.6
  (67.4), write drivers 0.5 (0.7), VDDA 1.2 (1.1); the read of 1111 192.4. sbl_droop_mv 1.16
  (limit 20; 1.10 before): the charge that an unselected column's X takes from SBL when RWL rises
  (D1's cost) does not show against the keeper.
- **SBL undershoot** (by hand from the raw data of the same run): the most negative selected SBL
  (SBL3, 7, 11, 15, which the decks select for address 63) after RBL falls: -19.0 mV at tt, against
  -198 mV; RSBL -13.3 mV against -146 mV. In the read bench at tt (the committed deck with a write
  line added, build/array/readraw_1; the same figures as read_tt_1): -20.2 mV (SBL8 and SBL12, reads of
  0000), RSBL -13.5 mV.
- **SBL overshoot rose**: 10.3 mV at tt and 8.8 mV at ss_cold in the read bench (2.2 and 1.1 before;
  limit 30): the RWL device now sits on SBL, so the selected row's RWL couples its gate overlap and
  strap (0.16 fF a row of wire) onto every SBL of the row when it rises.
- Read bench (build/array/read_tt_1, read_ss_cold_1): access 10.32 ns at tt (10.94) and 39.52 ns at
  ss_cold (40.98; limit 60); read-0 margin 361.7 and 437.6 mV; no read errors; the short low phase
  at ss_cold 2.5 mV of overshoot. sbl at ff_hot (build/array/sbl_ff_hot_1): read-1 margin 273.0 mV
  (272.6), 227.8 mV at 0.57 V (227.5).
- power at tt (the committed deck, build/array/power_tt_1; it runs through): average 1.20 uW (1.30),
  read 175.9 fJ and write 305.1 fJ a cycle (the mean of four each; 190.6 and 329.4), a CE = 0 cycle
  9.7 fJ, WL pulse 7.8 ns (8.5), no errors.
- leak at ff_hot (build/array/leak_ff_hot_1): standby 0.557 uA (0.557; limit 2).
- readmc at ss_cold, nominal (`--samples 0`, build/array/readmc_ss_cold_nom), with the new stack and
  wire loads: read-0 margin 337.55 mV (337.50), read-1 margin 234.45 mV (224.16), strobe 35.66 ns
  (38.03), r 1.600 (1.510: EVAL to SO 13.07 ns, EVAL to RDONE 20.92 ns), sense energy 50.53 fJ
  (58.38), no errors. The 50-sample rows (readmc_read0, readmc_read1) were not run.
- The column-slice wire loads (cells/tomxp_wireload.sp) take the new extraction's figures and the
  new neighbours: SBL-RBL 0.22 fF, RBL-next BL 1.31, SBL-next BL 0.57, RRBL-RSBL 0.23, WL-RWL 4.82.

## Macro benches

- **A full-macro read took over 15 minutes at tt.** Cause: the sense trip was taken by a 1 mV DC sweep,
  and every point of a DC sweep solves the whole macro (about 3,700 PSP devices, 20-60 ms an
  iteration); the operating point then needed source stepping. Fix: the trip is read from a copy of the
  sense column whose input ramps slowly through the whole transient, and the transient starts from
  the .ic state (uic) with the control's one-shot set to idle: 4 minutes for the read bench at tt.
- **'Timestep too small' with the control's clock buffer named** (nodes xdut.xctrl.clkb, gckb) aborted
  func and energy at tt (0.818 us), and func and read at sf_cold (0.509 and 1.109 us), in the first
  whole sign-off run. The deck fails at the same time point every run; at tt it is the moment RDONE
  starts to rise, right after a 1.9 ns step. Cause: with a 5 ns step limit the integrator stepped over
  the start of the replica sense's fast edge and could not shrink back. `maxord=2` and `rshunt=1e12`
  alone did not help; trapezoidal integration passed that deck but failed func at ss_cold with a
  180 ns CLK high phase (5.23 us). Fix: gear (`maxord=2`) with a 1 ns step limit, which passed the tt
  deck through 0.83 us in 3.5 minutes against 2.3 with the 5 ns limit. The circuit's own part in this
  (which device model the solver stalls on) is not yet found.
- **The write Monte Carlo bench's first runs failed** (writemc at ss_cold): started with uic, RDONE
  stayed high from the start state, and a 5 ns gap between its windows did not clear RDL at ss_cold.
  Fix: no uic (an operating point first), the first window at 20 ns, a 50 ns low gap between windows.
  A 5 ns step limit in place of the 0.5 ns print step: 32 s a run against about 120, the same figures.
- **The macro benches were slow on the extracted array.** The extracted array holds 11,729
  capacitors, 10,262 of them between two signal nets; each Newton iteration of the read bench at tt
  took 54 ms against 31 ms with every coupling capacitor split to ground (a timing experiment, not a
  bench), and the 1 ns step limit forced a point every nanosecond through idle stretches: 97 s to
  400 ns. With a 20 ns step limit the same deck took 53 s, and the whole read deck (1600 ns) gave the
  same figures as with 1 ns (access 10.764 against 10.760 ns, read-0 margin 360.10 mV both,
  overshoot 5.16 against 5.14 mV). With the new control no 'timestep too small' stops it. ngspice's
  KLU solver was tried and was slower than SPARSE (over 10 minutes against 53 s to 400 ns).
- **reltol 1e-3 stops on 'timestep too small'** at 829.9 ns of the read deck at tt (node
  xdut.xctrl.clkl, the control's clock input inverter), where reltol 1e-4 runs through: the benches
  keep 1e-4. This is the same node family that the first cut's 'timestep too small' named, and
  1e-4 with gear passes every deck run here; the device model behind it is not found.
- **The column-slice Monte Carlo took 72 s a sample** (readmc at ss_cold, 50 samples, 60 CPU minutes
  a corner); 12.6 s of it was the trip's DC sweep, 101 points each solving the whole slice. A 10 mV
  sweep over 0.15 to 0.55 V gives trips within 0.5 mV at half the cost. A 10 ns transient step limit
  was tried there and was slower (the same iterations, 57 s against 22 s under the same load), so the
  slice keeps its 2 ns limit.
- **'Timestep too small' in func at ss_cold with the 20 ns step limit** (326.1 ns, node
  xdut.xctrl.clkl, at the moment the first write's input latches open: DOPEN, WE's latch and ARM
  switch there). The deck failed there on every run; a larger gmin (1e-11) or abstol (1e-10) did not
  help; a 10 ns step limit, vntol 1e-5 or rshunt 1e12 each ran through. Cause, as far as found: nodes
  that only off devices touch (the stack nodes of unselected cells, latch nodes between two off
  transmission gates, the series nodes of stacks) have almost no conductance to anything in the
  kit's models, so the circuit matrix is close to singular when many devices switch at once. Fix:
  rshunt 1e12 (1 pA/V from every node to ground) in every macro bench: at most 9.3 nA over the about
  14,000 nodes (2 % of the standby current at ff_hot) and 1.0 fJ a cycle at tt, on the side of the
  limits. The function deck at ss_cold ran past that point with it (14.7 CPU minutes, stopped there to
  free the cores, not run to its end); CI1 then ran every macro deck with it, none stopping.
- **The function deck timed out at tt** on Magic's full extraction (over 30 minutes, the default time-out;
  the 20 ns step limit, the control before the fixes above; part of that time was the nested
  expression below, found later). Cause: the array's 10,262 coupling
  capacitors, 7,988 of them under 0.1 fF (9.7 % of its capacitance), make each Newton iteration
  about twice as costly (75 s against 35 s to 400 ns of a read deck, the same 241 time points and
  1,150 iterations, both decks run together). Fix: the macro benches simulate Magic's extraction
  with its couplings under 0.1 fF split to VSS at both ends (tools/reduce_extraction.py, through the
  array cell's `extracted` key, which signoff matches against the schematic); every net keeps its
  capacitance and every coupling of 0.1 fF or more stays. Read at tt on both netlists (the same
  control): access 10.944 against 10.947 ns, read-0 margin 360.01 against 360.03 mV, overshoot 2.19
  against 4.70 mV (the overshoot is the figure that the small couplings move; both far under 30 mV).
  The func bench's time-out is raised to 60 minutes.
- **The column-slice Monte Carlo cost 150 CPU minutes of the sign-off** (readmc, 200 runs of about
  45 s on 8 busy cores). Cause: each of its 90 unread cells (rows 1 to 15 of the five data columns and
  the replica column) carried its whole latch and access devices, 540 devices that no read moves.
  Fix: those rows keep the cell's read stack only (the bitcell's three devices and names), with QB
  held at the stored value's rail; row 0's cells, the ones read, stay whole bitcells. readmc at
  ss_cold, nominal: every printed figure equal to the last digit (trips 337.55 mV, read-0 margin
  337.50 mV, read-1 margin 224.16 mV, strobe 38.03 ns, r 1.510, sense energy 58.38 fJ), in 10.6 s
  against 28.3 s. Under mismatch the samples draw differently (fewer devices take the seeds), so the
  Monte Carlo figures are a new draw.
- **The function deck held ngspice for over 40 minutes after its transient** (the first whole
  sign-off of this step: every func run hit the 60-minute time-out; its transient had ended after
  about 23 minutes). Cause: the slowest-flip figure was one nested expression of 72 two-argument
  min() calls, and ngspice's evaluation of a nested expression doubles with each level. Fix: the
  generator folds such figures one pair at a time (`let m = min(m, x)`), in func and in read. CI1:
  func 24.8 minutes at the longest, 0 bit errors at the five corners.
- **CI1 took 48.6 minutes** (bar 45), 305 bench-minutes on 8 cores, the read runs with a short
  CLK phase last, then the fault's two read runs and the array's sign-off one after the other. Fix:
  readmc's read-1 row runs only its read (`part = 1`: 160 ns of transient, not 365; ff_hot nominal:
  read-1 margin 245.4 mV, q_errors 0), the rows with long runs come first in the configuration, and
  `make test` runs the array's sign-off beside the macro's. CI2 (commit 526f077): 42.4 minutes.
- **The leak bench left CE at 1 after its read** (first sign-off run): with CLK held high, the rising
  edge at 0.8 us started one more read before the 2 us settling, and the standby state was taken with
  CE = 1 rather than the CE = 0 that the bench defines. Fix: one CE = 0 cycle after the read, so the
  held clock edge finds CE = 0. The first run's 0.450 uA at ff_hot came from the faulty bench;
  the fixed bench gives 0.450 uA as well (leak ff_hot, 0.449 uA with every cell 0 and CLK low).

## Model, model bench and self-test

- **The model bench's own ngspice runs found no transistor model** (benches/model.py at tt, run by
  hand with signoff's header and netlist): "Unknown model type psp103va". Cause: the kit's MOS models
  are compiled PSP (OSDI), which ngspice loads from a `.spiceinit` in the folder it runs in; signoff
  provides that for its own decks, not for a command's. Fix: the bench writes a `.spiceinit` with the
  kit's two PSP OSDI files into its run folder and fails when they are missing.
- **The model's hold check missed a change in the clock edge's own time step** (found by the
  self-test bench's author on a controller that launched on the rising edge: the march failed
  functionally while the model counted no violation). Cause: the check required the change to come
  strictly after the edge (`now > t_edge`), so the ideal-edge race of review finding R10 went
  unflagged. Fix: `now >= t_edge`; a change in the edge's time step is a setup violation when the
  edge's block runs after it, a hold violation when it runs before.
- **Icarus 13 quirks met by the self-test benches** (no design change): `$isunknown` on a
  concatenation returned 1 even for `00` (the benches use a reduction XOR); comparing a `parameter
  string` with a literal of another length in a localparam expression crashed the compiler; a reset
  that starts at 0 gives no negedge event (the benches start it at X).
- **Two keeper slips planted first were caught by no short row** (read at ss_cold and sf_cold, sbl at
  ff_hot and fs_hot, each with a patched copy of the sense block): the keeper's current limiter at
  L = 0.3 um in place of 3.0 um gave no bit error, access 43.4 ns at ss_cold (41.0) and 23.0 ns at
  sf_cold (18.4); at the minimum 0.13 um, 32.6 ns at sf_cold, still no error (the keeper switch in
  series still loses to the 0.30/0.25 stack); at 30 um (a keeper ten times weaker), read-1 margins
  272.8 and 309.0 mV at ff_hot and fs_hot, as without it (the strobe comes 4.9 and 7.8 ns after CLK,
  too soon for the column's leakage to matter). Only the model bench's table check would see them,
  and a fault on it reruns the whole model bench at five corners (some 10 minutes each). The planted
  circuit fault is therefore a slip in the control, whose part of the table the control bench checks
  alone (row ctrl_table): the SAE driver's pMOS at 0.15 um in place of 1.50 um.

- **The setup and hold search costs 16 to 31 CPU minutes a corner** (setuphold, make model: 1119 s at
  tt, 1831 s at ss_cold; about 1000 Newton iterations a trial at about 5 ms, 17 trials a lane, 12
  rounds), against an aim of 1.5. Cause: every trial is a transient of the control block with its
  decoders and drivers at reltol 1e-4 (1e-3 moved the row-address setup by up to 0.2 ns). Fix, for
  now: CI does not run it; `make model` does, and the model bench takes setup and hold from the
  committed table. Ways to cut it (not tried): 0.1 ns resolution, dropping the write cycles' column
  lanes.
- **Setup at ss_cold exceeds a 20 ns CLK low phase** (setuphold at ss_cold, make model): WE 23.9 ns,
  the column address 20.9 ns, because the RBL rise counts in the setup. Inputs that change with the
  falling edge of a 20 ns low phase then miss their cycle. At 5 MHz with the self-test's launch on
  the falling edge there are 100 ns; the datasheet gives the figure. The data latches close a gate
  after the address latches, so D's hold is the longest (6.6 ns at ss_cold) and its setup negative.
- **The model deck's energy windows at ss_cold** (make model): a read's cycle ends 121 ns after its
  edge, past its window's end at 100 ns, so its SBL restore lands in the next cycle's window: read
  178.9 fJ and CE = 0 cycle 59.2 fJ at ss_cold. Not mended: the window is the energy bench's
  definition; the datasheet says so beside the figures.
- **The setup and hold bench changed after the make model run** (its author's last edits: a
  contradiction between two trials resolved on the safe side, and the waveform file deleted once
  read). The committed table's setup and hold come from the run before; its author reran one round
  (CE falling, tt) with the new code and got the same figures. The only contradiction seen in that
  run (D3 and D1 falling hold at sf_cold) was under 0.02 ns, on a lane that is not the worst.
  Run M2 (`make model` on a fresh clone of cffd4f7, the current setup and hold code at all five
  corners) gave every setup and hold figure of the table again, to the last digit.

- **The model's energies at ss_cold split a read across two windows** (review finding D8; model
  table of run M2: read 178.9 fJ, low, and the CE = 0 cycle 59.2 fJ, high, against 8.1 fJ at
  sf_cold). Cause: each operation was one 200 ns window from the input change before its edge, and a
  read at ss_cold ends 121 ns after its edge, so its SBL restore fell into the next (CE = 0) window.
  Fix: the model deck adds a quiet CE = 0 cycle after the one that follows the read, and a write
  (0000 over 1111 at address 1, every address bit changing) followed by a CE = 0 cycle; an
  operation's energy is its window plus the idle window after it, less the quiet idle window, which
  is also the table's CE = 0 figure. First check (run D8a: `signoff sim signoff/tomxp.toml model
  --corner ss_cold` on the circuits of commit 638c1a5, the write then at address 62 after 62):
  CE = 0 cycle 2.81 fJ (within twice sf_cold's 8.1), read 235.3 fJ (sense 72.1 against 30.2). The
  write was then moved to address 1 so that every address bit changes, as in the writes it replaces
  (the table's figures come from `make model` on the changed circuits, below).
- **The datasheet's power column was 1000 times too large** (review finding D7: 1462.06 uW at tt for
  1.46). Cause: fJ per 200 ns was multiplied by 1000 / 200; 1 fJ per ns is 1 uW. Fix: fJ / 200 ns
  read as uW / 200 in tools/datasheet.py (`make datasheet`).
- **CI3 took 48.1 minutes** (bar 45; commit 5d1ee25): 344 bench-minutes over 43.5 minutes of
  benches on 8 cores, every core busy throughout, then 4.5 minutes of faults (the swap_q_bits
  fault's two read runs at ss_cold set it). The model step added about 50 bench-minutes: the model
  bench (five runs of 7.5 to 8.3 minutes, 1.6 to 2.0 of them its own run of the control bench), the
  control bench at the five corners for ctrl_table, the flow and the fault's five control runs. Fix:
  the model bench no longer runs the control bench; it takes the control's times from the committed
  table, which the control bench's own runs check in the same sign-off (row ctrl_table, the same
  0.05 ns), and `make model` writes them from those runs (8.9 bench-minutes less). Tried, none kept
  (each against the same run under the same load unless said; the read deck's trials are ngspice
  runs by hand on a copy of CI3's run folder, the extracted array; the control bench's likewise, a
  schematic; the slice's single samples likewise, and its 200-run trials `signoff sim
  signoff/tomxp.toml readmc` with a patched deck, schematic slices):
  - ngspice's KLU solver on the read deck at tt: slower again (33 ns of transient while SPARSE reached
    706 ns).
  - reltol 1e-3 on the read deck at tt (CI3's deck, run by hand): 139 s against 259 s, but six wrong
    Q bits and no access figure: the benches keep 1e-4.
  - The control bench with a 2 ns step limit in place of 0.5 ns (ctrl tt): 86 s against 113 s, but
    RDONE to SAE moved from 0.838 to 0.811 ns, over half the table's 0.05 ns: kept at 0.5 ns.
  - The column slice's operating points (readmc): at the cold corners every operating point (the trip
    sweep's first point, the keeper op, the transient's start) fails Newton, dynamic and true gmin
    stepping and is found by source stepping, about a third of a run. gminsteps=0 (straight to source
    stepping): 3 of 100 cold samples failed (source stepping or the transient's start). gminsteps=2
    (classic gmin stepping only): sf_cold sample 16's source stepping failed and ngspice fell back to
    a transient operating point, read-0 margin 173.6 against 332.2 mV. rshunt 1e15: the 200 runs took
    85 bench-minutes against 47 to 48 for the two runs above, with 162 runs still failing a stepping.
    `.nodeset` at the .ic values, itl1 400 and 1000, and a sweep from the top end did not avoid the
    failures. The slice keeps ngspice's default path; that its operating point at the cold corners
    rests on source stepping after two failed gmin steppings is a weak point, noted and not mended.
  - The model deck's 3 us standby tail: 13 s of its 386 s at tt (a quiet circuit takes few steps), so
    shortening it gains nothing.
  What is left: 335 bench-minutes of rows that the specification and the reviews fix (the function
  bench at five corners is 115, the two column-slice Monte Carlo benches 115), about 42 minutes on
  8 cores before the faults.
- **CI4 took 54.0 minutes** (commit 164792a, the cut above in): 377 bench-minutes over 47.4 minutes of
  benches, then 6.2 minutes of faults, every figure as in CI3. The same benches ran about an eighth
  slower than in CI3 (func 25.7 to 27.9 minutes against 22.0 to 24.7; read 4.6 to 5.7 against 4.3
  to 5.0), so the cut did not show. The worst, least and greatest figure of every row in the
  sign-off's table came out as in CI3. Not mended: at CI3's speed the rows' own runs need about 42
  minutes of benches and 4.5 of faults, so the 45-minute bar holds at best by a minute or two, and
  not on a slower day. What would move it: a leaner write Monte Carlo slice (it carries the whole
  sense block and 32 whole cells, 53 bench-minutes) and a cheaper column-slice operating point (a
  third of each cold read-0 sample), or a decision on the bar or on which review rows CI runs.

## Read energy from the energy map (review of the closed macro, D1 to D11)

`make energy-map` (tools/energy_map.py, review finding D10) runs the energy bench at tt on a copy of
the periphery under build/energy_map/ in which every top-level instance of the five periphery blocks
has its own 0 V supply branch, and prints the energy of each branch over the bench's two measured
windows, sorted, with each block's sum against the block's part (within 1 %, or it fails).

**Map before** (run EM0: `make energy-map` on commit bee80e0, extracted array, schematic periphery,
tt; read of 0000 at address 63 after 1111 at address 0, read_fj 238.46 fJ; every block's branches
equal to its part to 0.01 fJ). Top 15:

| # | fJ | block | instance | what it drives |
|---|---|---|---|---|
| 1 | 52.30 | coldec | xp3 | position 3: RSB NAND3 and the four RBL drivers with their lines (RBL15, 11, 7, 3) |
| 2 | 13.71 | rowdec | xr15 | row 15: its RWL NAND2, driver and line |
| 3 | 13.55 | sense | xrc | replica column sense: RSBL precharge, keeper, sense inverter, 12 um of extra drain |
| 4 | 12.38 | ctrl | xgo | the GO register with RWLEN (16 row NAND2 inputs) |
| 5 | 10.65 | coldec | xrr2 | RRBL driver and line (16 replica read gates) |
| 6-9 | 9.40, 9.39, 9.39, 9.39 | sense | xc15, xc7, xc3, xc11 | the four selected columns: SBL restore, sense inverter |
| 10 | 4.12 | rowdec | xph0 | predecoder high NAND2 |
| 11 | 3.91 | rowdec | xpl0 | predecoder low NAND2 |
| 12 | 3.68 | ctrl | xla0 | CA0 input latch |
| 13 | 3.50 | ctrl | xla1 | CA1 input latch |
| 14 | 3.40 | ctrl | xevb | EVALB (OAI211) |
| 15 | 3.11 | ctrl | xrb | RBLEN (AOI21) |

The other 122 branches: 54.3 fJ (ctrl 36.5 of them). Pins 8.31, array supply 1.09 fJ.

**Map after** (run EMF: `make energy-map` on commit def7361, the redrawn array with the replica and
control changes of attempts 5 to 8; read_fj 198.56 fJ; every block's branches equal to its part to
0.01 fJ). Top 15:

| # | fJ | block | instance | what it drives | before |
|---|---|---|---|---|---|
| 1 | 40.88 | coldec | xp3 | position 3: RSB NAND3 and the four RBL drivers with their lines, now on Metal4 | 52.30 |
| 2 | 14.57 | rowdec | xr15 | row 15: its RWL NAND2, driver and line (24.3 fF: the strap from the lower gate pad) | 13.71 |
| 3 | 10.93 | sense | xrc | replica column sense, RSBL no longer below VSS | 13.55 |
| 4 | 9.55 | ctrl | xgo | the GO register with RWLEN | 12.38 |
| 5-8 | 7.18, 7.18, 7.18, 7.13 | sense | xc7, xc3, xc11, xc15 | the four selected columns (SBL restored from -20 mV, not -198) | 9.39 to 9.40 |
| 9 | 4.10 | rowdec | xph0 | predecoder high NAND2 | 4.12 |
| 10 | 3.90 | rowdec | xpl0 | predecoder low NAND2 | 3.91 |
| 11 | 3.62 | ctrl | xamb | ARMB (NOR2; it now also drives RDL's AOI21) | 3.10 |
| 12 | 3.06 | ctrl | xrb | RBLEN (AOI21) | 3.11 |
| 13 | 2.99 | ctrl | xevb | EVALB (OAI211) | 3.40 |
| 14 | 2.92 | ctrl | xla0 | CA0 input latch | 3.68 |
| 15 | 2.77 | ctrl | xgob | GOB (it now also drives RDL's AOI21) | 2.38 |

The other 121 branches: 61.0 fJ. Pins 8.40, array supply 1.23 fJ. The RRBL buffer (10.65 fJ before)
is now the RPRE buffer, 2.48 fJ. Between the two maps (runs named in "Rows missed: attempts
recorded", attempts 4 to 8, and "The core cell redrawn for the read energy"): the redraw of the core
cell took 23.6 fJ (238.5 to 214.9: column decoder 13.8, sense 10.8, row decoder +1.1), the replica
held on with the first control trims 9.6 (to 205.3), the lighter control and decoder inputs 6.7 (to
198.6).

- **A lever dropped before it was tried: the latch's VSS islands.** The drawn cell's ring and replica
  rows hold 726 devices whose drain, gate and source are all at VSS (the dummies and the replica cells' unpowered
  latches). A copy of the reduced extraction without them (2352 devices left, their nets tied to VSS,
  capacitances kept) was refused by the sign-off's match of extraction against layout ("not an
  extraction of this cell: sg13_lv_nmos: 1840 in the layout, 2394 in the schematic"): the benches
  simulate what is drawn, so the lever is the drawing, not the netlist. They draw no charge in a read
  in any case (array supply 1.09 fJ); it was a simulation-time lever only.

- **CI time, a looser time-step control tried** (run by hand on copies of signoff's run folders,
  this step's circuits before the redraw): trtol 14 in place of ngspice's 7. The write Monte Carlo's
  sample 1 at ss_cold: 53 s against 64 s, flip slack 34.81 against 34.44 ns; the model deck's first
  1600 ns at ss_cold (the read bench's pattern): 6.5 against 7.7 minutes, but the access 41.95
  against 41.20 ns, 15 times the control table's 0.05 ns. Not kept: the benches keep ngspice's
  default trtol. `uic` on the write Monte Carlo (no operating point): 2 write errors, its RDL latch
  started wrong; not kept. The trapezoidal rule in place of gear order 2 on the same 1600 ns of the
  model deck: 4.9 against 7.7 minutes, but the access 41.73 ns against 41.20, where a reference run
  with gear and reltol 1e-5 (19.8 minutes) gives 40.68: gear at 1e-4 is 0.52 ns off the reference,
  the trapezoidal rule 1.05. On the read bench at ss_cold (all three CLK phases, extracted array, run
  by signoff on a branch) it saved little (6.9 against 7.3 minutes, other runs beside both). Not
  kept: the benches keep gear order 2.

- **CI5 went over the 45-minute bar again** (commit b98d532, fresh clone beside the project, still
  running at 47 minutes when this was written, with the write and read Monte Carlo benches and the
  faults to come). Every figure it had given by then was met (README, run CI5). Not mended: the rows'
  runs are what they were in CI4 plus the bistpath bench and three model-deck cycles; the levers
  named under CI4 (a leaner write Monte Carlo slice, a cheaper column-slice operating point) were not
  built in this step, and the time-step trials above changed figures.

- **CI5 took 84.5 minutes** (the whole sign-off after that step, green; its run folders on this
  machine, read by `tools/bench_minutes.py`, give 538 bench-minutes in the 67 minutes that they
  cover: func 190.5 in five runs, the longest 40.7 minutes; writemc 90.3 in 100; readmc 71.9 in
  101 of its 200; model 59.6; read 57.9 in eight; ctrl 21.5; leak 13.2 and power 11.6 in one run
  each; sbl 7.0; wm 6.2; energy 4.1; flow 2.7; snm 1.4). Where a macro run's time goes (the read
  deck at tt, its first 600 ns, run alone by hand with `rusage`): 4179 PSP devices (3078 of them the
  extracted array's), 14539 equations, 2440 Newton iterations over 467 time points (105 rejected),
  97 s, of which 79 s loading the devices (33 ms an iteration, about 8 us a device) and 15 s the
  matrix. The time step is set by the charge tolerance: over the first 800 ns, chgtol 1e-15 (the
  default is 1e-14) took 2.8 times the time points and moved the strobe by 0.05 ns; 1e-13 and 1e-12
  lost or shifted the reads (SAE of the first read missing; Q3 20 ns late), so the default is close
  to the loosest that reads right; vntol 1e-5, abstol 1e-11 and itl4 20 moved the time by under 5 %
  and nothing else. None kept: a cycle of the whole macro costs what it costs, and CI moves only with
  fewer macro cycles, fewer runs or lighter slices. Changes (runs L, alone beside two to four other
  runs):
  - func reads the preset checkerboard at its eight addresses and writes only its inverse (a write
    of the checkerboard word over itself flipped nothing), and keeps one bit-order word (0011 at
    address 62: it tells Q3 from Q1 and Q2 from Q0; 0101 at address 1 repeated the read bench's):
    27 cycles against 37. func at tt: 24.9 minutes, 0 bit errors, flip slack 4.803 ns (4.802 with
    the 37 cycles, CI5).
  - leak takes CLK low and then high in one transient for each stored value (CLK rises 3 us after
    the last cycle with CE = 0 latched, as the held-high runs had it rise at the cycle's end): two
    transients against four. leak at ff_hot: 6.2 minutes against 13.2; i_standby_ua 0.56351 against
    0.56358 (each of the four figures within 0.1 nA of CI5's).
  - power averages two write-read pairs (1111 then 0000 written at address 63, each read back)
    against four: 6.5 minutes against 11.6; avg_uw 1.138 against 1.137, e_write_fj 293.65 against
    293.51, e_read_fj 161.61 against 161.49.
  - readmc's cold operating points cost two thirds of a run (ss_cold seed 1 by hand, CI5's deck:
    54.2 s, of which the trip sweep 10.0, the keeper window's own operating point 15.7 and the
    transient 27.1, about 12.6 of it its start; every operating point failed Newton and both gmin
    steppings and source stepping found it). Cause: the bistable parts (the five whole cells, the
    output latches, RDL) had no first guess under mismatch; a guess for the latches alone or the
    cells alone did not help, nor 1e12 ohm on the stacks' floating nodes. Fix: `.nodeset` for all of
    them, and the keeper window's currents read from the trip sweep (the copies at the trip follow
    the forcing node; quadratic through the three nearest points, within 5e-5 of the operating
    point that it replaces, itself solved to 1e-4). ss_cold seed 1: 24.5 s against 56.3 (-56 %); the
    hot corners' runs save nothing (their operating points converged already: ff_hot part 1 seed 1
    19.8 s against 19.5). Bench, 200 runs: about 4430 s against about 7550 s (-41 %; two runs at a
    time beside other work). Same draws (no device added or moved): nominal figures at ss_cold
    equal but i_keep_trip_na (40.402298 to 40.402276); at sf_cold, ff_hot and fs_hot the margins
    within 3e-6, times within 5e-5, the sense energies within 2.5e-4, i_col_strobe_na (a net leakage
    near zero) within 4 %. Rows (50 samples): read-0 at ss_cold 305.41 mV against 305.43 (CI5), at
    sf_cold 342.14 against 342.15 on the 43 seeds that CI5 had finished (341.48 on all 50); read-1
    at ff_hot 242.62 and fs_hot 286.47 mV (the old deck was not run there at 50 samples; seeds 1 and
    2 at ff_hot gave its figures to 1e-3 mV); q_errors 0 everywhere. Seed by seed at ss_cold the
    trips moved -0.19 to +0.47 mV (inside the sweep's 0.5 mV step) and seed 33's read-0 times by up
    to 1.2 % (EVAL to SO0 13.02 to 12.86 ns): the stacks' X and Y nodes, touched only by off
    devices, start the transient wherever the solver stopped. 4 of the 100 cold runs still fell back
    to source stepping once (CI5: 89 in its 50 ss_cold runs).
  - writemc: rows 1 to 15 of the two columns are held cells (the bitcell's access pair and read
    stack with Q and QB at the stored value's rails: their WL never rises, so their latches cannot
    move and load no line) and the replica's rows 1 to 15 read stacks, as readmc has them: 709
    devices against 919. Nominal ss_cold 36.2 s against 50.9 (-29 %), seed 1 38.4 against 59.2 s
    (-35 %), the same iterations; nominal figures at ss_cold and sf_cold equal. write_errors now
    checks 5 values, not 35: the 30 held cells are no longer checked for flips (their WL never
    rises; the function bench probes all 256 cells of the macro). Rows on the new draws: 0 errors in
    41 samples at ss_cold (flip slack least 22.41 ns) and in 25 at sf_cold (10.57 ns), stopped at
    the step's deadline; CI gives the 50. **Failure:** a leaner slice (the write drivers' own column
    subcircuits, 607 devices, -39 %) left the row writemc_errors "not measured": signoff measures a
    row only on a bench that instantiates the row's cell (tomxp_wdrv). Fix: the whole block back.
  **Result, CI6** (commit 8164eaf, fresh clone beside the project): green, 84.7 minutes (the faults 9.8 of them), still over
  the bar: 587 bench-minutes (func 180.3, readmc 93.1, writemc 86.6, read 74.9, model 73.6, ctrl
  26.1, the rest 52) over 74.3 minutes of runs, then the faults. The cuts hardly showed: func at tt
  took 36 minutes in CI6 with 27 cycles against 38 in CI5 with 37; leak 9.8 and power 10.1
  minutes against 6.2 and 6.5 alone beside three to five other runs; writemc 52 s and readmc 28 s a
  sample against 39 and 24 in their author's runs. Cause: a macro run is memory-bound (about 350
  MB; 4179 PSP devices, each with its own copies of the kit's model cards, 20,895 in all, touched at
  every Newton iteration; the machine has 8 MB of L3 for its 8 cores), and eight at once each run
  about 1.5 times slower than three to five at once. Not mended: the runs that the rows need are
  what they are, and signoff orders runs by row (the locked rows first), so the light column slices
  cannot fill in beside the macro runs. What would move it: fewer devices in a macro run (the 726
  dummy and unpowered replica-latch devices, 17 % of them, whose removal is a drawing decision, see
  "A lever dropped before it was tried"), or a decision on the bar for this machine.

- **CI time, reltol 1e-3 tried again** (the read deck at tt on a copy of CI6's run folder, run by
  hand beside other runs): it ran through this time, but read 6 wrong bits (t_access not measured),
  in 4592 Newton iterations over 538 time points (272 s): looser Newton tolerances cost iterations
  and break the reads. The benches keep 1e-4. What a CI run costs, counted: the locked function row
  alone is 5.6 us of whole-macro transient at each of the five corners (28 us), about 125
  bench-minutes alone and 180 in CI6; the rows' macro benches together are about 80 us (func 28,
  model 29, read 12.8, the rest 10), some 360 bench-minutes in CI, and the slices about 220. The
  45-minute bar on 8 cores holds about 360 bench-minutes at CI's eightfold load, and the 200
  bench-minutes that a two-core machine would need are less than the function row's own runs.

- **CI7 took 71.3 minutes** (commit 5327c4a, green; over the 45-minute bar): 487 bench-minutes over
  61.8 minutes of runs (func 153.2, readmc 75.1, writemc 70.1, read 64.1, model 59.2, ctrl 21.2, the
  rest 43.8), then the faults (9.1 minutes). Each bench took 14 to 21 % less than in CI6 with the
  same benches and the same device count; the cause was not measured. Not mended: see the count
  above; CI within 45 minutes stays unmet, as does the 200 bench-minute aim for a two-core machine.

- **`make crossings` counted the control as missing at all six crossings** (run X7, this release):
  the ctrl bench's errors were 0 at each, but each `signoff sim` exited 1, because the bench's row
  ctrl_table (benches/ctrl_table.py, against the committed model table) is not measured off the
  five corners, and tools/crossings.py counts any non-zero exit as a miss. Cause: ctrl_table was
  added after run X, and the script was not changed with it. Not mended in this step; the README's
  crossings table gives the figures and says so.

## Rows missed: attempts recorded

- **Read energy, attempt 1** (energy tt, schematic): 279.7 fJ reading 0000 with the control at the
  FO4 inverter's sizes; its part was 113.9 fJ (budget 30 for registers, one-shot and clock). Cause:
  every control gate at n 0.40 / p 0.80 and 2x drivers, charged about twice a cycle. Change: the unit
  gate halved (n 0.20 / p 0.40, transmission gates 0.20): 232.9 fJ, the control's part 66.5 fJ. Still
  over 200 fJ: the sense block's part is 94.2 fJ (budget lines 55 to 65) and the column decoder's 50.4
  (budget 30: four RBL lines of about 22 fF).
- **Read energy, attempt 2** (energy tt, Magic's full extraction of the drawn array): 244.1 fJ with the
  corners step's circuits: the latch-based control (inputs in the low phase, no registers), an earlier
  strobe (SAE two gates after RDONE), the replica's extra drain cut from 16 to 12 um, the EVAL
  precharge in series with the keeper switch. Parts: control 72.6, column decoder 66.7, sense 70.2,
  row decoder 23.8, pins 9.1, array supply 1.1 fJ. The sense block fell by 24 fJ, but the drawn array's
  lines added their wire (RBL 17.3 fF each) and the control stayed at 73 fJ: about 40 of its nodes move
  once a cycle (an estimate from the ctrl bench's node voltages and device areas: GO 14 fF, ARMB 14,
  SB 12, CLK 12, RDLB 11, OPEN 10, OPENB 9 fF and so on).
- **Read energy, attempt 3** (energy tt, full extraction): 237.0 fJ with the control's widest gates
  off the CLK-to-RWL path narrowed (SB 1.00/1.00 to 0.60/0.70, GO 0.80 to 0.50, OPEN 1.20 to 0.80 and
  its inverter, ARMB, RREN) and the output latch and its SAEB inverter narrowed: control 69.1 fJ
  (ctrl bench 73.3 to 70.3 fJ; CLK to EVAL 10.1 to 12.0 ns at ss_cold), sense 67.4 fJ (readmc at tt
  70.9 to 68.2 fJ; SAE to Q 1.58 to 1.79 ns). What remains is structural: the four RBL lines (16 read
  gates of 0.30/0.25 and 17.3 fF of wire each, about 58 fJ), four SBLs and RSBL swung fully in a read
  0 (about 35 fJ), and the control's some 40 nodes. Meeting 200 fJ needs a narrower read device on
  RBL (a redrawn cell) or a control with fewer nodes per cycle; the row stays on signoff/pending with
  this figure. On the reduced extraction, with the later fix of the control's OPEN and enables,
  CI1 gives 238.5 fJ (control 70.7, column decoder 66.5, sense 67.4 fJ).
- **Read energy, attempt 4: the replica stopped by RDL (review finding D2, the logic route)** (energy
  tt, reduced extraction, before the array's D1/D4 redraw; energy bench run as the energy map, every
  top-level periphery gate on its own supply branch): RREN = (ARM or GO) and not RDL into the RRBL
  buffer, SAE = (RDONE or RDL) and RGO (an OAI21, so RDL holds SAE once RDONE falls), RDY from ARM or
  GO: 238.97 fJ against 238.46 (control 72.9, column decoder 65.8, sense 66.4 fJ). The replica column
  fell from 13.55 to 12.66 fJ and the RRBL buffer from 10.65 to 10.20, while the control gained 2.2
  (the new NOR2, the OAI21, RDL's larger load). Cause: RRBL still swings once a cycle (its 13.5 fF of
  wire and 16 gates are the buffer's 12 fJ), and RSBL still fell to -108 mV at ss_cold (read
  ss_cold: rsbl_min_mv -107.6; access 41.24 ns, SAE 14.8 ns wide, 0 bit errors at both short CLK
  phases): five gates lie between RDONE and RRBL's fall, and RRBL's fall itself couples RSBL below
  VSS. **It also broke the control bench at tt** (ctrl tt, errors 2: WEN rose in the cycles of the
  edges at 2000 and 2400 ns). Cause: RDL now cleared as soon as ARM and GO fell (RDONE had already
  fallen), about 5 ns earlier than when it waited for the replica's restore, so after the 20 ns high
  phase of the write at 1800 ns the input latches opened at 1823.2 ns, 2.2 ns after CLK fell and
  before the WE pin changed (1825.5 ns): ARM rose at 1825.8 ns with the old WE and WEN pulsed (no WL
  moves; energy only, but inside the bench's window). Not kept: neither gain nor a clean bench.
- **Read energy, attempt 5: RRBL held high, RSBL's precharge on a local signal (D2), and a lighter row
  enable and EVALB (D3)** (energy tt, the same array as attempt 4): 226.94 fJ: control 68.2, column
  decoder 57.6, sense 67.6, row decoder 23.5, pins 8.3, array supply 1.1 fJ. The array's RRBL is tied
  to VDDA at the top (no layout change: the drawn line stays, static), so the replica discharges RSBL
  whenever its row's RWL is high; RSBL's precharge is gated by RPRE, RREN through the column decoder's
  buffer cut from p 1.50/n 0.50 to p 0.60/n 0.30 (one 0.40 gate and an estimated 5 fF of wire), which
  stays high from the low phase until ARM falls after RWL, so precharge and stack never conduct
  together. The RRBL buffer fell from 12.3 to 2.5 fJ, and RSBL no longer goes below VSS (read
  ss_cold: rsbl_min_mv -4.0). The control: RWLEN's driver pMOS 1.60 to 1.20 and the row gates'
  enable inputs 0.30/0.20 to 0.20/0.15 (the GO register with RWLEN 12.38 to 10.65 fJ), EVALB's GO
  and RDY pMOS 0.80 to 0.30 (3.40 to 3.02 fJ). Control bench at ss_cold: CLK to RWL 10.02 ns, CLK to
  EVAL 10.68 ns (11.93 in the table: EVALB lighter), errors 0. Read ss_cold: access 41.79 ns, 0 bit
  errors with 20 and 180 ns high phases, overshoot 1.6 and 0.05 mV, SAE 16.1 ns wide. signoff
  reported row sbl_overshoot_short_low as not measured there: a figure of 0.05 mV looks to it like
  one printed in volts (it suggests `as_printed` on the bench); the figure is right, and not mended.
- **Read energy, attempt 6: attempt 5 on the redrawn array** (energy tt, the array of branch h-array
  merged: read stack SBL-[RWL]-X-[RBL]-Y-[QB]-VSS, RBL on Metal4; energy bench as the energy map):
  205.29 fJ: control 68.2, column decoder 45.9, sense 56.6, row decoder 24.6, pins 8.3, array supply
  1.2 fJ. Top branches: column position 3 (its four RBL drivers and lines) 40.7, the read row 14.6,
  the replica column 10.9, the GO register with RWLEN 10.7, the four selected columns 7.2 each, the
  predecoders 4.1 and 3.9, the CA latches 3.7 and 3.5, RBLEN 3.1, ARMB 3.1, EVALB 3.0 fJ. Read ss_cold:
  access 40.42 ns, 0 bit errors with 100, 20 and 180 ns high phases, overshoot 9.4 mV (4.4 mV with
  the 20 ns low phase), undershoot at most 20.0 mV, RSBL at least -9.4 mV, SAE 16.1 ns wide. Still over 200 fJ, and the control at 68 fJ
  against its 30: what is left there is some 45 nodes of 1 to 4 fJ that each cycle moves (the latches
  with the decoders' inputs, the one-shot's ARM, GO, RDL, END and EVAL paths) and RWLEN; meeting 30
  needs a control with fewer nodes, not narrower gates. The replica's r, chosen again on this array
  (readmc ss_cold, 50 samples, the load kept at 12 um): the latch inputs settle 3.1 ns before SAE at
  mean - 3 sigma (9.0 ns mean, 2.0 sigma, 4.9 least; 0.4 ns before), read-0 margin mean - 3 sigma
  305 mV, r 1.60 mean. Read ff_hot with a 20 ns high phase: access 3.78 ns, 0 bit errors, SAE 1.14 ns
  wide, overshoot 12.1 mV. Not tried for lack of time: the column
  decoder predecoded like the row decoder (SEL = NOR2 of the address lines in the low phase, then
  NAND2(enable, SEL)): an estimated 3 fJ off the CA latches, RBLEN and the address complements for one
  more gate on the low-phase path.
- **Read energy, attempt 7: fewer control nodes at the cycle's end** (energy tt as the energy map,
  run EM7, redrawn array): the RRENB NOR2 removed (RDL's reset gate is AOI21(RDLB, ARMB, GOB), the
  same logic, RDL still two gates after ARM and GO are both low), SB's NAND3 with its pMOS sized by
  input (CK 0.60, M 0.30, CEL 0.15), M and MB's series pMOS 0.30, and the input latches' feedback nMOS
  at 0.15/0.50 to test whether the pins' 8.3 fJ was a fight as a latch opens: 203.52 fJ (control
  66.22, pins 8.33, column decoder 45.91, sense 56.46, row decoder 24.84). **Failure:** the pins did
  not move (8.32 to 8.33): no fight; the pins' energy is the input gates' charge. The long feedback
  device slowed the latch (OPEN to SEL 18.88 to 19.24 ns at ss_cold, ctrl bench) and raised the
  control bench's write energy (77.25 to 79.71 fJ). Fix: the feedback device reverted, the rest kept.
- **Read energy, attempt 8: the row met** (run EM8, energy map at tt; energy bench run E8 on the
  same netlist: 198.55 fJ, sbl_droop_mv 1.20): attempt 7 without the long feedback device, and ARST,
  END2 and RGO lighter (RGO's NOR3 0.60 to 0.40), the CA latches' output inverters and the column
  decoder's CA complements 0.80/0.40 to 0.60/0.30, the WSEL NAND3 n 0.50/p 0.30 to n 0.30/p 0.20
  (every read charges its CA inputs), the RWL gates' enable nMOS 0.20 to 0.15 (RWLEN lighter) and the
  output latches' Q driver 1.20/0.45 to 0.90/0.35. Parts: control 62.35, column decoder 45.86,
  sense 55.70, row decoder 24.52, pins 8.40, array supply 1.23, write drivers 0.49 fJ; the read of
  1111 176.4 fJ. Largest moves: GO with RWLEN 10.65 to 9.55, each CA latch -0.77, RRENB -0.87 (gone),
  ARM -0.52, M -0.51, END2 -0.48; ARMB +0.53 and GOB +0.40 (they now drive RDL's AOI21). Checks on the
  same netlist (extracted array, runs by signoff sim, L): read at ss_cold 40.07 ns (39.95 and 40.70
  with the 20 ns high and low phases), 0 bit errors, overshoot 9.26 mV (4.03 with the short low
  phase), undershoot 20.04 mV at most; read at ff_hot 3.74 ns, 0 bit errors, SAE 1.08 ns wide; the
  ctrl bench at the five corners and their 0.57 V, 70 C variants 0 errors (CLK to EVAL 9.78 ns at
  ss_cold against 11.93; RDONE to cycle end 95.1 ns against 86.2: the end-of-cycle gates are
  slower); periph at ss_cold 0 errors. Not run on it then: readmc, writemc, func, power, setup and
  hold (CI and `make model` run them; their figures are in the README). A further step (attempt 9:
  WEN's AOI21 series pMOS 1.20 to 0.80, EVALB's nMOS 0.60 to 0.45) gave 197.03 fJ by the map alone,
  with no timing run; not kept. The column decoder predecoded with a NOR2 select was not built: it
  would put the select five gates from OPEN against RBLEN's four, so a deselected position's RBLs
  could pulse (about 30 fJ, which the ctrl bench does not count), with OPEN to RBL already 22 ns at
  ss_cold against the 20 ns short low phase. What is left above the plan's budget: the control at 62
  fJ (budget 30 with the pins), some 40 nodes that each cycle moves; the RBL lines (D6 keeps their
  drivers) and the read row's RWL line (24.3 fF) are the largest single branches.
- **Read energy, attempts 9 to 13: toward the issue's 190 fJ (branch h-energy, not merged: `make
  model` and the rows listed below not run on it)**. Runs by hand through signoff on the branch,
  extracted array, energy bench and `make energy-map` at tt unless named.
  - Measured before building: RBL on Metal5 alone 12.63 to 12.38 fF (RWL 24.33 to 24.13): the line
    is a small part of RBL's capacitance; the via stack's pads hold 3.05 fF (Metal2 1.46, Metal3
    1.14, Metal4 0.23; pads shrunk to 0.20 um, against the rules, a test only: 9.33 fF); the Metal2
    pad 0.07 um right and the Metal3/Metal4 pads 0.09 um down: 12.12 fF, RWL 23.38. The read stack's
    current at ss_cold (own bench): all 0.30/0.25 1016 nA; the RBL device 0.20: 864, 0.15: 797,
    0.22: 897; RWL and RBL devices 0.20: 773; all three 0.20: 685 (tt: 3112, 2756, 2544, 2303 nA).
  - Attempt 10, the cell redrawn: RWL and RBL devices 0.20/0.25 (QB 0.30), RBL and RRBL on Metal5
    over a Via1-Via4 stack, the cell 7.17 um wide (the step from 0.20 to 0.30 under the QB device
    needs 0.30 um: Act.c, Gat.d): 190.54 fJ (control 62.33, column decoder 41.12, sense 53.46, row
    decoder 23.49, pins 8.39, array supply 1.24); position 3's RBL lines 40.88 to 36.16, the read row
    13.58, each selected column 7.18 to 6.78. **Failure:** DRC Cnt.c, 342 markers (one a cell): the
    pad around the SBL contact 0.04 um short on its RWL side; fix: the contact and its pad 0.03 um
    left.
  - Attempt 11, attempt 9 of before (WEN's series pMOS 0.80, EVALB's nMOS 0.45) with the Cnt.c fix:
    190.07 fJ (control 61.55, sense 53.94: the moved SBL contact added about 0.09 fJ a column).
  - Attempt 12, the replica's extra RSBL load 10 um: 189.35 fJ (droop 1.08 mV), replica column
    10.69 to 9.97; read at ss_cold 42.47 ns (42.38 and 43.15 with the 20 and 180 ns high phases), 0
    errors; read tt 10.64 ns; sbl ff_hot 271.43 mV (226.45 at 0.57 V). **Failure:** readmc at ss_cold,
    50 samples (the unread rows' stacks patched to 0.20 in a copy): the latch inputs settle -0.31 ns
    before SAE at mean - 3 sigma (mean 8.66, sigma 2.99, least 1.66). Not kept.
  - Attempt 13, the load back at 12 um, WEN's series pMOS 0.60, the RWL driver's pMOS 1.50 to 1.30
    (the RWL line lighter): **189.89 fJ** (energy bench; map 189.90, the read of 1111 168.96):
    control 61.46, column decoder 41.11, sense 53.88, row decoder 23.26, pins 8.40, array supply
    1.26, write drivers 0.52. readmc at ss_cold, 50 samples (patched copy as above): settling before
    SAE mean 10.05 ns, sigma 3.15, least 2.99, mean - 3 sigma +0.60 ns (3.1 before), read-0 margin
    mean - 3 sigma 305.4 mV, r 1.674 (sigma 0.277). read at ss_cold (100 ns high phase) 44.28 ns
    (40.07 before; at most 50), 0 errors, overshoot 8.38 mV, undershoot 18.49 mV, RSBL lowest -8.69
    mV, SAE 15.42 ns wide. ctrl 0 errors at the five corners and at 0.57 V, 70 C (sf_cold and tt),
    but the table check misses CLK to EVAL (9.78 to 10.46 ns at ss_cold, 2.49 to 2.66 at tt) and
    RDONE to cycle end (95.12 to 94.04 ns at ss_cold): `make model` must follow. The array's
    sign-off SIGNOFF PASS (DRC 0, LVS match, the layout fault caught; its patch's context lines
    follow the redrawn cell); sbl read-1 margin 269.67 mV (ff_hot), 308.31 mV (fs_hot).
  - Top 15 of the map after attempt 13: coldec xp3 36.12, rowdec xr15 13.32, sense xrc 10.69, ctrl
    xgo 9.49, sense xc7, xc3, xc11, xc15 6.88, 6.88, 6.88, 6.84, rowdec xph0 4.10, xpl0 3.89, ctrl
    xamb 3.42, xrb 3.06, xla0 2.92, xevb 2.72, xla1 2.71; the other 121 branches 60.31 fJ.
  - Not run on attempt 13: read at ss_cold with the short phases, read at tt and ff_hot, sbl at
    0.57 V (run on attempt 12's netlist), readmc at sf_cold and the read-1 rows, writemc, func,
    power, leak, periph, setup and hold, `make model`, `make layout-png`. To follow the cell:
    benches/readmc.sp's unread-row stacks (0.20), benches/ctrl.sp's RWL and RBL loads (0.30 gates,
    6.4 fF RWL wire), the coupling figures in tools/reduce_extraction.py's notes. The margin to the
    issue's 190 fJ is 0.1 fJ; the aim of 170 fJ is far.

- **Read energy, attempts 14 to 18: the control (review finding D3; branch h-ctrl from h-energy, not
  merged: `make model` and the rows listed below not run on it)**. Runs by hand through signoff,
  extracted array; `make energy-map` and the ctrl bench's e_read_ctrl_fj (schematic, own supply) at
  tt unless named. Start (attempt 13): read_fj 189.89 fJ, ctrl bench e_read_ctrl_fj 63.08 at tt,
  53.35 at ss_cold.
  - Measured first: after the GO register (9.49 fJ) the map's control gates were ARMB 3.42, RBLEN
    3.06, the CA latches 2.92 and 2.71, EVALB 2.72, GOB 2.57, SAE 2.50, SAEB 2.41, RDLB 2.08. ARMB and
    GOB each drove four (ARM or GO) gates (RREN, RBLEN, WEN, RDL's reset), with series nMOS.
  - Attempt 14, GO sets ARM: ARMB = NOR3(ARM, OPD, GO) (series pMOS 0.60). ARST is low while GO is
    high, so ARM covers GO and the enables take ARMB alone: RREN = not ARMB, RBLEN = NOR2(ARMB, WER),
    WEN = NOR2(ARMB, WERB), RDL = NOR2(ARMB, RDLB); GOB keeps XB and RGO. Map 187.72 fJ: control
    59.25, column decoder 41.09, sense 53.95, row decoder 23.19, pins 8.39, array supply 1.30, write
    drivers 0.55; control top xgo 9.79, xamb 3.61, xla0 2.95, xla1 2.74, xevb 2.71, xrb 2.63; GOB 2.57
    to 0.79. Ctrl bench 60.85 fJ, 0 errors; CLK to EVAL 2.651 to 2.736 ns at tt (GO's new load).
  - Attempt 15, lighter gates off the timed paths: ARM's NOR2 pMOS 1.0 to 0.60 (a short OPD pulse at
    the edge is now followed by GO), DOPEN's series pMOS 0.60 to 0.30 (writes only, on OPENB), EVALB's
    GO and RDY pMOS 0.30 to 0.15 (they only hold EVALB in idle), OPEN's series pMOS 0.80 to 0.60: ctrl
    bench 59.75 fJ, CLK to EVAL 2.645 ns. **Failure:** CLK falling to OPEN 0.908 to 1.085 ns at tt
    (the low phase's path); OPEN's pMOS back to 0.80 in attempt 16.
  - Attempt 16, SB's CLK pMOS 0.60 to 0.30 (SB rises on CLK's fall only in a short high phase, where
    s1 holds GO), RDL latch 0.60/0.30 to 0.40/0.20 and 0.60 to 0.40, GO's pMOS in ARMB's stack 0.30:
    map 185.23 fJ (control 57.40, column decoder 40.89, sense 53.73, row decoder 23.21, pins 8.17,
    array supply 1.31); control top xgo 9.51, xamb 3.13, xla0 2.97, xla1 2.76, xrb 2.61, xevb 2.60,
    xsae 2.49, xsab 2.42. Ctrl bench 58.78 fJ at tt, 0 errors at tt and ss_cold. **Failure:** at
    ss_cold the cycle's idle wait grew: CLK falling to OPEN after a short high phase 48.04 to 56.84
    ns, the short phase's RBL setup 44.61 to 36.25 ns, RDONE to cycle end 93.75 to 97.59 ns. Cause:
    ARMB rose through the 0.30 GO pMOS in its three-stack, and RDLB through the narrower latch. Fix
    (attempt 17): GO's pMOS 0.45, RDLB's series pMOS 0.50.
  - Attempt 17 (committed), attempt 16 with that fix and SAEB's RDONE pMOS 0.80 to 0.30 (SAEB rises
    at the pulse's end through RGO's pMOS; RDONE stays high until RWL has fallen): **185.01 fJ**
    (energy bench, tt; 4.88 fJ less): control 57.33, column decoder 40.92, sense 53.40, row decoder
    23.22, pins 8.17, array supply 1.38, write drivers 0.59; sbl_droop 1.10 mV. Ctrl bench at tt:
    e_read_ctrl_fj 58.83 (63.08), e_write 64.71 (69.53), 0 errors (also at 0.57 V, 70 C); CLK to
    EVAL 2.609 (2.651), CLK to RWL 2.513 (2.572), RDONE to SAE 0.759 (0.840), RDONE to WL fall 4.859
    (4.809), RDONE to cycle end 19.17 (19.65) ns. At ss_cold: e_read 49.71 (53.35), 0 errors (also at
    0.57 V, 70 C); CLK to EVAL 10.30 (10.45), CLK to RWL 10.39 (10.59), RDONE to SAE 2.85 (3.13),
    RDONE to WL fall 19.59 (19.22), RDONE to cycle end 93.12 (93.75), CLK falling to OPEN after a
    short high phase 50.89 (48.04), short-phase RBL setup 41.57 (44.61) ns. Read at ss_cold (100 ns
    high phase): t_access 43.62 ns (44.28), 0 errors, overshoot 8.35 mV, undershoot 18.74 mV, RSBL
    lowest -8.76 mV, SAE 16.80 ns wide; with the 20 ns and 180 ns high phases 43.51 and 43.74 ns, 0
    errors, short-low overshoot 6.81 mV. Ctrl at ff_hot, sf_cold and fs_hot: 0 errors; CLK to EVAL
    0.969, 4.374, 1.530 ns, RDONE to SAE 0.289, 1.239, 0.454, RDONE to WL fall 1.806, 8.632, 2.725,
    RDONE to cycle end 6.41, 27.93, 11.81 ns (ctrl_table misses at every corner: `make model` must
    follow); control_crossing_sf_hot (sf_cold, 0.57 V, 70 C) 0 errors. Read at ff_hot: 0 errors,
    t_access 3.90 ns, overshoot 9.83 mV, SAE 1.13 ns wide (not compared with attempt 13, not run
    there); its 20 ns and 180 ns high-phase runs (sbl_overshoot_short_low at ff_hot) were stopped
    unfinished.
  - Not run on attempt 17: read at tt, sbl, readmc, writemc, func, power, leak, periph (its cells
    untouched), setup and hold, `make model` (the ctrl_table row misses until it is run). The goal
    of 5 fJ less is missed by 0.12 fJ.
  - Attempt 18 (not kept), RWLEN's pMOS 1.20 to 1.10 and EVALB's nMOS 0.45 to 0.40 (giving back the
    time gained): **failure:** the energy bench at tt stopped at 20.08 ns, time step too small at node
    clk. Cause not found (the decks differ only in these two widths); not pursued.

- **Read energy, attempts 13 and 17 joined and merged** (branches h-energy and h-ctrl; runs by hand
  through signoff on the joined branch, extracted array, unless named; CI7 below gives every row).
  - The benches follow the redrawn cell: readmc's unread-row stacks and the control bench's line
    loads at the RWL and RBL devices' 0.20 um; the control bench's RWL, WL and RBL wire now from the
    extraction (RWL 16.5 fF to ground with its pair neighbour's 2.3 fF and 4.85 fF to WL, WL 15.0 fF
    with its pair neighbour's 8.5 fF, RBL 10.6 to 11.8 fF, 0.2 fF to SBL and 1.28 fF to the next BL),
    in place of the estimates made before the array was drawn (RWL 6.4 and 4.1 fF to WL, WL 6.4 fF,
    RBL 4.38 fF and 2.81 fF to each neighbour): the control's table times come from it. The fault
    patches replica_qb_from_latch and sae_driver_narrow have their context lines moved, the same
    faults.
  - `make model` twice (M4a on the cell alone, 65.8 minutes; **M4** on the joined circuits, 63.0
    minutes, its table committed): ctrl errors 0 at the five corners and at 0.57 V, 70 C;
    model_read_access 3.42 to 6.70 % (run with the table before it); setup at ss_cold 24.38 ns (WE,
    the slowest input; 24.79 on the cell alone), hold 5.97 ns (D).
  - On the cell alone (h-energy with its benches): func at ss_cold 0 bit errors; read at ss_cold 44.28
    ns (44.17 and 44.81 with the 20 ns and 180 ns high phases), 0
    errors, undershoot 18.49 mV, short-low overshoot 3.70 mV; sbl at ff_hot 271.28 mV (226.52 at
    0.57 V). Column slices (no control in them, so valid for the joined circuits): readmc at sf_cold,
    50 samples, read-0 margin mean - 3 sigma 340.40 mV; readmc part 1 at ff_hot and fs_hot, 50
    samples each, read-1 margin 239.88 and 284.12 mV; writemc at ss_cold 0 errors in 50, flip slack
    least 26.45 ns.
  - On the joined circuits: read at ff_hot 0 errors, overshoot 9.83 mV, undershoot 8.24 mV, short-low
    overshoot 10.60 mV; func at ff_hot 0 bit errors; leak at ff_hot 0.5536 uA (0.5635 in CI6: the
    narrower read devices leak less).
  - **Failure: readmc stopped on 'timestep too small'** (sf_cold, part 1, seed 5, with the 0.20 um
    read devices; 21.2 ns, node gbd1, a stimulus inverter; not a row's corner, met while checking the
    slice there). Main's deck (0.30 um) ran seeds 1 to 5 there. The last accepted point held no odd
    voltage, and the step failed down to 2.5e-21 s; with a shorter stop time (a different step
    sequence) it ran. Fix: rshunt 1e12 in readmc, as every macro bench has it (0.6 pA a node at VDD,
    against nA of column leakage): seed 5 runs; seed 4's figures move by under 0.01 mV and 0.01 ns
    (read-1 margin 208.5747 to 208.5784 mV, strobe 18.9888 to 18.9837 ns, e_sense1 31.63 to 31.57
    fJ). M4's table was built before this change; the model bench's tolerance (0.05 ns, 2 %) holds
    such moves, and CI7 checks it.

- **Result, CI7** (`.ci/run` on a fresh clone of commit 5327c4a beside the project, empty HOME;
  extracted array, schematic periphery): exit 0, SIGNOFF PASS (34 rows at every corner, the three
  faults caught), the array's SIGNOFF PASS. read_fj **185.01 fJ** at tt (control 57.33, column decoder
  40.92, sense 53.40, row decoder 23.22, pins 8.17, array supply 1.38, write drivers 0.59), droop
  1.10 mV; read access 43.62 ns at ss_cold (40.07 in CI6; at most 50 by the read-energy issue, 60 by
  the specification); undershoot at most 19.55 mV (fs_hot); read-1 margin 271.2 mV at ff_hot;
  model access error 2.51 to 5.98 %, model_table and ctrl_table 0 at every corner (M4's table with
  readmc's rshunt: inside the tolerance, as expected); readmc_read0 305.4 mV (ss_cold), 340.4
  (sf_cold); readmc_read1 239.9 (ff_hot), 284.1 (fs_hot); writemc 0 errors in 100; standby 0.5536
  uA; average power 1.102 uW.
- **Energy map after this issue** (EM7, `make energy-map` on commit 5327c4a, tt; read of 0000,
  185.02 fJ, map_sum_check 0): coldec xp3 35.90 (position 3's four RBL drivers and lines), rowdec
  xr15 13.33 (the read row), sense xrc 10.70 (the replica column), ctrl xgo 9.58 (GO with RWLEN),
  sense xc7, xc3, xc11 6.81 each, xc15 6.76, rowdec xph0 4.10, xpl0 3.89, ctrl xamb 3.14 (ARMB, now
  also set by GO), xla0 2.97, xla1 2.76 (CA latches), xrb 2.61 (RBLEN), xevb 2.60 (EVALB); the other
  121 periphery branches 56.71 fJ; pins 8.17, array supply 1.38. Against the map before this issue
  (EM0, above: 238.46 fJ): the column decoder's position 3 from 52.30 to 35.90, the replica column's
  sense from 13.55 to 10.70 with its RRBL driver (10.65) gone, the selected columns from 9.40 to
  6.81 each, GO with RWLEN from 12.38 to 9.58, the control in all from 70.7 to 57.33.

- **Read access at ss_cold, first cut** (read ss_cold, schematic): 149.6 ns against 60 ns, strobe at
  153.4 ns. Cause: near threshold a nominal cell takes 43 ns from EVAL to flip its sense output and
  the replica 71 ns to RDONE; about 20 gate delays of 3 to 5 ns lie between CLK and Q.
- **Read access at ss_cold, the corners step** (read ss_cold, full extraction): 41.0 ns, met. The read
  stack at 0.30/0.25 (3.4 times the current at ss_cold), inputs latched and decoded in the low phase
  (CLK to RWL 9.5 ns and CLK to EVAL 12.0 ns at ss_cold, ctrl bench), the replica at r = 1.5 (EVAL to
  RDONE 23 ns), SAE two gates after RDONE (3.1 ns) and a two-stage output latch (6.4 ns at its
  sizes before the third energy attempt). CI1 on the reduced extraction: 40.98 ns.

## Column slices and measurement tests (this release)

Review finding E6 (CI's cost) and E5 (the measurement code's tests). Runs on this machine's shared
8 cores, `signoff sim` with at most two ngspice at once; schematic slices (the column slices
simulate schematic cells and the wire-load file, no extraction). Seeds are signoff's fixed seeds.

- **Where a readmc run's time goes** (ss_cold seed 1 and ff_hot part 1 seed 1 of CI's deck, by hand
  with `rusage all` after each analysis, commit 8fffe47): 12.6 s at ss_cold: reading and expanding
  the netlist 1.4 s, the trip sweep 2.0 s (41 points, 573 Newton iterations, its first point by
  dynamic gmin stepping), the transient's operating point 1.3 s (253 iterations, gmin stepping
  again), the transient 7.8 s (503 time points, 113 rejected, 2233 iterations). ff_hot part 1:
  9.0 s (sweep 1.9, operating point 1.1, transient 4.9 s: 359 points, 1513 iterations). Device
  evaluation (matrix load) is 92 % of every analysis: a run costs its devices times its iterations.
  The slice had 678 MOS devices: the unread rows' read stacks 270, the sense block 213, the line
  drivers and strobe logic 102, five bitcells 45, the keeper-window copies 39, the replica cell 9.
- **readmc's unread rows** (commit 4e5d401): the 15 unread rows of a column are 15 equal stacks in
  parallel, whose inner nodes are equal by symmetry. In the read-0 columns they store 1 (two off
  devices in series, pA against the read cell's 0.7 uA): one stack, m = 15 (rmc_rows1). In column 1
  (the read-1 worst case) and the replica their leakage through the off RWL device is what the row
  judges: each row keeps its own RWL device and mismatch draw, into one X node, and the 15 RBL and
  QB devices are one device each, m = 15 (rmc_rows); the kit scales an m-fold device's threshold
  and mobility mismatch by 1 / sqrt(m), as for the sum of m devices. 678 devices to 454; ss_cold seed 1 by hand 12.6 s
  to 7.4 s (sweep 1.2 s, operating point 1.0 s, transient 4.2 s: 499 points, 2206 iterations);
  ff_hot part 1 seed 1 9.0 to 4.8 s. The old deck's column-8 stacks and strobe inverters shared the
  instance names xd1 to xd6 (their devices and nodes did not clash); the new names (xau, xbu, ...)
  end that.
- **Nominal figures, before and after** (`signoff sim signoff/tomxp.toml readmc --corner
  tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 0`, and part 1 at ff_hot and fs_hot): the margins
  within 0.02 % at every corner (ss_cold read-0 337.471 to 337.471 mV, read-1 233.190 to 233.183;
  sf_cold 375.230 to 375.229 and 195.134 to 195.134; ff_hot part 1 read-1 275.227 to 275.228;
  fs_hot part 1 319.487 to 319.494), q_errors 0; e_sense_fj within 0.05 % but at ss_cold (47.598
  to 47.730 fJ, +0.28 %); t_eval_so_ns within 0.35 % (ss_cold 14.777 to 14.733 ns, -0.044 ns),
  r_replica within 0.47 % (fs_hot 1.6183 to 1.6108), t_sae_q_ns within 0.24 %; i_col_strobe_na, a
  net leakage near zero, by up to 0.3 nA (ss_cold 0.535 to 0.470). Cause, from single changes at
  ss_cold: the read-0 rows alone move t_eval_so_ns by +0.005 % and i_col_strobe_na not at all, the
  replica's rows alone change nothing in the last digit; column 1's rows give the whole move. With
  reltol 1e-5 and abstol 1e-15 the old and new decks agree within 0.05 % (t_eval_so_ns 14.944 and
  14.952 ns, i_col_strobe_na 0.4737 and 0.4747 nA), and both lie further from the reltol 1e-4 runs
  than the two decks lie apart (t_eval_so_ns +1.1 %): the move is the solver's own scatter at the
  cold corners, where the stacks' inner nodes carry currents below abstol, not a change of circuit.
  e_sense_fj is still the whole sense block's supply energy over the 200 ns read-0 cycle.
- **readmc under mismatch, before and after** (`signoff sim signoff/tomxp.toml readmc --samples 50
  -j 2`, commits 8fffe47 and 4e5d401; the new device set draws differently, so samples do not pair):
  read-0 margin at ss_cold mean 339.27 to 341.65 mV, sigma 11.30 to 12.62, mean - 3 sigma 305.37 to
  303.80, least 308.07 to 310.26; at sf_cold 376.09 to 378.78, 11.89 to 12.97, 340.41 to 339.88,
  346.47 to 346.60. Read-1 margin (part 1) at ff_hot 273.60 to 273.08, 11.24 to 11.26, 239.88 to
  239.29, 254.23 to 246.70; at fs_hot 317.82 to 317.45, 11.23 to 11.59, 284.12 to 282.70, 298.07 to
  289.03. q_errors 0 in all 400 runs. Latch inputs settled before SAE at mean - 3 sigma: 0.61 to
  1.78 ns (ss_cold), 0.57 to 1.01 ns (sf_cold). Both rows met. Time a sample (run log's span, two
  at once): ss_cold 11.7 to 7.9 s, sf_cold 12.2 to 7.1 s, ff_hot part 1 8.9 to 5.0 s, fs_hot part 1
  9.3 to 5.0 s; the bench 35.2 to 20.8 bench-minutes (-41 %) by `tools/bench_minutes.py`.
- **Where a writemc run's time goes** (ss_cold nominal, by hand with `rusage all`, commit 8fffe47):
  18.6 s: the netlist 1.3 s, the operating point 1.3 s (308 iterations), the transient 16.0 s (820
  ns, 1019 time points, 269 rejected, 4593 iterations). 701 MOS devices: the sense block 213, the
  write-driver block 176, the held cells of rows 1 to 15 150, the line drivers and strobe logic 90,
  the replica's unread stacks 45, two bitcells 18, the replica cell 9.
- **writemc's held cells** (commit 71476d5): the 15 held rows of a column
  share every terminal but their stacks' inner nodes (equal by symmetry), so one held cell with each
  device m = 15 stands for them (currents: off devices' leakage in every sample); the replica's
  unread rows as in readmc (their leakage into RSBL times the write pulse). 701 devices to 533;
  ss_cold nominal by hand 18.6 to 13.6 s (4565 transient iterations, 1016 time points). Nominal
  (`signoff sim signoff/tomxp.toml writemc --corner ss_cold,sf_cold --samples 0`): write_errors 0 and
  0; flip_slack_ns 33.5897 to 33.5899 (ss_cold), 14.7720 to 14.7857 (sf_cold); wl_pulse_ns 42.0188
  to 42.0495, 19.7700 to 19.7921 (within 0.12 %). Under mismatch (`--samples 50 -j 2`, commits 8fffe47
  and 71476d5; draws differ, samples do not pair): write_errors 0 in all 200 runs; flip slack at
  ss_cold mean 35.04 to 34.68 ns, sigma 4.38 to 4.14, mean - 3 sigma 21.91 to 22.26, least 26.45 to
  23.04; at sf_cold 15.67 to 15.50, 1.81 to 1.77, 10.23 to 10.18, 12.48 to 11.76. Time a sample
  (two at once): ss_cold 19.7 to 12.5 s, sf_cold 18.1 to 12.4 s; the bench 31.5 to 20.7
  bench-minutes (-34 %). The two slices together 66.7 to 41.5 bench-minutes on this machine (-38 %;
  CI7 counted 73.5 for them).
- **Next lever, not taken**: in writemc the sense block is now 40 % of the devices, and only column
  0, its merge and latch, the replica column and SAEB move in a write or read of the slice (about 50
  of its 213 devices); the rest loads EVAL, SAE and SAEB. The deck keeps the whole block, as it says.
- **Tests of the measurement code** (`make unit`, run first by `make test`; Python unittest, no
  simulator, 30 tests in under a second): the setup and hold bisection driven through its own round
  with fake trials of known edges (setup 3.2 ns and hold 0.4 ns on a rising A1, 2.7 and -1.0 ns on a
  falling A0; each found within the 0.05 ns resolution, the pin-to-pin skew carried into the
  figures, the worst of each group in both orders, a bracket that does not hold, a trial acting on
  both values and a pin crossing twice or never all fail); the energy map's branch sums against the
  block parts (tests/cases/energy_map: 0.3 % off passes, 2 % off fails, one read's branches against
  the other's parts fail, a missing branch or part and a garbled number fail); the figure reader
  (tests/cases/figures: the last value wins, a value with text after it is not a figure, a garbled
  number raises); the model table through its own fields (round trip, values kept in their corner
  and field, a missing field or corner in writing and a missing or garbled field in reading fail);
  the bench-minute count on run folders made with known times (a folder with no log or no command
  line fails). To call them without a simulator, benches/setuphold.py's bisection step, next trial
  and worst-of-lanes, tools/energy_map.py's completeness check, block sums and larger read, and
  tools/bench_minutes.py's span collection became functions. No change of behaviour: the old and
  new setuphold rounds gave identical lanes (intervals, figures, warnings) on 200 random fake
  circuits with non-monotonic trials; the old and new energy map gave identical output and exit
  status on five runs' text (good, 2 % off, a branch missing, a part missing, the reads swapped);
  bench_minutes printed the same table on a sign-off run folder.

## Function and read patterns (this release)

Review of the energy release, E2, E3 and E6 (the read bench's short-phase runs).

- **The function pattern** (func, 33 cycles against 27). Rows 0 and 15 (addresses 0-3 and 60-63) are
  preset to the inverse checkerboard, every other cell to the checkerboard (cell (r, c) stores
  (r + c) mod 2). Cycle 1: CE = 0. Cycles 2-9: the checkerboard written at 1, 0, 3, 2, 60, 61, 62, 63
  (each write flips its four bits); cycles 10-17: read in the same order (1111, 0000, ...); cycles
  18-25: the inverse written at 0, 1, 2, 3, 61, 60, 63, 62; cycles 26-33: read in that order. Writes
  and reads are grouped, so each read also sees the seven other writes of its phase in its row (the
  half-select disturbs that the locked row names). The output latches start at Q = 0000 (.ic on
  their inner nodes: NL high, the level that the SAE-low latch holds while SAEB settles), so that the
  first read, of 1111, moves every Q bit; the checkerboard phase ends on 63 (0000) and the inverse
  phase starts on 0 (1111), so every read of the 16 changes every Q bit, and the generator stops if
  a pattern breaks this. reads_strobed counts the reads whose SAE rose and fell inside their own
  cycle and whose four Q bits each crossed VDD/2 towards the expected word inside it and read right
  at its end (a failed measure counts as a miss); row function_strobes holds reads_missed = reads -
  reads_strobed at 0 at every corner, from the function runs themselves. The bit-order word 0011 is
  gone: the read bench's 0101 and 1010 and the fault swap_q_bits cover bit order. flip_slack_ns now
  covers 64 flips (every tested cell, both ways).
- **The read pattern** (read, 11 cycles against 7, one run a corner against eight runs in all). The
  CLK is a PWL with a high time per cycle (the clk_high parameter and its runs are gone):

  | cycle | operation | low phase before the edge | high phase | what it tests |
  |---|---|---|---|---|
  | 1 | CE = 0 | - | 100 | start |
  | 2 | read 0 (1010) | 100 | 100 | near read |
  | 3 | read 63 (0101) | 100 | 100 | far read, timed (t_access_ns) |
  | 4 | write 63 (1010) | 100 | 180 | far write, long high phase |
  | 5 | write 0 (0101) | 20 | 20 | near write after a far write (every address bit changes), both short phases |
  | 6 | read 0 (0101) | 180 | 20 | near read, short high phase |
  | 7 | read 63 (1010) | 180 | 180 | far read, timed (t_access_ns); long high phase |
  | 8 | read 0 (0101) | 20 | 180 | near read after a far read (the RBLs rise in the low phase where it is long enough) |
  | 9 | CE = 0 | 20 | 180 | |
  | 10 | read 63 (1010) | 20 | 180 | far read after CE = 0 with a 20 ns low phase (E3), timed (t_access_short_low_ns); every Q bit changes |
  | 11 | write 63 (0101) | 20 | 20 | far write after the far read (only WE changes), both short phases |

  So each of the four operations (far and near read, far and near write) has a 20 ns high phase, a
  20 ns low phase before its edge and a 180 ns high phase somewhere, as the three short-phase runs
  had them (there in every cycle). Cycles 1-3 are the bench's pattern before, untouched, and cycle 7
  follows a 20 ns high phase (a 180 ns low phase): a short phase before a timed read would move the
  locked row's figure, and a slow cycle (one with a 20 ns low phase at ss_cold) ends late and opens
  the next cycle's latches late, so none stands before cycle 3 or 7. The writes of cycles 4 and 5
  are read in cycles 6, 7 and 8; the write of cycle 11 is not read, so bit_errors also counts the
  stored bits of rows 0 and 15 at the end (cell_errors: the written word and its half-selected row
  neighbours). read0_margin_mv, sbl_overshoot_mv, sbl_undershoot_mv and sae_width_ns now take every
  read (2, 3, 6, 7, 8, 10); sbl_overshoot_short_low_mv the reads of cycles 8 and 10. The sense trip
  comes from a ramp over the longer run (2.4 us against 1.6), so it reads about 3 mV lower at tt
  (358.81 against 362.04 mV: the copy's delay times a slower slope), and read0_margin_mv with it.
  Rows: function_short_clock is read.bit_errors at ss_cold without `at` (the run of every corner
  row there; the fault swap_q_bits is aimed at it, one run); sbl_overshoot_short_low takes
  sbl_overshoot_short_low_mv at every corner (ss_cold and ff_hot before); read_access_short_low
  holds t_access_short_low_ns to 60 ns at every corner.
- **The slowest access (E3) is not slower** (read ss_cold, commit 5d47364 of this section's work;
  extracted array, schematic periphery): t_access_short_low_ns 43.551 against t_access_ns 43.625 (the
  far reads of cycles 3 and 7; 43.62 in CI7). The same deck rerun by hand with the control's nodes
  written (times from the edge): in cycle 10 (20 ns low after CE = 0) OPEN rises 8.2 ns after CLK
  falls (-11.8 ns), CEL at -8.4, ARM only at +0.9, RDY at +8.6, the RBL at +9.7, GO at +8.7, RWL at
  +14.3, EVAL at +19.6 (against +13.9 in cycle 3), RDONE at +38.3 and SAE at +40.8 (both as in cycle
  3). Cause: RWL comes by CLK, SB and RWLEN and the replica runs from RWL, neither waits for ARM or
  RDY, and the RBL (from ARM at the edge) is still up 4.6 ns before RWL; only EVAL waits for RDY, 5.7
  ns, and the SBL of a reading-0 column is already at 0.41 V when it rises (the EVAL precharge is a
  0.15 um pMOS behind the keeper switch, weaker than the stack). Cycle 8 (20 ns low after a read)
  runs the same way at ss_cold: ARM at +1.0, its RBL at +10.3, EVAL at +19.5; so at ss_cold a 20 ns
  low phase sets ARM after the edge after a read as well as after CE = 0. The row read_access_short_low
  holds it to 60 ns at every corner all the same (tt 10.884 against 10.900, ff_hot 3.895 against
  3.899 ns).
- **Failure: signoff refused the folded read bench** while the rows function_short_clock and
  sbl_overshoot_short_low still set clk_high ("the deck of bench read never uses {clk_high}, which
  this row or its corners set"). Cause: the rows' `at` outlived the parameter. Fix: the rows lose their
  `at` with the parameter; tools/curves.py and tools/crossings.py no longer pass clk_high=100n.
- **Runs** (`signoff sim signoff/tomxp.toml BENCH --corner C -j 1`, extracted array, schematic
  periphery; the machine shared with other work, load average 8 to 11 on 8 cores; minutes from each
  run folder's run.log.cmd to its post.log):

  | run | commit | minutes | figures |
  |---|---|---|---|
  | read tt, before (8 cycles) | 8fffe47 | 4.5 | t_access 10.900, t_strobe 12.640 / 12.645, read0_margin 361.70, overshoot 9.70, undershoot 17.76, rsbl_min -9.34, sae_width 3.349, trip 362.04, 0 bits; the 180 ns high run beside it: overshoot 9.71, undershoot 18.80, 0 bits |
  | read tt | 5d47364 | 6.6 | t_access 10.900, short_low 10.884, t_strobe 12.640 / 12.649 / 12.639, read0_margin 358.46, overshoot 9.73, short-low overshoot 9.73, undershoot 17.74, rsbl_min -9.46, sae_width 3.342, trip 358.81, 0 bits |
  | read ss_cold | 5d47364 | 6.5 | t_access 43.625, short_low 43.551, t_strobe 53.774 / 53.773 / 53.683, read0_margin 424.99, overshoot 8.34, short-low overshoot 6.77 (6.81 in CI7's 180 ns high run), undershoot 18.72, rsbl_min -8.69, sae_width 16.71, trip 424.99, 0 bits |
  | read ff_hot | 5d47364 | 6.6 | t_access 3.899, short_low 3.895, t_strobe 4.449 / 4.448 / 4.446, read0_margin 378.38, overshoot 10.56, short-low overshoot 10.56 (10.60 in CI7), undershoot 8.21, rsbl_min -8.67, sae_width 1.128, trip 384.96, 0 bits |
  | read sf_cold | 0aa274e | 6.8 | t_access 19.498, short_low 19.442, t_strobe 21.868 / 21.915 / 21.830, read0_margin 398.27, overshoot 8.97, short-low overshoot 8.91, undershoot 17.36, rsbl_min -7.87, sae_width 4.841, trip 398.37, 0 bits |
  | read fs_hot | 0aa274e | 6.2 | t_access 6.190, short_low 6.186, t_strobe 7.315 / 7.308 / 7.298, read0_margin 343.59, overshoot 10.74, short-low overshoot 10.74, undershoot 19.45, rsbl_min -10.94, sae_width 2.076, trip 344.99, 0 bits |
  | func tt (33 cycles) | 5d47364 | 19.5 | bit_errors 0, reads 16, reads_strobed 16, flip_slack 5.605 ns |
  | func ss_cold | 5d47364 | 20.0 | bit_errors 0, reads 16, reads_strobed 16, flip_slack 22.267 ns |
  | func ff_hot | 53de58d | 17.9 | bit_errors 0, reads 16, reads_strobed 16, flip_slack 2.119 ns |

  The fault swap_q_bits (Q1 and Q0 swapped in the top), its patch applied to a copy of commit
  53de58d, read at ss_cold: 12 wrong bits (two in each of the six reads), row function_short_clock
  missed, 5.8 minutes; every other figure as without the fault.

  The read bench's cost in CI: five runs of about 1.47 times the run before (6.6 against 4.5
  minutes, the same load) against eight runs: about 7.3 of the old runs' time against 8 (32 against
  35 bench-minutes at CI7's 4.4 minutes a run); ss_cold and ff_hot take one read run each (three
  and two before). The function row: 33 cycles against 27, about 1.2 times its runs.

## Model bench and the cycle end (this release)

Review of the energy release, findings E1 and E6 (its first lever). Runs on the control bench and
the cycle-end check are schematic (the control, decoders, drivers and row 15's cells); the model
bench's access and standby currents are on the extracted array, the rest schematic.

- **The model's energies and standby current now come from block benches.** The control bench
  (benches/ctrl.sp) has a supply for each block (control, row decoder, column decoder, write drivers,
  the replica stand-in, and a VDDA for row 15, now 16 real cells), an ammeter on each input pin, one
  more write (0101 over 1010 at 63, every address bit changing, four cells flipping), two CE = 0
  cycles after it and a standby tail (CE = 0, CLK low, to 3800 ns). An operation's energy is its
  window plus the CE = 0 window after it less a quiet CE = 0 window (finding D8). The column slice
  (readmc, nominal) gives the sense block's read energy (e_sense_fj: the whole block, no scaling).
  The array's standby current is 16 times row 15's; its read energy is that leakage over 200 ns; its
  write energy row 15's write plus the other 15 rows' leakage. The sense block's write energy is the
  control bench's replica stand-in plus the sense block's standby current over 200 ns.
- **The sense block's standby current comes from the macro.** No block bench gives it: the column
  slice measures no rest current. The model deck's standby tail gives it from the sense block's own
  VDD branch (i_leak_sense_ua). At the cold corners the branch is mostly the deck's rshunt (1e12 ohm
  from every node, at most 0.66 pA a node): 0.18 nA at ss_cold, 0.02 fJ a cycle.
- **The array's leakage from the macro's VDDA was rejected.** The model deck's VDDA in standby holds
  the rshunt current of the array's nodes: 0.98 nA at ss_cold against 0.071 nA from 16 control-bench
  rows, 5.31 against 2.49 nA at tt; at ff_hot, where leakage swamps rshunt, 108.4 against 107.5 nA.
  So the table takes the control bench's row (no rshunt there), which leaves out the replica column
  and edge cells.
- **Standby current, model against the macro** (model deck's tail, VDD + VDDA, make model runs):
  ff_hot 0.4505 against 0.5156 uA (-12.6 %); fs_hot 0.1083 against 0.1366 uA (-21 %). The sense and
  array parts agree (above); the periphery is 0.2115 uA on the control bench against 0.2756 uA in the
  macro (VDD less the sense branch). Likely cause: the bit lines of the other 15 rows leak through
  their access devices into the write drivers' supply in the macro, and the control bench lumps
  them as capacitors. The standby row stays on the leak bench (0.5536 uA in CI7); the datasheet
  keeps the macro benches' energy, power and standby figures.
- **Read energy, model against the energy bench** at tt: the model's e_read is 193.96 fJ (control
  bench 139.71: control 62.79, row decoder 26.51, column decoder 44.33, drivers 0.14, pins 5.94;
  sense 53.95 from the column slice; array 0.30), against read_fj 185.01 fJ (`signoff sim
  signoff/tomxp.toml energy --corner tt`, commit d42a055; as CI7): +4.8 %, inside 10 %. By part,
  model against the energy bench: control 62.79 / 57.33, row decoder 26.51 / 23.22, column decoder
  44.33 / 40.92, sense 53.95 / 53.40, pins 5.94 / 8.17, array 0.30 / 1.38, drivers 0.14 / 0.59 fJ.
  The control bench's blocks run 12 fJ above the macro's: its lumped line loads, and its read of 42
  after 21 against the energy bench's read of 63 after 0 (both change every address bit).
- **Model bench cost.** One CE = 0 cycle, a read of 1010 at address 0, a read of 0101 at 63, then
  1.6 us of standby (2.2 us of transient, against 5.8 us): 2.6 to 2.7 minutes a corner on the shared
  machine (column slice 11 s, macro deck 130 s at tt), against 6.6 before. Access error 2.56 to
  5.98 % (ss_cold 2.56, sf_cold 3.07, tt 4.93, fs_hot 5.86, ff_hot 5.98).
- **The cycle end was 45 ns early at ss_cold (E1).** It stopped at the read column's RBL fall (RDONE
  + 93.1 ns); the control is idle only when RDONE has fallen, RDLB has risen, GO has fallen, M is set
  again and OPEN has risen, and the row selects, RBLs, RPRE, WSEL and DIN then settle. Fix: the
  control bench measures t_rdone_end to the later of the idle and the last of those 41 nodes'
  entries into 10 % of VDD of their final rail, in its two cycles with a 20 ns CLK high phase (a read
  of 63 and a write of 21, so that CLK is low before the cycle ends), the worse of the two. ss_cold:
  read RDONE + 107.2 ns to idle, + 25.7 ns settling = 132.7 ns; write 97.1 + 24.9 = 121.9 ns. The
  model's t_cycle at ss_cold is 167.2 ns (t_strobe 34.5 + 132.7): 32.8 ns to the 200 ns cycle; on the
  control bench, CLK pin to the end, 171.5 ns (28.5 ns spare; its replica stand-in strobes 4.4 ns
  later than the model's r * t_cell). Other corners (t_cycle): tt 37.2, sf_cold 57.5, fs_hot 27.7,
  ff_hot 26.5 ns; where the cycle ends before CLK falls (tt and the hot corners) OPEN waits for CLK's
  fall 20 ns after the edge, so the figure is an upper bound there.
- **Cycle-end check** (new bench cycleend, row cycle_end, ss_cold only, 1.5 minutes): on the control
  bench's circuit, a write of 1010 at 63, a read of 0 30 ns before the table's cycle end (137.2 ns
  after the write's edge), a write of 0101 at 0, a read of 63 5 ns after the cycle end (172.2 ns);
  the model in Icarus on the same edges. The early read: the transistors ran the previous write again
  (WL15 and RWL15 pulsed, no SAE: OPEN had risen 1.1 ns before the edge and the latches still passed
  63 and 1010, so the word was rewritten with its own data), the model flagged it (Q = X, one
  violation); the late read: both done. disagreements 0, row 15's cells right (cycleend at ss_cold,
  1.1 minutes). Against the old cycle end (RDONE + 93.1 ns, t_cycle 127.7 ns; the table changed for
  one run only) the check fails, disagreements 1: its early read (97.7 ns after the write) is dropped
  (no RDONE) and flagged, but its late read (132.7 ns) runs the write again on the transistors while
  the model reads 63.
- **Setup and hold, collected from the search's own folder** (`make setuphold`: `signoff sim
  signoff/tomxp.toml setuphold` at the five corners, 22:27 to 23:47 on a busy machine, copied into
  build/signoff/make/setuphold): setups as before within 0.0001 ns; holds 0.003 to 0.093 ns shorter
  than the table before (sf_cold 2.5946 to 2.5015, ss_cold 5.9714 to 5.9397, tt 1.4472 to 1.4314,
  ff_hot 0.5744 to 0.5717, fs_hot 0.9076 to 0.9073 ns), with no change to the control or the
  search since that table; cause not looked into.

## The strobe's end, crossings and CI time (this release)

Review of the energy release, E4 and E6; runs named as in the README (E4a, E4c, E4m: the read deck
of a `signoff sim ... read --corner tt` run folder on commit 8fffe47, its reltol or control edited and
rerun by hand with ngspice, every node written; V: `signoff sim signoff/tomxp.toml BENCH --corner C`
on commit ac3f283, the mended control; all on the extracted array with the periphery's schematic
transistors, or the control bench's schematic).

- **The reads depended on the solver's tolerance (review of the energy release, E4).** The read deck
  at tt with reltol 1e-3 (in place of 1e-4, nothing else changed; run E4a: CI7's deck through
  `signoff sim ... read --corner tt --at clk_high=100n` on commit 8fffe47, rerun by hand with ngspice
  and every node saved, extracted array) read 2 wrong bits: the first read (cycle 2, address 0,
  1010 expected) left Q at 0000, Q3 and Q1 wrong; SAE never rose in that cycle (SAEB stayed at 0.60 V),
  and the three later reads strobed. The solver's points through RDONE's rise in that cycle, at
  each tolerance (V):

  | reltol | t (ns) | RDONE | RDL | END1 | RGO | SAEB | SAE |
  |---|---|---|---|---|---|---|---|
  | 1e-3 | 409.61 | -0.02 | 0.00 | 0.00 | 0.60 | 0.60 | 0.00 |
  | 1e-3 | 411.55 | 0.58 | 0.45 | 0.47 | 0.23 | 0.60 | 0.00 |
  | 1e-3 | 413.62 | 0.60 | 0.60 | 0.60 | 0.00 | 0.60 | 0.00 |
  | 1e-4 | 409.79 | 0.57 | -0.01 | 0.00 | 0.60 | 0.44 | -0.02 |
  | 1e-4 | 410.72 | 0.60 | 0.23 | 0.00 | 0.60 | 0.00 | 0.59 |
  | 1e-4 | 412.04 | 0.60 | 0.60 | 0.58 | 0.16 | -0.03 | 0.60 |
  | 1e-4 | 413.44 | 0.60 | 0.60 | 0.60 | 0.00 | 0.57 | 0.40 |

  Cause: a race in the control, which the tight tolerance hid. The strobe SAE = RDONE and RGO was
  ended by END1, RDONE's own copy five gates on (RDLB, RDL, e1, END1, RGO): the pulse existed only
  because that copy was slower than the one gate from RDONE to SAEB, with nothing tying its end to
  its start. At reltol 1e-3 the solver took a 1.94 ns step across RDONE's rise (8 points from 407
  to 415.5 ns, against 109 at 1e-4); in one implicit step the whole chain settled, RGO fell with
  RDONE, and SAEB never saw both inputs high. The control's nodes hold a few fF, whose charge lies
  under chgtol (1e-14 C), so the step's error estimate hardly sees them: the same deck at reltol
  1e-3 with chgtol 1e-16 read right (0 wrong bits, access 10.80 ns against 10.90 at 1e-4, run
  E4c) but took 674 s against 275 s. Fix: SAE ends from itself: SEND, a set-reset latch set by SAE
  and cleared with RDL while ARMB is high, takes END1's place in RGO, so the pulse ends only after
  it has risen (two NOR2s off the timed paths). The read deck at tt with reltol 1e-3 on the mended
  control (run E4m) reads 0 wrong bits, SAE 3.63 ns wide, in 228 s; the solver now steps through
  SAE's rise (SAE 0.58 V at 411.44 ns before RGO falls at 412.33). The benches keep reltol 1e-4.
- **What the mend cost and moved** (runs V, against the same benches on commit 8fffe47): the control
  bench reads 0 errors at tt, ss_cold and ff_hot and at its crossing row's point (0.57 V, 70 C);
  the SAE pulse 3.621 ns at tt (3.563 before), 1.251 ns at ff_hot, 17.40 ns at ss_cold; RDONE to SAE
  0.771 ns at tt (0.759), 2.882 at ss_cold (2.845), 0.293 at ff_hot (0.289); RDONE to the read
  column's RBL fall 19.53 ns at tt (19.17), 94.93 at ss_cold (93.12), 6.53 at ff_hot (6.41). The read
  bench at tt (eight cycles, the bench before this release's pattern): access 10.925 ns (10.900),
  read-0 margin 361.79 mV (361.70), SAE 3.286 ns wide (3.349), 0 wrong bits. The energy bench at tt:
  read_fj 187.07 fJ (185.01), the control's part 59.07 fJ (57.33): SEND's two NOR2s, their gate loads
  on SAE and ARMB and the latch's nodes cost 1.7 fJ a read, and the read energy stays under the
  read-energy issue's 190 fJ with 2.9 fJ to spare. The setup and hold search was run again on the
  mended control (make setuphold, run S5): setups equal to the table before within 0.0001 ns, holds
  0.003 to 0.093 ns shorter; the search's program was split into callable parts afterwards (the
  unit tests' refactor, shown to give the same answers on 200 fake circuits), so S5 ran the program
  before that split.
- **`make crossings` counted the control as missing at all six crossings** (run X7, the section on
  macro benches above): mended. tools/crossings.py now reads the post steps' figures too, and a
  control run's exit 1 is no miss where its only unmet row is ctrl_table "not measured" and the
  bench's post step printed table_corner = 0 (the point is off the table's corners); any other
  non-zero exit stays a miss. Checked on one crossing run (ctrl at ss, 0.66 V, 70 C: errors 0,
  ctrl_table not measured): no miss; the same log with another exit code or without table_corner: a
  miss. `make crossings` itself was not run again.
- **`make crossings` on this release (run X8) counted one control error at ff, 0.57 V, 0 C**: "rblen
  rose 1 times in the cycle of the edge at 1800 ns, expected 0" (the write after a short-phase read,
  whose inputs change 5 ns after CLK falls). The same deck with the control before SEND read 0
  errors; both were rerun by hand with the control's nodes written. In both, the read's cycle ends
  after CLK falls, OPEN rises at about 1623 ns, ARM sets at about 1625.4 ns while WE's latch still
  holds the read's WE = 0 (the new WE reaches the pin at about 1625.7 ns and WER at about 1626.8), so
  RBLEN pulses for about 1.5 ns in the write's low phase: the pulse that the bench's header allows
  (no WL, RWL, EVAL or SAE moves in the low phase). The bench counted pulses from the source's input
  change (1625.5 ns); with SEND's gate on ARMB the pulse rose 0.2 ns later, 0.06 ns past that time,
  and was counted. Cause: the bench's window told the allowed pulse from a wrong one by time alone.
  Fix: the bench leaves out an RBLEN or WEN rise while WER still holds the previous cycle's WE
  (within 10 % of its rail), where WE changes; a pulse after WER has taken the cycle's WE is still
  counted. Rerun (`signoff sim`, commit 0f2900f's bench): errors 0 at ff, 0.57 V, 0 C; at tt errors
  0 and ctrl_table met; the control at all six crossings again in run X8b (the README's crossings).
- **CI8 failed: the function run at sf_cold stopped on 'timestep too small'** at 6.01 us of its
  6.8 us (node xdut.xctrl.clkl, 13 ns after the edge of cycle 30, a read of the inverse phase;
  `.ci/run` on commit 9d395c0, exit 2, every other row met). Neither the function pattern of this
  release nor the mended control had been run at sf_cold together before (the pattern's runs were at
  tt, ss_cold and ff_hot on the control before SEND). Cause, as far as found: the near-singular
  circuit matrix of the nodes that only off devices touch, which rshunt covers in most runs (the
  section on macro benches above), here with the solver's 20 ns step limit. The same deck rerun by
  hand from CI8's run folder: with vntol 1e-5 it stopped earlier (2.41 us, the same node); with a
  10 ns step limit it ran through (0 bit errors, 16 of 16 reads strobed, slowest flip 11.443 ns, the
  figure that CI8's partial run had printed), in about 18.5 minutes beside two other runs; a 5 ns
  limit was stopped unfinished. Fix: the function deck alone takes a 10 ns step limit (the
  generator's control_open(tmax=...)); its figures at the other four corners are compared with
  CI8's in CI9 (README).
- **CI time against the function row's runs (review of the energy release, E6): 2.22, NOT within
  the bar of 2.0.** CI9 (`.ci/run` on a fresh clone of commit d40dc7c beside the project, empty
  HOME, nothing else running on the 8 cores): exit 0 in 33.6 minutes, SIGNOFF PASS for the macro and
  the array; `tools/bench_minutes.py --ratio` on its run folders: 217.9 bench-minutes over 27.9
  minutes of runs, func 98.0 in its five runs (the denominator: the specification's pattern, 33
  cycles against 27, and now a 10 ns step limit), read 32.2 (five runs of 11 cycles; 35.3 in eight
  before), writemc 20.6 (32.6), readmc 20.4 (40.9), ctrl 15.1 (10.6: the longer bench that gives the
  model's energies and standby), model 9.4 (32.8), the rest 22.3 (22.7); the faults 326 s. Before
  this release: 255.4 bench-minutes, 3.17, on an idle machine. What is left, and what would move it,
  measured or estimated and not built: the write slice's sense block (213 of its 533 devices, about
  50 of which move in a write; an estimated quarter of writemc's 20.6); the control bench's standby
  tail (800 ns at its 0.5 ns step, about a fifth of a run: some 3 bench-minutes); the read slice's
  read-0 rows running their read alone with the output latches preset (its read-1 rows already do:
  some 5); the read bench's pattern on fewer cycles (each of its four operations takes each short
  phase once in 11 cycles). Together about 14 bench-minutes, a ratio near 2.08: the bar needs
  either more of the macro benches' runs folded together or a cheaper macro run (the memory-bound
  PSP devices, the section on CI7 above).
